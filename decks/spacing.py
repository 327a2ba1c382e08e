# Diffusion spacing of DICE storage and clock chains

import math
from dataclasses import dataclass, field

import klayout.db as db

from decks.common import DeckError

LIMITED = ("same value", "adjacent", "across latches")


# Distances

def point_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(point[0] - start[0], point[1] - start[1])
    t = max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    return math.hypot(point[0] - start[0] - t * dx, point[1] - start[1] - t * dy)


def crossing(first, second):
    """True where two segments share a point, collinear overlap included."""
    def side(a, b, c):
        value = (b[0] - a[0]) * (c[1] - a[1]) - (b[1] - a[1]) * (c[0] - a[0])
        return (value > 0) - (value < 0)

    def within(a, b, c):
        return min(a[0], b[0]) <= c[0] <= max(a[0], b[0]) and min(a[1], b[1]) <= c[1] <= max(a[1], b[1])

    (p1, p2), (q1, q2) = first, second
    d1, d2, d3, d4 = side(q1, q2, p1), side(q1, q2, p2), side(p1, p2, q1), side(p1, p2, q2)
    if d1 * d2 < 0 and d3 * d4 < 0:
        return True
    return ((d1 == 0 and within(q1, q2, p1)) or (d2 == 0 and within(q1, q2, p2))
            or (d3 == 0 and within(p1, p2, q1)) or (d4 == 0 and within(p1, p2, q2)))


