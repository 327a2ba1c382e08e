# LEF writer tests

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import layers
from layout.lef import HEADER, main, write_lef

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lef_cell", ROOT / "tests" / "cases" / "lef_cell.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

AREA_TOLERANCE = 1e-6
DBU = 0.001


def parse_lef(text):
    """Read one MACRO into a dictionary, refusing any statement it does not know."""
    tokens = iter(re.sub(r"#[^\n]*", "", text).split())
    macro = None
    pin = None
    geometry = None
    layer = None
    blocks = []
    for token in tokens:
        if token == "MACRO":
            macro = {"name": next(tokens), "pins": {}, "obs": {}}
            blocks.append("MACRO")
            continue
        if token == "PIN":
            pin = {"name": next(tokens), "ports": {}, "gate": {}, "diffusion": {}}
            macro["pins"][pin["name"]] = pin
            blocks.append("PIN")
            continue
        if token in ("PORT", "OBS"):
            geometry = pin["ports"] if token == "PORT" else macro["obs"]
            blocks.append(token)
            continue
        if token == "END":
            block = blocks.pop()
            if block == "PIN":
                assert next(tokens) == pin["name"]
                pin = None
            elif block == "MACRO":
                assert next(tokens) == macro["name"]
            geometry = None
            continue

        # Read one statement
        words = [token]
        for word in tokens:
            if word == ";":
                break
            words.append(word)
        else:
            raise AssertionError(f"statement {words} has no semicolon")
        keyword, values = words[0], words[1:]
        if keyword in ("CLASS", "SYMMETRY", "SITE") and pin is None:
            macro[keyword] = " ".join(values)
        elif keyword in ("ORIGIN", "FOREIGN"):
            macro[keyword] = values
        elif keyword == "SIZE":
            assert values[1] == "BY"
            macro["SIZE"] = (float(values[0]), float(values[2]))
        elif keyword in ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL"):
            pin[keyword] = values[0]
        elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            assert values[1] == "LAYER"
            kind = "gate" if keyword == "ANTENNAGATEAREA" else "diffusion"
            if kind == "gate":
                assert pin.get("ANTENNAMODEL") == "OXIDE1"
            pin[kind][values[2]] = float(values[0])
        elif keyword == "LAYER":
            layer = values[0]
            geometry.setdefault(layer, [])
        elif keyword in ("RECT", "POLYGON"):
            for value in values:
                assert re.fullmatch(r"-?\d+(\.\d{1,3})?", value), value
            assert len(values) % 2 == 0 and (len(values) == 4) == (keyword == "RECT")
            geometry[layer].append(tuple(float(value) for value in values))
        else:
            raise AssertionError(f"unknown statement {words}")
    assert not blocks, f"unclosed blocks {blocks}"
    return macro


def rectangles(shapes):
    result = db.Region()
    for values in shapes:
        points = [db.Point(round(x / DBU), round(y / DBU)) for x, y in zip(values[0::2], values[1::2])]
        if len(points) == 2:
            result.insert(db.Box(*points))
        else:
            result.insert(db.Polygon(points))
    return result.merged()


def drawn(gds, cell_name, layer):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def abstract(tmp_path, name, draw, pininfo):
    gds = draw(tmp_path / f"{name}.gds")
    cdl = cases.write_cdl(tmp_path / f"{name}.cdl", name, pininfo)
    out = tmp_path / "lef" / f"{name}.lef"
    print("writing", out)
    write_lef(gds, name, cdl, out)
    return gds, out, parse_lef(out.read_text())


def check_cover(gds, cell_name, macro, metal, pin_layer, name):
    """Every drawn metal shape lies under a PIN or an OBS, and nothing else is claimed."""
    pins = db.Region()
    for pin in macro["pins"].values():
        pins += rectangles(pin["ports"].get(name, []))
    obstructions = rectangles(macro["obs"].get(name, []))
    metal_region = drawn(gds, cell_name, metal)
    covered = (pins + obstructions).merged()
    print(f"{name}: {metal_region.area() * DBU * DBU:.4f} um2 drawn, {covered.area() * DBU * DBU:.4f} um2 in LEF")
    assert (metal_region - covered).is_empty()
    assert (covered - metal_region).is_empty()
    assert (pins ^ drawn(gds, cell_name, pin_layer)).is_empty()
    assert (pins & obstructions).is_empty()


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    return abstract(folder, "lef_inv", cases.draw_inverter, cases.INVERTER_PININFO)


