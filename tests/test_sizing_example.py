# Sizing worked example tests

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from decks import sizing_example, stacks

ROOT = Path(__file__).resolve().parents[1]
EXAMPLES = ROOT / "decks" / "examples"
NETLIST = EXAMPLES / "nor2_worked_example.cdl"
RATIO = EXAMPLES / "worked_example_ratio.json"
RULES = EXAMPLES / "worked_example_rules.toml"
CELL = "nor2_worked_example"
ROUNDED = "nor2_worked_example_rounded"

# C_L / (t V_DD) = 1 pF / (0.5 ns x 5 V)
SCALE = 1e-12 / (0.5e-9 * 5.0)

# step-input bracket with alpha_P = 0.9 / 5 = 0.18 and alpha_N = 0.8 / 5 = 0.16
HAND = {
    ("K_peff", "general"): SCALE * (0.08 / 0.82 ** 2 + math.log(1.54 / 0.1) / (2 * 0.82)),
    ("K_peff", "example"): SCALE * (0.08 / 0.82 + math.log(1.54 / 0.1) / (2 * 0.82)),
    ("K_Neff", "general"): SCALE * (0.06 / 0.84 ** 2 + math.log(1.58 / 0.1) / (2 * 0.84)),
    ("K_Neff", "example"): SCALE * (0.06 / 0.84 + math.log(1.58 / 0.1) / (2 * 0.84)),
}
ALPHA = {"K_peff": 0.18, "K_Neff": 0.16}

# K = k_square W / L with k_square = K'/2
K_PMOS = 30e-6 * 28.56 / 0.6
K_NMOS = 60e-6 * 6.9 / 0.6

NOTES_COLUMN = {
    "K_peff (1e-4 A/V²)": "7.4",
    "K_Neff (1e-4 A/V²)": "6.90",
    "K_p1 = K_p2 (1e-4 A/V²)": "14.8",
    "K_N1 = K_N2 (1e-4 A/V²)": "6.90",
    "W_P1 = W_P2 (µm)": "28.56",
    "W_N1 = W_N2 (µm)": "6.9",
    "t_r from the notes' widths (ns)": "≤ 0.5",
    "t_f from the notes' widths (ns)": "≤ 0.5",
}


