# lclayout rule value tests

import ast
import copy
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import layout.rules
from layout.rules import RuleFileError
from lctech.rules import RULES, values

ROOT = Path(__file__).resolve().parents[1]
LCTECH_RULES = ROOT / "lctech" / "rules.py"

# Each rule of a group moves by this much times its index + 1
STEP_UM = 0.005
STEP_NM = 5
STEP_NM2 = 5000

GROUP_TESTS = {
    "activ": "test_activ_rules_follow_the_file",
    "gatpoly": "test_gatpoly_rules_follow_the_file",
    "psd": "test_psd_rules_follow_the_file",
    "cont": "test_cont_rules_follow_the_file",
    "metal1": "test_metal1_rules_follow_the_file",
    "via1": "test_via1_rules_follow_the_file",
    "metal2": "test_metal2_rules_follow_the_file",
}


def distinct_keys(entries):
    return list(dict.fromkeys(entry.key for entry in entries))


def kind_of(key):
    return next(entry.kind for entry in RULES if entry.key == key)


def names(text, word):
    return re.search(rf"(?<![\w]){re.escape(word)}(?![\w])", text) is not None


@pytest.fixture
def kit_json():
    """The kit's rule file as read from the real PDK_ROOT."""
    layout.rules.rules.cache_clear()
    path = layout.rules.rule_path()
    print(f"kit rule file {path}")
    return json.loads(path.read_text())


@pytest.fixture
def kit_file(tmp_path, monkeypatch):
    """Write a rule file under a temporary PDK_ROOT and point layout.rules at it."""
    root = tmp_path / "pdk"

    def write(text):
        path = root / layout.rules.RULE_FILE
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        monkeypatch.setenv("PDK_ROOT", str(root))
        layout.rules.rules.cache_clear()
        return path

    yield write
    layout.rules.rules.cache_clear()


# Values from the kit's file

def test_values_match_the_rule_file(kit_json):
    drc_rules = kit_json["drc_rules"]
    found = values()
    assert set(found) == set(distinct_keys(RULES))
    for entry in RULES:
        raw = drc_rules[entry.key]
        expected = round(raw * 1e6) if entry.kind == "area" else round(raw * 1e3)
        unit = "nm^2" if entry.kind == "area" else "nm"
        print(f"{entry.key:6} {entry.kind:9} file {raw} um -> {found[entry.key]} {unit}")
        assert isinstance(found[entry.key], int)
        assert found[entry.key] == expected


def test_unit_conversion_by_hand(kit_json, kit_file):
    changed = copy.deepcopy(kit_json)
    changed["drc_rules"]["Act_b"] = 0.21
    changed["drc_rules"]["M1_d"] = 0.09
    kit_file(json.dumps(changed))
    found = values()
    print(f"Act_b 0.21 um -> {found['Act_b']} nm, M1_d 0.09 um^2 -> {found['M1_d']} nm^2")
    assert found["Act_b"] == 210
    assert found["M1_d"] == 90000


# Changed copies, one group at a time

def check_group(group, kit_json, kit_file):
    before = values()
    keys = distinct_keys(entry for entry in RULES if entry.group == group)
    assert keys, f"group {group} has no rules"

    # Move each rule of the group by a distinct amount
    changed = copy.deepcopy(kit_json)
    expected = dict(before)
    for index, key in enumerate(keys):
        changed["drc_rules"][key] = round(changed["drc_rules"][key] + STEP_UM * (index + 1), 6)
        step = STEP_NM2 if kind_of(key) == "area" else STEP_NM
        expected[key] = before[key] + step * (index + 1)
    kit_file(json.dumps(changed))

    found = values()
    for key in keys:
        print(f"{group}: {key} {before[key]} -> {found[key]} (expected {expected[key]})")
    assert found == expected


def test_activ_rules_follow_the_file(kit_json, kit_file):
    check_group("activ", kit_json, kit_file)


def test_gatpoly_rules_follow_the_file(kit_json, kit_file):
    check_group("gatpoly", kit_json, kit_file)


def test_psd_rules_follow_the_file(kit_json, kit_file):
    check_group("psd", kit_json, kit_file)


def test_cont_rules_follow_the_file(kit_json, kit_file):
    check_group("cont", kit_json, kit_file)


