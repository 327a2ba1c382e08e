# Rule confirmation tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import layout.rules
from lctech import confirm_rules
from lctech.confirm_rules import CONFIRMED, LAYERS, NOT_CONFIRMED, TOP
from lctech.rules import NOT_EXPRESSED, RULES, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAKE_DRC = CASES / "confirm_fake_run_drc.py"
GARBLED = CASES / "confirm_garbled.lyrdb"


def run_confirm(folder, *arguments, env=None):
    command = [sys.executable, "-m", "lctech.confirm_rules", "--out", str(folder / "out"),
               "--report", str(folder / "report.md"), *map(str, arguments)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout[-4000:], result.stderr[-4000:])
    return result


def kit_copy(root, change):
    """A PDK_ROOT under `root` holding a changed copy of the kit's rule file."""
    data = json.loads(layout.rules.rule_path().read_text())
    change(data["drc_rules"])
    path = Path(root, layout.rules.RULE_FILE)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data, indent=1))
    return root


@pytest.fixture
def fresh_rules():
    layout.rules.rules.cache_clear()
    yield
    layout.rules.rules.cache_clear()


# Measuring the drawn sheet back

def gate_regions(regions):
    channel = regions["GatPoly"] & regions["Activ"]
    return {
        "PFET gate": channel & regions["pSD"] & regions["NWell"],
        "NFET gate": channel - regions["pSD"] - regions["NWell"],
    }


def violations(entry, regions, distance):
    first = regions[entry.layers[0]]
    second = regions[entry.layers[-1]]
    if entry.kind == "width":
        return first.width_check(distance).count()
    if entry.kind == "space" and len(entry.layers) == 1:
        return first.space_check(distance).count()
    if entry.kind == "space":
        return first.separation_check(second, distance).count()
    if entry.kind in ("enclosure", "extension"):
        return first.enclosing_check(second, distance).count()
    raise AssertionError(f"no measurement for kind {entry.kind}")


def read_sheet(path, structures):
    sheet = db.Layout()
    sheet.read(str(path))
    top = sheet.cell(TOP)
    found = {}
    for structure in structures:
        window = db.Region(structure.core)
        regions = {}
        for name, pair in LAYERS.items():
            index = sheet.find_layer(*pair)
            shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            regions[name] = (shapes & window).merged()
        regions.update(gate_regions(regions))
        found[(structure.rule.check, structure.role)] = regions
    return found


def check_sheet(tmp_path, known):
    structures = confirm_rules.draw(RULES, known)
    gds = confirm_rules.write_gds(structures, tmp_path / "sheet.gds")
    sheet = read_sheet(gds, structures)
    step = confirm_rules.grid_nm()
    for entry in RULES:
        value = known[entry.key]
        at = sheet[(entry.check, "at")]
        print(f"{entry.check:6} {entry.key:6} {entry.kind:9} value {value}")

        if entry.kind == "area":
            layer = entry.layers[0]
            past = sheet[(entry.check, "past")]
            at_box, past_box = at[layer].bbox(), past[layer].bbox()
            assert at[layer].area() == value
            assert past[layer].area() < value
            assert at_box.width() == past_box.width()
            assert at_box.height() - past_box.height() == step
            continue

        if entry.kind == "size":
            layer = entry.layers[0]
            for role, size in (("at", value), ("under", value - step), ("over", value + step)):
                cuts = [polygon.bbox() for polygon in sheet[(entry.check, role)][layer].each()]
                assert cuts and all(box.width() == size and box.height() == size for box in cuts), role
            continue

        # measure exactly at the value and exactly one step past it
        past = sheet[(entry.check, "past")]
        assert violations(entry, at, value) == 0
        assert violations(entry, at, value + 1) > 0
        assert violations(entry, past, value) > 0
        assert violations(entry, past, value - step) == 0
        assert violations(entry, past, value - step + 1) > 0


def test_structures_at_and_past_each_value(tmp_path):
    known = values()
    print(f"{len(RULES)} rules from {layout.rules.rule_path()}")
    check_sheet(tmp_path, known)


