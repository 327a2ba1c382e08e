# Sizing deck delay prediction and thresholds

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.ratio import fit
from decks import stacks
from tests.cases import prediction_cases as cases
from tests.cases import sizing_cases

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
OWN_RATIO = ROOT / "build" / "ratio" / f"{TYPICAL}.json"
LOAD_F = 10e-15

# Second simulation against the step-input formula: the formula leaves out velocity
# saturation and the input's coupling, so each edge is held loosely, and the ratio
# tightly enough that a swapped edge (0.64 against 1.56) cannot pass.
EDGE_TOLERANCE = 0.35
RATIO_TOLERANCE = 0.15


def deck(*arguments, out):
    command = [sys.executable, "-m", "decks.sizing", *map(str, arguments), "--out", str(out)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def cell_entry(out, cell):
    return json.loads((Path(out) / "sizing.json").read_text())["cells"][cell]


def only_gate(entry):
    stages = [stage for stage in entry["stages"] if stage["kind"] in ("nand", "nor")]
    assert len(stages) == 1, stages
    return stages[0]


# Calculator

def test_elmore_two_node_ladder_against_hand():
    resistance = {"inner": 1.0e3, "outer": 3.0e3}
    capacitance = {"N1": 2.0e-15, "Y": 5.0e-15}
    resistors = [("GND", "N1", resistance["inner"]), ("N1", "Y", resistance["outer"])]
    hand = resistance["inner"] * capacitance["N1"] + (resistance["inner"] + resistance["outer"]) * capacitance["Y"]
    measured = stacks.elmore(resistors, capacitance, "Y", "GND")
    print(f"Elmore: hand {hand:.4e} s, calculator {measured:.4e} s")
    assert measured == pytest.approx(hand, rel=1e-9)

    # the far node seen from the inner one shares only the inner resistor
    shared = stacks.transfer_resistance(resistors, "N1", "GND")
    assert shared["Y"] == pytest.approx(resistance["inner"])
    assert shared["N1"] == pytest.approx(resistance["inner"])


def test_elmore_on_parallel_paths():
    # two equal paths to the rail halve the resistance of one
    resistors = [("GND", "Y", 2.0e3), ("GND", "Y", 2.0e3)]
    assert stacks.elmore(resistors, {"Y": 1e-15}, "Y", "GND") == pytest.approx(1e3 * 1e-15)


def test_elmore_refuses_a_floating_node():
    with pytest.raises(ValueError):
        stacks.elmore([("N1", "Y", 1e3)], {"Y": 1e-15}, "Y", "GND")


def test_propagation_factor_against_hand():
    alpha = 0.3
    hand = 0.3 / 0.49 + math.log(1.8) / 1.4
    assert stacks.propagation_factor(alpha) == pytest.approx(hand)
    for outside in (0.0, 0.75, 0.9):
        with pytest.raises(ValueError):
            stacks.propagation_factor(outside)


def test_threshold_forms():
    # equal K and V_T magnitudes put the inverter threshold at mid-supply
    assert stacks.switching_threshold(0.4, 0.4, 1.2, 1e-4, 1e-4) == pytest.approx(0.6)
    general = stacks.switching_threshold(0.4, 0.35, 1.2, 2e-4, 1e-4)
    printed = stacks.switching_threshold(0.4, 0.35, 1.2, 2e-4, 1e-4, form="nor_page")
    ratio = math.sqrt(0.5)
    assert general == pytest.approx((0.4 + ratio * 0.85) / (1 + ratio))
    assert printed == pytest.approx((0.4 + ratio * 1.55) / (1 + ratio))


# Hand-calculated NAND2

@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prediction_hand")
    sizing_cases.write_all(folder)
    netlist = cases.write(folder, "hand_nand2.sp", cases.hand_nand2_text())
    ratio = sizing_cases.ratio_path(folder, sizing_cases.TYPICAL)
    out = folder / "out"
    result = deck("--netlist", netlist, "--ratio", ratio, out=out)
    assert result.returncode == 0
    return cell_entry(out, "hand_nand2"), json.loads(ratio.read_text())


def hand_nand2(ratio):
    """Delays of the hand NAND2 from the ratio file, by the deck's definitions."""
    widths = cases.HAND_NAND2
    vdd = ratio["vdd_v"]
    k = {kind: ratio[kind]["k_square_a_per_v2"] / cases.LENGTH_UM for kind in ("nmos", "pmos")}
    c_diffusion = {kind: ratio[kind]["c_diffusion_f_per_um"] for kind in ("nmos", "pmos")}
    alpha = {kind: ratio[kind]["vt_v"] / vdd for kind in ("nmos", "pmos")}
    factor = {kind: stacks.propagation_factor(alpha[kind]) for kind in ("nmos", "pmos")}

    # node capacitance: wiring, every diffusion on the net, the load on Y
    c_y = (widths["wiring"]["Y"] + LOAD_F + c_diffusion["nmos"] * widths["nmos"]["top"]
           + c_diffusion["pmos"] * (widths["pmos"]["A"] + widths["pmos"]["B"]))
    c_n1 = widths["wiring"]["N1"] + c_diffusion["nmos"] * (widths["nmos"]["top"] + widths["nmos"]["bottom"])

    # resistance 1/(K V_DD) of each device
    r_top = 1 / (k["nmos"] * widths["nmos"]["top"] * vdd)
    r_bottom = 1 / (k["nmos"] * widths["nmos"]["bottom"] * vdd)
    r_a = 1 / (k["pmos"] * widths["pmos"]["A"] * vdd)
    r_b = 1 / (k["pmos"] * widths["pmos"]["B"] * vdd)

    # B switching with A high: N1 sat at V_DD - V_TN behind the top device
    fall_b = factor["nmos"] * ((r_top + r_bottom) * c_y + r_bottom * c_n1 * (1 - alpha["nmos"]))
    # A switching with B high: N1 already at ground
    fall_a = factor["nmos"] * (r_top + r_bottom) * c_y
    # A falls with B high: N1 stays grounded through B
    rise_a = factor["pmos"] * r_a * c_y
    # B falls with A high: N1 follows Y through A up to V_DD - V_TN
    rise_b = factor["pmos"] * r_b * (c_y + c_n1 * (1 - alpha["nmos"]))
    uncorrected_fall = factor["nmos"] * (r_top + r_bottom) * c_y
    return {"A": (rise_a, fall_a), "B": (rise_b, fall_b), "uncorrected_fall": uncorrected_fall}


def test_hand_nand2_delays(hand_run):
    entry, ratio = hand_run
    stage = only_gate(entry)
    prediction = stage["prediction"][sizing_cases.TYPICAL]
    assert prediction["wiring"] is True
    assert prediction["load_f"] == pytest.approx(LOAD_F)
    hand = hand_nand2(ratio)
    for pin in ("A", "B"):
        edges = prediction["inputs"][pin]
        rise, fall = hand[pin]
        print(f"input {pin}: t_pLH hand {rise * 1e12:.3f} ps deck {edges['t_plh_s'] * 1e12:.3f} ps, "
              f"t_pHL hand {fall * 1e12:.3f} ps deck {edges['t_phl_s'] * 1e12:.3f} ps")
        assert edges["t_plh_s"] == pytest.approx(rise, rel=1e-9)
        assert edges["t_phl_s"] == pytest.approx(fall, rel=1e-9)
        assert edges["ratio"] == pytest.approx(rise / fall, rel=1e-9)
        assert edges["t_phl_uncorrected_s"] == pytest.approx(hand["uncorrected_fall"], rel=1e-9)

    # the bottom input discharges the inner node, the top one does not
    assert prediction["inputs"]["B"]["t_phl_s"] > prediction["inputs"]["A"]["t_phl_s"]


def test_hand_nand2_thresholds(hand_run):
    entry, ratio = hand_run
    stage = only_gate(entry)
    levels = stage["thresholds"][sizing_cases.TYPICAL]
    widths = cases.HAND_NAND2
    vdd, vt_n, vt_p = ratio["vdd_v"], ratio["nmos"]["vt_v"], ratio["pmos"]["vt_v"]
    k = {kind: ratio[kind]["k_square_a_per_v2"] / cases.LENGTH_UM for kind in ("nmos", "pmos")}
    series = 1 / (1 / (k["nmos"] * widths["nmos"]["top"]) + 1 / (k["nmos"] * widths["nmos"]["bottom"]))
    for pin, kp in (("A", k["pmos"] * widths["pmos"]["A"]), ("B", k["pmos"] * widths["pmos"]["B"])):
        ratio_root = math.sqrt(kp / series)
        hand = (vt_n + ratio_root * (vdd - vt_p)) / (1 + ratio_root)
        print(f"V_1 of {pin}: hand {hand:.4f} V, deck {levels['v1_v'][pin]:.4f} V")
        assert levels["v1_v"][pin] == pytest.approx(hand, rel=1e-9)
    kp_all = k["pmos"] * (widths["pmos"]["A"] + widths["pmos"]["B"])
    ratio_root = math.sqrt(kp_all / series)
    assert levels["vn_v"] == pytest.approx((vt_n + ratio_root * (vdd - vt_p)) / (1 + ratio_root), rel=1e-9)
    assert "vn_printed_v" not in levels


def test_nor_prints_both_threshold_forms(tmp_path):
    sizing_cases.write_all(tmp_path)
    netlist = tmp_path / sizing_cases.GATES_NETLIST
    out = tmp_path / "out"
    result = deck("--netlist", netlist, "--cells", "nor2_gate",
                  "--ratio", sizing_cases.ratio_path(tmp_path, sizing_cases.TYPICAL), out=out)
    assert result.returncode == 0
    levels = only_gate(cell_entry(out, "nor2_gate"))["thresholds"][sizing_cases.TYPICAL]
    assert levels["form"] == "general"
    for pin, value in levels["v1_v"].items():
        assert levels["v1_printed_v"][pin] > value
    assert levels["vn_printed_v"] > levels["vn_v"]
    assert "NOR page form" in (out / "sizing.md").read_text()


# Device capacitance alone

def test_schematic_uses_device_capacitance_alone(tmp_path):
    sizing_cases.write_all(tmp_path)
    netlist = cases.write(tmp_path, "plain.sp", cases.hand_nand2_text(wiring=False))
    out = tmp_path / "out"
    result = deck("--netlist", netlist, "--ratio", sizing_cases.ratio_path(tmp_path, sizing_cases.TYPICAL), out=out)
    assert result.returncode == 0
    entry = cell_entry(out, "hand_nand2")
    assert entry["wiring"] is False
    assert any("device capacitance alone" in note for note in entry["notes"])
    assert only_gate(entry)["prediction"][sizing_cases.TYPICAL]["wiring"] is False
    section = (out / "sizing.md").read_text().split("## Rise/fall prediction")[1].split("##")[0]
    table = [line for line in section.splitlines() if line.startswith("| hand_nand2 |")]
    assert table and all("device only" in line for line in table)


def test_parasitics_required_refuses_a_schematic(tmp_path):
    sizing_cases.write_all(tmp_path)
    netlist = cases.write(tmp_path, "plain.sp", cases.hand_nand2_text(wiring=False))
    result = deck("--netlist", netlist, "--ratio", sizing_cases.ratio_path(tmp_path, sizing_cases.TYPICAL),
                  "--parasitics", "required", out=tmp_path / "out")
    assert result.returncode == 2
    assert "no wiring capacitance" in result.stdout + result.stderr


def test_parasitics_required_takes_wiring(tmp_path):
    sizing_cases.write_all(tmp_path)
    netlist = cases.write(tmp_path, "wired.sp", cases.hand_nand2_text())
    result = deck("--netlist", netlist, "--ratio", sizing_cases.ratio_path(tmp_path, sizing_cases.TYPICAL),
                  "--parasitics", "required", out=tmp_path / "out")
    assert result.returncode == 0


# Inputs that cannot be read

@pytest.mark.parametrize("value", ["1.2.3f", "1f2", "abc", "-1f"])
def test_garbled_capacitor_cannot_run(tmp_path, value):
    sizing_cases.write_all(tmp_path)
    text = cases.hand_nand2_text(wiring=False).replace(".ENDS", f"C9 Y VSS {value}\n.ENDS")
    netlist = cases.write(tmp_path, "garbled.sp", text)
    result = deck("--netlist", netlist, "--ratio", sizing_cases.ratio_path(tmp_path, sizing_cases.TYPICAL),
                  out=tmp_path / "out")
    assert result.returncode == 2
    assert "capacitor" in result.stdout + result.stderr


@pytest.mark.parametrize("drop", [("nmos", "c_diffusion_f_per_um"), ("pmos", "c_gate_f_per_um"),
                                  ("nmos", "vt_v"), (None, "vdd_v")])
def test_missing_physics_cannot_run(tmp_path, drop):
    sizing_cases.write_all(tmp_path)
    data = json.loads(sizing_cases.ratio(sizing_cases.TYPICAL))
    if drop[0] is None:
        del data[drop[1]]
    else:
        del data[drop[0]][drop[1]]
    ratio = tmp_path / "ratio_dropped.json"
    ratio.write_text(json.dumps(data))
    netlist = cases.write(tmp_path, "wired.sp", cases.hand_nand2_text())
    result = deck("--netlist", netlist, "--ratio", ratio, out=tmp_path / "out")
    assert result.returncode == 2
    assert drop[1] in result.stdout + result.stderr


def test_threshold_voltage_above_supply_cannot_run(tmp_path):
    sizing_cases.write_all(tmp_path)
    data = json.loads(sizing_cases.ratio(sizing_cases.TYPICAL))
    data["pmos"]["vt_v"] = data["vdd_v"] + 0.01
    ratio = tmp_path / "ratio_vt.json"
    ratio.write_text(json.dumps(data))
    netlist = cases.write(tmp_path, "wired.sp", cases.hand_nand2_text())
    assert deck("--netlist", netlist, "--ratio", ratio, out=tmp_path / "out").returncode == 2


# Second simulation far from balance

def spice_deck(netlist, model, vdd, switching, rising):
    """Step on one input of the NAND3, the others high, 10 fF on Y."""
    start, stop = (0.0, vdd) if rising else (vdd, 0.0)
    sources = []
    for pin in "ABC":
        if pin == switching:
            sources.append(f"V{pin} {pin} 0 PWL(0 {start} 1n {start} 1.001n {stop})")
        else:
            sources.append(f"V{pin} {pin} 0 {vdd}")
    edge = "fall" if rising else "rise"
    trigger = "rise" if rising else "fall"
    return "\n".join([
        "* NAND3 step response",
        f'.lib "{model}" mos_tt',
        ".temp 25",
        f".include {netlist}",
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        *sources,
        "X1 A B C Y VDD VSS nand3_unbalanced",
        f"Cl Y 0 {LOAD_F}",
        ".tran 0.2p 3n",
        ".control",
        "run",
        f"meas tran delay trig v({switching}) val={vdd / 2} {trigger}=1 targ v(Y) val={vdd / 2} {edge}=1",
        "print delay",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, netlist, switching, rising):
    model, osdi = fit.kit_files()
    vdd = json.loads(OWN_RATIO.read_text())["vdd_v"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi) + "set num_threads=1\n")
    (folder / "step.sp").write_text(spice_deck(netlist, model, vdd, switching, rising))
    result = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^delay\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return float(match.group(1))


@pytest.fixture(scope="module")
def unbalanced(tmp_path_factory):
    assert OWN_RATIO.is_file(), f"{OWN_RATIO} is missing, run make ratio"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("prediction_unbalanced")
    netlist = cases.write(folder, "nand3_unbalanced.sp", cases.unbalanced_nand3_text())
    out = folder / "out"
    result = deck("--netlist", netlist, "--ratio", OWN_RATIO, out=out)
    assert result.returncode == 0
    prediction = only_gate(cell_entry(out, "nand3_unbalanced"))["prediction"][TYPICAL]
    simulated = {}
    for pin in "AC":
        simulated[pin] = {
            "t_phl_s": simulate(folder / f"{pin}_fall", netlist, pin, rising=True),
            "t_plh_s": simulate(folder / f"{pin}_rise", netlist, pin, rising=False),
        }
    return prediction, simulated


@pytest.mark.parametrize("pin", ["A", "C"])
def test_each_edge_against_second_simulation(unbalanced, pin):
    prediction, simulated = unbalanced
    edges = prediction["inputs"][pin]
    for key in ("t_plh_s", "t_phl_s"):
        print(f"input {pin} {key}: deck {edges[key] * 1e12:.1f} ps, ngspice {simulated[pin][key] * 1e12:.1f} ps")
        assert edges[key] == pytest.approx(simulated[pin][key], rel=EDGE_TOLERANCE)


@pytest.mark.parametrize("pin", ["A", "C"])
def test_ratio_against_second_simulation(unbalanced, pin):
    prediction, simulated = unbalanced
    edges = prediction["inputs"][pin]
    ratio = simulated[pin]["t_plh_s"] / simulated[pin]["t_phl_s"]
    print(f"input {pin}: ratio deck {edges['ratio']:.3f}, ngspice {ratio:.3f}")
    assert edges["ratio"] == pytest.approx(ratio, rel=RATIO_TOLERANCE)

    # the stack is far from balance, so the swapped ratio falls well outside
    assert abs(1 / edges["ratio"] / ratio - 1) > 2 * RATIO_TOLERANCE


@pytest.mark.parametrize("pin", ["A", "C"])
def test_swapped_or_doubled_edges_fail(unbalanced, pin):
    prediction, simulated = unbalanced
    edges = prediction["inputs"][pin]
    wrong = {
        "swapped": (edges["t_phl_s"], edges["t_plh_s"]),
        "rise doubled": (2 * edges["t_plh_s"], edges["t_phl_s"]),
        "fall halved": (edges["t_plh_s"], edges["t_phl_s"] / 2),
    }
    for name, (rise, fall) in wrong.items():
        rise_ok = abs(rise / simulated[pin]["t_plh_s"] - 1) <= EDGE_TOLERANCE
        fall_ok = abs(fall / simulated[pin]["t_phl_s"] - 1) <= EDGE_TOLERANCE
        ratio_ok = abs((rise / fall) / (simulated[pin]["t_plh_s"] / simulated[pin]["t_phl_s"]) - 1) <= RATIO_TOLERANCE
        print(f"input {pin}, {name}: rise {rise_ok}, fall {fall_ok}, ratio {ratio_ok}")
        assert not (rise_ok and fall_ok and ratio_ok)
