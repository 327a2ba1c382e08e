# lclayout technology file tests

import copy
import importlib.metadata
import json
import math
import os
import platform
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from lclayout import tech_util
from lclayout.layout.layers import (
    l_border_horizontal,
    l_border_vertical,
    l_metal1,
    l_metal2,
    l_ndiff_contact,
    l_ndiffusion,
    l_nplus,
    l_nwell,
    l_pdiff_contact,
    l_pdiffusion,
    l_poly,
    l_poly_contact,
    l_pplus,
    l_pwell,
    l_via1,
)

import layout.rules
from layout.builder import row_rules
from layout.rules import RuleFileError
from lctech.rules import RULES, SETTINGS, row, values

ROOT = Path(__file__).resolve().parents[2]
TECH = ROOT / "lctech" / "sg13g2_tech.py"
LCLAYOUT = ROOT / ".venv-lclayout" / "bin" / "lclayout"
INVERTER = ROOT / "tests" / "cases" / "lctech_inverter.sp"
INVERTER_NAME = "lctech_inverter"

# Rules of a group move together by this much times their index + 1
STEP_UM = 0.005
STEP_NM = 5
STEP_NM2 = 5000

# A rule moved alone goes far enough to clear every max() it sits in
ALONE_UM = 0.5
ALONE_NM = 500
ALONE_NM2 = 500000

ATTRIBUTES = (
    "gate_length", "gate_extension", "minimum_gate_width_nfet", "minimum_gate_width_pfet",
    "transistor_offset_y", "min_spacing", "minimum_width", "wire_width", "wire_width_horizontal",
    "minimum_pin_width", "via_size", "minimum_enclosure", "minimum_notch", "min_area",
)
WIDTHS = ("minimum_width", "wire_width", "wire_width_horizontal")

# Attributes each rule reaches when it moves alone
TOUCHES = {
    "Act_a": ("minimum_gate_width_nfet", "minimum_gate_width_pfet"),
    "Act_b": ("min_spacing", "minimum_notch", "transistor_offset_y"),
    "Gat_a": ("gate_length", *WIDTHS),
    "Gat_b": ("min_spacing", "minimum_notch"),
    "Gat_c": ("gate_extension",),
    "Gat_d": ("min_spacing",),
    "pSD_i": ("transistor_offset_y",),
    "pSD_j": ("transistor_offset_y",),
    "Cnt_a": ("via_size", "minimum_enclosure", "min_spacing", "transistor_offset_y"),
    "Cnt_b": ("min_spacing",),
    "Cnt_c": ("minimum_enclosure", "transistor_offset_y"),
    "Cnt_d": ("minimum_enclosure",),
    "Cnt_e": ("min_spacing",),
    "Cnt_f": ("min_spacing",),
    "M1_a": (*WIDTHS, "minimum_pin_width", "min_spacing", "transistor_offset_y"),
    "M1_b": ("min_spacing", "minimum_notch", "transistor_offset_y"),
    "M1_c1": ("minimum_enclosure", "min_spacing", "transistor_offset_y"),
    "M1_d": ("min_area", "minimum_enclosure", "min_spacing", "transistor_offset_y"),
    "V1_a": ("via_size", "minimum_enclosure", "min_spacing", "transistor_offset_y"),
    "V1_b": ("min_spacing",),
    "V1_c1": ("minimum_enclosure", "min_spacing", "transistor_offset_y"),
    "Mn_a": (*WIDTHS, "min_spacing"),
    "Mn_b": ("min_spacing", "minimum_notch"),
    "Mn_d": ("min_area", "minimum_enclosure", "min_spacing"),
}

GROUP_TESTS = {
    "activ": "test_activ_rules_reach_the_technology",
    "gatpoly": "test_gatpoly_rules_reach_the_technology",
    "psd": "test_psd_rules_reach_the_technology",
    "cont": "test_cont_rules_reach_the_technology",
    "metal1": "test_metal1_rules_reach_the_technology",
    "via1": "test_via1_rules_reach_the_technology",
    "metal2": "test_metal2_rules_reach_the_technology",
}


