# Internal energy tests

import os
import re
from pathlib import Path

import pytest
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

from benches.gate import simulate, subckt_ports
from benches.ratio.fit import kit_files, read_corners
from char import CharError
from char.gates import SETTLED_SHARE, WINDOWS, Arc, Cell, Corner, row_values, side_leakages, tables, when

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

LIMITS = ROOT / "signoff" / "clerva.limits.toml"
SLOW = "slow_1p08V_125C"
HEAVY_CELL = "nor3_sym_1"
HEAVY_PIN = "A"
HEAVY_SLEW_NS = 0.0966
HEAVY_LOAD_PF = 0.3
SETTLE_S = 80e-9
FACTOR = 1.35
VDD = 1.2


def corner(name):
    model, _ = kit_files()
    table = next(entry for entry in read_corners(LIMITS) if entry["name"] == name)
    return Corner(table["name"], table["process"], table["vdd"], table["temp"], model)


def table_energy(liberty, cell, pin, slew, load):
    """rise_power plus fall_power of one pin at one grid point (pJ)."""
    library = parse_liberty(Path(liberty).read_text())
    output = next(group for group in library.get_groups("cell", cell)[0].get_groups("pin")
                  if str(group["direction"]) == "output")
    power = next(group for group in output.get_groups("internal_power") if str(group["related_pin"]).strip('"') == pin)
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        table = power.get_groups(kind)[0]
        slews = [float(word) for word in str(table["index_1"][0]).strip('"').split(",")]
        loads = [float(word) for word in str(table["index_2"][0]).strip('"').split(",")]
        total += float(table.get_array("values")[slews.index(slew)][loads.index(load)])
    return total


# Second simulation: both edges, each followed by a long settle, leakage from the settled current

def settled_energy(folder, at, cell, pin, slew_ns, load_pf):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    _, ports = subckt_ports(netlist, cell)
    vdd = at.vdd
    full = slew_ns * 1e-9 / 0.6
    first = 1e-9
    second = first + full + SETTLE_S
    end = second + full + SETTLE_S
    nets = {port: "low" for port in ports} | {pin: "in", "Y": "y", "VDD": "supply", "VSS": "0"}
    lines = [
        f"* {cell} energy at {load_pf} pF, settled",
        f".lib '{at.model}' mos_{at.process}",
        f".include '{netlist}'",
        f".temp {at.temp:g}",
        f"vdd supply 0 {vdd:g}",
        "vlow low 0 0",
        f"vin in 0 pwl(0 0 {first:.6g} 0 {first + full:.6g} {vdd:g} {second:.6g} {vdd:g} {second + full:.6g} 0)",
        "x1 " + " ".join(nets[port] for port in ports) + f" {cell}",
        f"cload y 0 {load_pf}p",
        ".option method=gear reltol=1e-4",
        f".tran 1p {end + 1e-9:.6g} 0 20p",
        f".meas tran charge_up integ i(vdd) from={first:.6g} to={second:.6g}",
        f".meas tran charge_down integ i(vdd) from={second:.6g} to={end:.6g}",
        f".meas tran half_up when v(y)={vdd / 2:g} td={first:.6g} cross=1",
        f".meas tran half_down when v(y)={vdd / 2:g} td={second:.6g} cross=1",
    ]
    for name, at_s in (("first", first), ("second", second), ("end", end)):
        lines += [f".meas tran leak_{name} find i(vdd) at={at_s:.6g}", f".meas tran y_{name} find v(y) at={at_s:.6g}"]
    values = simulate(folder, "energy", lines, [line.split()[2] for line in lines if line.startswith(".meas")])

    # both outputs settled, and the input's edges move the output the right way
    assert abs(values["y_first"] - vdd) < 1e-4 * vdd and abs(values["y_second"]) < 1e-4 * vdd
    assert abs(values["y_end"] - vdd) < 1e-4 * vdd

    # output falls on the first edge, rises on the second and charges the load from the supply
    fall = (-vdd * values["charge_up"] + vdd * values["leak_first"] * (values["half_up"] - first)
            + vdd * values["leak_second"] * (second - values["half_up"]))
    rise = (-vdd * values["charge_down"] + vdd * values["leak_second"] * (values["half_down"] - second)
            + vdd * values["leak_end"] * (end - values["half_down"])
            - load_pf * 1e-12 * vdd * (values["y_end"] - values["y_second"]))
    print(f"  settled run: output fall {fall * 1e15:.3f} fJ, output rise {rise * 1e15:.3f} fJ", flush=True)
    return (fall + rise) * 1e12


def test_heavy_load_energy_against_a_settled_run(tmp_path):
    liberty = ROOT / "lib" / f"clerva_{SLOW}.lib"
    table = table_energy(liberty, HEAVY_CELL, HEAVY_PIN, HEAVY_SLEW_NS, HEAVY_LOAD_PF)
    print(f"{HEAVY_CELL} {HEAVY_PIN} at {SLOW}, {HEAVY_SLEW_NS} ns, {HEAVY_LOAD_PF} pF: "
          f"rise_power + fall_power {table * 1e3:.3f} fJ in {liberty.name}", flush=True)
    simulated = settled_energy(tmp_path, corner(SLOW), HEAVY_CELL, HEAVY_PIN, HEAVY_SLEW_NS, HEAVY_LOAD_PF)
    print(f"  settled run: {simulated * 1e3:.3f} fJ, ratio {table / simulated:.3f}", flush=True)
    assert simulated > 0
    assert 1 / FACTOR <= table / simulated <= FACTOR


