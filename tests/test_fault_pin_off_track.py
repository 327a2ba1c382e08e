# Pin-off-track fault

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import json
import math

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "pin_off_track_nand3_sym_1.patch"
CELL = "nand3_sym_1"
SKIP = shutil.ignore_patterns("__pycache__")


def build(copy, patched):
    shutil.copytree(ROOT / "cells" / CELL, copy / "cells" / CELL, ignore=SKIP)
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=SKIP)
    shutil.copytree(ROOT / "decks" / "rules", copy / "decks" / "rules")

    # Apply the fault
    if patched:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(PATCH)],
                                cwd=copy, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        assert not list(copy.rglob("*.rej"))

    # Draw the cell
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    subprocess.run([sys.executable, "-m", "layout.make", CELL, "--out", str(copy / "gds")],
                   cwd=copy, env=env, check=True)
    return copy / "gds" / f"{CELL}.gds"


def pin_shape(gds, net):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = db.Region(top.begin_shapes_rec(layout.layer(8, 2))).merged()
    metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0)))
    labels = [text for text in db.Texts(top.begin_shapes_rec(layout.layer(8, 25))).each() if text.string == net]
    assert len(labels) == 1
    spot = db.Point(labels[0].x, labels[0].y)
    shapes = [polygon for polygon in pins.each() if polygon.inside(spot)]
    assert len(shapes) == 1
    return db.Region(shapes[0]) & metal, layout.dbu


def landings(pin, dbu):
    rules = tomllib.loads((ROOT / "decks" / "rules" / "sg13g2_row.toml").read_text())
    tracks = rules["tracks"]
    long = round(rules["landing"]["long"] / dbu)
    short = round(rules["landing"]["short"] / dbu)
    pitch_x, pitch_y = round(tracks["x_pitch"] / dbu), round(tracks["y_pitch"] / dbu)
    offset_x, offset_y = round(tracks["x_offset"] / dbu), round(tracks["y_offset"] / dbu)

    # Try every track point inside the pin's box, both ways round
    box = pin.bbox()
    found = []
    for column in range(-(-(box.left - offset_x) // pitch_x), (box.right - offset_x) // pitch_x + 1):
        for row in range(-(-(box.bottom - offset_y) // pitch_y), (box.top - offset_y) // pitch_y + 1):
            centre = db.Vector(offset_x + column * pitch_x, offset_y + row * pitch_y)
            for width, height in ((long, short), (short, long)):
                landing = db.Box(width, height).moved(centre)
                if (db.Region(landing) - pin).is_empty():
                    found.append(landing)
    return found


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    base = tmp_path_factory.mktemp("pin_off_track")
    return {patched: build(base / str(patched), patched) for patched in (False, True)}


@pytest.fixture(scope="module")
def pins(cells):
    return {patched: pin_shape(gds, "A") for patched, gds in cells.items()}


def nearest_by_hand(pin, dbu):
    """Distance from the nearest track point to a landing centre that fits a box-shaped pin."""
    rules = tomllib.loads((ROOT / "decks" / "rules" / "sg13g2_row.toml").read_text())
    long, short = rules["landing"]["long"], rules["landing"]["short"]
    pitch_x, pitch_y = rules["tracks"]["x_pitch"], rules["tracks"]["y_pitch"]
    box = pin.bbox()
    left, bottom, right, top = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
    best = math.inf
    for width, height in ((long, short), (short, long)):
        xs = (left + width / 2, right - width / 2)
        ys = (bottom + height / 2, top - height / 2)
        for column in range(math.floor(left / pitch_x) - 1, math.ceil(right / pitch_x) + 2):
            for row in range(math.floor(bottom / pitch_y) - 1, math.ceil(top / pitch_y) + 2):
                x, y = column * pitch_x, row * pitch_y
                dx = max(xs[0] - x, 0.0, x - xs[1])
                dy = max(ys[0] - y, 0.0, y - ys[1])
                best = min(best, math.hypot(dx, dy))
    return best


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().split("\n--- ", 1)[0]
    assert "deliberate test bug" in head.lower()


def test_unpatched_pin_holds_a_landing(pins):
    assert landings(*pins[False])


def test_patched_pin_holds_no_landing(pins):
    pin, dbu = pins[True]
    assert not pin.is_empty()
    assert landings(pin, dbu) == []


def test_deck_measures_the_patched_pin(cells, pins, tmp_path):
    pin, dbu = pins[True]
    assert pin.count() == 1 and next(pin.each()).is_box()
    expected = nearest_by_hand(pin, dbu)

    # the upright landing is nearer than the flat one, and off in both x and y
    assert 0.03 < expected < 0.05
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run([sys.executable, "-m", "decks.template", "--gds", str(cells[True]), "--out", str(tmp_path)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    cell = json.loads((tmp_path / "template.json").read_text())["cells"][CELL]
    findings = cell["checks"]["signal_pins"]["findings"]
    assert len(findings) == 1 and findings[0]["text"].startswith("pin A:")
    assert findings[0]["measured"] == pytest.approx(expected, abs=1e-4)
    assert cell["figures"]["worst_pin_offset_um"] == pytest.approx(expected, abs=1e-4)
