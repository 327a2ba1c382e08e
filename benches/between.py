# Liberty between its grid points

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from benches import gate
from benches.gate import GateError
from char.datasheet import DatasheetError, interpolate

LIBERTY = "lib/clerva_{corner}.lib"

# Allowance of a re-simulated delay or slew: 5 % of ngspice, or 2 ps where that is larger
SHARE = 0.05
FLOOR_S = 2e-12

# Run window after the input ramp (s), long enough for the heaviest load's output to pass 80 %
SETTLE_S = 2e-9
SETTLE_S_PER_F = 40e-9 / 1e-12
RAMP_START_S = 0.2e-9

# Gear integration with a tight truncation error, since a light load's output edge is far faster than the ramp
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
STEPS_PER_RAMP = 10
MIN_STEP_S = 2e-12
MAX_STEP_S = 50e-12

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass
class Table:
    slews: list
    loads: list
    values: list


@dataclass
class Arc:
    pin: str
    sense: str
    tables: dict
    sides: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    output: str
    power: str
    ground: str
    arcs: list
    time_unit: float
    load_unit: float
    thresholds: dict


def plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


# Table points

def allowance(simulated_s):
    return max(SHARE * abs(simulated_s), FLOOR_S)


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def bilinear(table, slew, load):
    """A table's value as a timer reads it inside its index range."""
    try:
        return interpolate(table.slews, table.loads, table.values, slew, load)
    except DatasheetError as error:
        raise GateError(str(error)) from None


def plan(slews, loads, grid=False):
    """Decks as (input transition, loads): midpoint loads at each grid transition, every load at a midpoint one."""
    between = midpoints(loads)
    decks = [(slew, sorted(between + (loads if grid else []))) for slew in slews]
    decks += [(slew, sorted(loads + between)) for slew in midpoints(slews)]
    return sorted(decks)


# Liberty

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"the Liberty {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise GateError(f"the Liberty {path} cannot be read: {error}") from None


def number(group, key, what):
    if key not in group:
        raise GateError(f"{what} has no {key}")
    try:
        return float(plain(group[key]))
    except ValueError:
        raise GateError(f"{key} of {what} is not a number: {plain(group[key])!r}") from None


def units(library):
    time = plain(library.get("time_unit", "")).strip().lower()
    if time not in TIME_UNITS:
        raise GateError(f"time_unit {time!r} of the Liberty is not one the bench reads")
    load = library.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2 or plain(load[1]).lower() not in LOAD_UNITS:
        raise GateError("the Liberty has no capacitive_load_unit in ff or pf")
    return TIME_UNITS[time], float(load[0]) * LOAD_UNITS[plain(load[1]).lower()]


def thresholds(library):
    found = {}
    for edge in ("rise", "fall"):
        for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                    "slew_upper_threshold_pct"):
            value = number(library, f"{key}_{edge}", "the Liberty") / 100
            if not 0 < value < 1:
                raise GateError(f"{key}_{edge} of the Liberty is {value * 100:g} %, not between 0 and 100")
            found[f"{key}_{edge}"] = value
        if found[f"slew_lower_threshold_pct_{edge}"] >= found[f"slew_upper_threshold_pct_{edge}"]:
            raise GateError(f"the Liberty's slew thresholds of the {edge} are not in order")
    derate = float(plain(library.get("slew_derate_from_library", 1)))
    if derate != 1:
        raise GateError(f"slew_derate_from_library is {derate:g}, which the bench does not apply")
    return found


def index(table, key, templates, where):
    entries = table.get(key)
    if entries is None:
        template = templates.get(plain(table.args[0]) if table.args else "")
        entries = template.get(key) if template is not None else None
    if entries is None:
        raise GateError(f"{where} has no {key}, in the table or its template")
    text = ",".join(plain(entry) for entry in entries)
    try:
        values = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise GateError(f"{key} of {where} is not a list of numbers") from None
    if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
        raise GateError(f"{key} of {where} is not a rising list of two or more points")
    return values


