# Upset hardening deck

import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from decks import common
from decks.common import DeckError
from decks.extraction import REQUIRED as LAYOUT_REQUIRED
from decks.extraction import Extractor
from decks.liberty import read_liberty
from decks import spacing
from decks.spice import flatten, read_netlist, sort_elements

DECK = "hardening"
RULES = Path(__file__).resolve().parent / "rules" / "hardening.toml"
OUT = "build/decks/hardening"

KEYS = {
    "netlist": "SPICE or CDL netlist of the library",
    "liberty": "Liberty of the library, for clock and reset pins and pin directions",
    "controls": "comma-separated clock and reset pins, for a netlist without Liberty",
    "gds": "GDS of the cells, for the spacing checks of the layout part",
    "cells": "comma-separated cell names (default: every subcircuit that no other one calls)",
    "rules": "hardening rule file (default: decks/rules/hardening.toml)",
    "out": f"report folder (default: {OUT})",
    "bench": "1 to print figures for signoff and exit 0",
}

CHECKS = {
    "loops": "every storage loop is made of whole DICE rings or is an output keeper",
    "control_paths": "every write, transfer and reset path to a ring node has two switches in series "
                     "on local chains that share no net but the port",
    "pair_same_value": "diffusions of ring nodes i and i+2 that one strike can upset together are at least "
                       "the minimum apart",
    "pair_adjacent": "the n+ of a ring node at 1 and the p+ of its predecessor at 0 are at least the minimum apart",
    "pair_across_latches": "sensitive diffusions of master and slave groups of two logical nodes are at least "
                           "the minimum apart",
    "control_spacing": "the diffusions of the two local chains that control a path are at least the minimum apart",
}

LAYOUT_CHECKS = ("pair_same_value", "pair_adjacent", "pair_across_latches", "control_spacing")
PAIR_CHECKS = {"same value": "pair_same_value", "adjacent": "pair_adjacent", "across latches": "pair_across_latches"}

REQUIRED = {
    "spacing.min_um": "positive",
    "spacing.basis": "text",
    "classes.nmos": "texts",
    "classes.pmos": "texts",
    "classes.not_analysed": "names",
    "classes.wiring": "names",
    "controls.pins": "names",
    "search.max_controls": "positive",
    "search.max_series_devices": "positive",
} | LAYOUT_REQUIRED

INPUT = "input"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str

    def other(self, net):
        return self.source if net == self.drain else self.drain

    def conducts(self, level):
        """True, False or None (unknown) for the gate's level."""
        value = level.get(self.gate)
        if value is None:
            return None
        return bool(value) if self.kind == "nmos" else not value