def test_structures_follow_a_changed_rule_file(tmp_path, monkeypatch, fresh_rules):
    def widen(drc_rules):
        for key in {entry.key for entry in RULES}:
            drc_rules[key] = round(drc_rules[key] + 0.01, 4)

    root = kit_copy(tmp_path / "pdk", widen)
    monkeypatch.setenv("PDK_ROOT", str(root))
    layout.rules.rules.cache_clear()
    known = values()
    print("changed values:", known)
    check_sheet(tmp_path, known)


def test_structures_stay_apart():
    structures = confirm_rules.draw()
    for index, structure in enumerate(structures):
        assert structure.box.contains(structure.core.p1) and structure.box.contains(structure.core.p2)
        for other in structures[index + 1:]:
            gap = max(other.box.left - structure.box.right, structure.box.left - other.box.right,
                      other.box.bottom - structure.box.top, structure.box.bottom - other.box.top)
            assert gap >= 2000, (structure.name, other.name)


# Judging markers

def marker_inside(structure):
    box = structure.core
    return db.Box(box.left, box.bottom, box.left + 10, box.bottom + 10)


def test_judge_reasons():
    structures = confirm_rules.draw()
    by_name = {structure.name: structure for structure in structures}
    markers = []
    for structure in structures:
        if structure.role != "at":
            markers.append((structure.rule.check, marker_inside(structure)))

    # spoil five rules in five ways
    markers.append(("Act.a", marker_inside(by_name["Act.a at the value"])))
    markers.append(("LU.b", marker_inside(by_name["Gat.c at the value"])))
    markers = [marker for marker in markers if marker != ("Cnt.a", marker_inside(by_name["Cnt.a one step over"]))]
    markers.append(("M1.b", marker_inside(by_name["M1.a past the value"])))
    markers.append(("Gat.d", db.Box(-50000, -50000, -49990, -49990)))

    outside = confirm_rules.attribute(structures, markers)
    verdicts = confirm_rules.judge(RULES, structures, outside)
    for key, result in verdicts.items():
        print(key, result["verdict"], result["reason"])
    assert verdicts["Act.a"]["reason"] == "Act.a fired at the value"
    assert verdicts["Gat.c"]["reason"] == "stray check LU.b on the at-value structure"
    assert verdicts["Cnt.a"]["reason"] == "Cnt.a missed the structure one step over"
    assert verdicts["M1.b"]["reason"] == "M1.b fired on another structure, M1.a past the value"
    assert verdicts["Gat.d"]["reason"] == "Gat.d fired outside every structure"
    assert verdicts["M1.a"]["verdict"] == CONFIRMED
    assert verdicts["M1.a"]["past"]["past"] == ["M1.a", "M1.b"]
    spoiled = {"Act.a", "Gat.c", "Cnt.a", "M1.b", "Gat.d"}
    assert {key for key, result in verdicts.items() if result["verdict"] == NOT_CONFIRMED} == spoiled


# Runs through a stand-in DRC script

def fake_env(**settings):
    env = dict(os.environ)
    env.update(settings)
    return env