def read_table(timing, kind, templates, where):
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise GateError(f"{where} has {len(tables)} {kind} tables, not one")
    slews = index(tables[0], "index_1", templates, f"{where} {kind}")
    loads = index(tables[0], "index_2", templates, f"{where} {kind}")
    try:
        values = tables[0].get_array("values")
    except Exception as error:
        raise GateError(f"the values of {where} {kind} cannot be read: {error}") from None
    if values.shape != (len(slews), len(loads)):
        raise GateError(f"{where} {kind} holds {values.shape} values for a {len(slews)} x {len(loads)} index")
    rows = [[float(entry) for entry in row] for row in values]
    if not all(math.isfinite(entry) for row in rows for entry in row):
        raise GateError(f"{where} {kind} holds a value that is not a number")
    return Table(slews, loads, rows)


def side_states(expression, pin, inputs, sense):
    """Levels of the other inputs at which the pin moves the output, each checked against the sense."""
    others = [other for other in inputs if other != pin]
    sides = []
    for levels in product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = (bool(expression.subs({symbol: (side | {pin: level})[str(symbol)]
                                           for symbol in expression.free_symbols})) for level in (0, 1))
        if low == high:
            continue
        if (sense == "positive_unate") != high:
            raise GateError(f"input {pin} is {sense}, but the function moves the output the other way")
        sides.append(side)
    if not sides:
        raise GateError(f"input {pin} never moves the output of the function")
    return sides


def read_cell(library, name):
    cells = library.get_groups("cell", name)
    if len(cells) != 1:
        raise GateError(f"the Liberty holds {len(cells)} cells named {name}, not one")
    cell = cells[0]
    templates = {plain(group.args[0]): group for group in library.groups
                 if group.group_name == "lu_table_template" and group.args}

    # supply roles from the pg_pin groups
    roles = {}
    for pg in cell.get_groups("pg_pin"):
        roles.setdefault(plain(pg.get("pg_type", "")), []).append(plain(pg.args[0]))
    if len(roles.get("primary_power", [])) != 1 or len(roles.get("primary_ground", [])) != 1:
        raise GateError(f"cell {name} needs one primary_power and one primary_ground pg_pin")

    # one output with a function, and its timing arcs
    pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    outputs = [pin for pin, group in pins.items() if plain(group.get("direction", "")) == "output"]
    inputs = sorted(pin for pin, group in pins.items() if plain(group.get("direction", "")) == "input")
    if len(outputs) != 1:
        raise GateError(f"cell {name} has {len(outputs)} outputs; the bench handles one")
    output = pins[outputs[0]]
    if "function" not in output:
        raise GateError(f"output {outputs[0]} of {name} has no function")
    try:
        expression = parse_boolean_function(plain(output["function"]))
    except Exception as error:
        raise GateError(f"the function of {name} cannot be read: {error}") from None
    unknown = sorted({str(symbol) for symbol in expression.free_symbols} - set(inputs))
    if unknown:
        raise GateError(f"the function of {name} names {', '.join(unknown)}, which are not input pins")

    arcs = []
    for timing in output.get_groups("timing"):
        pin = plain(timing.get("related_pin", ""))
        where = f"{name} {pin} to {outputs[0]}"
        kind = plain(timing.get("timing_type", "combinational"))
        sense = plain(timing.get("timing_sense", ""))
        if kind != "combinational" or sense not in ("positive_unate", "negative_unate") or "when" in timing:
            raise GateError(f"{where} is {kind}, {sense or 'without a sense'}"
                            f"{', with a when' if 'when' in timing else ''}; the bench handles plain unate arcs")
        if pin not in inputs:
            raise GateError(f"{where}: related pin {pin!r} is not an input of the cell")
        tables = {kind: read_table(timing, kind, templates, where)
                  for kinds in TABLES.values() for kind in kinds}
        arcs.append(Arc(pin, sense, tables, side_states(expression, pin, inputs, sense)))
    if not arcs:
        raise GateError(f"cell {name} has no timing arcs")
    time_unit, load_unit = units(library)
    return Cell(plain(cell.args[0]), outputs[0], roles["primary_power"][0], roles["primary_ground"][0], arcs,
                time_unit, load_unit, thresholds(library))


def check_voltage(library, vdd):
    nominal = number(library, "nom_voltage", "the Liberty")
    if abs(nominal - vdd) > gate.VDD_TOLERANCE_V:
        raise GateError(f"the Liberty is for {nominal:g} V and the corner for {vdd:g} V")


# Decks

