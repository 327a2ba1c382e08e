# lclayout trial tests

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lctech import trial
from lctech.trial import TrialError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
VERDICTS = ROOT / "build" / "lclayout_rules" / "verdicts.json"
TRIAL = ROOT / "build" / "lclayout" / "trial.json"


def pending_keys(prefix):
    keys = set()
    for line in PENDING.read_text().splitlines():
        words = line.split()
        if words and not line.startswith("#") and words[0].startswith(prefix):
            keys.add(words[0])
    return keys


def fake_checks(drc_items, lvs_items=None, lef_items=None):
    return {
        "drc": {"status": "fail", "items": drc_items},
        "lvs": {"status": "pass", "items": lvs_items or [{"name": "inv_1", "status": "pass", "text": "match"}]},
        "lef": {"status": "pass", "items": lef_items or [{"name": "inv_1/size", "status": "pass", "text": "ok"}]},
        "abutment": {"status": "pass", "items": [{"name": "rows", "status": "pass", "text": "no violation"}]},
    }


# Pending list against the last runs

def test_every_unconfirmed_rule_is_pending():
    print(f"reading {VERDICTS}")
    verdicts = json.loads(VERDICTS.read_text())
    assert verdicts, "the confirmation run judged no rule"
    misses = {f"plan:lclayout:rule:{check}" for check, result in verdicts.items() if result["verdict"] != "CONFIRMED"}
    listed = pending_keys("plan:lclayout:rule:")
    print(f"unconfirmed {sorted(misses)}, listed {sorted(listed)}")
    assert listed == misses


def test_every_unclean_trial_cell_is_pending():
    print(f"reading {TRIAL}")
    result = json.loads(TRIAL.read_text())
    cells = {name: value for name, value in result.items() if name != "abutment"}
    assert cells, "the trial judged no cell"
    unclean = set()
    for cell, value in cells.items():
        findings = value["findings"]
        if findings is None or any(findings.values()) or result["abutment"]:
            unclean.add(f"plan:lclayout:trial:{cell}")
    listed = pending_keys("plan:lclayout:trial:")
    print(f"not clean {sorted(unclean)}, listed {sorted(listed)}")
    assert listed == unclean


def test_trial_choice_follows_findings():
    result = json.loads(TRIAL.read_text())
    for cell, value in result.items():
        if cell == "abutment":
            continue
        clean = value["findings"] is not None and not any(value["findings"].values()) and not result["abutment"]
        print(f"{cell}: clean {clean}, choice {value['choice']}")
        if not clean:
            assert value["choice"] == "klayout.db"


# Netlist copy

def test_netlist_copy_renames_models(tmp_path):
    cdl = tmp_path / "inv_1.cdl"
    cdl.write_text(".SUBCKT inv_1 A Y VDD VSS\n"
                   "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n\n"
                   "MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n\n"
                   ".ENDS\n")
    text = trial.netlist_copy(cdl, "inv_1", tmp_path / "out").read_text()
    print(text)
    assert " pmos " in text and " nmos " in text and "sg13_lv" not in text


def test_netlist_copy_refuses_unknown_model(tmp_path):
    cdl = tmp_path / "inv_1.cdl"
    cdl.write_text(".SUBCKT inv_1 A Y VDD VSS\nMP0 Y A VDD VDD sg13_hv_pmos w=1u l=450n\n.ENDS\n")
    with pytest.raises(TrialError, match="sg13_hv_pmos"):
        trial.netlist_copy(cdl, "inv_1", tmp_path / "out")


# lclayout run

def test_missing_environment_fails(tmp_path):
    with pytest.raises(TrialError, match="make lclayout-env"):
        trial.run_lclayout("inv_1", tmp_path / "inv_1.sp", tmp_path / "raw", tmp_path / "no_environment")


def test_command_exits_2_without_environment(tmp_path):
    print("running the trial with an environment that does not exist")
    result = subprocess.run(
        [sys.executable, "-m", "lctech.trial", "nand3_sym_1", "--out", str(tmp_path / "out"),
         "--environment", str(tmp_path / "none"), "--report", str(tmp_path / "report.md")],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    print(result.stderr)
    assert result.returncode == 2
    assert "lclayout-env" in result.stderr
    assert not (tmp_path / "report.md").exists()


# Judging signoff's items

def test_judge_reads_failed_rules():
    checks = fake_checks([{"name": "inv_1/M1.b", "status": "fail", "text": "KLayout: 3 of 'M1.b' at (1, 2)"},
                          {"name": "inv_10/Act.b", "status": "fail", "text": "KLayout: 1 of 'Act.b' at (0, 0)"}])
    findings = trial.judge(checks, "inv_1")
    print(findings)
    assert findings["drc"] == [("inv_1/M1.b", "KLayout: 3 of 'M1.b' at (1, 2)")]
    assert findings["lvs"] == [] and findings["lef"] == []
    assert trial.marker_count(findings["drc"][0][1]) == 3


def test_judge_clean_cell():
    checks = fake_checks([{"name": "inv_1", "status": "pass", "text": "no violation"}])
    assert trial.judge(checks, "inv_1") == {"drc": [], "lvs": [], "lef": []}


def test_judge_without_item_fails():
    checks = fake_checks([{"name": "inv_10", "status": "pass", "text": "no violation"}])
    with pytest.raises(TrialError, match="drc check has no item for inv_1"):
        trial.judge(checks, "inv_1")


def fake_signoff(folder, monkeypatch, report_text, exit_code):
    """A signoff command that leaves `report_text` as its report."""
    report = folder / "build" / "signoff" / "lclayout" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(report_text)
    command = folder / "bin" / "signoff"
    command.parent.mkdir()
    command.write_text(f"#!/bin/sh\nexit {exit_code}\n")
    command.chmod(0o755)
    monkeypatch.setattr(trial, "ROOT", folder)
    monkeypatch.setenv("PATH", f"{command.parent}{os.pathsep}{os.environ['PATH']}")


def test_signoff_report_without_check_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, json.dumps({"checks": {"drc": {}, "lvs": {}, "lef": {}}}), 0)
    with pytest.raises(TrialError, match="no result for abutment"):
        trial.run_signoff(tmp_path)


def test_garbled_signoff_report_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "{ not json", 1)
    with pytest.raises(TrialError, match="cannot read"):
        trial.run_signoff(tmp_path)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TrialError, match="signoff is not on PATH"):
        trial.run_signoff(tmp_path)