def test_inverter_macro(inverter):
    gds, out, macro = inverter
    assert out.read_text().splitlines()[0] == HEADER
    assert macro["name"] == "lef_inv"
    assert macro["CLASS"] == "CORE"
    assert macro["ORIGIN"] == ["0", "0"]
    assert macro["FOREIGN"] == ["lef_inv", "0", "0"]
    assert macro["SIZE"] == (cases.INVERTER_WIDTH, cases.HEIGHT)
    assert macro["SYMMETRY"] == "X Y"
    assert macro["SITE"] == "CoreSite"


def test_inverter_pins(inverter):
    gds, out, macro = inverter
    pins = macro["pins"]
    assert list(pins) == ["A", "Y", "VDD", "VSS"]
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "SIGNAL")
    assert (pins["Y"]["DIRECTION"], pins["Y"]["USE"]) == ("OUTPUT", "SIGNAL")
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert (pins[name]["DIRECTION"], pins[name]["USE"], pins[name]["SHAPE"]) == ("INOUT", use, "ABUTMENT")
        assert not pins[name]["gate"] and not pins[name]["diffusion"]
    assert pins["VSS"]["ports"]["Metal1"] == [(0.0, -0.22, cases.INVERTER_WIDTH, 0.22)]
    assert pins["VDD"]["ports"]["Metal1"] == [(0.0, 3.56, cases.INVERTER_WIDTH, 4.0)]


def test_inverter_antenna(inverter):
    gds, out, macro = inverter
    length = cases.gate_length()
    gate = length * (cases.N_WIDTH + cases.P_WIDTH)
    drain = (cases.INVERTER_ACTIV_RIGHT - (cases.LEFT_GATE + length / 2)) * (cases.N_WIDTH + cases.P_WIDTH)
    pins = macro["pins"]
    print(f"gate area {pins['A']['gate']} against {gate:.4f}, diffusion {pins['Y']['diffusion']} against {drain:.4f}")
    assert pins["A"]["ANTENNAMODEL"] == "OXIDE1"
    assert pins["A"]["gate"]["Metal1"] == pytest.approx(gate, abs=AREA_TOLERANCE)
    assert pins["Y"]["diffusion"]["Metal1"] == pytest.approx(drain, abs=AREA_TOLERANCE)
    assert not pins["A"]["diffusion"] and not pins["Y"]["gate"]


def test_inverter_cover(inverter):
    gds, out, macro = inverter
    check_cover(gds, "lef_inv", macro, layers.METAL1, layers.METAL1_PIN, "Metal1")
    assert "Metal2" not in macro["obs"]


def test_klayout_reads_inverter(inverter):
    gds, out, macro = inverter
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell("lef_inv")
    assert cell is not None
    assert cell.bbox().width() == round(cases.INVERTER_WIDTH / DBU)


def test_output_repeats(inverter, tmp_path):
    gds, out, macro = inverter
    again = tmp_path / "again.lef"
    write_lef(gds, "lef_inv", out.parent.parent / "lef_inv.cdl", again)
    assert again.read_bytes() == out.read_bytes()


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_pair_gate_areas(tmp_path, order):
    short = cases.gate_length()
    long = 2 * short
    left, right = (short, long) if order == "short_first" else (long, short)
    gds, out, macro = abstract(tmp_path, "lef_pair", lambda path: cases.draw_pair(path, left, right),
                               cases.PAIR_PININFO)
    pins = macro["pins"]
    assert list(pins) == ["A", "B", "Y", "VDD", "VSS"]

    # Compare with the drawn gates and drains
    width = cases.N_WIDTH + cases.P_WIDTH
    n_drain = cases.PAIR_ACTIV_RIGHT - (cases.RIGHT_GATE + right / 2)
    p_drain = (cases.RIGHT_GATE - right / 2) - (cases.LEFT_GATE + left / 2)
    drain = n_drain * cases.N_WIDTH + p_drain * cases.P_WIDTH
    print(f"{order}: A {pins['A']['gate']}, B {pins['B']['gate']}, Y {pins['Y']['diffusion']}")
    assert pins["A"]["gate"]["Metal1"] == pytest.approx(left * width, abs=AREA_TOLERANCE)
    assert pins["B"]["gate"]["Metal1"] == pytest.approx(right * width, abs=AREA_TOLERANCE)
    assert pins["Y"]["diffusion"]["Metal1"] == pytest.approx(drain, abs=AREA_TOLERANCE)
    check_cover(gds, "lef_pair", macro, layers.METAL1, layers.METAL1_PIN, "Metal1")


