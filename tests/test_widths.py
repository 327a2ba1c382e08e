# Symmetric-gate width tests

import json
import subprocess
import sys
from pathlib import Path

import pytest

from benches.ratio import widths
from layout.rules import rule

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAND_CASE = CASES / "policy_nand3_kept_nmos.toml"
NOR_CASE = CASES / "policy_nor3_kept_pmos.toml"
TYPICAL = "typ_1p20V_25C"


def run_widths(*arguments):
    command = [sys.executable, "-m", "benches.ratio.widths", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def write_ratio(folder, r):
    path = folder / f"{TYPICAL}.json"
    path.write_text(json.dumps({"corner": TYPICAL, "r": r}))
    return path


def base_policy(**changes):
    policy = widths.read_policy(NAND_CASE)
    policy.update(changes)
    return policy


def test_derive_kept_nmos():
    policy = widths.read_policy(NAND_CASE)
    width_n, width_p = widths.derive(policy, 2.12)
    print(f"r = 2.12: W_N = {width_n:.4f} um, W_P = {width_p:.4f} um")
    assert width_n == 0.74
    assert width_p == pytest.approx(2.12 * 0.74 / 3)
    assert 2.12 * width_n / width_p == pytest.approx(3.0)


def test_derive_kept_pmos():
    policy = widths.read_policy(NOR_CASE)
    width_n, width_p = widths.derive(policy, 2.12)
    print(f"r = 2.12: W_N = {width_n:.4f} um, W_P = {width_p:.4f} um")
    assert width_p == 1.12
    assert width_n == pytest.approx(0.3333 * 1.12 / 2.12)
    assert 2.12 * width_n / width_p == pytest.approx(0.3333)


def test_rounding_to_grid():
    grid = rule("grid")
    print(f"grid = {grid} um")
    cases = {0.74: 0.74, 0.5224: 0.52, 0.5226: 0.525, 0.52293: 0.525, 0.5289: 0.53, 0.17609: 0.175, 0.1774: 0.175, 0.1776: 0.18}
    for width, expected in cases.items():
        assert widths.snap(width, grid) == pytest.approx(expected, abs=1e-9), width


def test_policy_values():
    assert widths.policy_value("nand", 3, "equal_delay") == 3
    assert widths.policy_value("nor", 2, "equal_delay") == 0.5
    assert widths.policy_value("nand", 3, "equal_noise_margin") == pytest.approx(5.196, rel=1e-4)
    assert widths.policy_value("nor", 3, "equal_noise_margin") == pytest.approx(1 / 5.196, rel=1e-4)
    widths.check_policy(base_policy(policy="equal_noise_margin", kn_over_kp=5.196))
    widths.check_policy(base_policy(network="nor", kn_over_kp=0.3333))


def test_policy_tolerance_each_side():
    for factor in (1.0009, 0.9991):
        widths.check_policy(base_policy(kn_over_kp=3.0 * factor))
    for factor in (1.0011, 0.9989):
        with pytest.raises(widths.WidthsError, match="does not match"):
            widths.check_policy(base_policy(kn_over_kp=3.0 * factor))


def test_policy_disagreeing_with_name_fails():
    with pytest.raises(widths.WidthsError, match="does not match equal_delay"):
        widths.read_policy(CASES / "policy_mismatch.toml")
    with pytest.raises(widths.WidthsError, match="does not match"):
        widths.check_policy(base_policy(network="nor"))


def test_bad_policies_fail(tmp_path):
    with pytest.raises(widths.WidthsError, match="not valid TOML"):
        widths.read_policy(CASES / "policy_garbled.toml")
    with pytest.raises(widths.WidthsError, match="cannot read"):
        widths.read_policy(tmp_path / "policy.toml")
    policy = base_policy()
    del policy["kept"]
    with pytest.raises(widths.WidthsError, match="lacks kept"):
        widths.check_policy(policy)
    for changes, message in (({"network": "xor"}, "network"), ({"kept": "both"}, "kept"),
                             ({"policy": "equal_area"}, "policy"), ({"inputs": 1}, "inputs"),
                             ({"kept_width_um": 0}, "kept_width_um"), ({"extra": 1}, "unknown keys")):
        with pytest.raises(widths.WidthsError, match=message):
            widths.check_policy(base_policy(**changes))


def test_bad_ratio_fails(tmp_path):
    with pytest.raises(widths.WidthsError, match="cannot read the ratio file"):
        widths.read_ratio(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{r = 2.1")
    with pytest.raises(widths.WidthsError, match="not valid JSON"):
        widths.read_ratio(garbled)
    with pytest.raises(widths.WidthsError, match="no positive r"):
        widths.read_ratio(write_ratio(tmp_path, -2.1))


def test_command_prints_derivation(tmp_path):
    ratio = write_ratio(tmp_path, 2.12)
    result = run_widths("--ratio", ratio, NAND_CASE, NOR_CASE)
    assert result.returncode == 0
    assert "W_P = r W_N / (K_N/K_P) = 2.1200 x 0.740 / 3 = 0.5229 um" in result.stdout
    assert "W_N = 0.740 um, W_P = 0.525 um" in result.stdout
    assert "W_N = 0.175 um, W_P = 1.120 um" in result.stdout


def test_command_fails_on_bad_inputs(tmp_path):
    ratio = write_ratio(tmp_path, 2.12)
    for arguments in (("--ratio", ratio, CASES / "policy_mismatch.toml"),
                      ("--ratio", ratio, CASES / "policy_garbled.toml"),
                      ("--ratio", tmp_path / "missing.json", NAND_CASE)):
        result = run_widths(*arguments)
        assert result.returncode == 2
        assert result.stderr.startswith("widths: ")


def test_cdl_widths(tmp_path):
    netlist = tmp_path / "case.cdl"
    netlist.write_text(
        ".SUBCKT other Y A VDD VSS\n"
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1\n"
        ".ENDS\n"
        ".SUBCKT case Y A B VDD VSS\n"
        "*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
        "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=525.00n l=130.00n ng=1\n"
        "XMP1 Y B VDD VDD sg13_lv_pmos m=1 w=0.525u\n"
        "+ l=0.13u ng=1\n"
        "MN0 Y A net1 VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1\n"
        "MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=7.4e-7 l=1.3e-7 ng=2\n"
        ".ENDS\n")
    devices = widths.cdl_widths(netlist, "case")
    print(devices)
    assert [device.name for device in devices["pmos"]] == ["MP0", "XMP1"]
    assert [device.width_um for device in devices["pmos"]] == pytest.approx([0.525, 0.525])
    assert [device.width_um for device in devices["nmos"]] == pytest.approx([0.74, 0.74])
    assert [device.multiplier for device in devices["nmos"]] == [2, 1]
    assert [device.fingers for device in devices["nmos"]] == [1, 2]
    assert len(widths.cdl_widths(netlist)["nmos"]) == 3


def test_bad_cdl_fails(tmp_path):
    netlist = tmp_path / "bad.cdl"
    for line in ("MP0 Y A VDD VDD sg13_lv_pmos m=1 w=abc l=130.00n ng=1",
                 "MP0 Y A VDD VDD sg13_lv_pmos m=1 l=130.00n ng=1",
                 "MP0 Y A VDD VDD sg13_hv_pmos m=1 w=525.00n l=130.00n ng=1",
                 "XI0 Y A VDD VSS sg13g2_inv_1"):
        netlist.write_text(f".SUBCKT bad Y A VDD VSS\n{line}\n.ENDS\n")
        with pytest.raises(widths.WidthsError, match="cannot read the device line"):
            widths.cdl_widths(netlist, "bad")
    with pytest.raises(widths.WidthsError, match="no subcircuit nothere"):
        widths.cdl_widths(netlist, "nothere")
    with pytest.raises(widths.WidthsError, match="cannot read the netlist"):
        widths.cdl_widths(tmp_path / "missing.cdl")


@pytest.fixture(scope="module")
def typical_ratio(tmp_path_factory):
    path = ROOT / "build" / "ratio" / f"{TYPICAL}.json"
    if not path.is_file():
        out = tmp_path_factory.mktemp("ratio")
        command = [sys.executable, "-m", "benches.ratio.fit", "--out", str(out), "--corner", TYPICAL]
        print("running", " ".join(command[1:]))
        subprocess.run(command, cwd=ROOT, check=True)
        path = out / f"{TYPICAL}.json"
    return widths.read_ratio(path)


def test_cell_widths_follow_policy(typical_ratio):
    grid = rule("grid")
    policies = widths.cell_policies(ROOT / "cells")
    for path, policy in policies:
        cell = policy["cell"]
        netlist = path.parent / f"{cell}.cdl"
        assert netlist.is_file(), f"{cell} has a policy but no {netlist.name}"
        devices = widths.cdl_widths(netlist, cell)
        derived = dict(zip(("nmos", "pmos"), widths.derive(policy, typical_ratio)))

        # compare width per input
        for kind in ("nmos", "pmos"):
            drawn = [device.width_um * device.multiplier for device in devices[kind]]
            per_input = sum(drawn) / policy["inputs"]
            print(f"{cell} {kind}: drawn {', '.join(f'{width:.3f}' for width in drawn)} um, {per_input:.4f} um per input, "
                  f"derived {derived[kind]:.4f} um (r = {typical_ratio:.4f})")
            assert drawn, f"{cell} has no {kind}"
            assert max(drawn) - min(drawn) <= 1e-9, f"{cell} {kind} widths differ"
            assert abs(per_input - derived[kind]) <= grid + 1e-9, f"{cell} {kind}"
