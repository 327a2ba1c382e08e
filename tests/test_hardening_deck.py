# Hardening deck tests, netlist part

import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "hardening"
EXPECTED = tomllib.loads((CASES / "expected.toml").read_text())["case"]
PENDING = ROOT / "signoff" / "pending"
CANNOT_RUN = "hardening: cannot run:"

SPEC = importlib.util.spec_from_file_location("hardening_cases", ROOT / "tests" / "cases" / "hardening_cases.py")
hardening_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hardening_cases)


def misses():
    """Cases listed in signoff/pending as misses of the deck; they may fail without failing CI."""
    keys = set()
    for line in PENDING.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("plan:hardening:miss:"):
            keys.add(words[0].split(":", 3)[3])
    return keys


def deck(*args, out):
    command = [sys.executable, "-m", "decks.hardening", *map(str, args), "--out", str(out)]
    print("deck:", " ".join(command[3:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    report = None
    if (Path(out) / "hardening.json").is_file() and result.returncode != 2:
        report = json.loads((Path(out) / "hardening.json").read_text())
    return result, report


def cannot_run(result, words):
    assert result.returncode == 2
    assert CANNOT_RUN in result.stdout
    assert words in result.stdout


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def same_ring(found, expected):
    """One ring in the same order, from any node."""
    if len(found) != len(expected) or set(found) != set(expected):
        return False
    start = found.index(expected[0])
    return found[start:] + found[:start] == list(expected)


# Netlists of the plan's list

@pytest.mark.parametrize("case", EXPECTED, ids=lambda case: f"{case['cell']}{'-bare' if case.get('cannot_run') else ''}")
def test_case(case, tmp_path):
    key = case["cell"] + ("-bare" if case.get("cannot_run") else "")
    if key in misses():
        pytest.xfail(f"listed miss plan:hardening:miss:{key}")
    args = ["--netlist", CASES / case["netlist"], "--cells", case["cell"]]
    if case.get("liberty"):
        args += ["--liberty", CASES / case["liberty"]]
    elif case.get("controls"):
        args += ["--controls", ",".join(case["controls"])]
    result, report = deck(*args, out=tmp_path)
    if case.get("cannot_run"):
        cannot_run(result, "feedback cycle")
        return
    entry = report["cells"][case["cell"]]
    figures = entry["figures"]

    # rings and their direction
    assert len(entry["rings"]) == len(case["rings"])
    for expected in case["rings"]:
        assert any(same_ring(found, expected) for found in entry["rings"]), (expected, entry["rings"])

    # which slave node each master node writes
    writes = sorted([item["master"], item["slave"]] for item in entry["transfers"])
    assert writes == sorted(case.get("writes", []))
    if case.get("writes"):
        assert {item["inverting"] for item in entry["transfers"]} == {case["inverting"]}

    # loops
    assert figures["unhardened_loops"] == case["unhardened_loops"]
    assert figures["keepers"] == case["keepers"]
    unhardened = [set(loop["nets"]) for loop in entry["loops"] if loop["verdict"] == "finding"]
    for nets in case.get("unhardened_nets", []):
        assert any(set(nets) <= found for found in unhardened), (nets, unhardened)
    assert figures["control_path_findings"] == case["control_findings"]
    assert result.returncode == (1 if case["unhardened_loops"] or case["control_findings"] else 0)
    assert entry["kind"] == ("storage" if case["rings"] or case["unhardened_loops"] else "combinational")


def test_every_case_netlist_has_an_expectation():
    listed = {case["netlist"] for case in EXPECTED}
    assert listed == {path.name for path in CASES.glob("*.cdl")}


def test_ck_clock_without_liberty_is_not_combinational(tmp_path):
    result, _ = deck("--netlist", CASES / "plain_dff_ck.cdl", out=tmp_path)
    cannot_run(result, "feedback cycle among its stages but no clock or reset pin")


def test_ck_clock_by_control_list(tmp_path):
    result, report = deck("--netlist", CASES / "plain_dff_ck.cdl", "--controls", "CK", out=tmp_path)
    assert report["cells"]["plain_dff_ck"]["figures"]["unhardened_loops"] == 2


def test_plain_latch_inside_a_ring_is_no_dice(tmp_path):
    netlist = write(tmp_path, "plain_in_ring.cdl", hardening_cases.plain_latch_in_ring())
    result, report = deck("--netlist", netlist, "--controls", "CLK", out=tmp_path / "out")
    entry = report["cells"]["plain_in_ring"]
    assert entry["rings"] == []
    assert entry["figures"]["unhardened_loops"] == 1
    assert result.returncode == 1


def test_transfer_direction_and_sense(tmp_path):
    """Clocked inverters invert and are driven by the master; transmission gates keep the value."""
    for cell, inverting in (("dice_dff_clkinv", True), ("dice_dff_tg", False)):
        _, report = deck("--netlist", CASES / f"{cell}.cdl", "--controls", "CLK", out=tmp_path / cell)
        transfers = report["cells"][cell]["transfers"]
        assert [(item["master"], item["slave"]) for item in transfers] == [(f"M{i}", f"S{i}") for i in range(1, 5)]
        assert all(item["inverting"] is inverting for item in transfers)


def test_reset_paths(tmp_path):
    _, report = deck("--netlist", CASES / "dice_latch_reset.cdl", "--controls", "CLK,RESET_B", out=tmp_path)
    paths = report["cells"]["dice_latch_reset"]["control_paths"]
    kinds = sorted((path["node"], path["kind"]) for path in paths)
    assert kinds == sorted([(f"X{i}", kind) for i in range(1, 5) for kind in ("reset", "write")])
    for path in paths:
        assert len(path["switches"]) == 2 and path["finding"] is None


def test_one_chain_names_the_path(tmp_path):
    _, report = deck("--netlist", CASES / "dice_latch_one_chain.cdl", "--controls", "CLK", out=tmp_path)
    found = [path for path in report["cells"]["dice_latch_one_chain"]["control_paths"] if path["finding"]]
    assert [(path["node"], path["kind"]) for path in found] == [("X2", "write")]


def test_bench_prints_figures_and_exits_0(tmp_path):
    result, _ = deck("--netlist", CASES / "plain_dff.cdl", "--controls", "CLK", "--bench", "1", out=tmp_path)
    assert result.returncode == 0
    assert "unhardened_loops = 2" in result.stdout
    assert "control_path_findings = 0" in result.stdout


def test_bench_takes_one_cell(tmp_path):
    netlist = write(tmp_path, "two.cdl", hardening_cases.nand(2) + hardening_cases.nand(3))
    result, _ = deck("--netlist", netlist, "--bench", "1", out=tmp_path / "out")
    cannot_run(result, "bench mode takes one cell")


# Roles from Liberty

def test_liberty_names_the_ck_clock(tmp_path):
    liberty = write(tmp_path, "ck.lib", hardening_cases.dff_liberty("plain_dff_ck", "CK"))
    _, report = deck("--netlist", CASES / "plain_dff_ck.cdl", "--liberty", liberty, out=tmp_path / "out")
    entry = report["cells"]["plain_dff_ck"]
    assert entry["controls"] == {"CK": "clock"}
    assert entry["control_source"] == "Liberty"
    assert entry["figures"]["unhardened_loops"] == 2


def test_statetable_clock_alone(tmp_path):
    """A clock gate whose clock has no clock mark and appears only in its statetable."""
    liberty = write(tmp_path, "gate.lib", hardening_cases.statetable_gate(
        ["L L : - : L", "L H : - : H", "H - : - : N"]))
    _, report = deck("--netlist", KIT_CDL, "--liberty", liberty, "--cells", "sg13g2_lgcp_1", out=tmp_path / "out")
    entry = report["cells"]["sg13g2_lgcp_1"]
    assert entry["controls"] == {"CLK": "clock"}
    assert entry["figures"]["unhardened_loops"] == 1


def test_statetable_without_a_holding_input_names_no_clock(tmp_path):
    """Without a row where one input alone holds the state, no clock is named and the loop is exit 2."""
    liberty = write(tmp_path, "gate.lib", hardening_cases.statetable_gate(
        ["L L : - : L", "L H : - : H", "H L : - : N", "H H : - : N"]))
    result, _ = deck("--netlist", KIT_CDL, "--liberty", liberty, "--cells", "sg13g2_lgcp_1", out=tmp_path / "out")
    cannot_run(result, "feedback cycle")


def test_garbled_statetable_row(tmp_path):
    liberty = write(tmp_path, "gate.lib", hardening_cases.statetable_gate(["L L : - : L", "L H : H", "H - : - : N"]))
    result, _ = deck("--netlist", KIT_CDL, "--liberty", liberty, "--cells", "sg13g2_lgcp_1", out=tmp_path / "out")
    cannot_run(result, "statetable row")


def test_liberty_storage_without_a_loop(tmp_path):
    netlist = write(tmp_path, "nand.cdl", hardening_cases.nand(2))
    liberty = write(tmp_path, "nand.lib", hardening_cases.liberty([hardening_cases.liberty_cell(
        "nand2", {"A0": ("input", "clock : true; "), "A1": "input", "Y": "output"},
        '    ff (IQ, IQN) { clocked_on : "A0"; next_state : "A1"; }')]))
    result, _ = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "no storage loop is found")


def test_liberty_bus_holder_without_a_loop(tmp_path):
    netlist = write(tmp_path, "inv.cdl", hardening_cases.inverters(1))
    liberty = write(tmp_path, "inv.lib", hardening_cases.liberty([hardening_cases.liberty_cell(
        "inverters1", {"C0": "input", "Y0": ("inout", "driver_type : bus_hold; ")})]))
    result, _ = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "marks Y0 bus_hold, but no storage loop holds it")


# Bus holders

def test_bus_holder_is_judged(tmp_path):
    netlist = write(tmp_path, "holder.cdl", hardening_cases.holder("holder", "SH"))
    liberty = write(tmp_path, "holder.lib", hardening_cases.holder_liberty("holder", ["SH"]))
    result, report = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    entry = report["cells"]["holder"]
    assert entry["figures"]["unhardened_loops"] == 1
    assert [loop["levels"] for loop in entry["loops"]] == [["any"]]
    assert result.returncode == 1


def test_bus_hold_mark_does_not_excuse_a_flip_flop(tmp_path):
    """A plain master before a DICE slave, with a Liberty that names no clock and marks Q bus_hold."""
    liberty = write(tmp_path, "hold.lib", hardening_cases.hold_only_liberty("plain_master_dice_slave"))
    result, _ = deck("--netlist", CASES / "plain_master_dice_slave.cdl", "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "feedback cycle among its stages but no clock or reset pin")


def test_holder_named_like_a_clock(tmp_path):
    """Without Liberty the rule file takes GATE as a control pin, which lies on a channel here."""
    netlist = write(tmp_path, "hold_gate.cdl", hardening_cases.holder("hold_gate", "GATE"))
    result, _ = deck("--netlist", netlist, out=tmp_path / "out")
    cannot_run(result, "control pin GATE lies on a transistor channel")
    result, _ = deck("--netlist", KIT_CDL, "--cells", "sg13g2_sighold", "--controls", "SH", out=tmp_path / "kit")
    cannot_run(result, "control pin SH lies on a transistor channel")


def test_dice_holder_ring_node_on_a_port(tmp_path):
    netlist = write(tmp_path, "dice_holder.cdl", hardening_cases.dice_holder())
    liberty = write(tmp_path, "dice_holder.lib", hardening_cases.holder_liberty("dice_holder", ["SH"]))
    result, report = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    entry = report["cells"]["dice_holder"]
    assert entry["figures"]["unhardened_loops"] == 0
    assert entry["figures"]["control_path_findings"] == 1
    assert "ring node SH is a port" in entry["checks"]["control_paths"]["findings"][0]["text"]
    assert result.returncode == 1


def test_holder_control_paths_not_checked(tmp_path):
    """With no clock or reset pin no switch is known, so the ring's control paths are not checked."""
    netlist = write(tmp_path, "ring_holder.cdl", hardening_cases.ring_and_holder())
    liberty = write(tmp_path, "ring_holder.lib", hardening_cases.holder_liberty("ring_holder", ["SH"]))
    result, report = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    entry = report["cells"]["ring_holder"]
    assert entry["checks"]["control_paths"]["state"] == "not checked"
    assert "no clock or reset pin" in entry["checks"]["control_paths"]["reason"]
    assert [loop["verdict"] for loop in entry["loops"]] == ["finding", "hardened"]
    assert result.returncode == 1


def test_three_state_bus_holder_needs_its_enable(tmp_path):
    """Its enable is no control pin in the Liberty, so the cell is refused; named as a control it is judged."""
    netlist = write(tmp_path, "tristate.cdl", hardening_cases.tristate_holder())
    liberty = write(tmp_path, "tristate.lib", hardening_cases.liberty([hardening_cases.liberty_cell(
        "tristate_holder", {"A": "input", "EN": "input", "Z": ("inout", "driver_type : bus_hold; ")})]))
    result, _ = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "liberty")
    cannot_run(result, "feedback cycle")
    result, report = deck("--netlist", netlist, "--controls", "EN", out=tmp_path / "controls")
    entry = report["cells"]["tristate_holder"]
    assert [(loop["nets"], loop["levels"]) for loop in entry["loops"]] == [(["Z", "ZH"], ["EN=0"])]
    assert result.returncode == 1


def test_bus_hold_pin_on_no_loop(tmp_path):
    netlist = write(tmp_path, "idle.cdl", hardening_cases.holder_with_idle_pin())
    liberty = write(tmp_path, "idle.lib", hardening_cases.holder_liberty("idle_holder", ["SH", "SH2"]))
    result, _ = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "marks SH2 bus_hold, but no storage loop holds it")