def test_metal2_pin(tmp_path):
    gds, out, macro = abstract(tmp_path, "lef_inv", lambda path: cases.draw_inverter(path, a_on_metal2=True),
                               cases.INVERTER_PININFO)
    pin = macro["pins"]["A"]
    assert list(pin["ports"]) == ["Metal2"]
    gate = cases.gate_length() * (cases.N_WIDTH + cases.P_WIDTH)
    assert pin["gate"]["Metal2"] == pytest.approx(gate, abs=AREA_TOLERANCE)
    assert macro["pins"]["Y"]["diffusion"]["Metal1"] > 0
    check_cover(gds, "lef_inv", macro, layers.METAL1, layers.METAL1_PIN, "Metal1")
    check_cover(gds, "lef_inv", macro, layers.METAL2, layers.METAL2_PIN, "Metal2")
    assert macro["obs"]["Metal2"]


def test_slanted_obstruction(tmp_path):
    def draw(path):
        cases.draw_inverter(path)
        layout = db.Layout()
        layout.read(str(path))
        metal = layout.cell("lef_inv").shapes(layout.layer(*layers.METAL1))
        metal.insert(db.DPolygon([db.DPoint(1.15, 0.5), db.DPoint(1.35, 0.5), db.DPoint(1.35, 0.9),
                                  db.DPoint(1.25, 1.0), db.DPoint(1.15, 1.0)]))
        layout.write(str(path))
        return path

    gds, out, macro = abstract(tmp_path, "lef_inv", draw, cases.INVERTER_PININFO)
    slanted = [shape for shape in macro["obs"]["Metal1"] if len(shape) > 4]
    print("slanted pieces", slanted)
    assert slanted
    check_cover(gds, "lef_inv", macro, layers.METAL1, layers.METAL1_PIN, "Metal1")


def test_command_line(tmp_path):
    gds = cases.draw_inverter(tmp_path / "lef_inv.gds")
    cdl = cases.write_cdl(tmp_path / "lef_inv.cdl", "lef_inv", cases.INVERTER_PININFO)
    out = tmp_path / "build" / "lef" / "lef_inv.lef"
    command = [sys.executable, "-m", "layout.lef", "--gds", gds, "--cell", "lef_inv", "--cdl", cdl, "--out", out]
    print("running", " ".join(map(str, command[1:])))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert parse_lef(out.read_text())["name"] == "lef_inv"

    # Fail on a missing GDS
    command[command.index("--gds") + 1] = tmp_path / "absent.gds"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert "absent.gds is missing" in result.stderr


def inverter_case(**options):
    return lambda folder: (cases.draw_inverter(folder / "lef_inv.gds", **options),
                           cases.write_cdl(folder / "lef_inv.cdl", "lef_inv", cases.INVERTER_PININFO))


def inverter_with_cdl(pininfo, ports=None, cell="lef_inv"):
    return lambda folder: (cases.draw_inverter(folder / "lef_inv.gds"),
                           cases.write_cdl(folder / "lef_inv.cdl", cell, pininfo, ports))


def broken_gds(content):
    def make(folder):
        gds = folder / "lef_inv.gds"
        gds.write_bytes(content)
        return gds, cases.write_cdl(folder / "lef_inv.cdl", "lef_inv", cases.INVERTER_PININFO)
    return make


def without(suffix):
    def make(folder):
        gds, cdl = inverter_case()(folder)
        return (folder / "absent.gds", cdl) if suffix == "gds" else (gds, folder / "absent.cdl")
    return make