def run(module, *arguments):
    command = [sys.executable, "-m", module, *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def deck_stage(netlist, out, cell=CELL):
    result = run("decks.sizing", "--netlist", netlist, "--ratio", RATIO, "--rules", RULES, "--out", out)
    assert result.returncode == 0, result.stdout + result.stderr
    summary = json.loads((Path(out) / "sizing.json").read_text())
    stages = [stage for stage in summary["cells"][cell]["stages"] if stage["output"].upper() == "Y"]
    assert len(stages) == 1, stages
    return stages[0]


def table(page):
    rows = {}
    for line in page.splitlines():
        if line.startswith("| ") and not line.startswith("| Quantity"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def devices():
    return sizing_example.read_devices(RATIO)


# Hand calculation against the calculator

def test_hand_values_in_both_forms():
    for (quantity, form), value in HAND.items():
        computed = stacks.k_for_delay(1e-12, 0.5e-9, 5.0, ALPHA[quantity], form)
        print(f"{quantity} {form}: hand {value:.6e}, decks.stacks {computed:.6e}")
        assert computed == pytest.approx(value, rel=1e-6)
        assert sizing_example.design(devices(), form)[quantity] == pytest.approx(value, rel=1e-6)

    # check the hand figures to four digits
    assert HAND["K_peff", "general"] == pytest.approx(7.145e-4, rel=2e-4)
    assert HAND["K_peff", "example"] == pytest.approx(7.059e-4, rel=2e-4)
    assert HAND["K_Neff", "general"] == pytest.approx(6.912e-4, rel=2e-4)
    assert HAND["K_Neff", "example"] == pytest.approx(6.857e-4, rel=2e-4)


def test_widths_from_required_k():
    for form in stacks.FORMS:
        values = sizing_example.design(devices(), form)
        print(f"{form}: W_P = {values['W_P'] * 1e6:.4f} um, W_N = {values['W_N'] * 1e6:.4f} um")
        assert values["K_p1"] == pytest.approx(2 * HAND["K_peff", form], rel=1e-6)
        assert values["K_N1"] == pytest.approx(HAND["K_Neff", form], rel=1e-6)
        assert values["W_P"] == pytest.approx(2 * HAND["K_peff", form] * 0.6e-6 / 30e-6, rel=1e-6)
        assert values["W_N"] == pytest.approx(HAND["K_Neff", form] * 0.6e-6 / 60e-6, rel=1e-6)


def test_forward_times():
    for form in stacks.FORMS:
        values = sizing_example.times(devices(), K_PMOS / 2, K_NMOS, form)
        rise = 1e-12 / (K_PMOS / 2 * 5.0) * HAND["K_peff", form] / SCALE
        fall = 1e-12 / (K_NMOS * 5.0) * HAND["K_Neff", form] / SCALE
        print(f"{form}: t_r = {values['t_r'] * 1e9:.5f} ns, t_f = {values['t_f'] * 1e9:.5f} ns")
        assert values["t_r"] == pytest.approx(rise, rel=1e-6)
        assert values["t_f"] == pytest.approx(fall, rel=1e-6)


# Deck against the hand K

def test_deck_k_of_the_notes_widths(tmp_path):
    stage = deck_stage(NETLIST, tmp_path)
    kp_eff = stage["kp_eff_a_per_v2"]["example"]
    kn_eff = stage["kn_eff_a_per_v2"]["example"]
    print(f"deck: K_peff = {kp_eff:.6e}, K_Neff = {kn_eff:.6e}; hand: {K_PMOS / 2:.6e}, {K_NMOS:.6e}")

    # a swapped N/P is 3.5 % off and a factor of 2 is 100 % off, so 0.1 % tells them apart
    assert abs(K_PMOS / 2 / K_NMOS - 1) > 0.01
    assert stage["kind"] == "nor" and stage["inputs"] == 2
    assert kp_eff == pytest.approx(K_PMOS / 2, rel=1e-3)
    assert kn_eff == pytest.approx(K_NMOS, rel=1e-3)


def test_deck_k_of_the_rounded_widths(tmp_path):
    stage = deck_stage(NETLIST, tmp_path, ROUNDED)
    print(f"deck: K_peff = {stage['kp_eff_a_per_v2']['example']:.6e}, K_Neff = {stage['kn_eff_a_per_v2']['example']:.6e}")
    assert stage["kp_eff_a_per_v2"]["example"] == pytest.approx(30e-6 * 29 / 0.6 / 2, rel=1e-3)
    assert stage["kn_eff_a_per_v2"]["example"] == pytest.approx(60e-6 * 7 / 0.6, rel=1e-3)


@pytest.mark.parametrize("widths", [("6.9u", "13.8u"), ("13.8u", "6.9u")])
def test_deck_takes_the_weaker_nmos(tmp_path, widths):
    text = NETLIST.read_text().split("* widths rounded")[0]
    text = text.replace("MN1 Y A VSS VSS example_nmos w=6.9u", f"MN1 Y A VSS VSS example_nmos w={widths[0]}")
    text = text.replace("MN2 Y B VSS VSS example_nmos w=6.9u", f"MN2 Y B VSS VSS example_nmos w={widths[1]}")
    assert text.count("w=13.8u") == 1
    netlist = tmp_path / "nor2_unequal.cdl"
    netlist.write_text(text)
    stage = deck_stage(netlist, tmp_path / "out")
    print(f"NMOS {widths}: K_Neff = {stage['kn_eff_a_per_v2']['example']:.6e}")
    assert stage["kn_eff_a_per_v2"]["example"] == pytest.approx(K_NMOS, rel=1e-3)


# Page

def test_page_keeps_the_notes_figures(tmp_path):
    page_path = tmp_path / "page.md"
    result = run("decks.sizing_example", "--out", page_path, "--work", tmp_path / "work")
    assert result.returncode == 0
    page = page_path.read_text()
    assert page.startswith("Generated by `python3 -m decks.sizing_example")

    rows = table(page)
    assert set(rows) == set(NOTES_COLUMN)
    for label, notes in NOTES_COLUMN.items():
        print(f"{label}: {rows[label]}")
        assert rows[label][0] == notes

    # compare both forms' columns
    assert rows["K_peff (1e-4 A/V²)"][1:3] == ["7.145", "7.059"]
    assert rows["K_Neff (1e-4 A/V²)"][1:3] == ["6.912", "6.857"]
    assert rows["W_P1 = W_P2 (µm)"][1:3] == ["28.58", "28.24"]
    assert rows["t_r from the notes' widths (ns)"][1:3] == ["0.5004", "0.4944"]
    assert rows["t_f from the notes' widths (ns)"][1:3] == ["0.5008", "0.4969"]
    assert "The notes' own widths follow the general form." in page
    assert "never a pass mark" in page


# Deck output missing or short

def fake_deck(returncode, summary=None):
    def run_deck(work):
        print(f"fake deck: exit {returncode}, {'no output' if summary is None else 'sizing.json'}")
        if summary is not None:
            Path(work).mkdir(parents=True, exist_ok=True)
            (Path(work) / "sizing.json").write_text(json.dumps(summary))
        return subprocess.CompletedProcess([], returncode, "", "")
    return run_deck


def test_missing_deck_output_cannot_run(tmp_path, monkeypatch, capsys):
    work = tmp_path / "work"
    work.mkdir()

    # a stale summary from an earlier run must not be read
    (work / "sizing.json").write_text(json.dumps({"cells": {}}))
    monkeypatch.setattr(sizing_example, "run_deck", fake_deck(0))
    page = tmp_path / "page.md"
    assert sizing_example.main(["--out", str(page), "--work", str(work)]) == 2
    assert "sizing_example: cannot run:" in capsys.readouterr().out
    assert not page.exists()


def test_failed_deck_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing_example, "run_deck", fake_deck(2, {"cells": {}}))
    assert sizing_example.main(["--out", str(tmp_path / "page.md"), "--work", str(tmp_path / "work")]) == 2


def test_summary_without_the_stage_cannot_run(tmp_path, monkeypatch):
    stage = {"output": "Y", "kind": "nor", "inputs": 2,
             "kn_eff_a_per_v2": {"example": K_NMOS}, "kp_eff_a_per_v2": {"example": K_PMOS / 2}}
    cases = {
        "no cell": {"cells": {}},
        "no stage": {"cells": {CELL: {"stages": []}, ROUNDED: {"stages": [stage]}}},
        "no corner": {"cells": {CELL: {"stages": [dict(stage, kn_eff_a_per_v2={})]}, ROUNDED: {"stages": [stage]}}},
        "not a nor": {"cells": {CELL: {"stages": [dict(stage, kind="nand")]}, ROUNDED: {"stages": [stage]}}},
    }
    for name, summary in cases.items():
        print(f"case {name}")
        monkeypatch.setattr(sizing_example, "run_deck", fake_deck(0, summary))
        assert sizing_example.main(["--out", str(tmp_path / "page.md"), "--work", str(tmp_path / name)]) == 2
