# lclayout cell finishing tests

import random
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from layout import layers
from layout.builder import Cell, row_rules

ROOT = Path(__file__).resolve().parents[1]
NAME = "lc_cell"
TEMPLATE = row_rules()
SITE_NM = round(TEMPLATE["site"]["width"] * 1000)
HEIGHT_NM = round(TEMPLATE["site"]["height"] * 1000)

KEPT = (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1, layers.VIA1, layers.METAL2)
SIGNAL_PINS = {
    "A": (layers.METAL1_PIN, layers.METAL1_LABEL, (900, 1600, 1190, 1810), (1045, 1705)),
    "Y": (layers.METAL2_PIN, layers.METAL2_LABEL, (1350, 1350, 1650, 2450), (1500, 2100)),
}


def device_shapes(width):
    """Shapes as lclayout leaves them, in nm; one gate edge is off the 5 nm grid on purpose."""
    return {
        layers.ACTIV: [(300, 480, 1700, 1220), (300, 2300, 1700, 3300)],
        layers.GATPOLY: [(650, 300, 780, 3480), (1237, 300, 1367, 3480)],
        layers.CONT: [(420, 700, 580, 860)],
        layers.METAL1: [(370, 650, 630, 910), (900, 1600, 1190, 1810), (0, -220, width, 220), (0, 3560, width, 4000)],
        layers.VIA1: [(1405, 1405, 1595, 1595)],
        layers.METAL2: [(1350, 1350, 1650, 2450)],
    }