def test_metal1_rules_follow_the_file(kit_json, kit_file):
    check_group("metal1", kit_json, kit_file)


def test_via1_rules_follow_the_file(kit_json, kit_file):
    check_group("via1", kit_json, kit_file)


def test_metal2_rules_follow_the_file(kit_json, kit_file):
    check_group("metal2", kit_json, kit_file)


def test_each_group_has_a_test():
    groups = list(dict.fromkeys(entry.group for entry in RULES))
    print("groups of RULES:", ", ".join(groups))
    missing = [group for group in groups if GROUP_TESTS.get(group) not in globals()]
    assert not missing, f"rule groups without a test: {missing}"
    stale = sorted(set(GROUP_TESTS) - set(groups))
    assert not stale, f"tests for groups that RULES no longer has: {stale}"


# Broken rule files

def test_missing_rule_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layout.rules.rules.cache_clear()
    path = tmp_path / layout.rules.RULE_FILE
    with pytest.raises(RuleFileError) as error:
        values()
    print("missing file:", error.value)
    assert str(path) in str(error.value)


def test_garbled_rule_file(kit_file):
    path = kit_file('{"drc_rules": {"Act_a": 0.15,')
    with pytest.raises(RuleFileError) as error:
        values()
    print("garbled file:", error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("shape", ["other key", "array", "null"])
def test_rule_file_without_drc_rules(kit_json, kit_file, shape):
    drc_rules = kit_json["drc_rules"]
    text = {
        "other key": json.dumps({"rules": drc_rules}),
        "array": json.dumps([drc_rules]),
        "null": json.dumps({"drc_rules": None}),
    }[shape]
    path = kit_file(text)
    with pytest.raises(RuleFileError) as error:
        values()
    print(f"no drc_rules ({shape}):", error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("key", distinct_keys(RULES))
def test_rule_file_without_a_key(kit_json, kit_file, key):
    del kit_json["drc_rules"][key]
    path = kit_file(json.dumps(kit_json))
    with pytest.raises(RuleFileError) as error:
        values()
    print(f"without {key}:", error.value)
    assert names(str(error.value), key) or str(path) in str(error.value)


@pytest.mark.parametrize("value", ["0.15", None, [0.15], {"um": 0.15}, True],
                         ids=["string", "null", "list", "object", "boolean"])
def test_rule_with_no_number(kit_json, kit_file, value):
    key = RULES[0].key
    kit_json["drc_rules"][key] = value
    kit_file(json.dumps(kit_json))
    with pytest.raises(RuleFileError) as error:
        values()
    print(f"{key} = {json.dumps(value)}:", error.value)
    assert names(str(error.value), key)


@pytest.mark.parametrize("setting", ["unset", "empty"])
def test_pdk_root_not_set(monkeypatch, setting):
    if setting == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", "")
    layout.rules.rules.cache_clear()
    try:
        with pytest.raises(RuleFileError) as error:
            values()
    finally:
        layout.rules.rules.cache_clear()
    print(f"PDK_ROOT {setting}:", error.value)
    assert "PDK_ROOT" in str(error.value)


# lclayout stays out of the project's environment

def project_imports(path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            assert node.level == 0, f"{path} has a relative import"
            yield node.module
            yield from (f"{node.module}.{alias.name}" for alias in node.names)


def source_of(module):
    base = ROOT.joinpath(*module.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def test_rules_module_does_not_import_lclayout():
    # Follow the project's own modules from lctech/rules.py
    seen = set()
    pending = [LCTECH_RULES]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        modules = sorted(set(project_imports(path)))
        print(f"{path.relative_to(ROOT)}: {', '.join(modules)}")
        for module in modules:
            assert module.split(".")[0] != "lclayout", f"{path} imports {module}"
            local = source_of(module)
            if local is not None:
                pending.append(local)
    assert {ROOT / "layout" / "rules.py", ROOT / "layout" / "builder.py", ROOT / "layout" / "layers.py"} <= seen

    # Import it in a fresh interpreter and list what came in
    command = [sys.executable, "-c",
               "import sys, lctech.rules; print(sorted(m for m in sys.modules if m.split('.')[0] == 'lclayout'))"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print("fresh import:", result.stdout.strip(), result.stderr[-2000:])
    assert result.returncode == 0
    assert result.stdout.strip() == "[]"
