# Rise/fall and threshold bench tests

import importlib.util
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import gate
from benches.gate import GateError
from benches.risefall import check_settled, worst_error
from benches.vth import check_rails

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

SPEC = importlib.util.spec_from_file_location("gate_cases", ROOT / "tests" / "cases" / "gate_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

TYPICAL = cases.TYPICAL
SLOW = cases.SLOW
DELAY_TOLERANCE = 0.02
THRESHOLD_TOLERANCE_V = 2e-3
BISECTION_STEPS = 12
RAIL_LIMIT = 0.1
LEVEL_STEP_V = 1e-3
RUNS = itertools.count(1)


def environment():
    """The caller's environment without anything that signoff sets for a bench."""
    return {key: value for key, value in os.environ.items()
            if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}


def bench(module, *arguments, env=None):
    command = [sys.executable, "-m", f"benches.{module}", *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env or environment(), capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def run_options(folder, cell, netlist, corner=TYPICAL, header=None):
    return ["--cell", cell, "--header", header or folder / "header.spice", "--netlist", netlist,
            "--dir", folder / f"run{next(RUNS)}", "--corner", corner, "--vdd", cases.VDD[corner]]


def ngspice(folder, name, text):
    (folder / ".spiceinit").write_text("\n".join(gate.spiceinit()) + "\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("gate")
    cases.write(path, "header.spice", cases.header_text())
    for cell, text in cases.NETLISTS.items():
        cases.write(path, f"{cell}.sp", text)
    cases.write_json(path, "nand3.json", cases.nand3_report())
    return path


# Worst input

def test_worst_error_in_both_orders():
    for errors in ({"a": 3.0, "b": -7.5}, {"b": -7.5, "a": 3.0}):
        assert worst_error(errors) == ("b", -7.5)
    for errors in ({"a": -3.0, "b": 7.5}, {"b": 7.5, "a": -3.0}):
        assert worst_error(errors) == ("b", 7.5)
    with pytest.raises(GateError):
        worst_error({})


def test_ports_follow_the_subckt_line(tmp_path):
    netlist = cases.write(tmp_path, "cell.sp", ".SUBCKT cell Z A\n+ B VDD VSS params: w=1\n.ENDS\n")
    assert gate.subckt_ports(netlist, "CELL") == ("cell", ["Z", "A", "B", "VDD", "VSS"])
    with pytest.raises(GateError):
        gate.subckt_ports(netlist, "other")


# Rail levels

SETTLE_POINTS = [("out_before_rise", "high", "before the input rises"),
                 ("out_before_fall", "low", "before the input falls"),
                 ("out_end", "high", "at the end of the run")]
SWEEP_EXTREMES = [("out_max", "high"), ("out_min", "low")]
SUPPLIES = sorted(cases.VDD.values())


def near_limit(rail, vdd, inside):
    """One step inside or outside the 10 % limit of a rail."""
    if rail == "high":
        limit, toward_rail = (1 - RAIL_LIMIT) * vdd, 1
    else:
        limit, toward_rail = RAIL_LIMIT * vdd, -1
    return limit + toward_rail * LEVEL_STEP_V * (1 if inside else -1)


def garble(values, measure, level):
    if level == cases.MISSING:
        del values[measure]
    else:
        values[measure] = level
    return values


def settle_message(when):
    return re.escape(f"the output of cell is not within 10 % of a rail {when} (run)")


RAILS_MESSAGE = re.escape("the output of cell does not reach both rails within 10 % over the sweep (run)")


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("measure, rail, when", SETTLE_POINTS)
@pytest.mark.parametrize("inside", [True, False])
def test_settled_level_either_side_of_the_limit(vdd, measure, rail, when, inside):
    values = cases.settled_levels(vdd)
    values[measure] = near_limit(rail, vdd, inside)
    print(f"risefall {measure} = {values[measure]:.4f} V at VDD {vdd} V, {'inside' if inside else 'outside'}")
    if inside:
        check_settled(values, vdd, "cell", "run")
    else:
        with pytest.raises(GateError, match=settle_message(when)):
            check_settled(values, vdd, "cell", "run")


@pytest.mark.parametrize("measure, rail, when", SETTLE_POINTS)
@pytest.mark.parametrize("level", cases.GARBLED_LEVELS)
def test_settled_level_missing_or_not_finite(measure, rail, when, level):
    vdd = cases.VDD[TYPICAL]
    values = garble(cases.settled_levels(vdd), measure, level)
    print(f"risefall {measure} = {level!r}")
    with pytest.raises(GateError, match=settle_message(when)):
        check_settled(values, vdd, "cell", "run")


def test_first_unsettled_point_is_named():
    vdd = cases.VDD[TYPICAL]
    values = cases.settled_levels(vdd)
    values["out_before_fall"] = vdd
    values["out_end"] = 0.0
    with pytest.raises(GateError, match=settle_message("before the input falls")):
        check_settled(values, vdd, "cell", "run")


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("measure, rail", SWEEP_EXTREMES)
@pytest.mark.parametrize("inside", [True, False])
def test_sweep_extreme_either_side_of_the_limit(vdd, measure, rail, inside):
    values = cases.swept_levels(vdd)
    values[measure] = near_limit(rail, vdd, inside)
    print(f"vth {measure} = {values[measure]:.4f} V at VDD {vdd} V, {'inside' if inside else 'outside'}")
    if inside:
        check_rails(values, vdd, "cell", "run")
    else:
        with pytest.raises(GateError, match=RAILS_MESSAGE):
            check_rails(values, vdd, "cell", "run")


@pytest.mark.parametrize("measure, rail", SWEEP_EXTREMES)
@pytest.mark.parametrize("level", cases.GARBLED_LEVELS)
def test_sweep_extreme_missing_or_not_finite(measure, rail, level):
    vdd = cases.VDD[TYPICAL]
    values = garble(cases.swept_levels(vdd), measure, level)
    print(f"vth {measure} = {level!r}")
    with pytest.raises(GateError, match=RAILS_MESSAGE):
        check_rails(values, vdd, "cell", "run")


def test_off_rail_lists_every_failure_in_order():
    vdd = cases.VDD[TYPICAL]
    levels = [("first", "low", vdd), ("second", "high", vdd), ("third", "high", math.nan), ("fourth", "low", 0.0)]
    assert gate.off_rail(levels, vdd) == ["first", "third"]
    assert gate.off_rail(list(reversed(levels)), vdd) == ["third", "first"]
    assert gate.off_rail([("overshoot", "high", vdd + 0.2), ("undershoot", "low", -0.2)], vdd) == []


@pytest.mark.parametrize("vdd, share, rail", [(math.nan, RAIL_LIMIT, "high"), (0.0, RAIL_LIMIT, "high"),
                                              (None, RAIL_LIMIT, "high"), (1.2, 0.5, "high"), (1.2, 0.0, "low"),
                                              (1.2, RAIL_LIMIT, "middle")])
def test_off_rail_cannot_judge(vdd, share, rail):
    with pytest.raises(GateError):
        gate.off_rail([("level", rail, 0.6)], vdd, share)


def test_rail_limit_is_ten_percent():
    assert gate.RAIL_SHARE == RAIL_LIMIT
    assert gate.rail_percent() == "10 %"


@pytest.mark.parametrize("bench_name, check, levels, words", [
    ("risefall", check_settled, {**cases.settled_levels(cases.VDD[TYPICAL]), "out_end": 0.5},
     "not within 10 % of a rail at the end of the run"),
    ("vth", check_rails, {**cases.swept_levels(cases.VDD[TYPICAL]), "out_min": 0.5}, "does not reach both rails within 10 %")])
def test_level_off_its_rail_exits_2(tmp_path, capsys, bench_name, check, levels, words):
    header = cases.write(tmp_path, "header.spice", cases.header_text())
    netlist = cases.write(tmp_path, "cell.sp", cases.NAND3_TEXT)
    argv = ["--cell", cases.NAND3, "--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
            "--corner", TYPICAL, "--vdd", str(cases.VDD[TYPICAL])]

    def body(setup):
        check(levels, setup.vdd, cases.NAND3, setup.folder)

    assert gate.main(bench_name, body, "rail check", argv) == gate.CANNOT_RUN
    error = capsys.readouterr().err
    print(error)
    assert f"{bench_name}: cannot run:" in error and words in error


# Delays

@pytest.fixture(scope="module")
def risefall(folder):
    netlist = folder / f"{cases.NAND3}.sp"
    result = bench("risefall", *run_options(folder, cases.NAND3, netlist), "--sizing", folder / "nand3.json")
    assert result.returncode == 0, result.stderr
    return figures(result)


def test_prediction_error_is_the_worst_single_input(risefall):
    singles = [abs(risefall[f"error_{name}_pct"]) for name in ("in1", "in2", "in3")]
    print(f"single-input errors {singles}, all inputs {risefall['error_all_pct']:.2f} %")
    assert abs(risefall["error_all_pct"]) > max(singles)
    assert risefall["prediction_error_pct"] == pytest.approx(max(singles), abs=1e-3)


def test_figures_follow_from_the_delays(risefall):
    report = cases.nand3_report()
    predicted = report["cells"][cases.NAND3]["stages"][0]["prediction"][TYPICAL]["inputs"]["IN2"]["ratio"]
    ratio = risefall["tplh_in2_ps"] / risefall["tphl_in2_ps"]
    assert risefall["ratio_in2"] == pytest.approx(ratio, rel=1e-4)
    assert risefall["predicted_ratio_in2"] == pytest.approx(predicted, rel=1e-5)
    assert risefall["error_in2_pct"] == pytest.approx((predicted - ratio) / ratio * 100, abs=0.01)


def test_fall_delay_against_plain_deck(folder, risefall, tmp_path):
    vdd = cases.VDD[TYPICAL]
    ramp = 0.1e-9 / 0.6
    start = 1e-9

    # raise IN2 alone with IN1 and IN3 high (ports VGND ZN IN2 VPWR IN1 IN3)
    text = "\n".join([
        "plain NAND3 fall delay",
        f".include {folder / 'header.spice'}",
        f".include {folder / (cases.NAND3 + '.sp')}",
        f"Vsupply top 0 {vdd}",
        f"Vdrive drive 0 PWL(0 0 {start} 0 {start + ramp} {vdd})",
        f"Xgate 0 z drive top top top {cases.NAND3}",
        f"Cload z 0 {cases.LOAD_F}",
        ".control",
        "set wr_singlescale",
        "tran 0.5p 3n",
        "wrdata edge.dat v(drive) v(z)",
        ".endc",
        ".end",
    ])
    ngspice(tmp_path, "edge", text)
    time, drive, output = np.loadtxt(tmp_path / "edge.dat", unpack=True)

    # interpolate the crossings at half the supply
    half = vdd / 2
    rising = np.argmax(drive >= half)
    falling = np.argmax(output <= half)
    t_in = np.interp(half, drive[rising - 1:rising + 1], time[rising - 1:rising + 1])
    t_out = np.interp(half, output[falling - 1:falling + 1][::-1], time[falling - 1:falling + 1][::-1])
    reference = (t_out - t_in) * 1e12
    print(f"t_pHL of IN2: bench {risefall['tphl_in2_ps']:.2f} ps, plain deck {reference:.2f} ps, "
          f"bench t_pLH {risefall['tplh_in2_ps']:.2f} ps")
    assert risefall["tphl_in2_ps"] == pytest.approx(reference, rel=DELAY_TOLERANCE)
    assert risefall["tplh_in2_ps"] < 0.75 * reference


# Thresholds

@pytest.fixture(scope="module")
def vth(folder):
    netlist = folder / f"{cases.NOR2}.sp"
    result = bench("vth", *run_options(folder, cases.NOR2, netlist))
    assert result.returncode == 0, result.stderr
    return figures(result)


def output_at(folder, tmp_path, level):
    # hold b low (ports b a vss qn vdd)
    text = "\n".join([
        "NOR2 operating point",
        f".include {folder / 'header.spice'}",
        f".include {folder / (cases.NOR2 + '.sp')}",
        f"Vsupply top 0 {cases.VDD[TYPICAL]}",
        f"Vdrive drive 0 {level:.9g}",
        f"Xgate 0 drive 0 z top {cases.NOR2}",
        ".control",
        "op",
        "print v(z)",
        ".endc",
        ".end",
    ])
    log = ngspice(tmp_path, "point", text)
    values = gate.read_measures(log.replace("v(z)", "vz"))
    return values["vz"]


def test_threshold_against_bisection(folder, vth, tmp_path):
    low, high = 0.0, cases.VDD[TYPICAL]
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if output_at(folder, tmp_path, middle) > middle:
            low = middle
        else:
            high = middle
    reference = (low + high) / 2
    print(f"V_1 of a: sweep {vth['v1_a_v']:.4f} V, bisection {reference:.4f} V")
    assert vth["v1_a_v"] == pytest.approx(reference, abs=THRESHOLD_TOLERANCE_V)


def test_threshold_figures(vth):
    for name in ("v1_a", "v1_b", "vn"):
        assert f"{name}_formula_v" in vth
        assert vth[f"{name}_diff_mv"] == pytest.approx((vth[f"{name}_v"] - vth[f"{name}_formula_v"]) * 1e3, abs=1e-3)
    assert vth["vn_v"] < vth["v1_a_v"]


# Cannot run

def assert_cannot_run(result, words):
    assert result.returncode == 2
    assert words in result.stderr


@pytest.mark.parametrize("module", ["risefall", "vth"])
def test_no_nand_or_nor_on_a_port(folder, module):
    netlist = folder / f"{cases.AND2}.sp"
    result = bench(module, *run_options(folder, cases.AND2, netlist))
    assert_cannot_run(result, "0 NAND or NOR stages with a port as output")
    assert "nand on NB" in result.stderr


def test_two_stages_on_ports(folder, tmp_path):
    report = cases.nand3_report()
    stages = report["cells"][cases.NAND3]["stages"]
    stages.append(dict(stages[0]))
    sizing = cases.write_json(tmp_path, "two.json", report)
    result = bench("risefall", *run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp"), "--sizing", sizing)
    assert_cannot_run(result, "2 NAND or NOR stages")


@pytest.mark.parametrize("module", ["risefall", "vth"])
def test_missing_header(folder, module):
    options = run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp", header=folder / "missing.spice")
    result = bench(module, *options, "--sizing", folder / "nand3.json")
    assert_cannot_run(result, "missing.spice is missing")


def test_no_header_given(folder):
    options = run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp")
    at = options.index("--header")
    del options[at:at + 2]
    result = bench("vth", *options, "--sizing", folder / "nand3.json")
    assert_cannot_run(result, "neither --header nor $SIGNOFF_HEADER")


@pytest.mark.parametrize("module", ["risefall", "vth"])
def test_failed_ngspice_run(folder, tmp_path, module):
    header = cases.write(tmp_path, "nokit.spice", cases.header_text(process="nokit"))
    options = run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp", header=header)
    result = bench(module, *options, "--sizing", folder / "nand3.json")
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("module", ["risefall", "vth"])
def test_report_without_the_corner(folder, tmp_path, module):
    sizing = cases.write_json(tmp_path, "typical.json", cases.nand3_report(corners=(TYPICAL,)))
    options = run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp", corner=SLOW)
    result = bench(module, *options, "--sizing", sizing)
    assert_cannot_run(result, f"no corner {SLOW}")


def test_deck_cannot_run(folder, tmp_path):
    # drop the C line, so that the deck stops on a cell without wiring
    text = "\n".join(line for line in cases.NAND3_TEXT.splitlines() if not line.startswith("C"))
    netlist = cases.write(tmp_path, "bare.sp", text + "\n")
    result = bench("risefall", *run_options(folder, cases.NAND3, netlist))
    assert_cannot_run(result, "the sizing deck exited 2")


def test_garbled_report(folder, tmp_path):
    sizing = cases.write(tmp_path, "garbled.json", '{"cells": {"nand3_case": ')
    result = bench("vth", *run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp"), "--sizing", sizing)
    assert_cannot_run(result, "not valid JSON")


@pytest.mark.parametrize("offset, good", [(0.9e-3, True), (1.1e-3, False)])
def test_supply_just_inside_and_past_tolerance(folder, offset, good):
    options = run_options(folder, cases.NAND3, folder / f"{cases.NAND3}.sp")
    at = options.index("--vdd")
    options[at + 1] = f"{cases.VDD[TYPICAL] + offset:.6f}"
    result = bench("vth", *options, "--sizing", folder / "nand3.json")
    if good:
        assert result.returncode == 0, result.stderr
    else:
        assert_cannot_run(result, "but the run is at")
