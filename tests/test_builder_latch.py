# Builder tests for the latch additions

import klayout.db as db
import pytest

from layout import layers
from layout.builder import Cell, LayoutError
from layout.make import load
from layout.rules import rule

DBU = 0.001


def boxes(cell, pair):
    return sorted((polygon.bbox() for polygon in cell.region(pair).each()), key=lambda box: (box.left, box.bottom))


def texts(cell, pair):
    return {text.string: text for text in db.Texts(cell.top.begin_shapes_rec(cell.layer(pair))).each()}


def um(value):
    return round(value / DBU)


def test_wire_draws_square_ends():
    print("drawing an L-shaped Metal1 wire")
    cell = Cell("wire_case", 8)
    cell.wire(layers.METAL1, [(1.0, 1.0), (1.0, 2.0), (2.5, 2.0)])
    wire = cell.region(layers.METAL1) - Cell("rails_only", 8).region(layers.METAL1)
    assert wire.count() == 1
    half = um(rule("M1_a") / 2)
    assert wire.bbox() == db.Box(um(1.0) - half, um(1.0) - half, um(2.5) + half, um(2.0) + half)


def test_wire_refuses_a_diagonal():
    cell = Cell("diagonal_case", 5)
    with pytest.raises(LayoutError, match="Manhattan"):
        cell.wire(layers.METAL1, [(1.0, 1.0), (1.5, 1.5)])


def test_wire_needs_two_points():
    cell = Cell("point_case", 5)
    with pytest.raises(LayoutError, match="two points"):
        cell.wire(layers.METAL2, [(1.0, 1.0)], 0.2)


@pytest.mark.parametrize("upright, metal2_upright", [(True, None), (True, False), (False, True)])
def test_via1_stack_encloses_the_via(upright, metal2_upright):
    print(f"drawing Via1 with Metal1 upright={upright}, Metal2 upright={metal2_upright}")
    cell = Cell("via_case", 5)
    cell.via1_stack(1.2, 1.68, upright=upright, metal2_upright=metal2_upright)
    [via] = boxes(cell, layers.VIA1)
    assert via.width() == um(rule("V1_a")) and via.height() == um(rule("V1_a"))
    [metal2] = boxes(cell, layers.METAL2)
    metal1 = [box for box in boxes(cell, layers.METAL1) if box.contains(via.center())][0]
    standing2 = upright if metal2_upright is None else metal2_upright
    for pad, standing, side, cap in ((metal1, upright, "V1_c", "V1_c1"), (metal2, standing2, "Mn_c", "V1_c1")):
        across = (pad.width() - via.width()) / 2
        along = (pad.height() - via.height()) / 2
        if not standing:
            across, along = along, across
        assert across == um(rule(side))
        assert along == um(rule(cap))


def test_metal2_track_caps_both_vias():
    cell = Cell("track_case", 8)
    cell.metal2_track(2.5, 1.0, 1.87)
    [track] = boxes(cell, layers.METAL2)
    cap = um(rule("V1_a") / 2 + rule("V1_c1"))
    assert (track.left, track.right) == (um(1.0) - cap, um(2.5) + cap)
    assert track.height() == um(rule("Mn_a"))
    assert track.center().y == um(1.87)


def test_poly_bus_is_one_gate_long():
    cell = Cell("bus_case", 5)
    cell.poly_bus(0.5, 2.0, 1.35)
    [bus] = boxes(cell, layers.GATPOLY)
    assert bus.height() == um(rule("Gat_a"))
    assert (bus.left, bus.right, bus.bottom) == (um(0.5), um(2.0), um(1.35))


def test_step_activ_merges_into_one_strip():
    print("drawing a PMOS strip that steps from 0.45 to 1.00 um")
    cell = Cell("step_case", 5)
    before = cell.region(layers.ACTIV).count()
    cell.step_activ([0.5, 1.2, 2.0], [0.45, 1.00], 3.30, "top")
    strips = [polygon for polygon in cell.region(layers.ACTIV).each() if polygon.bbox().top == um(3.30)]
    assert cell.region(layers.ACTIV).count() == before + 1
    [strip] = strips
    assert strip.bbox() == db.Box(um(0.5), um(2.30), um(2.0), um(3.30))
    assert strip.area() == um(0.7) * um(0.45) + um(0.8) * um(1.00)


def test_step_activ_bottom_alignment():
    cell = Cell("step_bottom_case", 5)
    cell.step_activ([0.5, 1.2, 2.0], [0.80, 0.30], 0.48)
    narrow = db.Region(db.Box(um(1.2), um(0.48), um(2.0), um(1.28))) & cell.region(layers.ACTIV)
    assert narrow.bbox() == db.Box(um(1.2), um(0.48), um(2.0), um(0.78))


def test_step_activ_refuses_bad_input():
    cell = Cell("step_fault_case", 5)
    with pytest.raises(LayoutError, match="edges"):
        cell.step_activ([0.5, 1.0], [0.3, 0.3], 0.48)
    with pytest.raises(LayoutError, match="Act_a"):
        cell.step_activ([0.5, 1.0, 1.5], [0.3, 0.1], 0.48)
    with pytest.raises(LayoutError, match="align"):
        cell.step_activ([0.5, 1.0], [0.3], 0.48, "left")


def test_net_label_goes_on_metal1_drawing():
    print("naming an inner net on Metal1")
    cell = Cell("label_case", 5)
    cell.metal1(1.0, 1.0, 1.16, 2.0)
    cell.net_label("X1", 1.08, 1.5)
    assert "X1" in texts(cell, layers.METAL1)
    assert "X1" not in texts(cell, layers.METAL1_LABEL)


def test_net_label_off_metal_fails():
    cell = Cell("label_fault_case", 5)
    with pytest.raises(LayoutError, match="not on Metal1"):
        cell.net_label("X1", 1.08, 1.5)


def test_latch_inner_nets_are_named_on_metal1():
    print("drawing dice_latch_1 and reading its labels")
    cell = load("dice_latch_1").build()
    inner = {"X1", "X2", "X3", "X4", "CLK_B1", "CLK_BB1", "CLK_B2", "CLK_BB2"}
    assert inner <= set(texts(cell, layers.METAL1))
    assert set(texts(cell, layers.METAL1_LABEL)) == {"D", "CLK", "Q", "VDD", "VSS"}
