# Combinational cell tables

import math
import resource
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from benches.gate import GateError, simulate, subckt_ports
from char import CharError

# Input ramp and run window (s); the ramp starts after the supplies have settled
RAMP_START_S = 0.1e-9
SETTLE_S = 2e-9
SETTLE_S_PER_F = 40e-9 / 1e-12
LEAKAGE_STOP_S = 2e-9

# A row's energy is integrated until every output is this close to its rail, the window doubling at most
# WINDOWS - 1 times, because a heavy load at the slow corner is still charging at the first window's end
SETTLED_SHARE = 0.01
WINDOWS = 4

# Earlier input edge of the copies with history, as a 20 to 80 % time in ns, and its lead (s)
HISTORY_SLEW_NS = 0.05
HISTORY_GAP_S = 3e-9

# Gear integration with a tight truncation error, since a light load's output edge is far faster than the ramp
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Largest time step (s): a tenth of the input ramp, within these bounds
STEPS_PER_RAMP = 10
MIN_STEP_S = 2e-12
MAX_STEP_S = 50e-12
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    model: Path


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    function: str
    output: str
    power: str
    ground: str
    max_capacitance: float
    inputs: list = field(default_factory=list)


@dataclass
class Arc:
    pin: str
    sense: str
    sides: list


class Runs:
    """ngspice decks of one cell and corner, run in a pool, each in its own folder."""

    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.jobs = jobs
        self.count = 0
        self.cpu_s = 0.0

    def run(self, decks):
        """Run (name, lines, measures) decks and return their measures by name."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {name: pool.submit(simulate, self.folder / name, name, lines, measures)
                       for name, lines, measures in decks}
            results = {}
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except GateError as error:
                    raise CharError(f"deck {name}: {error}") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.count += len(decks)
        self.cpu_s += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        return results


# Cells

def read_cell(name, netlist, description):
    """A cell's ports from its extracted netlist, its function and pin roles from cells/CELL/char.toml."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"netlist {netlist} is missing; run make extract")
    try:
        spelling, ports = subckt_ports(netlist, name)
    except GateError as error:
        raise CharError(str(error)) from error
    try:
        table = tomllib.loads(Path(description).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cell description {description} cannot be read: {error}") from error
    for key in ("function", "output", "power", "ground", "max_capacitance"):
        if key not in table:
            raise CharError(f"cell description {description} lacks {key}")
    cell = Cell(spelling, netlist, ports, table["function"], table["output"], table["power"], table["ground"],
                float(table["max_capacitance"]))
    try:
        expression = parse_boolean_function(cell.function)
    except Exception as error:
        raise CharError(f"function {cell.function!r} of {name} cannot be read: {error}") from error
    cell.inputs = sorted(str(symbol) for symbol in expression.free_symbols)
    missing = [pin for pin in cell.inputs + [cell.output, cell.power, cell.ground] if pin not in ports]
    if missing:
        raise CharError(f"cell {name} has no port {', '.join(missing)} in {netlist}")
    extra = [port for port in ports if port not in cell.inputs + [cell.output, cell.power, cell.ground]]
    if extra:
        raise CharError(f"port {', '.join(extra)} of {name} is neither an input of its function nor a supply")
    cell.expression = expression
    return cell


def value(cell, levels):
    return bool(cell.expression.subs({symbol: levels[str(symbol)] for symbol in cell.expression.free_symbols}))


def arcs(cell):
    """Each input's sense and the side states in which it moves the output."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        senses, sides = set(), []
        for levels in product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = value(cell, side | {pin: 0}), value(cell, side | {pin: 1})
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
                sides.append(side)
        if not sides:
            continue
        if len(senses) > 1:
            raise CharError(f"input {pin} of {cell.name} is not unate, which the characteriser does not handle")
        found.append(Arc(pin, senses.pop(), sides))
    return found


# Decks

def header(cell, corner, title):
    return [
        f"* {title}",
        f".lib '{corner.model}' mos_{corner.process}",
        f".include '{cell.netlist.resolve()}'",
        f".temp {corner.temp:g}",
    ]


def instance(cell, name, nets):
    return f"x{name} " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}"


def ramp(slew_ns):
    """Full-swing time of a straight ramp whose 20 to 80 % time is the table's transition."""
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def row_deck(cell, corner, arc, edge, slew_ns, loads_pf, name, window=1):
    """One table row: a copy of the cell per side state, history and load, all driven by one input ramp.

    A copy with history sees the opposite input edge first, HISTORY_GAP_S
    before the measured one, because the inner nodes of a stack hold a
    different charge then than they do from the operating point. Only loads
    whose output settles within that gap get such a copy; at heavier loads
    the output capacitance swamps the inner charge.
    """
    vdd = corner.vdd
    full = ramp(slew_ns)
    first = ramp(HISTORY_SLEW_NS)
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    settle = (SETTLE_S + SETTLE_S_PER_F * max(loads_pf) * 1e-12) * window
    edge_at = RAMP_START_S + first + HISTORY_GAP_S
    stop = edge_at + full + settle
    histories = [number for number, load in enumerate(loads_pf)
                 if SETTLE_S + SETTLE_S_PER_F * load * 1e-12 <= HISTORY_GAP_S]
    step = min(MAX_STEP_S, max(MIN_STEP_S, full / STEPS_PER_RAMP))
    lines = header(cell, corner, name) + [
        f"vin in 0 pwl(0 {start:g} {edge_at:.6g} {start:g} {edge_at + full:.6g} {end:g})",
        f"vhigh high 0 {vdd:g}",
        "vlow low 0 0",
    ]
    if histories:
        lines.append(f"vhistory history 0 pwl(0 {end:g} {RAMP_START_S:g} {end:g} {RAMP_START_S + first:.6g} {start:g} "
                     f"{edge_at:.6g} {start:g} {edge_at + full:.6g} {end:g})")
    measures = []
    copies = []
    for side_number, side in enumerate(arc.sides):
        for history in (False, True):
            for load_number, load in enumerate(loads_pf):
                if history and load_number not in histories:
                    continue
                copy = f"{side_number}_{int(history)}_{load_number}"
                nets = {pin: ("high" if level else "low") for pin, level in side.items()}
                nets |= {arc.pin: "history" if history else "in", cell.output: f"y{copy}",
                         cell.power: f"p{copy}", cell.ground: "0"}
                lines += [f"vdd{copy} p{copy} 0 {vdd:g}", instance(cell, copy, nets),
                          f"c{copy} y{copy} 0 {load:g}p"]
                lines += [
                    f".meas tran half{copy} when v(y{copy})={vdd / 2:g} td={edge_at:.6g} cross=1",
                    f".meas tran low{copy} when v(y{copy})={vdd * SLEW_LOW:g} td={edge_at:.6g} cross=1",
                    f".meas tran high{copy} when v(y{copy})={vdd * SLEW_HIGH:g} td={edge_at:.6g} cross=1",
                    f".meas tran charge{copy} integ i(vdd{copy}) from={edge_at:.6g} to={stop:.6g}",
                    f".meas tran initial{copy} find v(y{copy}) at={edge_at:.6g}",
                    f".meas tran final{copy} find v(y{copy}) at={stop:.6g}",
                ]
                measures += [f"{kind}{copy}" for kind in ("half", "low", "high", "charge", "initial", "final")]
                copies.append((side_number, load_number, copy))

    # run one step past the window, so that the output can be read at its end
    lines += [OPTIONS, f".tran {step:.3g} {stop + step:.6g} 0 {step:.3g}"]
    return lines, measures, copies, edge_at, stop


def unsettled(results, copies, edge_out, vdd):
    """Copies whose output is not within SETTLED_SHARE of its rail at the end of the window."""
    rail = vdd if edge_out == "rise" else 0.0
    return [copy for _, _, copy in copies if abs(results[f"final{copy}"] - rail) > SETTLED_SHARE * vdd]


def row_values(results, copies, loads_pf, edge_out, edge_at, slew_ns, vdd, stop, leakages):
    """Delay, transition and internal energy of each load, from the copy with the longest delay.

    leakages holds, for each side state, the settled supply power (W) in the
    input state before the edge and in the one after it.
    """
    middle = edge_at + ramp(slew_ns) / 2
    rows = {"delay": [], "transition": [], "energy": []}
    for load_number, load in enumerate(loads_pf):
        best = None
        for side_number, number, copy in copies:
            if number != load_number:
                continue
            delay = results[f"half{copy}"] - middle
            transition = abs(results[f"high{copy}"] - results[f"low{copy}"])

            # subtract settled leakage before and after the output's edge, and the charge the supply put on the load
            before, after = leakages[side_number]
            supplied = -vdd * results[f"charge{copy}"]
            leakage = before * (results[f"half{copy}"] - edge_at) + after * (stop - results[f"half{copy}"])
            swing = results[f"final{copy}"] - results[f"initial{copy}"]
            energy = supplied - leakage - (load * 1e-12 * swing * vdd if edge_out == "rise" else 0.0)
            if best is None or delay > best[0]:
                best = (delay, transition, energy)
        for key, number in zip(("delay", "transition", "energy"), best):
            rows[key].append(number)
    for key, values in rows.items():
        if not all(math.isfinite(number) for number in values):
            raise CharError(f"a {key} of the row is not a number")
    return rows


def side_leakages(cell, arc, edge, leakage_pw):
    """Settled supply power (W) of each side state with the input before and after its edge."""
    found = []
    for side in arc.sides:
        levels = [{pin: (side | {arc.pin: level})[pin] for pin in cell.inputs} for level in
                  ((0, 1) if edge == "rise" else (1, 0))]
        found.append(tuple(leakage_pw[when(state)] * 1e-12 for state in levels))
    return found


def tables(cell, corner, runs, slews_ns, loads_pf, leakage_pw):
    """cell_rise, cell_fall, transitions and internal power of every arc."""
    plans = {}
    for arc in arcs(cell):
        for edge in ("rise", "fall"):
            out = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            for index, slew in enumerate(slews_ns):
                plans[f"{arc.pin}_{edge}_{index}"] = (arc, edge, out, index, slew)

    # run every row, then again with a longer window each row whose outputs have not settled
    results, windows, waiting = {}, {}, list(plans)
    for window in (2 ** count for count in range(WINDOWS)):
        decks = []
        for name in waiting:
            arc, edge, out, index, slew = plans[name]
            lines, measures, copies, edge_at, stop = row_deck(cell, corner, arc, edge, slew, loads_pf, name, window)
            decks.append((name, lines, measures))
            windows[name] = (copies, edge_at, stop)
        results |= runs.run(decks)
        waiting = [name for name in waiting if unsettled(results[name], windows[name][0], plans[name][2], corner.vdd)]
        if not waiting:
            break
        print(f"char: {len(waiting)} rows of {cell.name} not settled in window x{window}: {', '.join(waiting)}",
              flush=True)
    if waiting:
        raise CharError(f"the output of row {waiting[0]} is not within {SETTLED_SHARE:.0%} of its rail after "
                        f"{WINDOWS} windows, the last {windows[waiting[0]][2] * 1e9:.3g} ns long")

    timing = {}
    for name, (arc, edge, out, index, slew) in plans.items():
        copies, edge_at, stop = windows[name]
        rows = row_values(results[name], copies, loads_pf, out, edge_at, slew, corner.vdd, stop,
                          side_leakages(cell, arc, edge, leakage_pw))
        entry = timing.setdefault(arc.pin, {"related_pin": arc.pin, "timing_sense": arc.sense,
                                            "cell_rise": [None] * len(slews_ns), "cell_fall": [None] * len(slews_ns),
                                            "rise_transition": [None] * len(slews_ns),
                                            "fall_transition": [None] * len(slews_ns),
                                            "rise_power": [None] * len(slews_ns),
                                            "fall_power": [None] * len(slews_ns)})
        entry[f"cell_{out}"][index] = [value * 1e9 for value in rows["delay"]]
        entry[f"{out}_transition"][index] = [value * 1e9 for value in rows["transition"]]
        entry[f"{out}_power"][index] = [value * 1e12 for value in rows["energy"]]
    return timing


def capacitance_decks(cell, corner, slew_ns):
    """Each input ramped up and down with the others at a level that lets it move the output."""
    decks = []
    vdd = corner.vdd
    full = ramp(slew_ns)
    fall_start = RAMP_START_S + full + SETTLE_S
    stop = fall_start + full + SETTLE_S
    for arc in arcs(cell):
        name = f"{arc.pin}_capacitance"
        nets = {pin: ("high" if level else "low") for pin, level in arc.sides[0].items()}
        nets |= {arc.pin: "in", cell.output: "y", cell.power: "p", cell.ground: "0"}
        lines = header(cell, corner, name) + [
            f"vin in 0 pwl(0 0 {RAMP_START_S:g} 0 {RAMP_START_S + full:.6g} {vdd:g} {fall_start:.6g} {vdd:g} "
            f"{fall_start + full:.6g} 0)",
            f"vhigh high 0 {vdd:g}", "vlow low 0 0", f"vdd p 0 {vdd:g}",
            instance(cell, "0", nets),
            f".meas tran rise integ i(vin) from=0 to={fall_start:.6g}",
            f".meas tran fall integ i(vin) from={fall_start:.6g} to={stop:.6g}",
            OPTIONS,
            f".tran {MIN_STEP_S:.3g} {stop:.6g} 0 {min(MAX_STEP_S, max(MIN_STEP_S, full / STEPS_PER_RAMP)):.3g}",
        ]
        decks.append((name, lines, ["rise", "fall"]))
    return decks


def capacitances(cell, corner, runs, slew_ns):
    results = runs.run(capacitance_decks(cell, corner, slew_ns))
    pins = {}
    for pin in cell.inputs:
        measured = results.get(f"{pin}_capacitance")
        if measured is None:
            raise CharError(f"input {pin} of {cell.name} never moves the output, so it has no arc")
        rise = abs(measured["rise"]) / corner.vdd * 1e12
        fall = abs(measured["fall"]) / corner.vdd * 1e12
        pins[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
    return pins


def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def leakage(cell, corner, runs):
    """Supply power in every input state, in pW, from one deck with a copy per state."""
    vdd = corner.vdd
    lines = header(cell, corner, "leakage") + [f"vhigh high 0 {vdd:g}", "vlow low 0 0"]
    states = []
    for number, levels in enumerate(product((0, 1), repeat=len(cell.inputs))):
        state = dict(zip(cell.inputs, levels))
        nets = {pin: ("high" if level else "low") for pin, level in state.items()}
        nets |= {cell.output: f"y{number}", cell.power: f"p{number}", cell.ground: "0"}
        lines += [f"vdd{number} p{number} 0 {vdd:g}", instance(cell, str(number), nets),
                  f".meas tran current{number} find i(vdd{number}) at={LEAKAGE_STOP_S:g}"]
        states.append((number, state))
    lines.append(f".tran 10p {LEAKAGE_STOP_S:g}")
    results = runs.run([("leakage", lines, [f"current{number}" for number, _ in states])])["leakage"]
    found = {}
    for number, state in states:
        power = -vdd * results[f"current{number}"] * 1e12
        if power < 0:
            raise CharError(f"cell {cell.name} draws {power:.3g} pW in state {when(state)}, less than nothing")
        found[when(state)] = power
    return found