def output_edge(arc, edge):
    if arc.sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def deck(setup, cell, ports, arc, edge, slew_s, loads_f, name):
    """One input ramp into a copy of the cell per side state and load."""
    vdd = setup.vdd
    out = output_edge(arc, edge)
    share = cell.thresholds[f"slew_upper_threshold_pct_{edge}"] - cell.thresholds[f"slew_lower_threshold_pct_{edge}"]
    full = slew_s / share
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    edge_at = RAMP_START_S
    stop = edge_at + full + SETTLE_S + SETTLE_S_PER_F * max(loads_f)
    step = min(MAX_STEP_S, max(MIN_STEP_S, full / STEPS_PER_RAMP))
    levels = {key: cell.thresholds[f"{key}_{out}"] * vdd
              for key in ("output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")}
    settled = vdd if out == "rise" else 0.0
    lines = [
        f"* {name}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f"vin in 0 pwl(0 {start:g} {edge_at:.6g} {start:g} {edge_at + full:.6g} {end:g})",
        f"vpower power 0 {vdd:g}",
        f"vhigh high 0 {vdd:g}",
        "vlow low 0 0",
    ]
    measures, copies = [], []
    for side_number, side in enumerate(arc.sides):
        for load_number, load in enumerate(loads_f):
            copy = f"{side_number}_{load_number}"
            nets = {pin: ("high" if level else "low") for pin, level in side.items()}
            nets |= {arc.pin: "in", cell.output: f"y{copy}", cell.power: "power", cell.ground: "0"}
            lines += [f"x{copy} " + " ".join(nets[port] for port in ports) + f" {cell.name}",
                      f"c{copy} y{copy} 0 {load:.6g}"]
            for key, level in levels.items():
                lines.append(f".meas tran {key}{copy} when v(y{copy})={level:.6g} td={edge_at:.6g} cross=1")
            lines.append(f".meas tran final{copy} find v(y{copy}) at={stop - step:.6g}")
            measures += [f"{key}{copy}" for key in levels] + [f"final{copy}"]
            copies.append((load_number, copy))
    lines += [OPTIONS, f".tran {step:.3g} {stop:.6g} 0 {step:.3g}"]
    crossing = edge_at + full * (cell.thresholds[f"input_threshold_pct_{edge}"]
                                 if edge == "rise" else 1 - cell.thresholds[f"input_threshold_pct_{edge}"])
    return lines, measures, copies, crossing, settled


def measured(results, copies, loads_f, crossing, settled, vdd, name):
    """Delay and transition of each load, from the side state with the longest delay."""
    found = []
    for load_number, _ in enumerate(loads_f):
        worst = None
        for number, copy in copies:
            if number != load_number:
                continue
            if abs(results[f"final{copy}"] - settled) > gate.RAIL_SHARE * vdd:
                raise GateError(f"the output of copy {copy} in {name} has not settled at the end of the run")
            delay = results[f"output_threshold_pct{copy}"] - crossing
            transition = abs(results[f"slew_upper_threshold_pct{copy}"] - results[f"slew_lower_threshold_pct{copy}"])
            if worst is None or delay > worst[0]:
                worst = (delay, transition)
        found.append(worst)
    return found


# Comparison

def judge(kind, slew, load, table_value_s, simulated_s):
    error = table_value_s - simulated_s
    return {"table": kind, "slew_ns": slew, "load_pf": load, "liberty_ps": table_value_s * 1e12,
            "ngspice_ps": simulated_s * 1e12, "error_pct": error / simulated_s * 100 if simulated_s else math.inf,
            "allowance_ps": allowance(simulated_s) * 1e12, "miss": abs(error) > allowance(simulated_s)}


def worst(rows, kinds):
    chosen = [row for row in rows if row["table"].split()[-1] in kinds]
    if not chosen:
        raise GateError(f"no {' or '.join(kinds)} point was judged")
    return max(chosen, key=lambda row: abs(row["error_pct"]))


def figures(rows):
    if not rows:
        raise GateError("no point was judged")
    use = max(rows, key=lambda row: abs(row["liberty_ps"] - row["ngspice_ps"]) / row["allowance_ps"])
    return {
        "points": len(rows),
        "misses": sum(row["miss"] for row in rows),
        "worst_delay_error_pct": abs(worst(rows, ("cell_rise", "cell_fall"))["error_pct"]),
        "worst_slew_error_pct": abs(worst(rows, ("rise_transition", "fall_transition"))["error_pct"]),
        "worst_use_pct": abs(use["liberty_ps"] - use["ngspice_ps"]) / use["allowance_ps"] * 100,
    }, use


