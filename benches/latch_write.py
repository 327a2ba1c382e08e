# DICE latch write and hold bench

import sys

from benches import gate
from benches.gate import GateError

# Slowest input slew of the kit's delay grid, 20 to 80 %, so every edge is a 4.18 ns ramp
SLEW_S = 2.5074e-9
RAMP_S = SLEW_S / 0.6
SETTLE_S = 6e-9
STEP_S = 20e-12
LOAD_F = 10e-15
NODES = ("X1", "X2", "X3", "X4")

# Stored bit b sits as X1 = X3 = !b and X2 = X4 = Q = b
LEVELS = {"X1": False, "X2": True, "X3": False, "X4": True, "Q": True}


def schedule():
    """Edges of CLK and D, and the checks: write 0 over 1 and hold it, write 1 over 0 and hold it, then
    write each value while the latch is transparent."""
    clock, data, checks = [], [], []
    time = SETTLE_S

    def edge(wave, level):
        nonlocal time
        wave.append((time, level))
        time += RAMP_S + SETTLE_S

    for bit in (0, 1):
        edge(clock, 0)
        edge(data, bit)
        edge(clock, 1)
        checks.append(("write", bit, time - SETTLE_S / 4))
        edge(clock, 0)
        edge(data, 1 - bit)
        checks.append(("hold", bit, time - SETTLE_S / 4))
        edge(data, bit)
        edge(data, 1 - bit)
        checks.append(("hold", bit, time - SETTLE_S / 4))

    # open the latch on D = 0 over a stored 1, then move D while it is transparent
    edge(clock, 1)
    checks.append(("write", 0, time - SETTLE_S / 4))
    for bit in (1, 0):
        edge(data, bit)
        checks.append(("write", bit, time - SETTLE_S / 4))
    return clock, data, checks, time


def pwl(start, edges, vdd):
    points = [(0.0, start)]
    level = start
    for at, target in edges:
        points += [(at, level), (at + RAMP_S, target)]
        level = target
    return "PWL(" + " ".join(f"{at:.9g} {value * vdd:g}" for at, value in points) + ")"


def inner_nets(netlist, cell):
    """Net names used inside the cell's .SUBCKT, upper case."""
    inside, names = False, set()
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and not words[0].startswith("*"):
            names |= {word.upper() for word in words[1:] if "=" not in word}
    return names


def body(setup):
    name, ports = gate.subckt_ports(setup.netlist, setup.cell)
    missing = [node for node in NODES if node not in inner_nets(setup.netlist, name)]
    if missing:
        raise GateError(f"the netlist of {name} has no net {', '.join(missing)}, so its storage cannot be probed")
    roles = {port.upper(): port for port in ports}
    for port in ("D", "CLK", "Q", "VDD", "VSS"):
        if port not in roles:
            raise GateError(f"{name} has no port {port}")

    clock, data, checks, stop = schedule()
    nets = {roles["D"]: "d", roles["CLK"]: "clk", roles["Q"]: "q", roles["VDD"]: "vdd_rail", roles["VSS"]: "0"}
    lines = [
        f"* write and hold bench of {name} at {setup.corner}",
        f".include '{setup.header}'",
        f".include '{setup.netlist}'",
        f"Vdd vdd_rail 0 {setup.vdd:g}",
        f"Vclk clk 0 {pwl(1, clock, setup.vdd)}",
        f"Vd d 0 {pwl(1, data, setup.vdd)}",
        "Xdut " + " ".join(nets[port] for port in ports) + f" {name}",
        f"Cq q 0 {LOAD_F:g}",
        f".tran {STEP_S:g} {stop:.9g} 0 {STEP_S:g}",
    ]
    measures = []
    for number, (_, _, at) in enumerate(checks):
        for node in NODES + ("Q",):
            probe = "v(q)" if node == "Q" else f"v(xdut.{node.lower()})"
            measure = f"{node.lower()}_{number}"
            lines.append(f".meas tran {measure} find {probe} at={at:.9g}")
            measures.append(measure)
    values = gate.simulate(setup.folder, "write", lines, measures)

    # judge every node against the rail its stored bit sets
    failed = {"write": 0, "hold": 0}
    for number, (kind, bit, at) in enumerate(checks):
        wrong = []
        for node, high_when_one in LEVELS.items():
            high = high_when_one == bool(bit)
            level = values[f"{node.lower()}_{number}"]
            target = setup.vdd if high else 0.0
            if abs(level - target) > gate.RAIL_SHARE * setup.vdd:
                wrong.append(f"{node} at {level:.3f} V")
        if wrong:
            failed[kind] += 1
            print(f"{kind} of {bit} checked at {at * 1e9:.1f} ns failed: {', '.join(wrong)}", flush=True)
    gate.emit("writes", sum(1 for kind, _, _ in checks if kind == "write"))
    gate.emit("holds", sum(1 for kind, _, _ in checks if kind == "hold"))
    gate.emit("failed_writes", failed["write"])
    gate.emit("failed_holds", failed["hold"])


if __name__ == "__main__":
    sys.exit(gate.main("latch_write", body, "Write 0 and 1 over the opposite stored value and hold each"))
