# Series and parallel stacks

import math
from collections import Counter
from dataclasses import dataclass

NETWORKS = ("nand", "nor")
POLICIES = ("equal_delay", "equal_noise_margin")
FORMS = ("general", "example")


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    gate: str
    width: float
    length: float
    multiplier: float = 1.0
    fingers: int = 1

    def conductance(self, k_square):
        """K = K_square m W / L, with W the total width of all fingers.

        K_square is K of one square, the fit of I = K (V_GS - V_T)^2 at W = L,
        which is half the notes' K' (mu Cox).
        """
        return k_square[self.model] * self.multiplier * self.width / self.length


# Trees

@dataclass(frozen=True)
class Leaf:
    gate: str
    devices: tuple


@dataclass(frozen=True)
class Series:
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def series(parts):
    flat = []
    for part in parts:
        flat += part.parts if isinstance(part, Series) else [part]
    return Series(tuple(flat))


def parallel(parts):
    """Parallel group; devices that share a gate merge into one leaf, as fingers do."""
    flat = []
    for part in parts:
        flat += part.parts if isinstance(part, Parallel) else [part]
    leaves = {}
    others = []
    for part in flat:
        if isinstance(part, Leaf):
            if part.gate in leaves:
                leaves[part.gate] = Leaf(part.gate, leaves[part.gate].devices + part.devices)
            else:
                leaves[part.gate] = part
        else:
            others.append(part)
    merged = list(leaves.values()) + others
    return merged[0] if len(merged) == 1 else Parallel(tuple(merged))


def gates(tree):
    if isinstance(tree, Leaf):
        return {tree.gate}
    return set().union(*(gates(part) for part in tree.parts))


def conductance(tree, k_square, on=None):
    """K of the network with only the gates in `on` conducting (every gate when on is None)."""
    if isinstance(tree, Leaf):
        if on is not None and tree.gate not in on:
            return 0.0
        return sum(device.conductance(k_square) for device in tree.devices)
    values = [conductance(part, k_square, on) for part in tree.parts]
    if isinstance(tree, Parallel):
        return sum(values)
    if any(value == 0.0 for value in values):
        return 0.0
    return 1.0 / sum(1.0 / value for value in values)


def conducts(tree, on):
    if isinstance(tree, Leaf):
        return tree.gate in on
    if isinstance(tree, Parallel):
        return any(conducts(part, on) for part in tree.parts)
    return all(conducts(part, on) for part in tree.parts)


def describe(tree):
    if isinstance(tree, Leaf):
        width = sum(device.width * device.multiplier for device in tree.devices) * 1e6
        return f"{tree.gate} {width:.4g}u"
    word = "series" if isinstance(tree, Series) else "parallel"
    return f"{word}(" + ", ".join(describe(part) for part in tree.parts) + ")"


# Reduction

def reduce_network(edges, top, bottom):
    """Reduce a two-terminal network of (node, node, tree) edges.

    Returns (tree, "reduced"), (None, "open") when no path joins the terminals,
    or (None, "bridge") when what is left is not series-parallel.
    """
    edges = list(edges)
    terminals = (top, bottom)
    while True:
        edges = [edge for edge in edges if edge[0] != edge[1]]
        degree = Counter()
        for first, second, _ in edges:
            degree[first] += 1
            degree[second] += 1

        # drop dead ends
        dead = {node for node, count in degree.items() if count == 1 and node not in terminals}
        if dead:
            edges = [edge for edge in edges if edge[0] not in dead and edge[1] not in dead]
            continue

        # merge parallel edges
        groups = {}
        for edge in edges:
            groups.setdefault(frozenset(edge[:2]), []).append(edge)
        if any(len(group) > 1 for group in groups.values()):
            edges = [(group[0][0], group[0][1], parallel([edge[2] for edge in group]))
                     for group in groups.values()]
            continue

        # merge series pairs at inner nodes
        inner = next((node for node, count in degree.items() if count == 2 and node not in terminals), None)
        if inner is None:
            break
        pair = [edge for edge in edges if inner in edge[:2]]
        ends = [edge[1] if edge[0] == inner else edge[0] for edge in pair]
        if ends[1] == top or ends[0] == bottom:
            pair.reverse()
            ends.reverse()
        edges = [edge for edge in edges if inner not in edge[:2]]
        edges.append((ends[0], ends[1], series([pair[0][2], pair[1][2]])))

    if len(edges) == 1 and set(edges[0][:2]) == set(terminals):
        return edges[0][2], "reduced"
    if not connected(edges, top, bottom):
        return None, "open"
    return None, "bridge"


def connected(edges, top, bottom):
    reached = {top}
    frontier = [top]
    while frontier:
        node = frontier.pop()
        for first, second, _ in edges:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    return bottom in reached


# Policies