def edges(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    return [(points[index - 1], points[index]) for index in range(len(points))]


def polygon_distance(first, second):
    """Least Euclidean distance between two polygons in database units, 0 where they touch or overlap."""
    if first.inside(next(second.each_point_hull())) or second.inside(next(first.each_point_hull())):
        return 0.0
    best = math.inf
    for edge in edges(first):
        for other in edges(second):
            if crossing(edge, other):
                return 0.0
            best = min(best, point_segment(edge[0], *other), point_segment(edge[1], *other),
                       point_segment(other[0], *edge), point_segment(other[1], *edge))
    return best


def distance(first, second):
    """Least distance between two regions with the closest two polygons, or None for an empty region.

    klayout.db's separation check reports nothing for overlapping shapes, so the
    distance is taken polygon by polygon, and overlap is checked on its own.
    """
    first, second = first.merged(), second.merged()
    if first.is_empty() or second.is_empty():
        return None
    best = (math.inf, None, None)
    for polygon in first.each():
        for other in second.each():
            value = polygon_distance(polygon, other)
            if value < best[0]:
                best = (value, polygon, other)
    return best


# Node groups and logical rings

@dataclass
class LogicalRing:
    rings: list
    position: dict = field(default_factory=dict)
    inverted: dict = field(default_factory=dict)

    def value(self, node, state):
        return state[self.position[node]] ^ self.inverted[node]


def open_at(cell, path, level):
    """Every switch of a control path conducts at the level."""
    return all(cell.device_by_name[name].conducts(level) is True
               for switch in path["switches"] for name in switch["devices"])


def hold_levels(cell, ring, paths):
    """Levels at which a held storage loop contains the ring and no write, transfer or reset path into it is open."""
    into = [path for path in paths if path["node"] in ring]
    return [label for component, label in cell.held
            if set(ring) <= component and not any(open_at(cell, path, cell.level_table[label]) for path in into)]


def groups(cell, paths, transfers):
    """Nets that switches join to each ring node while its ring holds, or while the ring writing it holds.

    A strike current stops once its node passes the rail, because the junction
    is then forward biased, so the inner node of a path that is off cannot
    reach the storage node and is left out.
    """
    holds = {number: hold_levels(cell, ring, paths) for number, ring in enumerate(cell.rings)}
    walks = {number: list(labels) for number, labels in holds.items()}
    for transfer in transfers:
        slave = cell.ring_of[transfer["slave"]]
        for label in holds[cell.ring_of[transfer["master"]]]:
            if label not in walks[slave]:
                walks[slave].append(label)
    result = {}
    for number, ring in enumerate(cell.rings):
        for node in ring:
            joined = set()
            for label in walks[number]:
                level = cell.level_table[label]
                seen = {node}
                work = [node]
                while work:
                    current = work.pop()
                    for device in cell.channel.get(current, ()):
                        if not cell.is_switch([device]) or device.conducts(level) is not True:
                            continue
                        other = device.other(current)
                        if other in seen:
                            continue
                        seen.add(other)
                        if other in cell.ring_of and cell.ring_of[other] != number:
                            joined.add(other)
                        elif cell.inner(other):
                            joined.add(other)
                            work.append(other)
            result[node] = joined
    return result


def logical_rings(cell, transfers):
    """Rings joined by transfers, each slave node at the position of the master node that writes it."""
    writes = {}
    for transfer in transfers:
        master, slave = transfer["master"], transfer["slave"]
        if slave in writes and writes[slave][0] != master:
            raise DeckError(f"cell {cell.name}: slave node {slave} is written from {writes[slave][0]} and {master}")
        writes[slave] = (master, bool(transfer["inverting"]))
    slave_rings = {cell.ring_of[slave] for slave in writes}
    result = []
    for number, ring in enumerate(cell.rings):
        if number in slave_rings:
            continue
        logical = LogicalRing([number])
        for index, node in enumerate(ring):
            logical.position[node] = index
            logical.inverted[node] = False
        growing = True
        while growing:
            growing = False
            for slave, (master, inverting) in sorted(writes.items()):
                if master in logical.position and slave not in logical.position:
                    logical.position[slave] = logical.position[master]
                    logical.inverted[slave] = logical.inverted[master] ^ inverting
                    if cell.ring_of[slave] not in logical.rings:
                        logical.rings.append(cell.ring_of[slave])
                    growing = True
        for member in logical.rings:
            nodes = cell.rings[member]
            if any(node not in logical.position for node in nodes):
                raise DeckError(f"cell {cell.name}: ring {' '.join(nodes)} is written only in part from "
                                f"ring {' '.join(cell.rings[number])}")
            if sorted(logical.position[node] for node in nodes) != [0, 1, 2, 3]:
                raise DeckError(f"cell {cell.name}: two nodes of ring {' '.join(nodes)} are written from one "
                                "master position")
            for state in ((1, 0, 1, 0), (0, 1, 0, 1)):
                values = [logical.value(node, state) for node in nodes]
                if values[0] != values[2] or values[1] != values[3] or values[0] == values[1]:
                    raise DeckError(f"cell {cell.name}: the transfers write ring {' '.join(nodes)} with a state "
                                    "that it cannot hold")
        result.append(logical)
    return result


def homes(cell, joined):
    """Nets whose diffusions count with each ring node: the node and the inner nets of its group."""
    return {node: {node} | {net for net in joined[node] if net not in cell.ring_of} for node in cell.ring_of}


def images(cell, joined, transfers):
    """The nodes through which a strike on each ring node acts, ring by ring.

    A node acts on itself, on the ring nodes that switches join to it and on the
    slave node that it writes; a master node upset writes its slave node wrong
    whether or not the transfer inverts.
    """
    result = {node: {cell.ring_of[node]: {node}} for node in cell.ring_of}

    def add(node, other):
        result[node].setdefault(cell.ring_of[other], set()).add(other)

    for node, nets in joined.items():
        for other in nets:
            if other in cell.ring_of:
                add(node, other)
                add(other, node)
    for transfer in transfers:
        add(transfer["master"], transfer["slave"])
    return result


# Pairs

def ring_kind(cell, number, first, second, value):
    """Kind of two nodes of one ring by its own order and values."""
    nodes = cell.rings[number]
    step = (nodes.index(first) - nodes.index(second)) % 4
    if step == 2:
        return "same value"
    later, earlier = (first, second) if step == 1 else (second, first)
    return "adjacent" if value(later) == 1 and value(earlier) == 0 else "other adjacent"


def kind(cell, logical, acting, first, second, state):
    """Kind of a pair of ring nodes in a state, or None where every ring sees them as one node.

    Each ring that both nodes act on judges the pair by its own order, and the
    pair is limited where any of them limits it.
    """
    def value(node):
        return logical.value(node, state)

    own = cell.ring_of[first] if cell.ring_of[first] == cell.ring_of[second] else None
    kinds = {}
    for number in sorted(set(acting[first]) & set(acting[second])):
        for one in acting[first][number]:
            for other in acting[second][number]:
                if one != other:
                    kinds.setdefault(number, set()).add(ring_kind(cell, number, one, other, value))
    if not kinds:
        return None
    if own is not None and kinds.get(own, set()) & {"same value", "adjacent"}:
        return "same value" if "same value" in kinds[own] else "adjacent"
    if any(found & {"same value", "adjacent"} for found in kinds.values()):
        return "across latches"
    return "other adjacent" if own is not None else "across latches, other adjacent"


def pairs(cell, extracted, logical, home_nets, acting):
    """Every pair of sensitive diffusion sets of a logical ring, state by state."""
    nodes = [node for number in logical.rings for node in cell.rings[number]]
    found = []
    for state in ((1, 0, 1, 0), (0, 1, 0, 1)):
        sensitive = {}
        for node in nodes:
            polarity = "n" if logical.value(node, state) else "p"
            region = db.Region()
            for net in home_nets[node]:
                region += extracted.diffusion(net, polarity)
            sensitive[node] = (polarity, region)
        for index, first in enumerate(nodes):
            for second in nodes[index + 1:]:
                pair_kind = kind(cell, logical, acting, first, second, state)
                if pair_kind is None:
                    continue
                measured = distance(sensitive[first][1], sensitive[second][1])
                if measured is None:
                    continue
                value, polygon, other = measured
                found.append({
                    "state": " ".join(f"{node}={logical.value(node, state)}" for node in cell.rings[logical.rings[0]]),
                    "kind": pair_kind,
                    "limited": pair_kind in LIMITED,
                    "nodes": [first, second],
                    "types": [sensitive[first][0] + "+", sensitive[second][0] + "+"],
                    "distance_um": round(value * extracted.dbu, 6),
                    "shapes": [polygon, other],
                })
    return found


def control_spacing(cell, extracted, path):
    """Spacing of a control path's chains: 0 for a path at fault, None where a switch has no chain diffusion."""
    if path["finding"]:
        return 0.0, []
    regions = []
    for switch in path["switches"]:
        region = db.Region()
        for net in switch["chain_nets"]:
            if net not in extracted.n_diffusion:
                raise DeckError(f"cell {cell.name}: chain net {net} is not found in the layout")
            region += extracted.diffusion(net)
        regions.append(region)
    if any(region.is_empty() for region in regions):
        return None, []
    best = (-1.0, [])
    for index, first in enumerate(regions):
        for second in regions[index + 1:]:
            value, polygon, other = distance(first, second)
            if value > best[0]:
                best = (value, [polygon, other])
    return round(best[0] * extracted.dbu, 6), best[1]