def edited(edit):
    def make(folder):
        gds, cdl = inverter_case()(folder)
        layout = db.Layout()
        layout.read(str(gds))
        edit(layout, layout.cell("lef_inv"))
        layout.write(str(gds))
        return gds, cdl
    return make


def move_boundary(layout, cell):
    boundary = cell.shapes(layout.layer(*layers.BOUNDARY))
    boundary.transform(db.DTrans(db.DVector(0.48, 0)))


def split_boundary(layout, cell):
    boundary = cell.shapes(layout.layer(*layers.BOUNDARY))
    boundary.insert(db.DBox(cases.INVERTER_WIDTH, 0, cases.INVERTER_WIDTH + 0.48, 1.0))


def fine_grid(layout, cell):
    layout.transform(db.ICplxTrans(10.0))
    layout.dbu = DBU / 10
    cell.shapes(layout.layer(*layers.METAL1)).insert(db.DBox(1.2, 1.0, 1.3, 1.2005))


def shorted_pair(folder):
    short = cases.gate_length()
    return (cases.draw_pair(folder / "lef_inv.gds", short, short, name="lef_inv", merged_pins=True),
            cases.write_cdl(folder / "lef_inv.cdl", "lef_inv", cases.PAIR_PININFO))


def other_cell(folder):
    return (cases.draw_inverter(folder / "lef_inv.gds", name="lef_other"),
            cases.write_cdl(folder / "lef_inv.cdl", "lef_inv", cases.INVERTER_PININFO))


ERRORS = {
    "missing_gds": (without("gds"), "absent.gds is missing"),
    "garbled_gds": (broken_gds(b"not a stream file\n"), "cannot read GDS file"),
    "empty_gds": (broken_gds(b""), "cannot read GDS file"),
    "missing_cell": (other_cell, "has no cell lef_inv"),
    "no_boundary": (inverter_case(boundary=False), "has no prBoundary"),
    "boundary_off_origin": (edited(move_boundary), "prBoundary of lef_inv starts at (0.480, 0.000), not at the origin"),
    "boundary_not_box": (edited(split_boundary), "prBoundary of lef_inv is not one rectangle"),
    "off_grid": (edited(fine_grid), "coordinate 1.200500 um is off the 0.001 um grid"),
    "missing_cdl": (without("cdl"), "absent.cdl is missing"),
    "no_pininfo": (inverter_with_cdl("", ports=["A", "Y", "VDD", "VSS"]), "no *.PININFO line"),
    "no_subckt": (inverter_with_cdl(cases.INVERTER_PININFO, cell="lef_other"), "no .SUBCKT lef_inv"),
    "garbled_pininfo": (inverter_with_cdl("A:Q Y:O VDD:B VSS:B"), "cannot read PININFO entry 'A:Q'"),
    "label_without_pin": (inverter_case(y_pin=False), "label Y on Metal1 at (0.960, 1.700) is not on a pin shape"),
    "pin_without_label": (inverter_case(stray_pin=True), "pin shape on Metal1 at (0.480, 0.600) has no label"),
    "port_without_pin": (inverter_with_cdl("A:I B:I Y:O VDD:B VSS:B"), "port(s) B of lef_inv have no pin"),
    "pin_not_port": (inverter_with_cdl("A:I VDD:B VSS:B"), "pin(s) Y in"),
    "two_labels": (inverter_case(second_label="Z"), "has labels Y and Z"),
    "pin_off_metal": (inverter_case(bare_pin=True), "has no Metal1 under it"),
    "pin_on_two_nets": (inverter_case(split_y=True), "pin Y has pieces on 2 separate nets"),
    "shorted_pins": (shorted_pair, "pins A and B are on one net"),
}


@pytest.mark.parametrize("case", list(ERRORS))
def test_error_exits_2(tmp_path, capsys, case):
    make, message = ERRORS[case]
    gds, cdl = make(tmp_path)
    out = tmp_path / "lef_inv.lef"
    print("case", case)
    status = main(["--gds", str(gds), "--cell", "lef_inv", "--cdl", str(cdl), "--out", str(out)])
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  {case}: exit {status}, {error.strip()}")
    assert status == 2
    assert message in error
    assert not out.exists()