def draw_lclayout(path, width, name=NAME, boundary=(0, 0), labels=None, height=HEIGHT_NM):
    """A GDS laid out the way lclayout writes one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(pair, x1, y1, x2, y2):
        cell.shapes(layout.layer(*pair)).insert(db.Box(x1, y1, x2, y2))

    def text(pair, string, x, y):
        cell.shapes(layout.layer(*pair)).insert(db.Text(string, db.Trans(x, y)))

    # Devices and wiring
    for pair, boxes in device_shapes(width).items():
        for shape in boxes:
            box(pair, *shape)

    # Signal pins and supply pins
    for net, (pin, label, shape, at) in SIGNAL_PINS.items():
        box(pin, *shape)
        text(label, net, *at)
    box(layers.METAL1_PIN, 0, -220, width, 220)
    box(layers.METAL1_PIN, 0, 3560, width, 4000)
    text(layers.METAL1_LABEL, "VSS", width // 2, 0)
    text(layers.METAL1_LABEL, "VDD", width // 2, 3780)
    for pair, string, x, y in labels or ():
        text(pair, string, x, y)

    # Stray labels, well and boundary
    text(layers.ACTIV, "A", 500, 800)
    text(layers.GATPOLY, "net1", 700, 1000)
    box(layers.NWELL, -100, 1900, width + 100, 4100)
    if boundary is not None:
        x, y = boundary
        box(layers.BOUNDARY, x, y, x + width, y + height)

    layout.write(str(path))
    return path


def run_finish(gds, out, cell=NAME):
    command = [sys.executable, "-m", "lctech.finish", "--gds", str(gds), "--cell", cell, "--out", str(out)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def read_layers(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    assert layout.dbu == pytest.approx(0.001)
    shapes = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        found = list(cell.shapes(index).each())
        shapes[pair] = Counter(str(shape.polygon) for shape in found if not shape.is_text())
        texts[pair] = Counter((shape.text_string, shape.text_pos.x, shape.text_pos.y)
                              for shape in found if shape.is_text())
    return shapes, texts


def polygons(boxes):
    return Counter(str(db.Polygon(db.Box(*shape))) for shape in boxes)


def template_layers(sites, folder):
    blank = Cell(NAME, sites)
    return read_layers(blank.write(folder / "blank.gds"), NAME)


# Padding and copying

@pytest.mark.parametrize("width, sites", [(SITE_NM * 5 + 200, 6), (SITE_NM * 6, 6), (SITE_NM * 6 + 5, 7)],
                         ids=["part site", "whole sites", "just over"])
def test_padded_to_whole_sites(tmp_path, width, sites):
    gds = draw_lclayout(tmp_path / "lclayout.gds", width)
    out = tmp_path / "finished.gds"
    result = run_finish(gds, out)
    assert result.returncode == 0
    assert f"padded to {sites} sites" in result.stdout

    shapes, _ = read_layers(out, NAME)
    boundary = shapes[layers.BOUNDARY]
    print(f"lclayout width {width} nm -> boundary {list(boundary)}")
    assert boundary == polygons([(0, 0, sites * SITE_NM, HEIGHT_NM)])


def test_finished_cell_contents(tmp_path):
    width = SITE_NM * 5 + 200
    sites = 6
    gds = draw_lclayout(tmp_path / "lclayout.gds", width)
    out = tmp_path / "finished.gds"
    assert run_finish(gds, out).returncode == 0
    shapes, texts = read_layers(out, NAME)
    template_shapes, template_texts = template_layers(sites, tmp_path)

    # Build the expected shapes layer by layer
    expected = {pair: Counter(found) for pair, found in template_shapes.items()}
    for pair, boxes in device_shapes(width).items():
        expected.setdefault(pair, Counter()).update(polygons(boxes))
    for net, (pin, label, shape, at) in SIGNAL_PINS.items():
        expected.setdefault(pin, Counter()).update(polygons([shape]))

    # Compare every layer
    for pair in sorted(set(shapes) | set(expected)):
        found = shapes.get(pair, Counter())
        print(f"{pair}: {sum(found.values())} shapes, expected {sum(expected.get(pair, Counter()).values())}")
        assert found == expected.get(pair, Counter()), pair

    # Check the row template
    assert shapes[layers.BOUNDARY] == polygons([(0, 0, sites * SITE_NM, HEIGHT_NM)])
    assert shapes[layers.NWELL] and shapes[layers.NWELL] == template_shapes[layers.NWELL]
    assert shapes[layers.PSD] and shapes[layers.PSD] == template_shapes[layers.PSD]

    # Check lclayout's supply pins are gone
    for rail in ((0, -220, width, 220), (0, 3560, width, 4000)):
        assert polygons([rail]) - shapes[layers.METAL1_PIN] == polygons([rail])

    # Check labels: one per signal pin on its pin shape, the template's supply labels, nothing else
    expected_texts = {pair: Counter(found) for pair, found in template_texts.items() if found}
    for net, (pin, label, shape, at) in SIGNAL_PINS.items():
        expected_texts.setdefault(label, Counter())[(net, *at)] += 1
        found = [entry for entry in texts[label].elements() if entry[0] == net]
        print(f"pin {net}: labels {found} on {label}, pin shapes on {pin}")
        assert found == [(net, *at)]
        probe = db.Region(db.Box(at[0] - 1, at[1] - 1, at[0] + 1, at[1] + 1))
        pin_shapes = db.Region([db.Polygon(db.Box(*shape))])
        assert not pin_shapes.interacting(probe).is_empty()
    for pair in sorted(set(texts) | set(expected_texts)):
        found = texts.get(pair, Counter())
        print(f"{pair}: labels {sorted(found.elements())}")
        assert found == expected_texts.get(pair, Counter()), pair
    assert not texts.get(layers.ACTIV) and not texts.get(layers.GATPOLY)


# Refused inputs

def check_refused(result, out, *words):
    assert result.returncode == 2
    assert result.stderr.startswith("finish: ")
    for word in words:
        assert word in result.stderr
    assert not out.exists()


def test_gds_without_the_cell(tmp_path):
    gds = draw_lclayout(tmp_path / "lclayout.gds", SITE_NM * 4, name="other_cell")
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, NAME, str(gds))


def test_gds_without_a_boundary(tmp_path):
    gds = draw_lclayout(tmp_path / "lclayout.gds", SITE_NM * 4, boundary=None)
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, NAME, "no boundary")


@pytest.mark.parametrize("origin", [(240, 0), (0, -120)], ids=["shifted in x", "shifted in y"])
def test_boundary_not_at_the_origin(tmp_path, origin):
    gds = draw_lclayout(tmp_path / "lclayout.gds", SITE_NM * 4, boundary=origin)
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, NAME, "origin")


def test_boundary_not_the_row_height(tmp_path):
    print("finishing a cell whose boundary is one track higher than the row")
    gds = draw_lclayout(tmp_path / "lclayout.gds", SITE_NM * 4, height=HEIGHT_NM + 420)
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, NAME, "high")


def test_pin_label_on_no_pin_shape(tmp_path):
    stray = [(layers.METAL1_LABEL, "B", 300, 2000)]
    gds = draw_lclayout(tmp_path / "lclayout.gds", SITE_NM * 4, labels=stray)
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, "pin label B", "no pin shape")


def test_unreadable_gds(tmp_path):
    # Fill the file with seeded random bytes that no GDS reader takes
    gds = tmp_path / "lclayout.gds"
    generator = random.Random(7)
    gds.write_bytes(b"not a stream file\n" + bytes(generator.randrange(256) for _ in range(512)))
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, "cannot read", str(gds))


def test_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    out = tmp_path / "finished.gds"
    check_refused(run_finish(gds, out), out, "is missing", str(gds))