def body(setup, liberty, grid, jobs):
    library = read_library(liberty)
    check_voltage(library, setup.vdd)
    cell = read_cell(library, setup.cell)
    spelling, ports = gate.subckt_ports(setup.netlist, cell.name)
    unset = sorted(set(ports) - {cell.output, cell.power, cell.ground} - {arc.pin for arc in cell.arcs}
                   - {pin for arc in cell.arcs for side in arc.sides for pin in side})
    missing = sorted(({cell.output, cell.power, cell.ground} | {arc.pin for arc in cell.arcs}) - set(ports))
    if unset or missing:
        raise GateError(f"the ports of {spelling} in {setup.netlist} do not match the Liberty "
                        f"(not in the Liberty: {', '.join(unset) or 'none'}; not in the netlist: "
                        f"{', '.join(missing) or 'none'})")
    print(f"between: {cell.name} at {setup.corner} from {liberty}", flush=True)

    # one deck per arc, input edge and transition
    decks, plans = [], []
    for arc in cell.arcs:
        for edge in ("rise", "fall"):
            delay_kind, slew_kind = TABLES[output_edge(arc, edge)]
            table = arc.tables[delay_kind]
            for number, (slew, loads) in enumerate(plan(table.slews, table.loads, grid)):
                name = f"{arc.pin}_{edge}_{number}"
                lines, measures, copies, crossing, settled = deck(
                    setup, cell, ports, arc, edge, slew * cell.time_unit, [load * cell.load_unit for load in loads],
                    name)
                decks.append((name, lines, measures))
                plans.append((arc, delay_kind, slew_kind, slew, loads, name, copies, crossing, settled))
    print(f"between: {len(decks)} ngspice runs, {jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(gate.simulate, setup.folder / "between" / name, name, lines, measures)
                   for name, lines, measures in decks}
        results = {name: future.result() for name, future in futures.items()}

    # compare every point with the table read between its entries
    rows = []
    for arc, delay_kind, slew_kind, slew, loads, name, copies, crossing, settled in plans:
        simulated = measured(results[name], copies, loads, crossing, settled, setup.vdd, name)
        for load, (delay, transition) in zip(loads, simulated):
            for kind, value in ((delay_kind, delay), (slew_kind, transition)):
                table_value = bilinear(arc.tables[kind], slew, load) * cell.time_unit
                rows.append(judge(f"{arc.pin} {kind}", slew, load, table_value, value))

    table = setup.folder / "between.csv"
    with table.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    found, use = figures(rows)
    for row in sorted(rows, key=lambda row: -abs(row["error_pct"]))[:5]:
        print(f"between: {row['table']} at {row['slew_ns']:g} ns, {row['load_pf'] * 1e3:g} fF: "
              f"Liberty {row['liberty_ps']:.1f} ps, ngspice {row['ngspice_ps']:.1f} ps, {row['error_pct']:+.2f} %",
              flush=True)
    print(f"between: nearest its allowance: {use['table']} at {use['slew_ns']:g} ns, {use['load_pf'] * 1e3:g} fF; "
          f"every point in {table}", flush=True)
    for key, value in found.items():
        gate.emit(key, value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.between",
                                     description="Delay and slew tables of a cell read between their grid entries, "
                                                 "against ngspice.")
    parser.add_argument("--cell", required=True, help="cell name, as in the Liberty")
    parser.add_argument("--liberty", help=f"Liberty of the corner (default: {LIBERTY})")
    parser.add_argument("--header", help="model header to include (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist that defines the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner of the run (default: $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", help="supply voltage of the corner in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--grid", action="store_true", help="judge the grid entries too")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    args.ratio, args.sizing = "", None
    try:
        if args.jobs < 1:
            raise GateError(f"-j {args.jobs} is not a count of runs")
        setup = gate.setup(args)
        liberty = args.liberty or LIBERTY.format(corner=setup.corner)
        body(setup, liberty, args.grid, args.jobs)
    except GateError as error:
        print(f"between: cannot run: {error}", file=sys.stderr, flush=True)
        return gate.CANNOT_RUN
    return 0


if __name__ == "__main__":
    sys.exit(main())