def test_bus_hold_pin_missing_from_the_netlist(tmp_path):
    netlist = write(tmp_path, "holder.cdl", hardening_cases.holder("holder", "SH"))
    liberty = write(tmp_path, "holder.lib", hardening_cases.holder_liberty("holder", ["SH", "SHX"]))
    result, _ = deck("--netlist", netlist, "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "bus_hold pin SHX is not a port of the netlist")


def test_liberty_control_that_the_netlist_lacks(tmp_path):
    liberty = write(tmp_path, "ck.lib", hardening_cases.dff_liberty("plain_dff_ck", "CLK"))
    result, _ = deck("--netlist", CASES / "plain_dff_ck.cdl", "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "is not a port of the netlist")


def test_liberty_without_the_cell(tmp_path):
    liberty = write(tmp_path, "other.lib", hardening_cases.dff_liberty("other_dff", "CK"))
    result, _ = deck("--netlist", CASES / "plain_dff_ck.cdl", "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, "has no cell plain_dff_ck")


def test_liberty_and_control_list_together(tmp_path):
    liberty = write(tmp_path, "ck.lib", hardening_cases.dff_liberty("plain_dff_ck", "CK"))
    result, _ = deck("--netlist", CASES / "plain_dff_ck.cdl", "--liberty", liberty, "--controls", "CK",
                     out=tmp_path / "out")
    cannot_run(result, "not both")


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("", "is empty"),
    ("library (cut) {\n  cell (plain_dff_ck) {\n    pin (CK) { direction : input;\n", "cannot be read"),
    ("cell (plain_dff_ck) { area : 1; }\n", "no library group"),
], ids=["missing", "empty", "cut", "no-library"])
def test_bad_liberty(tmp_path, text, words):
    liberty = tmp_path / "bad.lib"
    if text is not None:
        liberty.write_text(text)
    result, _ = deck("--netlist", CASES / "plain_dff_ck.cdl", "--liberty", liberty, out=tmp_path / "out")
    cannot_run(result, words)


# The kit's cells

@pytest.mark.parametrize("cell, loops", [
    ("sg13g2_dfrbpq_1", 2),
    ("sg13g2_dlhq_1", 1),
    ("sg13g2_lgcp_1", 1),
    ("sg13g2_slgcp_1", 1),
    ("sg13g2_nand3_1", None),
    ("sg13g2_xor2_1", None),
])
def test_kit_cell(tmp_path, cell, loops):
    result, report = deck("--netlist", KIT_CDL, "--liberty", KIT_LIBERTY, "--cells", cell, out=tmp_path)
    entry = report["cells"][cell]
    assert entry["rings"] == []
    if loops is None:
        assert entry["kind"] == "combinational"
        assert result.returncode == 0
    else:
        assert entry["kind"] == "storage"
        assert entry["figures"]["unhardened_loops"] == loops
        assert all(loop["verdict"] == "finding" for loop in entry["loops"])
        assert result.returncode == 1


def test_kit_flip_flop_by_rule_file_names(tmp_path):
    """Without Liberty the rule file's CLK and RESET_B are taken, with the same loops."""
    _, report = deck("--netlist", KIT_CDL, "--cells", "sg13g2_dfrbpq_1", out=tmp_path)
    entry = report["cells"]["sg13g2_dfrbpq_1"]
    assert entry["control_source"] == "rule file"
    assert sorted(entry["controls"]) == ["CLK", "RESET_B"]
    assert entry["figures"]["unhardened_loops"] == 2


def test_kit_bus_holder(tmp_path):
    result, report = deck("--netlist", KIT_CDL, "--liberty", KIT_LIBERTY, "--cells", "sg13g2_sighold", out=tmp_path)
    assert report["cells"]["sg13g2_sighold"]["figures"]["unhardened_loops"] == 1
    result, _ = deck("--netlist", KIT_CDL, "--cells", "sg13g2_sighold", out=tmp_path / "bare")
    cannot_run(result, "feedback cycle")


def test_kit_library(tmp_path):
    """Every kit cell with a Liberty storage group is flagged, and no other cell is."""
    sys.path.insert(0, str(ROOT))
    from decks.liberty import read_liberty
    _, cells = read_liberty(KIT_LIBERTY)
    result, report = deck("--netlist", KIT_CDL, "--liberty", KIT_LIBERTY, out=tmp_path)
    assert result.returncode == 1
    for name, entry in report["cells"].items():
        storage = bool(cells[name].sequential or cells[name].bus_hold)
        assert (entry["figures"].get("unhardened_loops", 0) > 0) == storage, name
        assert entry["kind"] in (("storage",) if storage else ("combinational", "not analysed")), name


# Inputs the deck cannot read

def test_missing_netlist(tmp_path):
    result, _ = deck("--netlist", tmp_path / "none.cdl", out=tmp_path / "out")
    cannot_run(result, "is missing")


def test_empty_netlist(tmp_path):
    result, _ = deck("--netlist", write(tmp_path, "empty.cdl", ""), out=tmp_path / "out")
    cannot_run(result, "is empty")


def test_garbled_netlist(tmp_path):
    text = hardening_cases.nand(2).replace("MN1", "@@ MN1")
    result, _ = deck("--netlist", write(tmp_path, "garbled.cdl", text), out=tmp_path / "out")
    cannot_run(result, "cannot be read")


def test_absent_cell(tmp_path):
    result, _ = deck("--netlist", CASES / "plain_dff.cdl", "--cells", "plain_dff,nand9", out=tmp_path)
    cannot_run(result, "has no subcircuit nand9")


def test_control_pin_the_cell_lacks(tmp_path):
    result, _ = deck("--netlist", CASES / "plain_dff.cdl", "--controls", "CLK,RESET_B", out=tmp_path)
    cannot_run(result, "has no control pin RESET_B")


def test_device_class_in_no_list(tmp_path):
    result, _ = deck("--netlist", write(tmp_path, "hv.cdl", hardening_cases.high_voltage_device()), out=tmp_path / "out")
    cannot_run(result, "sg13_hv_nmos")


def test_feedback_on_data_inputs_alone(tmp_path):
    result, _ = deck("--netlist", write(tmp_path, "sr.cdl", hardening_cases.cross_coupled_nand()), out=tmp_path / "out")
    cannot_run(result, "feedback cycle")


@pytest.mark.parametrize("rules, words", [
    ("[spacing]\nmin_um = 3.0\n", "lacks spacing.basis"),
    ("[spacing\n", "cannot be read"),
], ids=["lacking", "garbled"])
def test_bad_rule_file(tmp_path, rules, words):
    path = write(tmp_path, "rules.toml", rules)
    result, _ = deck("--netlist", CASES / "plain_dff.cdl", "--rules", path, out=tmp_path / "out")
    cannot_run(result, words)


# Limits of the rule file, one step each side

def test_series_limit(tmp_path):
    at_limit = write(tmp_path, "nand8.cdl", hardening_cases.nand(8))
    result, report = deck("--netlist", at_limit, out=tmp_path / "eight")
    assert result.returncode == 0 and report["cells"]["nand8"]["kind"] == "combinational"
    past = write(tmp_path, "nand9.cdl", hardening_cases.nand(9))
    result, _ = deck("--netlist", past, out=tmp_path / "nine")
    cannot_run(result, "longer than the rule file's 8 devices")


def test_control_pin_limit(tmp_path):
    for count, code in ((6, 0), (7, 2)):
        netlist = write(tmp_path, f"inv{count}.cdl", hardening_cases.inverters(count))
        controls = ",".join(f"C{index}" for index in range(count))
        result, _ = deck("--netlist", netlist, "--controls", controls, out=tmp_path / str(count))
        assert result.returncode == code
    assert "more than the rule file's 6" in result.stdout


# KLayout's own Python

def test_klayout_run_matches_python(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    netlist = CASES / "dice_dff_tg.cdl"
    command = [klayout, "-zz", "-r", "decks/hardening.py", "-rd", f"netlist={netlist}", "-rd", "controls=CLK",
               "-rd", f"out={tmp_path / 'klayout'}"]
    print("klayout:", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    ours = json.loads((tmp_path / "klayout" / "hardening.json").read_text())["cells"]
    _, python = deck("--netlist", netlist, "--controls", "CLK", out=tmp_path / "python")
    for key in ("rings", "transfers", "loops", "control_paths", "figures"):
        assert ours["dice_dff_tg"][key] == python["cells"]["dice_dff_tg"][key], key