def crafted_database(path, checks, markers=()):
    database = rdb.ReportDatabase("crafted")
    database.top_cell_name = TOP
    cell = database.create_cell(TOP)
    categories = {check: database.create_category(check) for check in checks}
    for check, box in markers:
        item = database.create_item(cell.rdb_id(), categories[check].rdb_id())
        item.add_value(db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    database.save(str(path))
    return path


@pytest.mark.parametrize("tools, missing", [((), "python3"), (("python3",), "klayout")])
def test_path_without_drc_tools_exits_2(tmp_path, tools, missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    result = run_confirm(tmp_path, env=fake_env(PATH=str(folder)))
    assert result.returncode == 2
    assert f"{missing} is not on PATH" in result.stderr


def test_bogus_drc_script_exits_2(tmp_path):
    result = run_confirm(tmp_path, "--drc-script", tmp_path / "nowhere" / "run_drc.py")
    assert result.returncode == 2
    assert "DRC script is missing" in result.stderr


def test_drc_that_stops_exits_2(tmp_path):
    result = run_confirm(tmp_path, "--drc-script", FAKE_DRC, env=fake_env(CONFIRM_FAKE_MODE="crash"))
    assert result.returncode == 2
    assert "did not complete" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_no_report_database_exits_2(tmp_path):
    result = run_confirm(tmp_path, "--drc-script", FAKE_DRC, env=fake_env(CONFIRM_FAKE_MODE="silent"))
    assert result.returncode == 2
    assert "no report database" in result.stderr


def test_missing_category_exits_2(tmp_path):
    checks = [entry.check for entry in RULES if entry.check != "Gat.c"]
    report = crafted_database(tmp_path / "crafted.lyrdb", checks)
    result = run_confirm(tmp_path, "--drc-script", FAKE_DRC, env=fake_env(CONFIRM_FAKE_REPORT=str(report)))
    assert result.returncode == 2
    assert "no category Gat.c" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_garbled_report_exits_2(tmp_path):
    result = run_confirm(tmp_path, "--drc-script", FAKE_DRC, env=fake_env(CONFIRM_FAKE_REPORT=str(GARBLED)))
    assert result.returncode == 2
    assert "cannot read the report database" in result.stderr


def test_missing_rule_key_exits_2(tmp_path):
    root = kit_copy(tmp_path / "pdk", lambda drc_rules: drc_rules.pop("Cnt_e"))
    result = run_confirm(tmp_path, env=fake_env(PDK_ROOT=str(root)))
    assert result.returncode == 2
    assert "Cnt_e" in result.stderr


def test_report_from_a_crafted_database(tmp_path):
    structures = confirm_rules.draw()
    markers = [(structure.rule.check, marker_inside(structure)) for structure in structures if structure.role != "at"]
    stray = next(structure for structure in structures if structure.name == "Cnt.c at the value")
    markers.append(("LU.b", marker_inside(stray)))
    markers.append(("LU.a", db.Box(-50000, -50000, -49990, -49990)))
    checks = {entry.check for entry in RULES} | {"LU.a", "LU.b"}
    report = crafted_database(tmp_path / "crafted.lyrdb", sorted(checks), markers)
    result = run_confirm(tmp_path, "--drc-script", FAKE_DRC, env=fake_env(CONFIRM_FAKE_REPORT=str(report)))
    assert result.returncode == 0

    text = (tmp_path / "report.md").read_text()
    verdicts = json.loads((tmp_path / "out" / "verdicts.json").read_text())
    assert set(verdicts) == {entry.check for entry in RULES}
    assert verdicts["Cnt.c"] == {"key": "Cnt_c", "verdict": NOT_CONFIRMED,
                                 "reason": "stray check LU.b on the at-value structure"}
    assert all(result["verdict"] == CONFIRMED for check, result in verdicts.items() if check != "Cnt.c")
    assert "make lclayout-rules" in text.splitlines()[2]
    assert "| Cnt.c | Cnt_c | 0.07 |" in text
    assert "- Cnt.c (Cnt_c): stray check LU.b on the at-value structure." in text
    assert "1 marker lies outside every structure, from LU.a." in text


# The kit's DRC, once

def test_kit_drc_run(tmp_path):
    result = run_confirm(tmp_path)
    assert result.returncode == 0
    text = (tmp_path / "report.md").read_text()
    verdicts = json.loads((tmp_path / "out" / "verdicts.json").read_text())
    assert set(verdicts) == {entry.check for entry in RULES}

    verdict_table = text.split("## Rules lclayout cannot express")[0]
    rows = [line for line in verdict_table.splitlines() if line.startswith("| ") and not line.startswith("| Rule")]
    assert len(rows) == len(RULES)
    for check, key, reason in NOT_EXPRESSED:
        assert f"| {check} | {key or 'none'} | {reason} |" in text
    for entry in RULES:
        result = verdicts[entry.check]
        print(f"{entry.check:8} {result['verdict']:14} {result['reason']}")
        assert result["verdict"] in (CONFIRMED, NOT_CONFIRMED)
        row = next(row for row in rows if row.startswith(f"| {entry.check} | {entry.key} |"))
        assert row.endswith(f"| {result['verdict']} |")
        if result["verdict"] == NOT_CONFIRMED:
            assert result["reason"] and f"- {entry.check} ({entry.key}): {result['reason']}" in text