def policy_value(network, inputs, policy):
    """K_N/K_P of an n-input NAND or NOR under a sizing policy."""
    if network not in NETWORKS or policy not in POLICIES:
        raise ValueError(f"no policy {policy} for {network}")
    exponent = 1.0 if policy == "equal_delay" else 1.5
    value = float(inputs) ** exponent
    return value if network == "nand" else 1.0 / value


# Step-input delay

def delay_factor(alpha, form="general"):
    """Bracket of the step-input rise or fall time, alpha = |V_T| / V_DD.

    The general text squares (1 - alpha) in the first term; the NOR design
    example writes it unsquared. Both are kept so that either can be printed.
    """
    if form not in FORMS:
        raise ValueError(f"unknown delay form {form}")
    if not 0.1 <= alpha < 0.95:
        raise ValueError(f"alpha {alpha} is outside the formula's range")
    power = 2 if form == "general" else 1
    return (alpha - 0.1) / (1.0 - alpha) ** power + math.log((1.9 - 2.0 * alpha) / 0.1) / (2.0 * (1.0 - alpha))


def step_delay(load, k_eff, vdd, alpha, form="general"):
    """10 % to 90 % time of an equivalent inverter driving `load`."""
    return load / (k_eff * vdd) * delay_factor(alpha, form)


def k_for_delay(load, delay, vdd, alpha, form="general"):
    """K_eff that gives `delay`, the inverse of step_delay."""
    return load / (delay * vdd) * delay_factor(alpha, form)


# Step-input 50 % delay

def propagation_factor(alpha):
    """Bracket of the notes' step-input delay to 50 %, t_p = tau * bracket, alpha = |V_T| / V_DD."""
    if not 0.0 < alpha < 0.75:
        raise ValueError(f"alpha {alpha} is outside the range of the 50 % delay formula")
    return alpha / (1.0 - alpha) ** 2 + math.log(3.0 - 4.0 * alpha) / (2.0 * (1.0 - alpha))


# Elmore estimate

def transfer_resistance(resistors, output, rail):
    """R from `output` to every node of a resistor network whose root is `rail`.

    R[k] is the voltage at node k for a unit current into `output`, which on a
    tree is the resistance that the paths from `output` and from k to the rail
    share. `resistors` holds (node, node, ohms); nodes that do not reach the
    rail make the network singular and raise ValueError.
    """
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - {rail})
    if output not in nodes:
        raise ValueError(f"{output} is not joined to {rail}")
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * size for _ in range(size)]
    for first, second, ohms in resistors:
        if not ohms > 0.0:
            raise ValueError(f"resistance {ohms} between {first} and {second} is not positive")
        conductance = 1.0 / ohms
        for here, there in ((first, second), (second, first)):
            if here == rail:
                continue
            matrix[index[here]][index[here]] += conductance
            if there != rail:
                matrix[index[here]][index[there]] -= conductance
    current = [0.0] * size
    current[index[output]] = 1.0

    # solve by elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-30 * max(1.0, max(abs(value) for value in matrix[pivot])):
            raise ValueError(f"node {nodes[column]} does not reach {rail}")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        current[column], current[pivot] = current[pivot], current[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for inner in range(column, size):
                    matrix[row][inner] -= factor * matrix[column][inner]
                current[row] -= factor * current[column]
    voltage = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][inner] * voltage[inner] for inner in range(row + 1, size))
        voltage[row] = (current[row] - known) / matrix[row][row]
    return {node: voltage[index[node]] for node in nodes}


def elmore(resistors, charges, output, rail):
    """Elmore time constant at `output`: sum over nodes of R(output, k) times the node's capacitance.

    `charges` maps each node to its capacitance, already weighted by the share
    of the swing that the node makes. Nodes without an entry hold no charge.
    """
    shared = transfer_resistance(resistors, output, rail)
    return sum(shared[node] * charges.get(node, 0.0) for node in shared)


# Switching threshold

def switching_threshold(vt_n, vt_p, vdd, kn_eff, kp_eff, form="general"):
    """Threshold of the equivalent inverter, with V_T,p given as a magnitude.

    V = (V_TN + x (V_DD + V_TP)) / (1 + x) with x = sqrt(Kp_eff / Kn_eff) and
    V_TP negative. The NOR page of the notes prints V_DD - V_TP instead, which
    form="nor_page" gives so that it can be set beside the general form.
    """
    if form not in ("general", "nor_page"):
        raise ValueError(f"unknown threshold form {form}")
    if not (kn_eff > 0 and kp_eff > 0):
        raise ValueError("a network that never conducts has no threshold")
    ratio = math.sqrt(kp_eff / kn_eff)
    drive = vdd - vt_p if form == "general" else vdd + vt_p
    return (vt_n + ratio * drive) / (1.0 + ratio)
