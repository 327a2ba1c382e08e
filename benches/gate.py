# NAND and NOR gate benches

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RATIO_FILES = ("build/ratio/typ_1p20V_25C.json", "build/ratio/slow_1p08V_125C.json")
KIT_SPICEINIT = Path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
CANNOT_RUN = 2
DECK_EXITS = (0, 1)
ENABLING = {"nand": "high", "nor": "low"}
VDD_TOLERANCE_V = 1e-3
RAIL_SHARE = 0.1
RAILS = ("high", "low")

# Top-level nodes of every bench deck
NODE_IN = "in"
NODE_OUT = "out"
NODE_HOLD = "hold"
NODE_POWER = "vdd_rail"
NODE_GROUND = "vss_rail"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|unable to open|"
    r"could not find|no such|is not a valid|undefined parameter|too (few|many) parameters",
    re.IGNORECASE)


class GateError(RuntimeError):
    pass


@dataclass
class Setup:
    cell: str
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    ratio: str
    sizing: Path = None


@dataclass
class Gate:
    cell: str
    kind: str
    ports: list
    output: str
    inputs: list
    enabling: str
    power: list
    ground: list
    stage: dict


# Options

def parser(bench, description):
    parser = argparse.ArgumentParser(prog=f"python -m benches.{bench}", description=description)
    parser.add_argument("--cell", required=True, help="cell name, as in the netlist")
    parser.add_argument("--header", help="model header to include (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist that defines the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner of the run, as the sizing deck names it (default: $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", help="supply voltage of the corner in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--ratio", default=",".join(str(ROOT / path) for path in RATIO_FILES),
                        help="comma-separated ratio files for the sizing deck (default: both corners in build/ratio)")
    parser.add_argument("--sizing", help="sizing.json to read in place of running the sizing deck")
    return parser


def setting(value, variable, option):
    if value is None or value == "":
        value = os.environ.get(variable, "")
    if value == "":
        raise GateError(f"neither {option} nor ${variable} is given")
    return value


def input_file(value, what):
    path = Path(value).resolve()
    if not path.is_file():
        raise GateError(f"{what} {path} is missing")
    if path.stat().st_size == 0:
        raise GateError(f"{what} {path} is empty")
    return path


