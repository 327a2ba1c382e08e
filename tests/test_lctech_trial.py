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


def trial_cells():
    print(f"reading {TRIAL}")
    cells = json.loads(TRIAL.read_text())
    assert cells, "the trial judged no cell"
    return cells


def test_every_unclean_trial_cell_is_pending():
    cells = trial_cells()
    unclean = {f"plan:lclayout:trial:{cell}" for cell, value in cells.items() if not value["clean"]}
    listed = pending_keys("plan:lclayout:trial:")
    print(f"not clean {sorted(unclean)}, listed {sorted(listed)}")
    assert listed == unclean


def test_trial_ran_every_seed():
    for cell, value in trial_cells().items():
        print(f"{cell}: seeds {sorted(value['seeds'])}")
        assert sorted(value["seeds"]) == [str(seed) for seed in trial.SEEDS]


def test_trial_clean_follows_each_seed():
    for cell, value in trial_cells().items():
        runs = value["seeds"].values()
        clean = all(run["findings"] is not None and not any(run["findings"].values()) and not run["abutment"]
                    and not run["template"] for run in runs)
        print(f"{cell}: clean {clean}, recorded {value['clean']}, choice {value['choice']}")
        assert value["clean"] == clean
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


# Choice rule

def seed_run(sites=5, drc=(), template=(), abutment=(), built=True):
    findings = {"drc": list(drc), "lvs": [], "lef": []} if built else None
    return {"exit": 0 if built else 1, "errors": [] if built else ["no terminal"], "placement": [],
            "findings": findings, "abutment": list(abutment), "template": list(template),
            **({"sites": sites} if built else {})}


def cell_result(runs, sites_klayout=5):
    return {"sites_klayout": sites_klayout, "seeds": dict(enumerate(runs))}


def test_choice_clean_at_every_seed():
    choice, reason = trial.choose(cell_result([seed_run(), seed_run(), seed_run()]))
    print(choice, reason)
    assert choice == "lclayout"


def test_choice_one_seed_with_a_marker():
    runs = [seed_run(), seed_run(drc=[("inv_1/M1.b", "KLayout: 1 of 'M1.b'")]), seed_run()]
    choice, reason = trial.choose(cell_result(runs))
    print(choice, reason)
    assert choice == "klayout.db"
    assert "the kit's DRC fails at seed 1" in reason


def test_choice_template_finding():
    runs = [seed_run(template=[("signal_pins", "pin A: the nearest landing is 0.2 um from track point")])] * 3
    choice, reason = trial.choose(cell_result(runs))
    print(choice, reason)
    assert choice == "klayout.db"
    assert "signal_pins at seeds 0, 1 and 2" in reason


def test_choice_one_site_wider():
    choice, reason = trial.choose(cell_result([seed_run(), seed_run(sites=6), seed_run()]))
    print(choice, reason)
    assert choice == "klayout.db"
    assert "6 sites wide against 5" in reason


def test_choice_abutment_and_missing_cell():
    runs = [seed_run(abutment=[("rows/M1.b", "KLayout: 2 of 'M1.b'")]), seed_run(built=False), seed_run()]
    choice, reason = trial.choose(cell_result(runs))
    print(choice, reason)
    assert choice == "klayout.db"
    assert "no cell at seed 1" in reason and "abutment fails at seed 0" in reason


def test_report_repeats_and_holds_no_run_time(tmp_path):
    runs = [seed_run(template=[("signal_pins", "pin A: off")]), seed_run(), seed_run()]
    for run in runs:
        run.update(wall_s=1.5, cpu_s=2.5)
    result = cell_result(runs)
    result["choice"], result["reason"] = trial.choose(result)
    trial.write_report(tmp_path / "first.md", {"inv_1": result}, [0, 1, 2])
    trial.write_report(tmp_path / "second.md", {"inv_1": result}, [0, 1, 2])
    text = (tmp_path / "first.md").read_text()
    print(text)
    assert text == (tmp_path / "second.md").read_text()
    assert "| inv_1 | 2 | 0 | clean |" in text
    assert " s wall" not in text and "CPU" not in text and "1.5" not in text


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


def fake_template(folder, monkeypatch, text, exit_code):
    """A Python that leaves `text` as the template deck's JSON and exits with exit_code."""
    command = folder / "python"
    command.write_text(f"#!/bin/sh\nmkdir -p {folder / 'deck'}\ncat > {folder / 'deck' / 'template.json'} <<'END'\n"
                       f"{text}\nEND\nexit {exit_code}\n")
    command.chmod(0o755)
    monkeypatch.setattr(trial.sys, "executable", str(command))


def test_template_findings_read(tmp_path, monkeypatch):
    checks = {"signal_pins": {"state": "findings", "findings": [{"text": "pin A: off the track"}]},
              "height": {"state": "clean", "findings": []}}
    fake_template(tmp_path, monkeypatch, json.dumps({"cells": {"inv_1": {"checks": checks}}}), 1)
    found = trial.run_template("inv_1.gds", "inv_1", "inv_1.lef", "inv_1.cdl", tmp_path / "deck")
    print(found)
    assert found == [("signal_pins", "pin A: off the track")]


def test_template_deck_failure_stops(tmp_path, monkeypatch):
    fake_template(tmp_path, monkeypatch, "{}", 2)
    with pytest.raises(TrialError, match="exited 2"):
        trial.run_template("inv_1.gds", "inv_1", "inv_1.lef", "inv_1.cdl", tmp_path / "deck")


def test_template_exit_against_findings(tmp_path, monkeypatch):
    fake_template(tmp_path, monkeypatch, json.dumps({"cells": {"inv_1": {"checks": {}}}}), 1)
    with pytest.raises(TrialError, match="exited 1 with 0 findings"):
        trial.run_template("inv_1.gds", "inv_1", "inv_1.lef", "inv_1.cdl", tmp_path / "deck")


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TrialError, match="signoff is not on PATH"):
        trial.run_signoff(tmp_path)
