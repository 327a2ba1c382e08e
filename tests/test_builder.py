# Cell builder tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import layers
from layout.builder import Cell, LayoutError, row_rules, snap
from layout.make import load, main as make_main
from layout.rules import rule

ROOT = Path(__file__).resolve().parent.parent


def test_edge_at_2995_from_another():
    print("drawing two Activ boxes 2.995 um apart")
    cell = Cell("spacing_case", 10)
    cell.rect(layers.ACTIV, 0.5, 1.0, 0.8, 1.3)
    cell.rect(layers.ACTIV, 3.795, 1.0, 4.095, 1.3)
    boxes = [polygon.bbox() for polygon in cell.region(layers.ACTIV).each() if polygon.bbox().bottom == 1000]
    boxes.sort(key=lambda box: box.left)
    assert boxes[1].left - boxes[0].right == 2995


def test_off_grid_edge_fails():
    cell = Cell("grid_case", 5)
    with pytest.raises(LayoutError, match="grid"):
        cell.rect(layers.ACTIV, 0.5, 1.0, 0.8025, 1.3)


def test_empty_box_fails():
    cell = Cell("empty_case", 5)
    with pytest.raises(LayoutError, match="empty"):
        cell.rect(layers.METAL1, 0.5, 1.0, 0.5, 1.3)


def test_template_geometry():
    template = row_rules()
    cell = Cell("template_case", 3)
    width = 3 * template["site"]["width"]
    assert cell.region(layers.BOUNDARY).bbox() == db.Box(0, 0, round(width * 1000), 3780)
    rails = cell.region(layers.METAL1)
    assert rails.count() == 2
    assert {(box.bottom, box.top) for box in (polygon.bbox() for polygon in rails.each())} == {(-220, 220), (3560, 4000)}
    well = cell.region(layers.NWELL).bbox()
    assert (well.left, well.right, well.bottom, well.top) == (-240, round(width * 1000) + 240, 1750, 4170)
    contacts = [polygon.bbox() for polygon in cell.region(layers.CONT).each()]
    assert sorted({box.center().x for box in contacts}) == [240, 720, 1200]
    assert all(box.width() == 160 and box.height() == 160 for box in contacts)


def test_stack_contacts_clear_gates():
    cell = Cell("stack_case", 5)
    pitch = cell.contacted_pitch()
    gates = [1.0, snap(1.0 + pitch)]
    stack = cell.stack("pmos", gates, ["VDD", "Y", "VDD"], y=2.5, width=0.74)
    half = rule("Gat_a") / 2 + rule("Cnt_f") + rule("Cnt_a") / 2
    assert [round(x, 3) for _, x, _ in stack.contacts] == [round(1.0 - half, 3), round(1.0 + pitch / 2, 3), round(gates[1] + half, 3)]
    assert all(len(rows) == 2 for _, _, rows in stack.contacts)


def test_narrow_stack_pitch_too_small_fails():
    cell = Cell("head_case", 5)
    pitch = cell.contacted_pitch()
    with pytest.raises(LayoutError, match="contact to poly"):
        cell.stack("nmos", [1.0, snap(1.0 + pitch)], ["VSS", "Y", "VSS"], y=0.6, width=0.175)


def test_missing_cell_source_fails(capsys):
    assert make_main(["no_such_cell", "--out", "build/test_gds"]) == 2
    assert "no_such_cell.py" in capsys.readouterr().err


def test_make_gds_missing_cell_exits_nonzero():
    print("running make gds CELL=no_such_cell")
    run = subprocess.run(["make", "-s", "gds", "CELL=no_such_cell", f"PYTHON3={sys.executable}"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "cells/no_such_cell/no_such_cell.py" in run.stderr


@pytest.mark.parametrize("cell", ["nand3_sym_1", "nor3_sym_1"])
def test_cells_build_on_sites(cell, tmp_path):
    drawn = load(cell).build()
    path = drawn.write(tmp_path / f"{cell}.gds")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    assert drawn.sites == 5
    assert round(drawn.width / row_rules()["site"]["width"], 6) == drawn.sites
    assert path.stat().st_size > 0
    assert box.height() > 3.78


def test_rail_straps_reach_both_rails():
    cell = Cell("strap_case", 5)
    pitch = cell.contacted_pitch()
    gates = [1.0, snap(1.0 + pitch)]
    nmos = cell.stack("nmos", gates, ["VSS", "Y", "VSS"], y=0.7, width=0.74)
    pmos = cell.stack("pmos", gates, ["Y", "VDD", "Y"], y=2.75, width=0.53)
    cell.rail_straps(nmos, pmos)
    metal = cell.region(layers.METAL1)
    rails = [polygon for polygon in metal.each() if polygon.bbox().width() == round(cell.width * 1000)]
    vss = next(polygon for polygon in rails if polygon.bbox().bottom < 0)
    vdd = next(polygon for polygon in rails if polygon.bbox().top > 3780)
    for net, x, rows in nmos.contacts:
        assert vss.inside(db.Point(round(x * 1000), round(rows[0] * 1000))) == (net == "VSS")
    for net, x, rows in pmos.contacts:
        assert vdd.inside(db.Point(round(x * 1000), round(rows[0] * 1000))) == (net == "VDD")