def setup(args):
    header = input_file(setting(args.header, "SIGNOFF_HEADER", "--header"), "header")
    netlist = input_file(setting(args.netlist, "SIGNOFF_NETLIST", "--netlist"), "netlist")
    folder = Path(setting(args.dir, "SIGNOFF_DIR", "--dir")).resolve()
    corner = setting(args.corner, "SIGNOFF_CORNER", "--corner")
    text = setting(args.vdd, "SIGNOFF_VDD", "--vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise GateError(f"the supply voltage {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise GateError(f"the supply voltage {text!r} is not a positive number")
    ratio = ",".join(str(Path(part.strip()).resolve()) for part in args.ratio.split(",") if part.strip())
    sizing = input_file(args.sizing, "sizing report") if args.sizing else None
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(args.cell, header, netlist, folder, corner, vdd, ratio, sizing)


def main(bench, body, description, argv=None):
    args = parser(bench, description).parse_args(argv)
    try:
        body(setup(args))
    except GateError as error:
        print(f"{bench}: cannot run: {error}", file=sys.stderr, flush=True)
        return CANNOT_RUN
    return 0


# Sizing deck

def run_sizing(setup):
    out = setup.folder / "sizing"
    out.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "decks.sizing", "--netlist", str(setup.netlist), "--cells", setup.cell,
               "--ratio", setup.ratio, "--parasitics", "required", "--out", str(out)]
    log = out / "deck.log"
    print(f"sizing deck on {setup.cell}, log in {log}", flush=True)

    # remove an earlier report, so that a deck that writes none cannot pass
    report = out / "sizing.json"
    report.unlink(missing_ok=True)
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode not in DECK_EXITS:
        tail = " | ".join(log.read_text(errors="replace").strip().splitlines()[-3:])
        raise GateError(f"the sizing deck exited {result.returncode} on {setup.cell}: {tail}")
    return read_sizing(report)


def read_sizing(path):
    if not path.is_file():
        raise GateError(f"the sizing report {path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GateError(f"the sizing report {path} is not valid JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("cells"), dict):
        raise GateError(f"the sizing report {path} has no cells table")
    return report


def sizing_report(setup):
    if setup.sizing is not None:
        print(f"sizing report {setup.sizing}", flush=True)
        return read_sizing(setup.sizing)
    return run_sizing(setup)


# Netlist ports

def subckt_ports(netlist, cell):
    """The cell's spelling and its ports in the order of its .SUBCKT line."""
    lines = []
    for line in netlist.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            found.append((words[1], ports))
    if not found:
        raise GateError(f"netlist {netlist} has no .SUBCKT {cell}")
    if len(found) > 1:
        raise GateError(f"netlist {netlist} defines {cell} {len(found)} times")

    name, ports = found[0]
    upper = [port.upper() for port in ports]
    doubled = sorted({port for port in ports if upper.count(port.upper()) > 1})
    if doubled:
        raise GateError(f"the .SUBCKT line of {name} names {', '.join(doubled)} more than once")
    if not ports:
        raise GateError(f"the .SUBCKT line of {name} has no ports")
    return name, ports


def figure_name(port):
    return re.sub(r"[^a-z0-9_]", "_", port.lower())


# Stage

def port_of(ports, net):
    for port in ports:
        if isinstance(net, str) and port.upper() == net.upper():
            return port
    return None


def cell_entry(report, cell):
    entries = [entry for name, entry in report["cells"].items() if name.upper() == cell.upper()]
    if len(entries) != 1:
        raise GateError(f"the sizing report holds no cell {cell}")
    if not isinstance(entries[0], dict):
        raise GateError(f"the sizing report's entry of {cell} is not a table")
    return entries[0]


def port_stage(entry, ports, cell):
    """The one NAND or NOR stage whose output is a port of the cell."""
    stages = entry.get("stages")
    if not isinstance(stages, list) or not all(isinstance(stage, dict) for stage in stages):
        raise GateError(f"the sizing report has no stage list for {cell}")
    found = [stage for stage in stages if stage.get("kind") in ENABLING and port_of(ports, stage.get("output"))]
    if len(found) != 1:
        seen = ", ".join(f"{stage.get('kind')} on {stage.get('output')}" for stage in stages) or "no stages"
        raise GateError(f"cell {cell} has {len(found)} NAND or NOR stages with a port as output, "
                        f"not exactly one (stages: {seen})")
    return found[0]


def net_list(value, what, cell):
    if not isinstance(value, list) or not all(isinstance(net, str) and net for net in value):
        raise GateError(f"the sizing report's {what} of {cell} is not a list of net names")
    return value


def gate(report, netlist, cell):
    name, ports = subckt_ports(netlist, cell)
    entry = cell_entry(report, name)
    stage = port_stage(entry, ports, name)
    kind = stage["kind"]
    output = port_of(ports, stage["output"])

    # match the inputs to ports
    names = net_list(stage.get("input_names"), f"input_names of stage {output}", name)
    inputs = []
    for net in names:
        port = port_of(ports, net)
        if port is None:
            raise GateError(f"input {net} of stage {output} in {name} is not a port, so the bench cannot drive it")
        if port in inputs or port == output:
            raise GateError(f"input {net} of stage {output} in {name} is named twice or is the output")
        inputs.append(port)
    if len(inputs) < 2:
        raise GateError(f"stage {output} of {name} has {len(inputs)} inputs, not a NAND or NOR")
    enabling = stage.get("enabling")
    if enabling != ENABLING[kind]:
        raise GateError(f"stage {output} of {name} is a {kind} with enabling level {enabling!r}, "
                        f"not {ENABLING[kind]!r}")

    # sort the supply ports
    supplies = entry.get("supplies")
    if not isinstance(supplies, dict):
        raise GateError(f"the sizing report has no supplies for {name}")
    power_nets = net_list(supplies.get("power"), "power nets", name)
    ground_nets = net_list(supplies.get("ground"), "ground nets", name)
    power = [port for port in ports if port_of(power_nets, port)]
    ground = [port for port in ports if port_of(ground_nets, port)]
    if not power or not ground:
        raise GateError(f"{name} has no power or no ground port (power nets {', '.join(power_nets)}, "
                        f"ground nets {', '.join(ground_nets)})")
    both = set(power) & set(ground)
    if both:
        raise GateError(f"port {', '.join(sorted(both))} of {name} is both a power and a ground net")
    unset = [port for port in ports if port not in inputs + power + ground + [output]]
    if unset:
        raise GateError(f"port {', '.join(unset)} of {name} is neither a supply nor an input of stage {output}, "
                        f"so the bench cannot set it")

    # check the figure names
    figures = [figure_name(port) for port in inputs]
    clashes = sorted({figure for figure in figures if figures.count(figure) > 1 or figure == "all"})
    if clashes:
        raise GateError(f"the inputs of {name} give the figure name {', '.join(clashes)} twice")
    return Gate(name, kind, ports, output, inputs, enabling, power, ground, stage)


def corner_table(gate, key, corner):
    table = gate.stage.get(key)
    if not isinstance(table, dict):
        raise GateError(f"stage {gate.output} of {gate.cell} has no {key} in the sizing report")
    if corner not in table:
        known = ", ".join(sorted(table)) or "none"
        raise GateError(f"the {key} of {gate.cell} has no corner {corner} (it has {known})")
    if not isinstance(table[corner], dict):
        raise GateError(f"the {key} of {gate.cell} at {corner} is not a table")
    return table[corner]


def number(table, key, what):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GateError(f"{what} has no number {key}")
    return float(value)


def per_input(gate, table, what):
    """A table keyed by input name, matched to the gate's input ports."""
    if not isinstance(table, dict):
        raise GateError(f"{what} is not a table of inputs")
    found = {}
    for key, value in table.items():
        port = port_of(gate.inputs, key)
        if port is None:
            raise GateError(f"{what} names {key}, which is not an input of stage {gate.output}")
        found[port] = value
    missing = [port for port in gate.inputs if port not in found]
    if missing:
        raise GateError(f"{what} lacks input {', '.join(missing)}")
    return found


def check_vdd(setup, value, what):
    if abs(value - setup.vdd) > VDD_TOLERANCE_V:
        raise GateError(f"{what} is {value:g} V, but the run is at {setup.vdd:g} V")


def load(setup):
    report = sizing_report(setup)
    found = gate(report, setup.netlist, setup.cell)
    print(f"{found.cell}: {found.kind} stage on {found.output}, inputs {' '.join(found.inputs)}, "
          f"others held {found.enabling}", flush=True)
    return found


# Rail levels

def rail_percent(share=RAIL_SHARE):
    return f"{share * 100:g} %"


def off_rail(levels, vdd, share=RAIL_SHARE):
    """Names of the (name, rail, value) levels further than share * vdd from their rail, in order.

    A missing or non-finite value is off its rail. Overshoot past the rail is not judged.
    """
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise GateError(f"the supply {vdd!r} is not a positive number")
    if not 0 < share < 0.5:
        raise GateError(f"the rail share {share!r} is not between 0 and 0.5")
    failures = []
    for name, rail, value in levels:
        if rail not in RAILS:
            raise GateError(f"level {name} names rail {rail!r}, not one of {', '.join(RAILS)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            failures.append(name)
        elif rail == "high" and value < (1 - share) * vdd:
            failures.append(name)
        elif rail == "low" and value > share * vdd:
            failures.append(name)
    return failures


# Decks

def circuit(setup, gate, title, switching):
    """Deck lines up to the switching input's source: models, cell, supplies and held inputs."""
    nodes = []
    for port in gate.ports:
        if port == gate.output:
            nodes.append(NODE_OUT)
        elif port in switching:
            nodes.append(NODE_IN)
        elif port in gate.inputs:
            nodes.append(NODE_HOLD)
        elif port in gate.power:
            nodes.append(NODE_POWER)
        else:
            nodes.append(NODE_GROUND)
    held = "{vdd}" if gate.enabling == "high" else "0"
    lines = [
        title,
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "",
        f"Vpower {NODE_POWER} 0 {{vdd}}",
        f"Vground {NODE_GROUND} 0 0",
    ]
    if len(switching) < len(gate.inputs):
        lines.append(f"Vhold {NODE_HOLD} 0 {held}")
    lines.append(f"Xdut {' '.join(nodes)} {gate.cell}")
    return lines


def spiceinit():
    """Start-up lines: signoff's own when it runs the bench, else the kit's OSDI files."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and Path(given, ".spiceinit").is_file():
        lines = Path(given, ".spiceinit").read_text().splitlines()
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise GateError("PDK_ROOT is not set, so the kit's OSDI files cannot be found")
        kit = Path(root, KIT_SPICEINIT)
        if not kit.is_file():
            raise GateError(f"the kit's ngspice start-up file is missing: {kit}")
        lines = []
        for line in kit.read_text().splitlines():
            match = re.match(r"\s*osdi\s+(\S+)", line, re.IGNORECASE)
            if not match:
                continue
            path = Path(match.group(1).strip("'\"").replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2"))
            if not path.is_file():
                raise GateError(f"the OSDI file {path} named in {kit} is missing")
            lines.append(f"osdi '{path}'")
        if not lines:
            raise GateError(f"the kit's start-up file {kit} names no OSDI file")
    if "set num_threads=1" not in (line.strip() for line in lines):
        lines.append("set num_threads=1")
    return lines


def error_lines(text):
    return [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def read_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def simulate(folder, name, lines, measures):
    """Run one deck in its own folder and return the named measures, every one of which must be there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + ["", ".end"]) + "\n")
    log = folder / f"{name}.log"

    # run ngspice in the run folder, which holds its start-up file
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise GateError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    errors = error_lines(text)
    if result.returncode != 0:
        detail = errors[0] if errors else "no error line"
        raise GateError(f"ngspice exited {result.returncode} on {deck}: {detail}")
    if errors:
        raise GateError(f"ngspice reported an error on {deck}: {errors[0]}")

    # require every measure
    values = read_measures(text)
    missing = [measure for measure in measures if measure not in values]
    if missing:
        raise GateError(f"measure {', '.join(missing)} is missing from {log}")
    return {measure: values[measure] for measure in measures}


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)
