# Sizing deck tests

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

SPEC = importlib.util.spec_from_file_location("sizing_cases", ROOT / "tests" / "cases" / "sizing_cases.py")
sizing_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing_cases)

TYPICAL = sizing_cases.TYPICAL
SLOW = sizing_cases.SLOW
CORNERS = sizing_cases.CORNERS
CHECKS = ("policy", "policy_match", "reduction")
CANNOT_RUN = "sizing: cannot run:"
OWN_CELLS = ("nand3_sym_1", "nor3_sym_1")
OWN_RATIO = ROOT / "build" / "ratio" / f"{TYPICAL}.json"
OWN_POLICY = "cells/{cell}/policy.toml"
LIMIT_PCT = 5.0
EXACT = 1e-9


def deck(*args, out=None):
    command = [sys.executable, "-m", "decks.sizing", *map(str, args)]
    if out is not None:
        command += ["--out", str(out)]
    print("deck:", " ".join(command[3:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result


def summary(out):
    return json.loads((Path(out) / "sizing.json").read_text())


def cannot_run_line(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith(CANNOT_RUN)]
    assert lines, result.stdout + result.stderr
    return lines[-1]


def with_findings(cell):
    return {check for check, state in cell["checks"].items() if state["state"] == "findings"}


def finding_count(report):
    return sum(len(state["findings"]) for cell in report["cells"].values() for state in cell["checks"].values())


def assert_consistent(result, report):
    assert report["exit"] == result.returncode
    assert report["findings"] == finding_count(report)


def only_stage(report, name):
    stages = report["cells"][name]["stages"]
    assert len(stages) == 1, stages
    return stages[0]


def stage_at(cell, net):
    found = [stage for stage in cell["stages"] if stage["output"].upper() == net.upper()]
    assert len(found) == 1, [stage["output"] for stage in cell["stages"]]
    return found[0]


def no_ratio(stage):
    """A stage without K_N/K_P has the key absent, None, or None at every corner."""
    value = stage.get("kn_over_kp")
    return value is None or all(item is None for item in value.values())


# Hand formulas

def hand_k(corner, kind, width, count=1):
    return sizing_cases.K_SQUARE[corner][kind] * count * width / sizing_cases.LENGTH_UM


def series(*values):
    return 1 / sum(1 / value for value in values)


def hand_gate(corner, network, n_widths, p_widths):
    """Weakest conducting paths and K_N/K_P (Static CMOS Logic Circuits, Section 4.4).

    Parallel devices on their own gates conduct one at a time, so the weakest
    path of a parallel network is its narrowest device.
    """
    inputs = len(n_widths)
    n = [hand_k(corner, "nmos", width) for width in n_widths]
    p = [hand_k(corner, "pmos", width) for width in p_widths]
    if network == "nand":
        kn, kp = series(*n), min(p)
        return kn, kp, inputs * kn / kp
    kn, kp = min(n), series(*p)
    return kn, kp, kn / (inputs * kp)


def hand_inverter(corner, widths):
    kn = hand_k(corner, "nmos", widths["nmos"])
    kp = hand_k(corner, "pmos", widths["pmos"])
    return kn, kp, kn / kp


def policy_value(network, inputs, policy):
    power = 1.0 if policy == "equal_delay" else 1.5
    return inputs ** power if network == "nand" else inputs ** -power


def error_pct(ratio, value):
    return (ratio / value - 1) * 100


def assert_stage_figures(stage, hand, label):
    for corner in CORNERS:
        kn, kp, ratio = hand(corner)
        print(f"{label} {corner}: Kn_eff hand {kn:.6e} deck {stage['kn_eff_a_per_v2'][corner]:.6e}, "
              f"Kp_eff hand {kp:.6e} deck {stage['kp_eff_a_per_v2'][corner]:.6e}, "
              f"K_N/K_P hand {ratio:.6f} deck {stage['kn_over_kp'][corner]:.6f}")
        assert stage["kn_eff_a_per_v2"][corner] == pytest.approx(kn, rel=EXACT)
        assert stage["kp_eff_a_per_v2"][corner] == pytest.approx(kp, rel=EXACT)
        assert stage["kn_over_kp"][corner] == pytest.approx(ratio, rel=EXACT)


# Inputs and runs

@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing_cases")
    sizing_cases.write_all(folder)
    return folder


def ratios(folder, *corners):
    return ",".join(str(sizing_cases.ratio_path(folder, corner)) for corner in corners or CORNERS)


@pytest.fixture(scope="module")
def gates_run(inputs):
    out = inputs / "gates"
    result = deck("--netlist", inputs / sizing_cases.GATES_NETLIST, "--ratio", ratios(inputs), out=out)
    return result, summary(out)


def policy_run(inputs, tag, policy, cells):
    out = inputs / tag
    result = deck("--netlist", inputs / sizing_cases.POLICY_NETLIST, "--ratio", ratios(inputs),
                  "--policy", policy, "--cells", ",".join(cells), out=out)
    return result, summary(out)


@pytest.fixture(scope="module")
def inside_run(inputs):
    return policy_run(inputs, "inside", inputs / sizing_cases.POLICY_LIBRARY, sizing_cases.POLICY_INSIDE)


@pytest.fixture(scope="module")
def outside_run(inputs):
    return policy_run(inputs, "outside", inputs / sizing_cases.POLICY_LIBRARY, sizing_cases.POLICY_OUTSIDE)


@pytest.fixture(scope="module")
def pattern_run(inputs):
    return policy_run(inputs, "pattern", inputs / sizing_cases.POLICY_PATTERN, sizing_cases.POLICY_FACTORS)


@pytest.fixture(scope="module")
def and2_run(inputs):
    out = inputs / "and2"
    result = deck("--netlist", inputs / sizing_cases.AND2_NETLIST, "--ratio", ratios(inputs),
                  "--policy", inputs / sizing_cases.AND2_POLICY, out=out)
    return result, summary(out)


@pytest.fixture(scope="module")
def own_runs(tmp_path_factory):
    assert OWN_RATIO.is_file(), f"{OWN_RATIO} is missing, run make ratio"
    folder = tmp_path_factory.mktemp("sizing_own")
    runs = {}
    for cell in OWN_CELLS:
        out = folder / cell
        result = deck("--netlist", f"cells/{cell}/{cell}.cdl", "--ratio", OWN_RATIO, "--policy", OWN_POLICY, out=out)
        runs[cell] = (result, summary(out))
    return runs


# Whole runs

def test_gates_run_is_clean(gates_run):
    result, report = gates_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert_consistent(result, report)
    assert report["deck"] == "sizing"
    assert set(report["checks"]) == set(CHECKS)
    for name, cell in report["cells"].items():
        assert with_findings(cell) == set(), (name, cell["checks"])


def test_gates_run_reports_every_cell_by_its_spelling(gates_run):
    _, report = gates_run
    expected = {*sizing_cases.GATES, *sizing_cases.STACKS, *sizing_cases.FORMS}
    assert set(report["cells"]) == expected


# NAND and NOR of 2 to 4 inputs

@pytest.mark.parametrize("name", list(sizing_cases.GATES))
def test_gate_figures(gates_run, name):
    network, n_widths, p_widths = sizing_cases.GATES[name]
    stage = only_stage(gates_run[1], name)
    assert stage["output"].upper() == "Y"
    assert stage["kind"] == network
    assert stage["inputs"] == len(n_widths)
    assert_stage_figures(stage, lambda corner: hand_gate(corner, network, n_widths, p_widths), name)


# Unequal widths in both orders

@pytest.mark.parametrize("name", list(sizing_cases.STACKS))
def test_stack_figures(gates_run, name):
    network, n_widths, p_widths = sizing_cases.STACKS[name]
    stage = only_stage(gates_run[1], name)
    assert stage["kind"] == network
    assert stage["inputs"] == len(n_widths)
    assert_stage_figures(stage, lambda corner: hand_gate(corner, network, n_widths, p_widths), name)


@pytest.mark.parametrize("first, second", [("nand3_widening", "nand3_narrowing"), ("nor2_narrow_first", "nor2_wide_first")])
def test_stack_order_does_not_matter(gates_run, first, second):
    _, report = gates_run
    one, other = only_stage(report, first), only_stage(report, second)
    for key in ("kn_eff_a_per_v2", "kp_eff_a_per_v2", "kn_over_kp"):
        for corner in CORNERS:
            print(f"{key} {corner}: {first} {one[key][corner]:.6e}, {second} {other[key][corner]:.6e}")
            assert one[key][corner] == pytest.approx(other[key][corner], rel=EXACT)


# Device forms

def test_device_forms_give_one_k(gates_run):
    _, report = gates_run
    widths = sizing_cases.FORM_WIDTHS
    for corner in CORNERS:
        kn = series(hand_k(corner, "nmos", widths["nmos"], 2), hand_k(corner, "nmos", widths["nmos"], 2))
        kp = hand_k(corner, "pmos", widths["pmos"], 2)
        for name in sizing_cases.FORMS:
            stage = only_stage(report, name)
            print(f"{name} {corner}: Kn_eff hand {kn:.6e} deck {stage['kn_eff_a_per_v2'][corner]:.6e}, "
                  f"Kp_eff hand {kp:.6e} deck {stage['kp_eff_a_per_v2'][corner]:.6e}")
            assert stage["kind"] == "nand" and stage["inputs"] == 2
            assert stage["kn_eff_a_per_v2"][corner] == pytest.approx(kn, rel=EXACT)
            assert stage["kp_eff_a_per_v2"][corner] == pytest.approx(kp, rel=EXACT)
            assert stage["kn_over_kp"][corner] == pytest.approx(2 * kn / kp, rel=EXACT)


# Cells without a declared policy

def test_distance_without_policy(gates_run):
    _, report = gates_run
    keys = {"nand_equal_delay", "nand_equal_noise_margin", "nor_equal_delay", "nor_equal_noise_margin"}
    for name in [*sizing_cases.GATES, *sizing_cases.STACKS, *sizing_cases.FORMS]:
        stage = only_stage(report, name)
        assert stage["policy"] is None
        assert stage["policy_error_pct"] is None
        assert set(stage["distance_pct"]) == keys, stage["distance_pct"]

    # Hand-check a NAND2 and a NOR3 distance
    network, n_widths, p_widths = sizing_cases.GATES["nand2_gate"]
    ratio = hand_gate(TYPICAL, network, n_widths, p_widths)[2]
    expected = error_pct(ratio, policy_value("nand", 2, "equal_delay"))
    measured = only_stage(report, "nand2_gate")["distance_pct"]["nand_equal_delay"]
    print(f"nand2_gate nand_equal_delay: hand {expected:.6f} %, deck {measured:.6f} %")
    assert measured == pytest.approx(expected, rel=1e-6)
    network, n_widths, p_widths = sizing_cases.GATES["nor3_gate"]
    ratio = hand_gate(TYPICAL, network, n_widths, p_widths)[2]
    expected = error_pct(ratio, policy_value("nor", 3, "equal_noise_margin"))
    measured = only_stage(report, "nor3_gate")["distance_pct"]["nor_equal_noise_margin"]
    print(f"nor3_gate nor_equal_noise_margin: hand {expected:.6f} %, deck {measured:.6f} %")
    assert measured == pytest.approx(expected, rel=1e-6)


# Policy error one step either side of the limit

def hand_policy_error(name):
    width = sizing_cases.POLICY_P_WIDTH
    factor = sizing_cases.POLICY_FACTORS[name]
    ratio = hand_gate(TYPICAL, "nand", [factor * width] * 2, [width] * 2)[2]
    return ratio, error_pct(ratio, policy_value("nand", 2, "equal_delay"))


def assert_policy_cell(report, name):
    cell = report["cells"][name]
    stage = only_stage(report, name)
    ratio, error = hand_policy_error(name)
    print(f"{name}: K_N/K_P hand {ratio:.6f} deck {stage['kn_over_kp'][TYPICAL]:.6f}, "
          f"error hand {error:+.6f} % deck {stage['policy_error_pct']:+.6f} %")
    assert stage["policy"]["network"] == "nand"
    assert stage["policy"]["inputs"] == 2
    assert stage["policy"]["policy"] == "equal_delay"
    assert stage["policy"]["value"] == pytest.approx(2.0, rel=EXACT)
    assert stage["policy_error_pct"] == pytest.approx(error, rel=1e-6)
    assert cell["figures"]["policy_error_pct"] == pytest.approx(abs(error), rel=1e-6)
    assert cell["figures"]["kn_over_kp"] == pytest.approx(ratio, rel=EXACT)
    inside = name in sizing_cases.POLICY_INSIDE
    assert (abs(error) < LIMIT_PCT) == inside
    assert with_findings(cell) == (set() if inside else {"policy"}), cell["checks"]


def test_policy_inside_limit(inside_run):
    result, report = inside_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert_consistent(result, report)
    assert set(report["cells"]) == set(sizing_cases.POLICY_INSIDE)
    for name in sizing_cases.POLICY_INSIDE:
        assert_policy_cell(report, name)


def test_policy_outside_limit(outside_run):
    result, report = outside_run
    assert result.returncode == 1, result.stdout + result.stderr
    assert_consistent(result, report)
    assert set(report["cells"]) == set(sizing_cases.POLICY_OUTSIDE)
    for name in sizing_cases.POLICY_OUTSIDE:
        assert_policy_cell(report, name)
        assert len(report["cells"][name]["checks"]["policy"]["findings"]) == 1


def test_policy_pattern_form(pattern_run):
    result, report = pattern_run
    assert result.returncode == 1, result.stdout + result.stderr
    assert_consistent(result, report)
    assert set(report["cells"]) == set(sizing_cases.POLICY_FACTORS)
    for name in sizing_cases.POLICY_FACTORS:
        assert_policy_cell(report, name)


# A stage behind an inverter

@pytest.mark.parametrize("name", sizing_cases.AND2_CELLS)
def test_and2_stages(and2_run, name):
    _, report = and2_run
    cell = report["cells"][name]
    assert len(cell["stages"]) == 2, cell["stages"]
    network, n_widths, p_widths = sizing_cases.AND2_NAND

    # Match the NAND2 stage to the declared policy
    nand = stage_at(cell, sizing_cases.AND2_INNER_NET)
    assert nand["kind"] == "nand" and nand["inputs"] == 2
    assert nand["policy"]["network"] == "nand" and nand["policy"]["inputs"] == 2
    assert_stage_figures(nand, lambda corner: hand_gate(corner, network, n_widths, p_widths), f"{name} nand")
    error = error_pct(hand_gate(TYPICAL, network, n_widths, p_widths)[2], policy_value("nand", 2, "equal_delay"))
    print(f"{name}: policy error hand {error:+.6f} % deck {nand['policy_error_pct']:+.6f} %")
    assert nand["policy_error_pct"] == pytest.approx(error, rel=1e-6)
    assert cell["figures"]["policy_error_pct"] == pytest.approx(abs(error), rel=1e-6)

    # Leave the inverter stage without a policy
    buffer = stage_at(cell, "Y")
    assert buffer["kind"] == "inverter" and buffer["inputs"] == 1
    assert buffer["policy"] is None
    assert_stage_figures(buffer, lambda corner: hand_inverter(corner, sizing_cases.AND2_INVERTER), f"{name} inverter")
    assert with_findings(cell) == set(), cell["checks"]


def test_and2_run_reports_top_cells_only(and2_run):
    result, report = and2_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert_consistent(result, report)
    assert set(report["cells"]) == set(sizing_cases.AND2_CELLS)


# Bridge

def test_bridge_is_not_reduced(inputs):
    out = inputs / "bridge"
    result = deck("--netlist", inputs / sizing_cases.BRIDGE_NETLIST, "--ratio", ratios(inputs), out=out)
    assert result.returncode == 1, result.stdout + result.stderr
    report = summary(out)
    assert_consistent(result, report)
    cell = report["cells"]["bridge5"]
    stage = only_stage(report, "bridge5")
    print(f"bridge5: kind {stage['kind']}, kn_over_kp {stage.get('kn_over_kp')}")
    assert stage["kind"] == "bridge"
    assert no_ratio(stage), stage
    assert cell["figures"].get("kn_over_kp") is None, cell["figures"]
    assert "reduction" in with_findings(cell), cell["checks"]


# Antenna diodes and an empty cell

def test_antenna_and_empty_cells(inputs):
    out = inputs / "antenna"
    result = deck("--netlist", inputs / sizing_cases.ANTENNA_NETLIST, "--ratio", ratios(inputs), out=out)
    assert result.returncode == 0, result.stdout + result.stderr
    report = summary(out)
    assert_consistent(result, report)
    assert set(report["cells"]) == {"antenna_np", "fill_1", "inv_antenna"}

    # Check nothing in a cell of diodes or of no devices
    for name, words in (("antenna_np", ("dantenna", "dpantenna")), ("fill_1", ("no devices",))):
        for check, state in report["cells"][name]["checks"].items():
            print(f"{name} {check}: {state['state']}, {state.get('reason')}")
            assert state["state"] == "not checked"
            for word in words:
                assert word in state["reason"].lower(), state["reason"]

    # Analyse MOS beside a diode and note the diode
    cell = report["cells"]["inv_antenna"]
    stage = only_stage(report, "inv_antenna")
    assert stage["kind"] == "inverter"
    assert_stage_figures(stage, lambda corner: hand_inverter(corner, sizing_cases.ANTENNA_INVERTER), "inv_antenna")
    assert cell["checks"]["reduction"]["state"] == "clean"
    assert any("dantenna" in note.lower() for note in cell["notes"]), cell["notes"]


# Unknown device classes

@pytest.mark.parametrize("netlist, named", [(sizing_cases.UNKNOWN_MODEL_NETLIST, "nokit_nmos"),
                                            (sizing_cases.UNKNOWN_SUBCIRCUIT_NETLIST, "nokit_block")])
def test_unknown_device_class(inputs, netlist, named):
    result = deck("--netlist", inputs / netlist, "--ratio", ratios(inputs), out=inputs / "unknown" / named)
    assert result.returncode == 2, result.stdout + result.stderr
    line = cannot_run_line(result)
    assert named in line.lower(), line


# A declared policy that no stage matches

def test_nand3_policy_on_nor3(inputs):
    result, report = policy_run(inputs, "policy_match", inputs / sizing_cases.NOR3_AS_NAND3_POLICY, ["nor3_as_nand3"])
    assert result.returncode == 1, result.stdout + result.stderr
    assert_consistent(result, report)
    cell = report["cells"]["nor3_as_nand3"]
    assert only_stage(report, "nor3_as_nand3")["kind"] == "nor"
    assert "policy_match" in with_findings(cell), cell["checks"]


# Inputs that stop the deck

GOOD = {"netlist": "{dir}/" + sizing_cases.POLICY_NETLIST, "cells": "nand2_in_hi",
        "ratio": "{dir}/ratio/typ_1p20V_25C.json,{dir}/ratio/slow_1p08V_125C.json"}
BAD = {
    "netlist_missing": ({"netlist": "{dir}/missing.sp"}, "missing.sp"),
    "netlist_empty": ({"netlist": "{dir}/empty.sp"}, "empty.sp"),
    "netlist_three_nodes": ({"netlist": "{dir}/garbled_nodes.sp"}, "garbled_nodes.sp"),
    "netlist_bad_value": ({"netlist": "{dir}/garbled_value.sp"}, ("garbled_value.sp", "MN0")),
    "netlist_text": ({"netlist": "{dir}/garbled_text.sp"}, "garbled_text.sp"),
    "netlist_unterminated": ({"netlist": "{dir}/garbled_unterminated.sp"}, "garbled_unterminated.sp"),
    "netlist_control_bytes": ({"netlist": "{dir}/garbled_bytes.sp"}, "garbled_bytes.sp"),
    "cell_not_in_netlist": ({"cells": "nand2_in_hi,nocell"}, "nocell"),
    "cells_comma": ({"cells": ","}, None),
    "ratio_missing": ({"ratio": "{dir}/ratio/missing.json"}, "missing.json"),
    "ratio_garbled": ({"ratio": "{dir}/ratio_garbled.json"}, "ratio_garbled.json"),
    "ratio_without_k_square": ({"ratio": "{dir}/ratio_no_k_square.json"}, "ratio_no_k_square.json"),
    "ratio_negative": ({"ratio": "{dir}/ratio_negative.json"}, "ratio_negative.json"),
    "ratio_without_judged_corner": ({"ratio": "{dir}/ratio/slow_1p08V_125C.json"}, TYPICAL),
    "policy_pattern_without_file": ({"policy": "{dir}/nopolicy/{{cell}}.toml"}, "nopolicy"),
    "policy_library_missing": ({"policy": "{dir}/missing_policy.toml"}, "missing_policy.toml"),
    "policy_garbled": ({"policy": "{dir}/policy_garbled.toml"}, "policy_garbled.toml"),
    "policy_value_disagrees": ({"policy": "{dir}/policy_value/{{cell}}.toml"}, None),
    "policy_network_disagrees": ({"policy": "{dir}/policy_network/{{cell}}.toml"}, None),
    "policy_inputs_disagree": ({"policy": "{dir}/policy_inputs/{{cell}}.toml"}, None),
}


@pytest.mark.parametrize("name", list(BAD))
def test_bad_input_cannot_run(inputs, name):
    changes, named = BAD[name]
    args = []
    for key, value in {**GOOD, **changes}.items():
        args += [f"--{key}", value.format(dir=inputs)]
    result = deck(*args, out=inputs / "bad" / name)
    assert result.returncode == 2, result.stdout + result.stderr
    line = cannot_run_line(result)
    # Either the file or the element on the bad line will do as a name
    if named is not None:
        names = (named,) if isinstance(named, str) else named
        assert any(name.lower() in line.lower() for name in names), line


def test_bad_policies_differ_from_the_formula_only(inputs):
    for pattern in sizing_cases.BAD_POLICIES:
        policy = tomllib.loads((inputs / pattern.format(cell="nand2_in_hi")).read_text())
        formula = policy_value(policy["network"], policy["inputs"], policy["policy"])
        print(f"{pattern}: kn_over_kp {policy['kn_over_kp']}, formula {formula:.4f}")
        assert abs(policy["kn_over_kp"] / formula - 1) > 0.01


# Bench mode

def bench_values(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_bench_prints_policy_figures(inputs):
    name = "nand2_in_lo"
    out = inputs / "bench"
    result = deck("--netlist", inputs / sizing_cases.POLICY_NETLIST, "--ratio", ratios(inputs),
                  "--policy", inputs / sizing_cases.POLICY_LIBRARY, "--cells", name, "--bench", "1", out=out)
    assert result.returncode == 0, result.stdout + result.stderr
    values = bench_values(result.stdout)
    ratio, error = hand_policy_error(name)
    factor = sizing_cases.POLICY_FACTORS[name]
    slow = hand_gate(SLOW, "nand", [factor * sizing_cases.POLICY_P_WIDTH] * 2, [sizing_cases.POLICY_P_WIDTH] * 2)[2]
    print(f"bench {name}: error hand {error:+.4f} %, K_N/K_P hand {ratio:.4f}, slow {slow:.4f}; printed {values}")
    assert error < 0
    assert values["policy_error_pct"] == pytest.approx(abs(error), rel=1e-3)
    assert values["kn_over_kp"] == pytest.approx(ratio, rel=1e-4)
    assert values[f"kn_over_kp_{SLOW}"] == pytest.approx(slow, rel=1e-4)


@pytest.mark.parametrize("case, extra", [
    ("two_cells", ["--policy", "{dir}/" + sizing_cases.POLICY_LIBRARY, "--cells", "nand2_in_lo,nand2_in_hi"]),
    ("no_policy", ["--cells", "nand2_in_lo"]),
])
def test_bench_cannot_run(inputs, case, extra):
    args = ["--netlist", inputs / sizing_cases.POLICY_NETLIST, "--ratio", ratios(inputs), "--bench", "1"]
    args += [str(arg).format(dir=inputs) for arg in extra]
    result = deck(*args, out=inputs / "bench_bad" / case)
    assert result.returncode == 2, result.stdout + result.stderr
    cannot_run_line(result)
    assert "policy_error_pct =" not in result.stdout


# Our own cells against a hand calculation

SCALE_UM = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}


def to_um(text):
    number, suffix = re.fullmatch(r"([0-9.eE+-]+?)([a-zA-Z]?)", text).groups()
    return float(number) * SCALE_UM[suffix.lower()]


def cdl_devices(path):
    devices = []
    pattern = re.compile(r"M\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)", re.IGNORECASE)
    for line in Path(path).read_text().splitlines():
        match = pattern.fullmatch(line.strip())
        if match:
            parameters = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", match.group(3))}
            devices.append({"gate": match.group(1).upper(), "kind": match.group(2).lower()[-4:],
                            "width": to_um(parameters["w"]), "length": to_um(parameters["l"]),
                            "count": float(parameters.get("m", "1"))})
    return devices


def own_hand_ratio(cell, ratio_file):
    """K_N/K_P of a NAND or NOR from the CDL widths: series on one side, parallel on the other."""
    k_square = {kind: json.loads(ratio_file.read_text())[kind]["k_square_a_per_v2"] for kind in ("nmos", "pmos")}
    network = tomllib.loads((ROOT / "cells" / cell / "policy.toml").read_text())["network"]
    devices = cdl_devices(ROOT / "cells" / cell / f"{cell}.cdl")
    k = {kind: [k_square[kind] * device["count"] * device["width"] / device["length"]
                for device in devices if device["kind"] == kind] for kind in ("nmos", "pmos")}
    inputs = len({device["gate"] for device in devices})
    assert inputs == len(k["nmos"]) == len(k["pmos"]) == 3
    if network == "nand":
        return inputs * series(*k["nmos"]) / min(k["pmos"])
    return min(k["nmos"]) / (inputs * series(*k["pmos"]))


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_own_cell_against_hand(own_runs, cell):
    result, report = own_runs[cell]
    assert result.returncode == 0, result.stdout + result.stderr
    corner = json.loads(OWN_RATIO.read_text())["corner"]
    hand = own_hand_ratio(cell, OWN_RATIO)
    stage = only_stage(report, cell)
    measured = stage["kn_over_kp"][corner]
    figure = report["cells"][cell]["figures"]["kn_over_kp"]
    print(f"{cell} {corner}: K_N/K_P hand {hand:.5f}, deck {measured:.5f}, figure {figure:.5f}")
    assert measured == pytest.approx(hand, rel=5e-3)
    assert figure == pytest.approx(hand, rel=5e-3)


# KLayout binary

def test_klayout_binary_matches_python(own_runs, tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    cell = "nand3_sym_1"
    out = tmp_path / "klayout"
    command = [klayout, "-zz", "-r", "decks/sizing.py", "-rd", f"netlist=cells/{cell}/{cell}.cdl",
               "-rd", f"ratio={OWN_RATIO}", "-rd", f"policy={OWN_POLICY}", "-rd", f"out={out}"]
    print("klayout:", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    python_result, python_report = own_runs[cell]
    assert result.returncode == python_result.returncode, result.stdout + result.stderr
    report = summary(out)
    assert list(report["cells"]) == [cell]
    ours, theirs = only_stage(report, cell), only_stage(python_report, cell)
    for key in ("kn_eff_a_per_v2", "kp_eff_a_per_v2", "kn_over_kp"):
        assert set(ours[key]) == set(theirs[key])
        for corner, value in theirs[key].items():
            print(f"{key} {corner}: klayout {ours[key][corner]:.9e}, python {value:.9e}")
            assert ours[key][corner] == pytest.approx(value, rel=EXACT)
    for name, value in python_report["cells"][cell]["figures"].items():
        if isinstance(value, float):
            assert report["cells"][cell]["figures"][name] == pytest.approx(value, rel=EXACT), name