class Sets:
    """Union-find over hashable items."""

    def __init__(self):
        self.parent = {}

    def root(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


@dataclass
class Stage:
    devices: list
    nets: set


def components(graph):
    """Strongly connected sets of a graph {node: set of nodes}, iteratively (Tarjan)."""
    index, low, on_stack, stack, found = {}, {}, set(), [], []
    counter = 0
    for start in sorted(graph):
        if start in index:
            continue
        work = [(start, iter(sorted(graph[start])))]
        index[start] = low[start] = counter
        counter += 1
        stack.append(start)
        on_stack.add(start)
        while work:
            node, successors = work[-1]
            advanced = False
            for successor in successors:
                if successor not in index:
                    index[successor] = low[successor] = counter
                    counter += 1
                    stack.append(successor)
                    on_stack.add(successor)
                    work.append((successor, iter(sorted(graph.get(successor, ())))))
                    advanced = True
                    break
                if successor in on_stack:
                    low[node] = min(low[node], index[successor])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                component = set()
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    component.add(member)
                    if member == node:
                        break
                found.append(component)
    return found


class Cell:
    def __init__(self, name, elements, ports, directions, controls, rules, bus_hold=()):
        self.name = name
        self.ports = list(ports)
        self.rules = rules
        self.bus_hold = list(bus_hold)
        self.devices = []
        self.skipped = {}
        self.sort(elements)

        self.ground = {bulk for device, bulk in self.bulks if device.kind == "nmos"}
        self.power = {bulk for device, bulk in self.bulks if device.kind == "pmos"}
        if self.ground & self.power:
            raise DeckError(f"cell {name}: NMOS and PMOS bulks share {', '.join(sorted(self.ground & self.power))}")
        self.supplies = self.ground | self.power
        self.constants = {net: 0 for net in self.ground} | {net: 1 for net in self.power}

        # pin roles
        self.directions = {port: directions.get(port) or self.structural_direction(port) for port in self.ports}
        self.inputs = {port for port, direction in self.directions.items()
                       if direction == INPUT and port not in self.supplies}
        self.controls = dict(controls)
        self.data_inputs = self.inputs - set(self.controls)
        self.gates = {device.gate for device in self.devices}
        self.channel = {}
        for device in self.devices:
            for net in (device.drain, device.source):
                self.channel.setdefault(net, []).append(device)
        on_channel = sorted(pin for pin in self.controls if pin in self.channel)
        if on_channel:
            raise DeckError(f"cell {name}: control pin {', '.join(on_channel)} lies on a transistor channel, "
                            "so its level cannot be set")

    def sort(self, elements):
        self.bulks = []
        self.transistors = []
        self.device_by_name = {}
        for kind, element in sort_elements(self.name, elements, self.rules["classes"]):
            if kind == "not_analysed":
                self.skipped[element.model] = self.skipped.get(element.model, 0) + 1
            elif kind in ("nmos", "pmos"):
                if len(element.nets) != 4:
                    raise DeckError(f"cell {self.name}: {element.name} has {len(element.nets)} terminals, "
                                    "not drain, gate, source and bulk")
                drain, gate, source, bulk = element.nets
                device = Device(element.name, kind, drain, gate, source)
                self.devices.append(device)
                self.transistors.append((kind, element))
                self.device_by_name[element.name] = device
                self.bulks.append((device, bulk))

    def structural_direction(self, port):
        """A port that only gates devices is an input; one on a channel drives or is driven."""
        on_channel = any(port in (device.drain, device.source) for device in self.devices)
        on_gate = any(port == device.gate for device in self.devices)
        if on_gate and not on_channel:
            return INPUT
        return "inout" if on_channel else "unused"

    # Stages

    def stages(self, devices):
        """Channel-connected stages; supplies and input ports join nothing."""
        bounds = self.supplies | self.inputs
        sets = Sets()
        for device in devices:
            sets.root(device)
            for net in (device.drain, device.source):
                if net not in bounds:
                    sets.join(device, ("net", net))
        groups = {}
        for device in devices:
            groups.setdefault(sets.root(device), []).append(device)
        result = []
        for members in groups.values():
            nets = {net for device in members for net in (device.drain, device.source) if net not in self.supplies}
            result.append(Stage(members, nets))
        return result

    # Local chains

    def trace_chains(self):
        """Nets driven only by control pins, supplies and nets already traced, with the nets that drive each."""
        stages = self.stages(self.devices)
        known = set(self.controls) | self.supplies
        self.chain = {}
        growing = True
        while growing:
            growing = False
            for stage in stages:
                fresh = stage.nets - known
                if not fresh or stage.nets & self.data_inputs:
                    continue
                if all(device.gate in known for device in stage.devices):
                    drivers = {device.gate for device in stage.devices} - self.supplies
                    for net in fresh:
                        self.chain[net] = drivers
                    known |= fresh
                    growing = True
        self.chain_stages = [stage for stage in stages if stage.nets and stage.nets <= set(self.chain)]

    def ancestry(self, net):
        """Chain nets from the port down to net, the port itself left out."""
        seen = set()
        work = [net]
        while work:
            current = work.pop()
            if current in seen or current not in self.chain:
                continue
            seen.add(current)
            work += list(self.chain[current])
        return seen

    def roots(self, net):
        """First chain nets after a port on the way to net."""
        return sorted(member for member in self.ancestry(net) if self.chain[member] & set(self.controls))

    def levels(self):
        """Every level of the control pins, with the chain nets' levels that follow."""
        pins = sorted(self.controls)
        limit = int(self.rules["search"]["max_controls"])
        if len(pins) > limit:
            raise DeckError(f"cell {self.name} has {len(pins)} control pins, more than the rule file's {limit}")
        result = []
        for values in product((0, 1), repeat=len(pins)):
            level = dict(self.constants)
            level.update(zip(pins, values))
            self.settle(level)
            label = ", ".join(f"{pin}={value}" for pin, value in zip(pins, values)) or "any"
            result.append((label, level))
        return result

    def settle(self, level):
        pending = list(self.chain_stages)
        changed = True
        while changed and pending:
            changed = False
            for stage in list(pending):
                if any(device.gate not in level for device in stage.devices):
                    continue
                for net in stage.nets:
                    level[net] = self.evaluate(stage, net, level)
                pending.remove(stage)
                changed = True
        for stage in pending:
            for net in stage.nets:
                level.setdefault(net, None)

    def evaluate(self, stage, net, level):
        """Level of a chain net: 1 or 0 where only one supply reaches it, None otherwise."""
        reach = {}
        for supply_value in (0, 1):
            supplies = self.ground if supply_value == 0 else self.power
            reach[supply_value] = (self.reaches(stage, net, supplies, level, certain=True),
                                   self.reaches(stage, net, supplies, level, certain=False))
        up_sure, up_maybe = reach[1]
        down_sure, down_maybe = reach[0]
        if up_sure and not down_maybe:
            return 1
        if down_sure and not up_maybe:
            return 0
        return None

    def reaches(self, stage, net, supplies, level, certain):
        seen = {net}
        work = [net]
        while work:
            current = work.pop()
            for device in stage.devices:
                if current not in (device.drain, device.source):
                    continue
                state = device.conducts(level)
                if state is False or (certain and state is None):
                    continue
                other = device.other(current)
                if other in supplies:
                    return True
                if other not in seen and other not in self.supplies:
                    seen.add(other)
                    work.append(other)
        return False

    # Storage loops

    def nodes(self):
        """Nets that can hold a value: neither supplies, input ports nor chain nets."""
        nets = {net for device in self.devices for net in (device.drain, device.gate, device.source)}
        return nets - self.supplies - self.inputs - set(self.controls) - set(self.chain)

    def cycles(self, level):
        """Strongly connected sets of two or more nets at one level, each with its stages."""
        devices = [device for device in self.devices if device.conducts(level) is not False]
        stages = self.stages(devices)
        nodes = self.nodes()
        graph = {node: set() for node in nodes}
        stage_of = {}
        for number, stage in enumerate(stages):
            for net in stage.nets:
                stage_of.setdefault(net, set()).add(number)
            for device in stage.devices:
                if device.gate in nodes:
                    graph[device.gate] |= (stage.nets & nodes) - {device.gate}
        found = []
        for component in components(graph):
            if len(component) < 2:
                continue
            numbers = set().union(*(stage_of.get(net, set()) for net in component))
            driven = any(stage.nets & self.data_inputs or any(device.gate in self.data_inputs for device in stage.devices)
                         for stage in (stages[number] for number in numbers))
            found.append((component, driven, [stages[number] for number in sorted(numbers)]))
        return found

    def loops(self, levels):
        """Storage loops merged over levels, each with the levels at which it holds."""
        held = []
        self.feedback = False
        self.level_stages = []
        self.level_table = dict(levels)
        self.held = held
        for label, level in levels:
            for component, driven, stages in self.cycles(level):
                self.feedback = True
                if not driven:
                    held.append((component, label))
                    self.level_stages += stages
        self.loop_nets = set().union(*(component for component, _ in held))
        sets = Sets()
        for component, _ in held:
            first = sorted(component)[0]
            for net in component:
                sets.join(net, first)
        merged = {}
        for component, label in held:
            entry = merged.setdefault(sets.root(sorted(component)[0]), {"nets": set(), "levels": []})
            entry["nets"] |= component
            if label not in entry["levels"]:
                entry["levels"].append(label)
        return sorted(merged.values(), key=lambda entry: sorted(entry["nets"]))

    # DICE rings

    def reaches_supply(self, net, supplies, allowed):
        """A supply reaches net through allowed devices and series nodes, which gate nothing and are not ports."""
        seen = {net}
        work = [net]
        while work:
            current = work.pop()
            for device in self.channel.get(current, ()):
                if not allowed(device):
                    continue
                other = device.other(current)
                if other in supplies:
                    return True
                if other not in seen and other not in self.supplies and other not in self.gates \
                        and other not in self.ports:
                    seen.add(other)
                    work.append(other)
        return False

    def driven_net(self, net):
        """A stage output: reached from both supplies through devices that no chain net gates."""
        def free(device):
            return device.gate not in self.chain and device.gate not in self.controls
        return self.reaches_supply(net, self.power, free) and self.reaches_supply(net, self.ground, free)

    def pulls(self, net, kind):
        """Gates of the devices of one type on every path from that type's supply to net.

        The path may pass only through series nodes, which gate nothing and are not ports.
        """
        supplies = self.power if kind == "pmos" else self.ground
        limit = int(self.rules["search"]["max_series_devices"])
        found = set()

        def walk(current, gates, seen):
            if len(seen) > limit:
                raise DeckError(f"cell {self.name}: a series path to {net} is longer than the rule file's "
                                f"{limit} devices")
            for device in self.channel.get(current, ()):
                if device.kind != kind:
                    continue
                other = device.other(current)
                if other in supplies:
                    found.update(gates | {device.gate})
                elif other not in seen and other not in self.supplies and other not in self.gates \
                        and other not in self.ports:
                    walk(other, gates | {device.gate}, seen | {other})

        walk(net, frozenset(), {net})
        return found

    def find_rings(self):
        """Four nets in a ring, each pulled up by its predecessor and down by its successor."""
        candidates = sorted(self.nodes())
        ups = {net: self.pulls(net, "pmos") for net in candidates}
        downs = {net: self.pulls(net, "nmos") for net in candidates}
        pulled_up_by = {net: {other for other in candidates if net in ups[other] and other != net} for net in candidates}
        rings = set()
        for first in candidates:
            for second in pulled_up_by[first]:
                for third in pulled_up_by[second]:
                    for fourth in pulled_up_by[third]:
                        ring = (first, second, third, fourth)
                        if len(set(ring)) != 4 or fourth not in ups[first]:
                            continue
                        if not all(ring[index] in downs[ring[index - 1]] for index in range(4)):
                            continue
                        # no node is driven both ways by one of the ring, as a plain latch would be
                        members = set(ring)
                        if any(ups[ring[index]] & members != {ring[index - 1]}
                               or downs[ring[index]] & members != {ring[(index + 1) % 4]} for index in range(4)):
                            continue
                        start = ring.index(min(ring))
                        rings.add(ring[start:] + ring[:start])
        counts = {}
        for ring in rings:
            for net in ring:
                counts[net] = counts.get(net, 0) + 1
        self.overlapping = sorted(ring for ring in rings if any(counts[net] > 1 for net in ring))
        self.rings = sorted(ring for ring in rings if all(counts[net] == 1 for net in ring))
        self.ring_of = {net: number for number, ring in enumerate(self.rings) for net in ring}

    # Loop verdicts

    def hardened(self, nets):
        """Nets are exactly whole rings; a ring node in a stage with a loop node of another ring counts as held."""
        if not nets or any(net not in self.ring_of for net in nets):
            return False
        for number in {self.ring_of[net] for net in nets}:
            for node in self.rings[number]:
                if node in nets:
                    continue
                partners = set()
                for stage in self.level_stages:
                    if node in stage.nets:
                        partners |= stage.nets & nets
                if not partners:
                    return False
        return True

    def keeper(self, nets):
        """An output keeper: no ring node, and a loop net pulled both ways by devices gated by one ring alone."""
        if any(net in self.ring_of for net in nets):
            return None
        for net in sorted(nets):
            for number, ring in enumerate(self.rings):
                ring_nets = set(ring)
                if self.pulled_by(net, "pmos", ring_nets) and self.pulled_by(net, "nmos", ring_nets):
                    return number
        return None

    def pulled_by(self, net, kind, gates):
        supplies = self.power if kind == "pmos" else self.ground
        return self.reaches_supply(net, supplies, lambda device: device.gate in gates)

    # Control paths

    def switch_chains(self, devices):
        """Chain nets behind a switch's gates; a gate on the port itself counts as the port's own chain."""
        chains = set()
        for device in devices:
            chains |= {device.gate} if device.gate in self.controls else self.ancestry(device.gate)
        return chains

    def is_switch(self, devices):
        return all(device.gate in self.chain or device.gate in self.controls for device in devices)

    def inner(self, net):
        return not (net in self.supplies or net in self.ports or net in self.gates or net in self.chain
                    or net in self.ring_of or self.driven_net(net))

    def control_paths(self):
        """Every series path from a ring node through switches to a supply, a source net or another ring."""
        limit = int(self.rules["search"]["max_series_devices"])
        paths = {}
        for start in sorted(self.ring_of):
            own_ring = set(self.rings[self.ring_of[start]])

            def walk(current, hops, seen):
                neighbours = {}
                for device in self.channel.get(current, ()):
                    neighbours.setdefault(device.other(current), []).append(device)
                for other, devices in sorted(neighbours.items()):
                    if other in seen:
                        continue
                    if any(device.gate in own_ring for device in devices):
                        continue
                    route = hops + [(current, other, devices)]
                    if len(route) > limit:
                        raise DeckError(f"cell {self.name}: a series path from {start} is longer than the rule file's "
                                        f"{limit} devices")
                    if self.inner(other):
                        walk(other, route, seen | {other})
                    else:
                        record(route, other)

            def record(route, end):
                switches = [hop for hop in route if self.is_switch(hop[2])]
                if not switches:
                    return
                key = frozenset(device.name for hop in route for device in hop[2])
                if key in paths:
                    return
                paths[key] = {"start": start, "end": end, "hops": route}

            walk(start, [], {start})
        return list(paths.values())

    def judge_path(self, path):
        start, end, hops = path["start"], path["end"], path["hops"]
        other_ring = None
        inverting = False
        for _, _, devices in hops:
            for device in devices:
                if device.gate in self.ring_of and self.ring_of[device.gate] != self.ring_of[start]:
                    other_ring, inverting = device.gate, True
        if end in self.ring_of and self.ring_of[end] != self.ring_of[start]:
            other_ring = end
        if other_ring is not None or end in self.loop_nets:
            kind = "transfer"
        elif end in self.supplies and all(self.is_switch(devices) for _, _, devices in hops):
            kind = "reset"
        else:
            kind = "write"
        switches = []
        for first, second, devices in hops:
            if not self.is_switch(devices):
                continue
            gates = sorted({device.gate for device in devices})
            chains = self.switch_chains(devices)
            switches.append({
                "devices": sorted(device.name for device in devices),
                "between": [first, second],
                "gates": gates,
                "chain_nets": sorted(chains),
                "chains": sorted({root for gate in gates for root in self.roots(gate)}) or gates,
            })
        problem = None
        if len(switches) < 2:
            problem = "one switch on the path"
        elif not any(not set(first["chain_nets"]) & set(second["chain_nets"])
                     for index, first in enumerate(switches) for second in switches[index + 1:]):
            shared = set.intersection(*(set(switch["chain_nets"]) for switch in switches))
            problem = (f"the switches' chains share {', '.join(sorted(shared))}" if shared
                       else "no two switches are on separate chains")
        return {
            "node": start,
            "kind": kind,
            "end": end,
            "other_ring_node": other_ring,
            "inverting": inverting if other_ring is not None else None,
            "switches": switches,
            "finding": problem,
        }


class HardeningReport(common.Report):
    def markdown(self, command):
        lines = [
            f"Generated by `{command}`; do not edit.",
            "",
            "# Hardening deck report",
            "",
        ]
        for key, value in self.inputs.items():
            if value is not None:
                lines.append(f"- {key}: {value}")
        kinds = {}
        for name, entry in self.cells.items():
            kinds.setdefault(entry.get("kind", "not analysed"), []).append(name)
        storage = kinds.get("storage", [])
        lines.append(f"- cells: {len(self.cells)}, with storage: {len(storage)}, "
                     f"combinational: {len(kinds.get('combinational', []))}, findings: {self.total()}")
        lines.append("")
        if storage:
            lines += [
                "## Cells with storage",
                "",
                "| Cell | Control pins | DICE rings | Loops | Unhardened | Keepers | Control-path findings |",
                "|---|---|---|---|---|---|---|",
            ]
            for name in storage:
                entry = self.cells[name]
                figures = entry["figures"]
                controls = ", ".join(f"{pin} ({role})" for pin, role in entry["controls"].items()) or "none"
                rings = "; ".join(" > ".join(ring) for ring in entry["rings"]) or "none"
                lines.append(f"| {name} | {controls} | {rings} | {len(entry['loops'])} | "
                             f"{figures['unhardened_loops']} | {figures['keepers']} | "
                             f"{figures['control_path_findings']} |")
            lines += ["", "### Loops", "", "| Cell | Nets | Held at | Verdict |", "|---|---|---|---|"]
            for name in storage:
                for loop in self.cells[name]["loops"]:
                    lines.append(f"| {name} | {' '.join(loop['nets'])} | {'; '.join(loop['levels'])} | {loop['verdict']} |")
            lines.append("")
        paths = [(name, path) for name in storage for path in self.cells[name]["control_paths"]]
        if paths:
            lines += ["### Control paths", "", "| Cell | Node | Kind | From | Switches (gates) | Finding |",
                      "|---|---|---|---|---|---|"]
            for name, path in paths:
                switches = "; ".join(f"{' '.join(switch['devices'])} ({' '.join(switch['gates'])})"
                                     for switch in path["switches"])
                lines.append(f"| {name} | {path['node']} | {path['kind']} | {path['end']} | {switches} | "
                             f"{path['finding'] or 'none'} |")
            lines.append("")
        lines += self.layout_lines(storage)
        for kind, title in (("combinational", "Combinational cells"), ("not analysed", "Cells not analysed")):
            names = kinds.get(kind, [])
            if names:
                lines += [f"## {title}", "", ", ".join(names), ""]
        notes = [(name, note) for name, entry in self.cells.items() for note in entry["notes"]]
        if notes:
            lines += ["## Notes", ""] + [f"- {name}: {note}" for name, note in notes] + [""]
        return "\n".join(lines).rstrip() + "\n"


    def layout_lines(self, storage):
        measured = [name for name, entry in self.cells.items() if "layout" in entry]
        if not measured:
            return []
        matched = [name for name in measured if self.cells[name]["layout"]["matched"]]
        minimum, basis = self.limit
        lines = ["## Layout", "",
                 f"The layout of {len(matched)} of {len(measured)} cells with transistors matches the netlist. "
                 f"Sensitive pairs and control chains are held to {minimum:.2f} um, the {basis}.", ""]
        shown = [name for name in storage if name in measured]
        if shown:
            lines += ["| Cell | Layout | DICE storage | Least pair spacing (um) | Least chain spacing (um) | "
                      "Pair findings | Chain findings |", "|---|---|---|---|---|---|---|"]
            for name in shown:
                entry = self.cells[name]
                figures = entry["figures"]
                pair_count = sum(len(entry["checks"][check]["findings"]) for check in PAIR_CHECKS.values())
                chain_count = len(entry["checks"]["control_spacing"]["findings"])
                lines.append(f"| {name} | {'matches' if entry['layout']['matched'] else 'does not match'} | "
                             f"{entry['layout']['storage']} | {number(figures.get('min_pair_spacing_um'))} | "
                             f"{number(figures.get('min_control_spacing_um'))} | {pair_count} | {chain_count} |")
            lines.append("")
        pairs = [(name, item) for name in shown for item in self.cells[name]["layout"]["pairs"]]
        if pairs:
            lines += ["### Sensitive pairs", "", "| Cell | State | Kind | Diffusions | Distance (um) | Limited |",
                      "|---|---|---|---|---|---|"]
            for name, item in sorted(pairs, key=lambda entry: (entry[0], entry[1]["distance_um"])):
                diffusions = " with ".join(f"{kind} {node}" for kind, node in zip(item["types"], item["nodes"]))
                lines.append(f"| {name} | {item['state']} | {item['kind']} | {diffusions} | "
                             f"{item['distance_um']:.3f} | {'yes' if item['limited'] else 'no'} |")
            lines.append("")
        paths = [(name, path) for name in shown for path in self.cells[name]["layout"]["control_paths"]]
        if paths:
            lines += ["### Control chains", "", "| Cell | Node | Kind | From | Chains | Spacing (um) |",
                      "|---|---|---|---|---|---|"]
            for name, path in paths:
                chains = " / ".join(" ".join(chain) for chain in path["chains"])
                lines.append(f"| {name} | {path['node']} | {path['kind']} | {path['end']} | {chains} | "
                             f"{number(path['spacing_um'])} |")
            lines.append("")
        return lines


def number(value):
    return "none" if value is None else f"{value:.3f}"


class Deck:
    def __init__(self, values):
        rules = values.get("rules") or str(RULES)
        self.rules = common.read_rules(rules, REQUIRED)
        device_names = self.rules["classes"]["nmos"] + self.rules["classes"]["pmos"] + self.rules["classes"]["not_analysed"]
        self.directions = {}
        self.path, self.netlist, self.found, spellings = read_netlist(values.get("netlist"), device_names,
                                                                      self.directions)
        self.defined = set(spellings)
        self.liberty = None
        if values.get("liberty"):
            self.liberty_path, self.liberty = read_liberty(values.get("liberty"))
        self.given_controls = common.name_list(values.get("controls"), "control pin")
        if self.liberty is not None and self.given_controls is not None:
            raise DeckError("give the control pins either by Liberty or by a control list, not both")

        names = common.name_list(values.get("cells"), "cell")
        if names is None:
            called = {call.circuit_ref().name for circuit in self.netlist.each_circuit()
                      for call in circuit.each_subcircuit()}
            devices = {name.upper() for name in device_names}
            names = sorted(spelling for upper, spelling in spellings.items() if upper not in called | devices)
        missing = [name for name in names if name.upper() not in self.defined]
        if missing:
            raise DeckError(f"netlist {self.path} has no subcircuit {', '.join(missing)}")
        self.cells = [spellings[name.upper()] for name in names]
        if self.liberty is not None:
            absent = [name for name in self.cells if name not in self.liberty]
            if absent:
                raise DeckError(f"Liberty {self.liberty_path} has no cell {', '.join(absent)}")

        # read the layout part's GDS
        self.extractor = None
        if values.get("gds"):
            gds = common.input_file(values.get("gds"), "GDS")
            layout = common.read_layout(gds)
            absent = [name for name in self.cells if layout.cell(name) is None]
            if absent:
                raise DeckError(f"GDS {gds} has no cell {', '.join(absent)}")
            models = {kind: self.rules["classes"][kind][0] for kind in ("nmos", "pmos")}
            self.extractor = Extractor(layout, self.rules, models)

        self.report = HardeningReport(DECK, CHECKS)
        self.report.limit = (float(self.rules["spacing"]["min_um"]), self.rules["spacing"]["basis"])
        self.report.inputs = {
            "netlist": values.get("netlist"),
            "liberty": values.get("liberty"),
            "controls": values.get("controls"),
            "gds": values.get("gds"),
            "rules": values.get("rules") or "decks/rules/hardening.toml",
        }

    def roles(self, name, ports):
        """Control pins with their role and where they come from, and pin directions."""
        upper = {port.upper(): port for port in ports}
        directions = {}
        bus_hold = []
        if self.liberty is not None:
            roles = self.liberty[name]
            for pin, direction in roles.directions.items():
                if pin.upper() in upper:
                    directions[upper[pin.upper()]] = direction
            controls = {}
            for pin, role in roles.controls.items():
                if pin.upper() not in upper:
                    raise DeckError(f"cell {name}: the Liberty's control pin {pin} is not a port of the netlist")
                controls[upper[pin.upper()]] = role
            lacking = [pin for pin in roles.bus_hold if pin.upper() not in upper]
            if lacking:
                raise DeckError(f"cell {name}: the Liberty's bus_hold pin {', '.join(lacking)} is not a port "
                                "of the netlist")
            bus_hold = [upper[pin.upper()] for pin in roles.bus_hold]
            return controls, directions, bus_hold, "Liberty", roles.sequential
        pininfo = self.directions.get(name.upper(), {})
        for pin, code in pininfo.items():
            if pin in upper:
                directions[upper[pin]] = {"I": INPUT, "O": "output", "B": "inout"}[code]
        if self.given_controls is not None:
            lacking = [pin for pin in self.given_controls if pin.upper() not in upper]
            if lacking:
                raise DeckError(f"cell {name} has no control pin {', '.join(lacking)}")
            controls = {upper[pin.upper()]: "control" for pin in self.given_controls}
            return controls, directions, bus_hold, "-rd controls", []
        controls = {upper[pin.upper()]: "control" for pin in self.rules["controls"]["pins"] if pin.upper() in upper}
        return controls, directions, bus_hold, "rule file", []

    def run(self):
        for name in self.cells:
            print(f"{DECK}: {name}", flush=True)
            circuit = self.netlist.circuit_by_name(name.upper())
            elements = flatten(circuit, self.found, self.defined)
            ports = [pin.name() for pin in circuit.each_pin()]
            controls, directions, bus_hold, source, sequential = self.roles(name, ports)
            try:
                cell = Cell(name, elements, ports, directions, controls, self.rules, bus_hold)
            except DeckError as error:
                raise DeckError(f"netlist {self.path}: {error}") from error
            self.judge(name, cell, source, sequential)
            if self.extractor is not None and cell.devices:
                self.measure(name, cell)
            elif self.extractor is None:
                for check in LAYOUT_CHECKS:
                    self.report.not_checked(name, check, "no GDS given")
        return self.report

    def judge(self, name, cell, source, sequential):
        report = self.report
        entry = report.cell(name)
        entry.update({"kind": "not analysed", "controls": {}, "control_source": source, "chains": {},
                      "rings": [], "transfers": [], "loops": [], "control_paths": []})
        if not cell.devices:
            skipped = ", ".join(model.upper() for model in sorted(cell.skipped))
            reason = f"only {skipped} devices, which are not analysed" if cell.skipped else "no devices"
            for check in CHECKS:
                report.not_checked(name, check, reason)
            report.note(name, reason)
            if sequential:
                raise DeckError(f"cell {name}: the Liberty has a {sequential[0]} group, but the netlist has no transistor")
            return
        if cell.skipped:
            report.note(name, f"{', '.join(model.upper() for model in sorted(cell.skipped))} devices not analysed")

        cell.trace_chains()
        entry["controls"] = {pin: cell.controls[pin] for pin in sorted(cell.controls)}
        entry["chains"] = {net: {"from": sorted(cell.chain[net]), "roots": cell.roots(net)}
                           for net in sorted(cell.chain)}
        loops = cell.loops(cell.levels())
        cell.find_rings()
        entry["rings"] = [list(ring) for ring in cell.rings]
        for ring in cell.overlapping:
            report.note(name, f"nets {' '.join(ring)} form a ring that shares nets with another, "
                              "so neither is taken as DICE storage")

        # cells that cannot be read
        signals = set(cell.ports) - cell.supplies
        holder = (bool(cell.bus_hold) and not cell.controls and not sequential and signals == set(cell.bus_hold)
                  and all(cell.directions[pin] == "inout" for pin in cell.bus_hold))
        if cell.feedback and not cell.controls and not holder:
            raise DeckError(f"cell {name} has a feedback cycle among its stages but no clock or reset pin "
                            f"(from the {source})")
        if sequential and not loops:
            raise DeckError(f"cell {name}: the Liberty has a {sequential[0]} group, but no storage loop is found")
        loop_nets = set().union(*(loop["nets"] for loop in loops)) if loops else set()
        idle = sorted(pin for pin in cell.bus_hold if pin not in loop_nets)
        if idle:
            raise DeckError(f"cell {name}: the Liberty marks {', '.join(idle)} bus_hold, "
                            "but no storage loop holds it")
        if holder:
            report.note(name, f"bus holder on {', '.join(cell.bus_hold)} (Liberty driver_type bus_hold, "
                              "every signal pin an inout that it marks so), analysed at one level")

        # loops
        unhardened = keepers = 0
        for loop in loops:
            nets = loop["nets"]
            if cell.hardened(nets):
                verdict = "hardened"
            else:
                ring = cell.keeper(nets)
                if ring is not None:
                    verdict = f"output keeper of ring {' '.join(cell.rings[ring])}"
                    keepers += 1
                else:
                    verdict = "finding"
                    unhardened += 1
                    report.finding(name, "loops", f"storage loop {' '.join(sorted(nets))} held at "
                                                  f"{'; '.join(loop['levels'])} is not DICE storage")
            entry["loops"].append({"nets": sorted(nets), "levels": loop["levels"], "verdict": verdict})
        entry["kind"] = "storage" if loops or cell.rings else "combinational"

        # control paths of ring nodes
        findings = 0
        if cell.rings:
            paths = [cell.judge_path(path) for path in cell.control_paths()]
            written = {cell.ring_of[path["node"]] for path in paths if path["kind"] == "write"}
            for path in paths:
                if path["kind"] != "transfer" or path["inverting"]:
                    continue
                # a transmission-gate transfer runs from the ring that data writes
                if path["other_ring_node"] is None:
                    continue
                node, other = cell.ring_of[path["node"]], cell.ring_of[path["other_ring_node"]]
                if node in written and other not in written:
                    path["node"], path["end"], path["other_ring_node"] = \
                        path["other_ring_node"], path["node"], path["node"]
                elif (node in written) == (other in written):
                    report.note(name, f"transfer between {path['node']} and {path['other_ring_node']}: "
                                      "neither ring alone is written from data, so its direction is not known")
            for path in paths:
                entry["control_paths"].append(path)
                if path["finding"]:
                    findings += 1
                    report.finding(name, "control_paths", f"{path['kind']} path of {path['node']} from "
                                                          f"{path['end']}: {path['finding']}")
            for node in sorted(set(cell.ring_of) & set(cell.ports)):
                findings += 1
                report.finding(name, "control_paths", f"ring node {node} is a port, written from outside "
                                                      "the cell through no switch")
            if not cell.controls:
                report.not_checked(name, "control_paths", "no clock or reset pin, so no switch is known")
            entry["transfers"] = sorted({(path["other_ring_node"], path["node"], path["inverting"])
                                         for path in paths if path["other_ring_node"] is not None})
            entry["transfers"] = [{"master": master, "slave": slave, "inverting": inverting}
                                  for master, slave, inverting in entry["transfers"]]
        else:
            report.not_checked(name, "control_paths", "no DICE ring")

        if entry["kind"] == "combinational":
            report.not_checked(name, "loops", "combinational")
        report.figure(name, "unhardened_loops", unhardened)
        report.figure(name, "keepers", keepers)
        report.figure(name, "rings", len(cell.rings))
        report.figure(name, "control_path_findings", findings)


    # Layout part

    def measure(self, name, cell):
        report = self.report
        entry = report.cell(name)
        extracted = self.extractor.extract(name, cell.transistors)
        layout = entry["layout"] = {"matched": extracted.matched, "devices": extracted.devices,
                                    "pairs": [], "control_paths": []}
        for text, label in extracted.conflicts:
            report.note(name, f"label {text} sits on the net that the netlist match names {label}")
        if not extracted.matched:
            raise DeckError(f"cell {name}: the layout does not match the netlist, so its nets cannot be named "
                            f"({', '.join(extracted.unpaired[:6])} unpaired)")
        if not cell.rings:
            layout["storage"] = "no DICE storage"
            for check in LAYOUT_CHECKS:
                report.not_checked(name, check, "no DICE storage")
            return
        layout["storage"] = f"{len(cell.rings)} DICE rings"
        minimum = float(self.rules["spacing"]["min_um"])

        # sensitive pairs
        joined = spacing.groups(cell, entry["control_paths"], entry["transfers"])
        home_nets = spacing.homes(cell, joined)
        acting = spacing.images(cell, joined, entry["transfers"])
        absent = sorted({net for nets in home_nets.values() for net in nets} - set(extracted.n_diffusion))
        if absent:
            raise DeckError(f"cell {name}: storage net {', '.join(absent)} is not found in the layout")
        layout["groups"] = {node: sorted(nets) for node, nets in sorted(home_nets.items())}
        limited = []
        for logical in spacing.logical_rings(cell, entry["transfers"]):
            for pair in spacing.pairs(cell, extracted, logical, home_nets, acting):
                shapes = [shape_um(polygon, extracted.dbu) for polygon in pair.pop("shapes")]
                layout["pairs"].append(pair)
                if not pair["limited"]:
                    continue
                limited.append(pair["distance_um"])
                if pair["distance_um"] < minimum:
                    first, second = pair["nodes"]
                    report.finding(name, PAIR_CHECKS[pair["kind"]],
                                   f"{pair['types'][0]} of {first} and {pair['types'][1]} of {second} "
                                   f"({pair['kind']}, {pair['state']}) are {pair['distance_um']:.3f} um apart",
                                   shapes, pair["distance_um"], f">= {minimum:.3f} um")
        if limited:
            report.figure(name, "min_pair_spacing_um", min(limited))

        # control chains
        measured = []
        for path in entry["control_paths"]:
            value, polygons = spacing.control_spacing(cell, extracted, path)
            chains = [switch["chain_nets"] for switch in path["switches"]]
            layout["control_paths"].append({"node": path["node"], "kind": path["kind"], "end": path["end"],
                                            "chains": chains, "spacing_um": value})
            if value is None:
                report.note(name, f"{path['kind']} path of {path['node']} from {path['end']}: a switch has no "
                                  "chain diffusion in the cell, so no strike inside it opens the path")
                continue
            measured.append(value)
            if value < minimum:
                reason = f"the netlist finds {path['finding']}" if path["finding"] else \
                    f"its chains are {value:.3f} um apart"
                report.finding(name, "control_spacing", f"{path['kind']} path of {path['node']} from "
                                                        f"{path['end']}: {reason}",
                               [shape_um(polygon, extracted.dbu) for polygon in polygons], value,
                               f">= {minimum:.3f} um")
        if measured:
            report.figure(name, "min_control_spacing_um", min(measured))


def shape_um(polygon, dbu):
    if polygon.is_box():
        box = polygon.bbox()
        return [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu]
    return [value * dbu for point in polygon.each_point_hull() for value in (point.x, point.y)]


def main(scope=None, argv=None):
    values = common.options(DECK, KEYS, scope, argv)

    def body():
        bench = common.flag(values.get("bench"))
        deck = Deck(values)
        if bench and len(deck.cells) != 1:
            raise DeckError(f"bench mode takes one cell, not {len(deck.cells)}")
        report = deck.run()
        figures = (lambda: report.cell(deck.cells[0])["figures"]) if bench else None
        return common.conclude(DECK, values, report, deck.cells, OUT, figures)

    return common.run(DECK, body)


if __name__ == "__main__":
    common.finish(main(scope=globals()))
