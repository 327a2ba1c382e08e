# Between-point bench tests

import csv
import importlib.util
import math
import os
import re
from pathlib import Path

import pytest

from benches import between, gate
from benches.gate import GateError
from benches.ratio.fit import kit_files

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

SPEC = importlib.util.spec_from_file_location("between_cases", ROOT / "tests" / "cases" / "between_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

VDD = 1.2
CORNER = "typ_1p20V_25C"
CANNOT_RUN = 2
INVERTER = ROOT / "tests" / "cases" / "char" / "inverter_skew_1.spice"
REFERENCE_SLEW_NS = 0.1
REFERENCE_LOAD_PF = 0.02
AGREEMENT = 0.02
MIN_SKEW = 1.5

NUMBER = gate.NUMBER
PWL = re.compile(rf"^vin in 0 pwl\(0 ({NUMBER}) ({NUMBER}) {NUMBER} ({NUMBER}) ({NUMBER})\)$")
LOAD = re.compile(rf"^c(\S+) y\S+ 0 ({NUMBER})$")


# Fake ngspice: a cell whose delay and transition are the case planes plus an optional bend

def fake_simulator(bend=lambda kind, slew, load: 0.0, side_delay=None):
    def simulate(folder, name, lines, measures):
        start, edge_at, end_at, end = (float(value) for value in next(
            PWL.match(line).groups() for line in lines if PWL.match(line)))
        full = end_at - edge_at
        out = "fall" if end > start else "rise"
        values = {}
        for line in lines:
            match = LOAD.match(line)
            if not match:
                continue
            copy, load = match.group(1), float(match.group(2)) * 1e12
            slew = full * 0.6 * 1e9
            delay = cases.plane(f"cell_{out}", slew, load) + bend(f"cell_{out}", slew, load)
            if side_delay is not None:
                delay += side_delay[int(copy.split("_")[0])]
            transition = cases.plane(f"{out}_transition", slew, load) + bend(f"{out}_transition", slew, load)
            at = edge_at + full / 2 + delay * 1e-9
            values[f"output_threshold_pct{copy}"] = at
            values[f"slew_lower_threshold_pct{copy}"] = at + (-1 if out == "rise" else 1) * transition * 0.5e-9
            values[f"slew_upper_threshold_pct{copy}"] = at + (1 if out == "rise" else -1) * transition * 0.5e-9
            values[f"final{copy}"] = VDD if out == "rise" else 0.0
        return {measure: values[measure] for measure in measures}
    return simulate


def write_case(folder, text=None, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.lib").write_text(cases.liberty() if text is None else text)
    (folder / "cells.spice").write_text(cases.netlist() if netlist is None else netlist)
    (folder / "header.spice").write_text("* header\n")
    return ["--cell", "nor2_case", "--liberty", str(folder / "case.lib"), "--netlist", str(folder / "cells.spice"),
            "--header", str(folder / "header.spice"), "--dir", str(folder / "run"), "--corner", CORNER,
            "--vdd", str(VDD), "-j", "1"]


def run_fake(folder, capsys, monkeypatch, simulator, text=None):
    monkeypatch.setattr(gate, "simulate", simulator)
    code = between.main(write_case(folder, text))
    out = capsys.readouterr().out
    print(out)
    found = dict(re.findall(rf"^(\w+) = ({NUMBER})$", out, re.MULTILINE))
    return code, {key: float(value) for key, value in found.items()}


# Limits

def test_allowance_just_past_each_limit():
    print("checking 5 % at 100 ps and the 2 ps floor at 20 ps", flush=True)
    assert not between.judge("cell_rise", 0.1, 0.01, 105.0e-12, 100e-12)["miss"]
    assert between.judge("cell_rise", 0.1, 0.01, 105.1e-12, 100e-12)["miss"]
    assert between.judge("cell_rise", 0.1, 0.01, 94.9e-12, 100e-12)["miss"]
    assert not between.judge("cell_rise", 0.1, 0.01, 21.99e-12, 20e-12)["miss"]
    assert between.judge("cell_rise", 0.1, 0.01, 22.01e-12, 20e-12)["miss"]
    assert between.judge("cell_rise", 0.1, 0.01, 17.99e-12, 20e-12)["miss"]


def test_bilinear_against_hand_figures():
    print("interpolating a 2 x 3 table by hand", flush=True)
    table = between.Table([1.0, 3.0], [10.0, 20.0, 40.0], [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]])
    assert between.bilinear(table, 1.0, 20.0) == pytest.approx(2.0)
    assert between.bilinear(table, 2.0, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert between.bilinear(table, 1.5, 30.0) == pytest.approx(0.75 * 3.0 + 0.25 * 7.0)
    assert between.bilinear(table, 3.0, 40.0) == pytest.approx(9.0)
    for slew, load in ((0.99, 20.0), (3.01, 20.0), (2.0, 9.9), (2.0, 40.1)):
        with pytest.raises(GateError):
            between.bilinear(table, slew, load)


def test_plan_covers_every_midpoint():
    decks = between.plan([1.0, 2.0, 4.0], [10.0, 20.0, 40.0])
    print("decks:", decks, flush=True)
    assert decks == [(1.0, [15.0, 30.0]), (1.5, [10.0, 15.0, 20.0, 30.0, 40.0]), (2.0, [15.0, 30.0]),
                     (3.0, [10.0, 15.0, 20.0, 30.0, 40.0]), (4.0, [15.0, 30.0])]
    assert between.plan([1.0, 2.0], [10.0, 20.0], grid=True)[0] == (1.0, [10.0, 15.0, 20.0])


# Worst picks, in both orders

@pytest.mark.parametrize("slower", [0, 1])
def test_slowest_side_state_is_taken(slower):
    print(f"side state {slower} is the slower one", flush=True)
    delays = [10e-12, 30e-12] if slower == 1 else [30e-12, 10e-12]
    transitions = [5e-12, 7e-12]
    results = {}
    for side in (0, 1):
        copy = f"{side}_0"
        results |= {f"output_threshold_pct{copy}": 1e-9 + delays[side],
                    f"slew_lower_threshold_pct{copy}": 1e-9,
                    f"slew_upper_threshold_pct{copy}": 1e-9 + transitions[side],
                    f"final{copy}": VDD}
    found = between.measured(results, [(0, "0_0"), (0, "1_0")], [0.01], 1e-9, VDD, VDD, "case")
    assert found == [(pytest.approx(delays[slower]), pytest.approx(transitions[slower]))]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_taken(order):
    rows = [between.judge("A cell_rise", 0.1, 0.01, 110e-12, 100e-12),
            between.judge("A cell_fall", 0.1, 0.01, 96e-12, 100e-12),
            between.judge("A rise_transition", 0.1, 0.01, 30e-12, 20e-12),
            between.judge("A fall_transition", 0.1, 0.01, 19e-12, 20e-12)][::order]
    found, use = between.figures(rows)
    print(found, flush=True)
    assert found["worst_delay_error_pct"] == pytest.approx(10.0)
    assert found["worst_slew_error_pct"] == pytest.approx(50.0)
    assert found["misses"] == 2
    assert use["table"] == "A rise_transition"


def test_unsettled_output_cannot_pass():
    results = {"output_threshold_pct0_0": 1.1e-9, "slew_lower_threshold_pct0_0": 1e-9,
               "slew_upper_threshold_pct0_0": 1.2e-9, "final0_0": 0.5 * VDD}
    with pytest.raises(GateError, match="not settled"):
        between.measured(results, [(0, "0_0")], [0.01], 1e-9, VDD, VDD, "case")


# Whole bench on the fake cell

def test_planes_read_between_points_pass(tmp_path, capsys, monkeypatch):
    code, found = run_fake(tmp_path, capsys, monkeypatch, fake_simulator())
    assert code == 0
    assert found["misses"] == 0
    assert found["points"] == 2 * 2 * 2 * (3 * 2 + 2 * 5)


def test_bend_between_points_is_a_miss(tmp_path, capsys, monkeypatch):
    def bend(kind, slew, load):
        return 2.0 * math.sqrt(load) if kind == "cell_rise" else 0.0

    # the Liberty holds the bent cell exactly at its grid entries
    text = cases.liberty(value=lambda kind, slew, load: cases.plane(kind, slew, load) + bend(kind, slew, load))
    code, found = run_fake(tmp_path, capsys, monkeypatch, fake_simulator(bend), text)
    assert code == 0
    assert found["misses"] > 0
    rows = list(csv.DictReader((tmp_path / "run" / "between.csv").open()))
    missed = {row["table"].split()[-1] for row in rows if row["miss"] == "True"}
    assert missed == {"cell_rise"}


def test_swapped_edges_are_misses(tmp_path, capsys, monkeypatch):
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    text = cases.liberty(value=lambda kind, slew, load: cases.plane(swap[kind], slew, load))
    code, found = run_fake(tmp_path, capsys, monkeypatch, fake_simulator(), text)
    assert code == 0
    assert found["misses"] == found["points"]


def test_doubled_delays_are_misses(tmp_path, capsys, monkeypatch):
    text = cases.liberty(value=lambda kind, slew, load: cases.plane(kind, slew, load) * (2 if "cell" in kind else 1))
    code, found = run_fake(tmp_path, capsys, monkeypatch, fake_simulator(), text)
    assert code == 0
    assert found["misses"] == found["points"] / 2
    assert found["worst_delay_error_pct"] == pytest.approx(100.0, rel=1e-3)


def test_template_index_is_read(tmp_path, capsys, monkeypatch):
    timings = "".join(cases.timing(pin, own_index=False) for pin in ("A", "B"))
    code, found = run_fake(tmp_path, capsys, monkeypatch, fake_simulator(), cases.liberty(timings=timings))
    assert code == 0
    assert found["misses"] == 0


# Inputs that cannot be judged

@pytest.mark.parametrize("case", [
    "missing", "garbled", "no_cell", "non_unate", "when", "derate", "voltage", "no_pg", "ports", "no_arcs",
    "short_values",
])
def test_cannot_run(case, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(gate, "simulate", fake_simulator())
    text, netlist = cases.liberty(), None
    if case == "garbled":
        text = text.replace("cell (nor2_case) {", "cell (nor2_case) {{ garbled")
    elif case == "no_cell":
        text = text.replace("nor2_case", "other_case")
    elif case == "non_unate":
        text = text.replace("negative_unate", "non_unate")
    elif case == "when":
        text = cases.liberty(timings=cases.timing("A", extra='      when : "!B";\n') + cases.timing("B"))
    elif case == "derate":
        text = cases.liberty(derate=0.6)
    elif case == "voltage":
        text = cases.liberty(vdd=1.08)
    elif case == "no_pg":
        text = cases.liberty(pg=False)
    elif case == "ports":
        netlist = cases.netlist(ports="A B C Y VDD VSS")
    elif case == "no_arcs":
        text = cases.liberty(timings="")
    elif case == "short_values":
        text = text.replace(', 0.47"', '"', 1)
    arguments = write_case(tmp_path, text, netlist)
    if case == "missing":
        (tmp_path / "case.lib").unlink()
    code = between.main(arguments)
    error = capsys.readouterr().err
    print(error)
    assert code == CANNOT_RUN
    assert "cannot run" in error


def test_failed_measure_cannot_run(tmp_path, capsys, monkeypatch):
    def broken(folder, name, lines, measures):
        raise GateError(f"measure {measures[0]} is missing from {name}.log")

    monkeypatch.setattr(gate, "simulate", broken)
    assert between.main(write_case(tmp_path)) == CANNOT_RUN
    assert "is missing" in capsys.readouterr().err


# Second simulation: a skewed inverter, against a plain deck of its own

def reference(folder, model):
    half, full = VDD / 2, REFERENCE_SLEW_NS * 1e-9 / 0.6
    fall_at, rise_at = 1e-9, 4e-9
    lines = [
        "Reference of inverter_skew_1",
        f".lib '{model}' mos_tt",
        f".include '{INVERTER}'",
        ".temp 25",
        f"vsupply supply 0 {VDD:g}",
        f"vin a 0 pwl(0 {VDD:g} {fall_at:g} {VDD:g} {fall_at + full:.6g} 0 {rise_at:g} 0 {rise_at + full:.6g} {VDD:g})",
        "xinverter a y supply 0 inverter_skew_1",
        f"cload y 0 {REFERENCE_LOAD_PF * 1e3:g}f",
        ".tran 1p 7n 0 1p",
        f".meas tran cell_rise trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
        f".meas tran cell_fall trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        f".meas tran rise_transition trig v(y) val={0.2 * VDD:g} rise=1 targ v(y) val={0.8 * VDD:g} rise=1",
        f".meas tran fall_transition trig v(y) val={0.8 * VDD:g} fall=1 targ v(y) val={0.2 * VDD:g} fall=1",
    ]
    values = gate.simulate(folder, "reference", lines, list(cases.PLANES))
    return {name: number * 1e9 for name, number in values.items()}


def test_against_a_plain_deck(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    model, _ = kit_files()
    print("running the plain reference deck", flush=True)
    truth = reference(tmp_path / "reference", model)
    print("reference (ns):", truth, flush=True)
    assert truth["cell_rise"] > MIN_SKEW * truth["cell_fall"]

    # flat tables around the reference point, so its midpoint reads the reference itself
    text = cases.liberty(cell="inverter_skew_1", function="!A", inputs=("A",), slews=[0.05, 0.15],
                         loads=[0.01, 0.03], value=lambda kind, slew, load: truth[kind])
    arguments = write_case(tmp_path, text, INVERTER.read_text())
    (tmp_path / "header.spice").write_text(f".lib '{model}' mos_tt\n.temp 25\n.param vdd={VDD:g}\n")
    arguments[1] = "inverter_skew_1"
    assert between.main(arguments) == 0
    print(capsys.readouterr().out)

    rows = [row for row in csv.DictReader((tmp_path / "run" / "between.csv").open())
            if float(row["slew_ns"]) == pytest.approx(REFERENCE_SLEW_NS)
            and float(row["load_pf"]) == pytest.approx(REFERENCE_LOAD_PF)]
    assert sorted(row["table"] for row in rows) == ["A cell_fall", "A cell_rise", "A fall_transition",
                                                     "A rise_transition"]
    for row in rows:
        print(row, flush=True)
        assert float(row["ngspice_ps"]) == pytest.approx(float(row["liberty_ps"]), rel=AGREEMENT), row["table"]