def distinct_keys(entries):
    return list(dict.fromkeys(entry.key for entry in entries))


def kind_of(key):
    return next(entry.kind for entry in RULES if entry.key == key)


def half_up(value):
    return -(-value // 2)


def area_pad(cut, endcap, area):
    """Enclosure of a square pad over one cut that meets the area rule, on the grid, never under the endcap."""
    side = math.isqrt(area)
    if side * side < area:
        side += 1
    step = round(layout.rules.rule("grid") * 1000)
    return max(endcap, -(-half_up(side - cut) // step) * step)


def pads(rule):
    """Side of the widest Metal1 and Metal2 pad over a lone cut."""
    metal1 = max(rule["Cnt_a"] + 2 * area_pad(rule["Cnt_a"], rule["M1_c1"], rule["M1_d"]),
                 rule["V1_a"] + 2 * area_pad(rule["V1_a"], rule["V1_c1"], rule["M1_d"]))
    metal2 = rule["V1_a"] + 2 * area_pad(rule["V1_a"], rule["V1_c1"], rule["Mn_d"])
    return metal1, metal2


def router_spacing(rule):
    """Metal1 and Metal2 spacing that keeps two pads apart when the router spaces their wires."""
    metal1, metal2 = pads(rule)
    return (rule["M1_b"] + max(0, metal1 - rule["M1_a"]),
            rule["Mn_b"] + max(0, metal2 - rule["Mn_a"]))


def offset(rule, template):
    """Distance from the row edge to the diffusion, worked out from the rules and the row."""
    height = template["height"]
    grid = round(layout.rules.rule("grid") * 1000)
    reach = rule["Cnt_a"] // 2 + rule["Cnt_c"]
    track = (height % (2 * template["y_pitch"])) // 2
    metal1, _ = router_spacing(rule)
    return max(template["substrate_psd_top"] + rule["pSD_j"],
               height - template["pmos_psd_top"] + rule["pSD_i"],
               template["substrate_activ_top"] + rule["Act_b"] + reach,
               height - template["well_activ_bottom"] + rule["Act_b"] + reach,
               track + rule["M1_a"] + metal1 + grid - reach)


def expected(rule, template):
    """The technology attributes that the rule values `rule` (nm, nm^2) should give."""
    height = template["height"]
    diffusions = (l_ndiffusion, l_pdiffusion)
    contacts = (l_ndiff_contact, l_pdiff_contact, l_poly_contact)
    metal1_spacing, metal2_spacing = router_spacing(rule)

    # Spacing
    spacing = {
        (l_ndiffusion, l_ndiffusion): rule["Act_b"],
        (l_pdiffusion, l_pdiffusion): rule["Act_b"],
        (l_pdiffusion, l_ndiffusion): rule["Act_b"],
        (l_nwell, l_pwell): 0,
        (l_poly, l_poly): rule["Gat_b"],
        (l_metal1, l_metal1): metal1_spacing,
        (l_metal2, l_metal2): metal2_spacing,
        (l_via1, l_via1): rule["V1_b"],
        (l_ndiffusion, l_border_vertical): template["substrate_activ_top"] + rule["Act_b"],
        (l_pdiffusion, l_border_vertical): height - template["well_activ_bottom"] + rule["Act_b"],
        (l_metal2, l_border_vertical): half_up(rule["Mn_b"]),
        (l_via1, l_border_vertical): half_up(rule["V1_b"]),
    }
    for layer in diffusions:
        spacing[(layer, l_poly_contact)] = rule["Cnt_e"]
        spacing[(l_poly, layer)] = rule["Gat_d"]
        spacing[(layer, l_border_horizontal)] = half_up(rule["Act_b"])
    for layer in (l_ndiff_contact, l_pdiff_contact):
        spacing[(l_poly, layer)] = rule["Cnt_f"]
        spacing[(layer, layer)] = rule["Cnt_b"]
        spacing[(l_poly_contact, layer)] = rule["Cnt_b"]
    spacing[(l_poly_contact, l_poly_contact)] = rule["Cnt_b"]
    for layer, key in ((l_metal1, "M1_b"), (l_poly, "Gat_b"), (l_metal2, "Mn_b"), (l_via1, "V1_b")):
        spacing[(layer, l_border_horizontal)] = half_up(rule[key])

    # Widths and cuts
    widths = {l_poly: rule["Gat_a"], l_metal1: rule["M1_a"], l_metal2: rule["Mn_a"]}
    via_size = {layer: rule["Cnt_a"] for layer in contacts}
    via_size[l_via1] = rule["V1_a"]

    # Enclosure
    enclosure = {
        (l_ndiffusion, l_ndiff_contact): rule["Cnt_c"],
        (l_pdiffusion, l_pdiff_contact): rule["Cnt_c"],
        (l_poly, l_poly_contact): rule["Cnt_d"],
        (l_metal1, l_via1): area_pad(rule["V1_a"], rule["V1_c1"], rule["M1_d"]),
        (l_metal2, l_via1): area_pad(rule["V1_a"], rule["V1_c1"], rule["Mn_d"]),
        (l_nplus, l_ndiff_contact): SETTINGS["tap_enclosure"],
        (l_pplus, l_pdiff_contact): SETTINGS["tap_enclosure"],
        (l_nwell, l_nplus): height,
        (l_pwell, l_pplus): height,
    }
    for layer in contacts:
        enclosure[(l_metal1, layer)] = area_pad(rule["Cnt_a"], rule["M1_c1"], rule["M1_d"])

    return {
        "gate_length": rule["Gat_a"],
        "gate_extension": rule["Gat_c"],
        "minimum_gate_width_nfet": rule["Act_a"],
        "minimum_gate_width_pfet": rule["Act_a"],
        "transistor_offset_y": offset(rule, template),
        "min_spacing": spacing,
        "minimum_width": widths,
        "wire_width": dict(widths),
        "wire_width_horizontal": dict(widths),
        "minimum_pin_width": rule["M1_a"],
        "via_size": via_size,
        "minimum_enclosure": enclosure,
        "minimum_notch": {
            l_ndiffusion: rule["Act_b"],
            l_pdiffusion: rule["Act_b"],
            l_poly: rule["Gat_b"],
            l_metal1: rule["M1_b"],
            l_metal2: rule["Mn_b"],
        },
        "min_area": {l_metal1: rule["M1_d"], l_metal2: rule["Mn_d"]},
    }


def observed(tech):
    return {name: copy.deepcopy(getattr(tech, name)) for name in ATTRIBUTES}


def differing(first, second):
    return sorted(name for name in ATTRIBUTES if first[name] != second[name])


class KitCopies:
    """Changed copies of the kit's rule file, each under a PDK_ROOT of its own."""

    def __init__(self, folder, monkeypatch):
        self.folder = folder
        self.monkeypatch = monkeypatch
        self.count = 0
        layout.rules.rules.cache_clear()
        self.original = json.loads(layout.rules.rule_path().read_text())

    def write(self, text):
        root = self.folder / f"pdk{self.count}"
        self.count += 1
        path = root / layout.rules.RULE_FILE
        path.parent.mkdir(parents=True)
        path.write_text(text)
        self.monkeypatch.setenv("PDK_ROOT", str(root))
        return path

    def changed(self, moves):
        data = copy.deepcopy(self.original)
        for key, amount in moves.items():
            data["drc_rules"][key] = round(data["drc_rules"][key] + amount, 6)
        return self.write(json.dumps(data))

    def load(self):
        layout.rules.rules.cache_clear()
        return tech_util.load_tech_file(str(TECH))


@pytest.fixture
def kit(tmp_path, monkeypatch):
    yield KitCopies(tmp_path, monkeypatch)
    layout.rules.rules.cache_clear()


# Environment

def test_environment_matches_the_pins():
    pins = {}
    for line in (ROOT / "lctech" / "requirements.txt").read_text().splitlines():
        if "==" in line and not line.startswith("#"):
            name, version = line.split("==")
            pins[name.strip()] = version.strip()
    for name in ("lclayout", "klayout"):
        installed = importlib.metadata.version(name)
        print(f"{name} {installed}, pinned {pins[name]}")
        assert installed == pins[name]


def test_rules_module_leaves_lclayout_out():
    command = [sys.executable, "-c",
               "import sys, lctech.rules; print(sorted(m for m in sys.modules if m.split('.')[0] == 'lclayout'))"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    print("modules of lclayout after importing lctech.rules:", result.stdout.strip(), result.stderr[-2000:])
    assert result.returncode == 0
    assert result.stdout.strip() == "[]"


# Rule keys of the technology file

def test_rule_keys_match_the_table():
    read = set(re.findall(r"""rule\[["'](\w+)["']\]""", TECH.read_text()))
    table = set(distinct_keys(RULES))
    print("read by the technology file:", ", ".join(sorted(read)))
    assert read - table == set(), "read but not in RULES"
    assert table - read == set(), "in RULES but never read"
    assert set(TOUCHES) == table


def test_kit_values_reach_the_technology(kit):
    tech = kit.load()
    found = observed(tech)
    for name in ATTRIBUTES:
        print(f"{name}: {found[name]}")
    assert found == expected(values(), row())


# Changed copies, one group at a time

def check_group(group, kit):
    template = row()
    before = values()
    default = observed(kit.load())
    keys = distinct_keys(entry for entry in RULES if entry.group == group)
    assert keys, f"group {group} has no rules"

    # Move the whole group, each rule by a distinct amount
    moves = {}
    rule = dict(before)
    for index, key in enumerate(keys):
        moves[key] = STEP_UM * (index + 1)
        rule[key] += (STEP_NM2 if kind_of(key) == "area" else STEP_NM) * (index + 1)
    print(f"{group}: moving {moves} in {kit.changed(moves)}")
    found = observed(kit.load())
    print(f"{group}: changed attributes {differing(default, found)}")
    assert found == expected(rule, template)

    # Move each rule alone, far enough to show past any max()
    for key in keys:
        rule = dict(before)
        rule[key] += ALONE_NM2 if kind_of(key) == "area" else ALONE_NM
        kit.changed({key: ALONE_UM})
        found = observed(kit.load())
        changed = differing(default, found)
        print(f"{group}: {key} alone {before[key]} -> {rule[key]} changes {changed}")
        assert found == expected(rule, template)
        assert changed == sorted(TOUCHES[key])


def test_activ_rules_reach_the_technology(kit):
    check_group("activ", kit)


def test_gatpoly_rules_reach_the_technology(kit):
    check_group("gatpoly", kit)


def test_psd_rules_reach_the_technology(kit):
    check_group("psd", kit)


def test_cont_rules_reach_the_technology(kit):
    check_group("cont", kit)


def test_metal1_rules_reach_the_technology(kit):
    check_group("metal1", kit)


def test_via1_rules_reach_the_technology(kit):
    check_group("via1", kit)


def test_metal2_rules_reach_the_technology(kit):
    check_group("metal2", kit)


def test_pad_enclosures_by_hand():
    print("pads over a lone cut, against square pads worked out by hand")
    layout.rules.rules.cache_clear()
    tech = tech_util.load_tech_file(str(TECH))
    # Cont 0.16 in a 0.30 um square meets 0.09 um2; Via1 0.19 in 0.30 and 0.38 um squares meets 0.09 and 0.144 um2
    assert (tech.contact_pad, tech.via_pad_metal1, tech.via_pad_metal2) == (70, 55, 95)
    # 0.18 + 0.30 - 0.16 and 0.21 + 0.38 - 0.20 um
    print(f"router spacing {tech.metal1_spacing} and {tech.metal2_spacing} nm")
    assert (tech.metal1_spacing, tech.metal2_spacing) == (320, 390)
    # Contact node 0.005 um above 0.21 + 0.16 + 0.32 um, less the contact's 0.15 um reach
    print(f"transistor offset {tech.transistor_offset_y} nm")
    assert tech.transistor_offset_y == 545


def test_each_group_has_a_test():
    groups = list(dict.fromkeys(entry.group for entry in RULES))
    print("groups of RULES:", ", ".join(groups))
    missing = [group for group in groups if GROUP_TESTS.get(group) not in globals()]
    assert not missing, f"rule groups without a test: {missing}"
    stale = sorted(set(GROUP_TESTS) - set(groups))
    assert not stale, f"tests for groups that RULES no longer has: {stale}"


# Settings at their limits

def load_default():
    layout.rules.rules.cache_clear()
    return tech_util.load_tech_file(str(TECH))


def closest_nodes(tech, layer, spacing, dx):
    """Two nodes as close as lclayout's router lets their wires be, the second dx to the right.

    The router treats every node inside a square of half side wire width plus spacing as a
    conflict, edge included, so the closest free node lies 1 nm outside that square.
    """
    margin = tech.wire_width[layer] + spacing
    if dx > margin:
        return (0, 0), (dx, 0)
    return (0, 0), (dx, margin + 1)


def pad_markers(centres, side, space):
    pads = db.Region()
    for x, y in centres:
        pads.insert(db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
    return pads.merged().space_check(space).count()


@pytest.mark.parametrize("layer", [l_metal1, l_metal2])
def test_router_spacing_keeps_pads_apart(layer):
    tech = load_default()
    rule = values()
    space, side, spacing = {
        l_metal1: (rule["M1_b"], tech.pad_metal1, tech.metal1_spacing),
        l_metal2: (rule["Mn_b"], tech.pad_metal2, tech.metal2_spacing),
    }[layer]
    step = round(layout.rules.rule("grid") * 1000)

    # Stacked pads and pads one x track apart, as in the diagonal marker
    for dx in (0, tech.routing_grid_pitch_x):
        centres = closest_nodes(tech, layer, spacing, dx)
        markers = pad_markers(centres, side, space)
        print(f"{layer}: pads of {side} nm at {centres} with spacing {spacing}: {markers} markers")
        assert markers == 0

        # One grid step under the setting lets the pads come too close
        centres = closest_nodes(tech, layer, spacing - step, dx)
        markers = pad_markers(centres, side, space)
        print(f"{layer}: spacing {spacing - step}, pads at {centres}: {markers} markers")
        assert markers > 0


def rail_conflict(tech, offset):
    """True when the lowest NMOS or highest PMOS contact node conflicts with a rail track node."""
    margin = tech.wire_width[l_metal1] + tech.metal1_spacing
    lowest = offset + tech.contact_reach
    highest = tech.unit_cell_height - offset - tech.contact_reach
    return lowest - tech.grid_ys[0] <= margin or tech.grid_ys[-1] - highest <= margin


def test_offset_reaches_past_the_rail_tracks():
    tech = load_default()
    step = round(layout.rules.rule("grid") * 1000)
    print(f"offset {tech.transistor_offset_y}, rail tracks at {tech.grid_ys[0]} and {tech.grid_ys[-1]}, "
          f"contact reach {tech.contact_reach}")
    assert not rail_conflict(tech, tech.transistor_offset_y)
    assert rail_conflict(tech, tech.transistor_offset_y - step)


def widened_markers(offset, reach, strip_top, space):
    """Markers between a diffusion widened around a contact on its bottom edge and a strip from the row edge."""
    strip = db.Region(db.Box(0, -strip_top, 2000, strip_top))
    widened = db.Region(db.Box(500, offset - reach, 1500, offset + reach))
    return strip.separation_check(widened, space).count()


def test_offset_clears_the_tap_strip():
    tech = load_default()
    rule = values()
    template = row()
    step = round(layout.rules.rule("grid") * 1000)
    reach = tech.contact_reach
    limit = template["substrate_activ_top"] + rule["Act_b"] + reach
    print(f"Act.b limit {limit}, offset {tech.transistor_offset_y}")
    assert tech.transistor_offset_y >= limit
    assert widened_markers(limit, reach, template["substrate_activ_top"], rule["Act_b"]) == 0
    assert widened_markers(limit - step, reach, template["substrate_activ_top"], rule["Act_b"]) > 0

    # pSD_d is not in the table, so check here that this row's offset clears the tap's pSD as well
    psd_d = round(layout.rules.rule("pSD_d") * 1000)
    markers = widened_markers(tech.transistor_offset_y, reach, template["substrate_psd_top"], psd_d)
    print(f"pSD.d {psd_d} nm to the tap's pSD at {template['substrate_psd_top']}: {markers} markers")
    assert markers == 0


# Broken rule files stop the import

def check_stopped(kit, *names):
    with pytest.raises(RuleFileError) as error:
        kit.load()
    print("import stopped:", error.value)
    assert any(name in str(error.value) for name in names)


def test_missing_rule_file(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    check_stopped(kit, str(tmp_path / "empty" / layout.rules.RULE_FILE))


def test_garbled_rule_file(kit):
    path = kit.write('{"drc_rules": {"Act_a": 0.15,')
    check_stopped(kit, str(path))


def test_rule_file_without_drc_rules(kit):
    path = kit.write(json.dumps({"rules": kit.original["drc_rules"]}))
    check_stopped(kit, str(path))


@pytest.mark.parametrize("key", distinct_keys(RULES))
def test_rule_file_without_a_key(kit, key):
    data = copy.deepcopy(kit.original)
    del data["drc_rules"][key]
    path = kit.write(json.dumps(data))
    with pytest.raises(RuleFileError) as error:
        kit.load()
    print(f"without {key}:", error.value)
    assert re.search(rf"(?<!\w){key}(?!\w)", str(error.value)) or str(path) in str(error.value)


# lclayout on a real netlist

def run_lclayout(out, env_changes=None):
    command = ["setarch", platform.machine(), "-R", str(LCLAYOUT), "--cell", INVERTER_NAME,
               "--netlist", str(INVERTER), "--tech", str(TECH.relative_to(ROOT)), "--output-dir", str(out)]
    env = {**os.environ, "PYTHONHASHSEED": "0", "PYTHONPATH": str(ROOT), **(env_changes or {})}
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=300)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result


def test_lclayout_lays_out_an_inverter(tmp_path):
    result = run_lclayout(tmp_path)
    assert result.returncode == 0
    assert "LVS result: SUCCESS" in result.stderr + result.stdout
    gds = tmp_path / f"{INVERTER_NAME}.gds"
    assert gds.is_file()

    sheet = db.Layout()
    sheet.read(str(gds))
    cell = sheet.cell(INVERTER_NAME)
    assert cell is not None

    def region(pair):
        index = sheet.find_layer(*pair)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    # Check the device and wiring layers
    for name, pair in (("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0))):
        shapes = region(pair)
        print(f"{name} {pair}: {shapes.count()} shapes")
        assert not shapes.is_empty(), name

    # Check the boundary against the row height
    boundary = region((189, 4))
    box = boundary.bbox()
    height_um = row_rules()["site"]["height"]
    print(f"boundary {box} at {sheet.dbu} um, row height {height_um} um")
    assert boundary.count() == 1
    assert (box.left, box.bottom) == (0, 0)
    assert round(box.height() * sheet.dbu, 6) == height_um
    assert box.height() * sheet.dbu * 1000 == pytest.approx(row()["height"])

    # Check the signal pin labels
    index = sheet.find_layer(8, 25)
    labels = sorted(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())
    print("Metal1 labels:", labels)
    assert {"A", "Y"} <= set(labels)


def test_lclayout_stops_without_the_rule_file(tmp_path):
    result = run_lclayout(tmp_path / "out", {"PDK_ROOT": str(tmp_path / "empty")})
    assert result.returncode != 0
    assert str(tmp_path / "empty" / layout.rules.RULE_FILE) in result.stderr
    assert "RuleFileError" in result.stderr
    assert not (tmp_path / "out" / f"{INVERTER_NAME}.gds").exists()