# Energy of one copy, by hand

ARC = Arc("A", "negative_unate", [{"B": 1, "C": 1}])
TYPICAL = Corner("typ_1p20V_25C", "tt", VDD, 25, Path("model.lib"))


def fake_cell():
    cell = Cell("nand3_case", Path("case.spice"), ["A", "B", "C", "Y", "VDD", "VSS"], "!(A&B&C)", "Y", "VDD", "VSS",
                0.3, ["A", "B", "C"])
    cell.expression = parse_boolean_function(cell.function)
    return cell


def leakage_table(value=1.0):
    return {when(dict(zip("ABC", (a, b, c)))): value for a in (0, 1) for b in (0, 1) for c in (0, 1)}


def one_copy(final, charge=-1e-13):
    return {"half0_0_0": 2.1e-9, "low0_0_0": 2.05e-9, "high0_0_0": 2.15e-9, "charge0_0_0": charge,
            "initial0_0_0": 0.0 if final > 0.5 else VDD, "final0_0_0": final}


@pytest.mark.parametrize("before, after", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_energy_of_a_rising_output_by_hand(before, after):
    edge_at, stop = 2e-9, 12e-9
    rows = row_values(one_copy(1.19), [(0, 0, "0_0_0")], [0.01], "rise", edge_at, 0.06, VDD, stop,
                      [(before, after)])
    supplied = VDD * 1e-13
    leakage = before * 0.1e-9 + after * 9.9e-9
    load = 0.01e-12 * 1.19 * VDD
    print(f"before {before} W, after {after} W: {rows['energy'][0]:.6g} J", flush=True)
    assert rows["energy"][0] == pytest.approx(supplied - leakage - load, rel=1e-9)


def test_energy_of_a_falling_output_takes_no_load_charge():
    rows = row_values(one_copy(0.0, charge=-2e-15), [(0, 0, "0_0_0")], [0.3], "fall", 2e-9, 0.06, VDD, 12e-9,
                      [(0.0, 0.0)])
    assert rows["energy"][0] == pytest.approx(VDD * 2e-15, rel=1e-9)


@pytest.mark.parametrize("edge, states", [("rise", ("!A&B&C", "A&B&C")), ("fall", ("A&B&C", "!A&B&C"))])
def test_leakage_states_before_and_after_the_edge(edge, states):
    leakage_pw = leakage_table(10.0)
    leakage_pw["!A&B&C"], leakage_pw["A&B&C"] = 20.0, 80.0
    found = side_leakages(fake_cell(), ARC, edge, leakage_pw)
    expected = tuple(leakage_pw[state] * 1e-12 for state in states)
    print(f"input {edge}: {found}", flush=True)
    assert found == [pytest.approx(expected)]


# Window until settled

class FakeRuns:
    """Answers each row deck with an output that settles only once its window is long enough."""

    def __init__(self, settled_after_s, offset):
        self.settled_after_s = settled_after_s
        self.offset = offset
        self.calls = []

    def run(self, decks):
        self.calls.append({name: lines for name, lines, _ in decks})
        results = {}
        for name, lines, measures in decks:
            stop = float(re.search(r"^\.tran \S+ (\S+)", "\n".join(lines), re.MULTILINE).group(1))
            rail = 0.0 if "_rise_" in name else VDD
            away = self.offset if stop < self.settled_after_s else 0.0
            values = {}
            for measure in measures:
                kind = re.match(r"[a-z]+", measure).group(0)
                values[measure] = {"half": 3.3e-9, "low": 3.2e-9, "high": 3.4e-9, "charge": -1e-14,
                                   "initial": VDD - rail, "final": abs(rail - away)}[kind]
            results[name] = values
        return results


def test_window_grows_until_settled():
    runs = FakeRuns(settled_after_s=40e-9, offset=0.02 * VDD)
    timing = tables(fake_cell(), TYPICAL, runs, [0.1], [0.3], leakage_table())
    windows = [sorted(call) for call in runs.calls]
    print("rows run in each window:", [len(names) for names in windows], flush=True)
    assert len(runs.calls) == 3
    assert windows[1] == windows[0] and windows[2] == windows[0]
    assert set(timing) == {"A", "B", "C"}


@pytest.mark.parametrize("share, settled", [(SETTLED_SHARE * 1.01, False), (SETTLED_SHARE * 0.99, True)])
def test_settled_share_just_past_its_limit(share, settled):
    runs = FakeRuns(settled_after_s=1.0, offset=share * VDD)
    if settled:
        tables(fake_cell(), TYPICAL, runs, [0.1], [0.3], leakage_table())
        assert len(runs.calls) == 1
    else:
        with pytest.raises(CharError, match="not within 1% of its rail"):
            tables(fake_cell(), TYPICAL, runs, [0.1], [0.3], leakage_table())
        assert len(runs.calls) == WINDOWS
