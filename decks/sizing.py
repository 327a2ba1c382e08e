# Transistor sizing deck

import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from decks import common, stacks
from decks.common import DeckError
from decks.spice import flatten, read_netlist, sort_elements

DECK = "sizing"
RULES = Path(__file__).resolve().parent / "rules" / "sizing.toml"
OUT = "build/decks/sizing"

KEYS = {
    "netlist": "SPICE or CDL netlist of the library",
    "ratio": "comma-separated ratio files from make ratio (build/ratio/CORNER.json)",
    "policy": "policy file of one cell or of the library, or a path with {cell} (default: no declared policies)",
    "cells": "comma-separated cell names (default: every subcircuit that no other one calls)",
    "rules": "sizing rule file (default: decks/rules/sizing.toml)",
    "out": f"report folder (default: {OUT})",
    "bench": "1 to print figures for signoff and exit 0",
    "parasitics": "required to stop when a cell has no wiring capacitance (default: device capacitance alone)",
}

CHECKS = {
    "policy": "K_N/K_P of each NAND and NOR stage within the limit of the declared policy at the judged corner",
    "policy_match": "the declared network and input count match a stage of the cell",
    "reduction": "every stage output reduces to series and parallel stacks",
}

REQUIRED = {
    "policy.corner": "text",
    "policy.limit_pct": "positive",
    "classes.nmos": "texts",
    "classes.pmos": "texts",
    "classes.not_analysed": "names",
    "classes.wiring": "names",
    "stages.max_inputs": "positive",
    "prediction.load_ff": "positive",
}

POLICY_TOLERANCE = 0.001
NO_WIRING = "no wiring capacitance in the netlist, so the Elmore estimate and the delay prediction use device capacitance alone"
GROUND = "<ground>"
POWER = "<power>"


@dataclass
class Stage:
    output: str
    kind: str
    inputs: int = 0
    pull_down: str = ""
    pull_up: str = ""
    kn_eff: dict = field(default_factory=dict)
    kp_eff: dict = field(default_factory=dict)
    kn_over_kp: dict = None
    policy: dict = None
    policy_error_pct: float = None
    distance_pct: dict = None
    reason: str = ""
    input_names: list = None
    enabling: str = None
    prediction: dict = None
    thresholds: dict = None
    pull_down_tree: object = None
    pull_up_tree: object = None

    def summary(self):
        return {
            "output": self.output,
            "kind": self.kind,
            "inputs": self.inputs,
            "pull_down": self.pull_down,
            "pull_up": self.pull_up,
            "kn_eff_a_per_v2": self.kn_eff,
            "kp_eff_a_per_v2": self.kp_eff,
            "kn_over_kp": self.kn_over_kp,
            "policy": self.policy,
            "policy_error_pct": self.policy_error_pct,
            "distance_pct": self.distance_pct,
            "reason": self.reason,
            "input_names": self.input_names,
            "enabling": self.enabling,
            "prediction": self.prediction,
            "thresholds": self.thresholds,
        }


# Inputs

PHYSICS = {
    "vt_v": "threshold voltage",
    "c_diffusion_f_per_um": "diffusion capacitance per um",
    "c_gate_f_per_um": "gate capacitance per um",
}


def read_ratios(value, rules):
    """K of one square per device class, and V_DD, V_T and capacitance per type, for every corner."""
    files = common.name_list(value, "ratio file")
    if not files:
        raise DeckError("no ratio file given")
    corners = {}
    for name in files:
        path = common.input_file(name, "ratio file")
        try:
            data = json.loads(path.read_text())
        except (ValueError, UnicodeDecodeError) as error:
            raise DeckError(f"ratio file {path} cannot be read: {error}") from error
        if not isinstance(data, dict) or not isinstance(data.get("corner"), str) or not data["corner"]:
            raise DeckError(f"ratio file {path} names no corner")
        vdd = data.get("vdd_v")
        if not common.is_number(vdd) or vdd <= 0:
            raise DeckError(f"ratio file {path}: vdd_v = {vdd!r} is not a positive number")
        devices = {}
        physics = {"vdd": float(vdd)}
        for kind in ("nmos", "pmos"):
            entry = data.get(kind)
            if not isinstance(entry, dict):
                raise DeckError(f"ratio file {path} has no {kind} entry")
            device = entry.get("device")
            k_square = entry.get("k_square_a_per_v2")
            if not isinstance(device, str) or not device:
                raise DeckError(f"ratio file {path}: {kind} names no device")
            if not common.is_number(k_square) or k_square <= 0:
                raise DeckError(f"ratio file {path}: {kind} k_square_a_per_v2 = {k_square!r} is not a positive number")
            devices[device.lower()] = (kind, float(k_square))

            # threshold and capacitance of the type
            figures = {}
            for key, what in PHYSICS.items():
                number = entry.get(key)
                if not common.is_number(number) or number < 0 or (key == "vt_v" and not 0 < number < vdd):
                    raise DeckError(f"ratio file {path}: {kind} {key} = {number!r} is not a usable {what}")
                figures[key] = float(number)
            physics[kind] = {"vt": figures["vt_v"], "c_diffusion": figures["c_diffusion_f_per_um"],
                             "c_gate": figures["c_gate_f_per_um"]}
        if data["corner"] in corners:
            raise DeckError(f"ratio files {corners[data['corner']]['path']} and {path} are both for {data['corner']}")
        corners[data["corner"]] = {"path": str(path), "devices": devices, "physics": physics}

    judged = rules["policy"]["corner"]
    if judged not in corners:
        raise DeckError(f"no ratio file is for the judged corner {judged} (given: {', '.join(corners)})")

    # K of one square per class and corner, each class held to its type
    k_square = {}
    for corner, entry in corners.items():
        k_square[corner] = {}
        for kind in ("nmos", "pmos"):
            for model in rules["classes"][kind]:
                found = entry["devices"].get(model.lower())
                if found is None:
                    continue
                if found[0] != kind:
                    raise DeckError(f"ratio file {entry['path']} gives {model} as {found[0]}, "
                                    f"but the rule file lists it as {kind}")
                k_square[corner][model.lower()] = found[1]
    order = [judged] + [corner for corner in corners if corner != judged]
    physics = {corner: corners[corner]["physics"] for corner in order}
    return order, k_square, physics, [corners[corner]["path"] for corner in order]


def policy_entry(entry, source):
    if not isinstance(entry, dict):
        raise DeckError(f"policy {source} is not a table")
    network, inputs, policy = entry.get("network"), entry.get("inputs"), entry.get("policy")
    if network not in stacks.NETWORKS:
        raise DeckError(f"policy {source}: network must be one of {', '.join(stacks.NETWORKS)}, not {network!r}")
    if policy not in stacks.POLICIES:
        raise DeckError(f"policy {source}: policy must be one of {', '.join(stacks.POLICIES)}, not {policy!r}")
    if not isinstance(inputs, int) or isinstance(inputs, bool) or inputs < 2:
        raise DeckError(f"policy {source}: inputs = {inputs!r} is not a whole number of at least 2")
    value = stacks.policy_value(network, inputs, policy)
    declared = entry.get("kn_over_kp")
    if declared is not None:
        if not common.is_number(declared) or abs(declared / value - 1.0) > POLICY_TOLERANCE:
            raise DeckError(f"policy {source}: kn_over_kp = {declared!r} disagrees with {policy} "
                            f"for a {inputs}-input {network} ({value:.4f})")
    return {"network": network, "inputs": inputs, "policy": policy, "value": value}


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"{what} {path} cannot be read: {error}") from error


def read_policies(value, cells):
    if not value:
        return {}
    policies = {}
    if "{cell}" in value:
        for cell in cells:
            path = Path(os.path.expandvars(value.replace("{cell}", cell)))
            if not path.is_file():
                continue
            path = common.input_file(str(path), "policy file")
            data = read_toml(path, "policy file")
            named = data.get("cell")
            if not isinstance(named, str) or named.upper() != cell.upper():
                raise DeckError(f"policy file {path} is for {named!r}, not {cell}")
            policies[cell] = policy_entry(data, str(path))
        if not policies:
            raise DeckError(f"policy pattern {value} matches no file for {', '.join(cells)}")
        return policies

    path = common.input_file(value, "policy file")
    data = read_toml(path, "policy file")
    table = data.get("cell")

    # one cell's own file
    if isinstance(table, str):
        matching = [cell for cell in cells if cell.upper() == table.upper()]
        if not matching:
            raise DeckError(f"policy file {path} is for {table}, which is not among {', '.join(cells)}")
        return {matching[0]: policy_entry(data, str(path))}

    if not isinstance(table, dict) or not table:
        raise DeckError(f"policy file {path} has neither cell = NAME nor [cell.NAME] tables")
    by_name = {name.upper(): (name, entry) for name, entry in table.items()}
    for cell in cells:
        if cell.upper() in by_name:
            name, entry = by_name[cell.upper()]
            policies[cell] = policy_entry(entry, f"{path} [cell.{name}]")
    return policies


# Stages

class Cell:
    def __init__(self, name, elements, ports, rules, corners, k_square, physics):
        self.name = name
        self.ports = set(ports)
        self.rules = rules
        self.corners = corners
        self.k_square = k_square
        self.physics = physics
        self.load = rules["prediction"]["load_ff"] * 1e-15
        self.transistors = []
        self.skipped = {}
        self.wiring = 0
        self.wire_capacitance = {}
        self.sort(elements)

    def sort(self, elements):
        for kind, element in sort_elements(self.name, elements, self.rules["classes"]):
            if kind in ("nmos", "pmos"):
                self.transistors.append((kind, self.transistor(element)))
            elif kind == "not_analysed":
                self.skipped[element.model] = self.skipped.get(element.model, 0) + 1
            else:
                self.wiring += 1
                self.capacitor(element)

    def capacitor(self, element):
        value = element.value
        if len(element.nets) != 2 or not common.is_number(value) or value < 0:
            raise DeckError(f"cell {self.name}: capacitor {element.name} cannot be read "
                            f"({len(element.nets)} nets, value {value!r})")
        first, second = element.nets
        if first != second:
            for net in (first, second):
                self.wire_capacitance[net] = self.wire_capacitance.get(net, 0.0) + float(value)

    def transistor(self, element):
        if len(element.nets) != 4:
            raise DeckError(f"cell {self.name}: {element.name} has {len(element.nets)} terminals, not drain, gate, source and bulk")
        params = element.params
        width, length = params.get("W"), params.get("L")
        for key, number in (("w", width), ("l", length)):
            if not common.is_number(number) or number <= 0:
                raise DeckError(f"cell {self.name}: {element.name} has no positive {key}")
        multiplier = params.get("M", 1.0)
        fingers = params.get("NG", 1.0)
        if not common.is_number(multiplier) or multiplier <= 0 or not common.is_number(fingers) or fingers < 1:
            raise DeckError(f"cell {self.name}: {element.name} has m = {multiplier!r}, ng = {fingers!r}")
        for corner in self.corners:
            if element.model not in self.k_square[corner]:
                raise DeckError(f"no ratio file entry for {element.model} at {corner}")
        drain, gate, source, bulk = element.nets
        device = stacks.Transistor(element.name, element.model, gate, float(width), float(length),
                                   float(multiplier), int(round(fingers)))
        return device, drain, source, bulk

    def stages(self):
        """Channel-connected stages, each with its output nets."""
        ground = {bulk for kind, (_, _, _, bulk) in self.transistors if kind == "nmos"}
        power = {bulk for kind, (_, _, _, bulk) in self.transistors if kind == "pmos"}
        if ground & power:
            raise ValueError(f"NMOS and PMOS bulks share {', '.join(sorted(ground & power))}")
        self.ground, self.power = ground, power
        supplies = ground | power

        # join nets through source and drain
        parent = {}

        def root(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for _, (device, drain, source, _) in self.transistors:
            ends = [net for net in (drain, source) if net not in supplies]
            for net in ends:
                root(net)
            if len(ends) == 2:
                parent[root(ends[0])] = root(ends[1])

        groups = {}
        for kind, entry in self.transistors:
            device, drain, source, _ = entry
            ends = [net for net in (drain, source) if net not in supplies]
            if ends:
                groups.setdefault(root(ends[0]), []).append((kind, entry))

        visible = self.ports | {device.gate for _, (device, _, _, _) in self.transistors}
        result = []
        for devices in groups.values():
            nets = {net for _, (_, drain, source, _) in devices for net in (drain, source)} - supplies
            outputs = sorted(nets & visible)
            passing = [device.name for _, (device, drain, source, _) in devices
                       if drain in visible and source in visible and drain not in supplies and source not in supplies]
            if passing:
                result.append(Stage(", ".join(outputs), "pass",
                                    reason=f"{', '.join(sorted(passing))} join two outputs, so the stage is not reduced"))
                continue
            for output in outputs:
                result.append(self.stage(output, devices))
        return sorted(result, key=lambda stage: stage.output)

    # Node capacitance

    def node_capacitance(self, net, corner):
        """Wiring, diffusion and gate capacitance on a net, and the load on a port."""
        total = self.wire_capacitance.get(net, 0.0)
        for kind, (device, drain, source, _) in self.transistors:
            width_um = device.width * device.multiplier * 1e6
            figures = self.physics[corner][kind]
            total += figures["c_diffusion"] * width_um * ((drain == net) + (source == net))
            total += figures["c_gate"] * width_um * (device.gate == net)
        if net in self.ports:
            total += self.load
        return total

    # Step-input delay of one edge

    def edge(self, devices, kind, output, switching, enabling, corner):
        """Uncorrected and Elmore-corrected 50 % delay of the edge that network `kind` drives.

        The switching inputs move from the level that turns the network off to
        the one that turns it on, and every other input rests at `enabling`.
        """
        physics = self.physics[corner]
        vdd = physics["vdd"]
        other = "pmos" if kind == "nmos" else "nmos"
        rail_nets, other_nets = (self.ground, self.power) if kind == "nmos" else (self.power, self.ground)
        rail, other_rail = "<rail>", "<other rail>"
        on_level = 1 if kind == "nmos" else 0

        def level(net, final):
            if net in self.power:
                return 1
            if net in self.ground:
                return 0
            if net in switching:
                return on_level if final else 1 - on_level
            return enabling

        def node(net):
            return rail if net in rail_nets else other_rail if net in other_nets else net

        def conducting(final):
            found = []
            for device_kind, (device, drain, source, _) in devices:
                if (level(device.gate, final) == 1) == (device_kind == "nmos"):
                    ends = (node(drain), node(source))
                    if ends[0] != ends[1]:
                        found.append((device_kind, device, ends))
            return found

        def reach(start, links, stop=()):
            seen, frontier = {start}, [start]
            while frontier:
                here = frontier.pop()
                if here in stop and here != start:
                    continue
                for first, second in links:
                    for near, far in ((first, second), (second, first)):
                        if near == here and far not in seen:
                            seen.add(far)
                            frontier.append(far)
            return seen

        final = conducting(True)
        links = [ends for _, _, ends in final]
        component = reach(output, links, stop=(rail,))
        if other_rail in component:
            raise ValueError(f"both networks conduct onto {output}")
        if rail not in component:
            raise ValueError(f"the {kind} network does not conduct onto {output}")

        # which inner nodes move, and how far
        on_rail = reach(rail, [ends for device_kind, _, ends in final if device_kind == kind], stop=(output,))
        held = reach(rail, [ends for _, _, ends in conducting(False)], stop=(output,))
        touching_other = {end for device_kind, _, ends in final if device_kind == other for end in ends}
        alpha = physics[kind]["vt"] / vdd
        alpha_other = physics[other]["vt"] / vdd
        charges = {output: self.node_capacitance(output, corner)}
        for net in component - {output, rail}:
            if net in held:
                share = 0.0
            elif net in on_rail:
                share = 1.0 - alpha
            elif net in touching_other:
                share = 1.0 - alpha_other
            else:
                share = 1.0
            charges[net] = self.node_capacitance(net, corner) * share

        # R = 1/(K V_DD) makes R C the notes' tau = C_L / (K_eff V_DD), so the delay is tau times the bracket
        resistors = [(ends[0], ends[1], 1.0 / (device.conductance(self.k_square[corner]) * vdd))
                     for _, device, ends in final if set(ends) <= component]
        tau = stacks.elmore(resistors, charges, output, rail)
        lumped = stacks.transfer_resistance(resistors, output, rail)[output] * charges[output]
        factor = stacks.propagation_factor(alpha)
        return {"t": factor * tau, "t_uncorrected": factor * lumped, "tau": tau}

    def predict(self, stage, devices, inputs, high, low):
        """Rise and fall of each input alone and of all inputs together, and the switching thresholds."""
        enabling = 1 if stage.kind == "nand" else 0
        cases = [(name, {name}) for name in inputs] + [(None, set(inputs))]
        stage.input_names = list(inputs)
        stage.enabling = "high" if enabling else "low"
        stage.prediction, stage.thresholds = {}, {}
        for corner in self.corners:
            physics = self.physics[corner]
            entry = {"vdd_v": physics["vdd"], "load_f": self.load if stage.output in self.ports else 0.0,
                     "wiring": bool(self.wire_capacitance), "inputs": {}}
            levels = {"v1_v": {}, "form": "general"}
            if stage.kind == "nor":
                levels["v1_printed_v"] = {}
            for name, switching in cases:
                fall = self.edge(devices, "nmos", stage.output, switching, enabling, corner)
                rise = self.edge(devices, "pmos", stage.output, switching, enabling, corner)
                edges = {
                    "t_plh_s": rise["t"], "t_phl_s": fall["t"],
                    "t_plh_uncorrected_s": rise["t_uncorrected"], "t_phl_uncorrected_s": fall["t_uncorrected"],
                    "tau_rise_s": rise["tau"], "tau_fall_s": fall["tau"],
                    "ratio": rise["t"] / fall["t"], "ratio_uncorrected": rise["t_uncorrected"] / fall["t_uncorrected"],
                }

                # equivalent inverter with the switching inputs mid-swing
                resting = set(inputs) - switching
                ones = high | switching | (resting if enabling else set())
                zeros = low | switching | (set() if enabling else resting)
                kn = stacks.conductance(stage.pull_down_tree, self.k_square[corner], ones)
                kp = stacks.conductance(stage.pull_up_tree, self.k_square[corner], zeros)
                arguments = (physics["nmos"]["vt"], physics["pmos"]["vt"], physics["vdd"], kn, kp)
                general = stacks.switching_threshold(*arguments)
                printed = stacks.switching_threshold(*arguments, form="nor_page")
                if name is None:
                    entry["all"] = edges
                    levels["vn_v"] = general
                    if stage.kind == "nor":
                        levels["vn_printed_v"] = printed
                else:
                    entry["inputs"][name] = edges
                    levels["v1_v"][name] = general
                    if stage.kind == "nor":
                        levels["v1_printed_v"][name] = printed
            stage.prediction[corner] = entry
            stage.thresholds[corner] = levels

    def network(self, devices, kind, output):
        rail, token = (self.ground, GROUND) if kind == "nmos" else (self.power, POWER)
        edges = []
        for device_kind, (device, drain, source, _) in devices:
            if device_kind != kind:
                continue
            ends = [token if net in rail else net for net in (drain, source)]
            edges.append((ends[0], ends[1], stacks.Leaf(device.gate, (device,))))
        return stacks.reduce_network(edges, output, token)

    def stage(self, output, devices):
        pull_down, down_state = self.network(devices, "nmos", output)
        pull_up, up_state = self.network(devices, "pmos", output)
        stage = Stage(output, "complex")
        stage.pull_down_tree, stage.pull_up_tree = pull_down, pull_up
        stage.pull_down = stacks.describe(pull_down) if pull_down else down_state
        stage.pull_up = stacks.describe(pull_up) if pull_up else up_state
        if "bridge" in (down_state, up_state):
            stage.kind = "bridge"
            sides = [side for side, state in (("pull-down", down_state), ("pull-up", up_state)) if state == "bridge"]
            stage.reason = f"the {' and '.join(sides)} {'network does' if len(sides) == 1 else 'networks do'} " \
                           "not reduce to series and parallel stacks"
            return stage
        if pull_down is None or pull_up is None:
            stage.kind = "open"
            stage.reason = "only one network reaches a supply"
            return stage

        # enumerate input states
        high = {gate for gate in stacks.gates(pull_down) | stacks.gates(pull_up) if gate in self.power}
        low = {gate for gate in stacks.gates(pull_down) | stacks.gates(pull_up) if gate in self.ground}
        inputs = sorted((stacks.gates(pull_down) | stacks.gates(pull_up)) - high - low)
        if len(inputs) > self.rules["stages"]["max_inputs"]:
            stage.kind = "wide"
            stage.reason = f"{len(inputs)} inputs, more than the {self.rules['stages']['max_inputs']} whose states are enumerated"
            return stage
        down_on, up_on = {}, {}
        for corner in self.corners:
            stage.kn_eff[corner] = math.inf
            stage.kp_eff[corner] = math.inf
        for bits in product((0, 1), repeat=len(inputs)):
            ones = high | {gate for gate, bit in zip(inputs, bits) if bit}
            zeros = low | {gate for gate, bit in zip(inputs, bits) if not bit}
            down_on[bits] = stacks.conducts(pull_down, ones)
            up_on[bits] = stacks.conducts(pull_up, zeros)
            for corner in self.corners:
                if down_on[bits]:
                    value = stacks.conductance(pull_down, self.k_square[corner], ones)
                    stage.kn_eff[corner] = min(stage.kn_eff[corner], value)
                if up_on[bits]:
                    value = stacks.conductance(pull_up, self.k_square[corner], zeros)
                    stage.kp_eff[corner] = min(stage.kp_eff[corner], value)
        if any(math.isinf(value) for value in list(stage.kn_eff.values()) + list(stage.kp_eff.values())):
            stage.kind = "open"
            stage.reason = "a network never conducts"
            return stage

        # name the function from its truth table
        count = len(inputs)
        stage.inputs = count
        complementary = all(down_on[bits] != up_on[bits] for bits in down_on)
        same_gates = stacks.gates(pull_down) - high - low == stacks.gates(pull_up) - high - low
        if complementary and same_gates and count >= 1:
            if count == 1:
                stage.kind = "inverter"
            elif all(down_on[bits] == all(bits) for bits in down_on):
                stage.kind = "nand"
            elif all(down_on[bits] == any(bits) for bits in down_on):
                stage.kind = "nor"
        if stage.kind == "complex":
            stage.reason = "not a NAND, NOR or inverter" if complementary else "networks are not complementary"
            return stage

        # K_N/K_P as the policies define it
        stage.kn_over_kp = {}
        for corner in self.corners:
            kn, kp = stage.kn_eff[corner], stage.kp_eff[corner]
            if stage.kind == "nand":
                kn *= count
            elif stage.kind == "nor":
                kp *= count
            stage.kn_over_kp[corner] = kn / kp
        judged = stage.kn_over_kp[self.corners[0]]
        stage.distance_pct = {}
        for network in stacks.NETWORKS:
            for policy in stacks.POLICIES:
                value = stacks.policy_value(network, count, policy)
                stage.distance_pct[f"{network}_{policy}"] = (judged / value - 1.0) * 100.0
        try:
            self.predict(stage, devices, inputs, high, low)
        except ValueError as error:
            raise DeckError(f"cell {self.name}, stage {output}: no delay prediction: {error}") from error
        return stage


# Report

class SizingReport(common.Report):
    def markdown(self, command):
        corners = self.inputs["corners"]
        lines = [
            f"Generated by `{command}`; do not edit.",
            "",
            "# Sizing deck report",
            "",
            f"- netlist: {self.inputs['netlist']}",
            f"- ratio files: {', '.join(self.inputs['ratio'])}",
            f"- judged corner: {corners[0]}, limit {self.inputs['limit_pct']:g} %",
            f"- cells: {len(self.cells)}, findings: {self.total()}",
            "",
            "## NAND and NOR stages",
            "",
            "K_N/K_P is n Kn_eff / Kp_eff for a NAND and Kn_eff / (n Kp_eff) for a NOR, from the weakest conducting "
            "path of each network. The distance columns give K_N/K_P against each policy value in percent.",
            "",
        ]
        header = ["Cell", "Output", "Stage"] + [f"K_N/K_P {corner}" for corner in corners]
        header += ["Policy", "Error %", "to n", "to n^1.5", "to 1/n", "to n^-1.5"]
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        for name, entry in self.cells.items():
            for stage in entry["stages"]:
                if stage["kind"] not in stacks.NETWORKS:
                    continue
                policy = stage["policy"]
                row = [name, stage["output"], f"{stage['kind'].upper()}{stage['inputs']}"]
                row += [f"{stage['kn_over_kp'][corner]:.3f}" for corner in corners]
                row.append(f"{policy['network']} {policy['policy']} ({policy['value']:.3f})" if policy else "none")
                row.append(f"{stage['policy_error_pct']:+.2f}" if stage["policy_error_pct"] is not None else "")
                distance = stage["distance_pct"]
                row += [f"{distance[key]:+.1f}" for key in
                        ("nand_equal_delay", "nand_equal_noise_margin", "nor_equal_delay", "nor_equal_noise_margin")]
                lines.append("| " + " | ".join(row) + " |")
        lines += self.prediction_lines()
        lines += self.threshold_lines()
        others = []
        for name, entry in self.cells.items():
            kinds = [stage["kind"] for stage in entry["stages"]]
            counts = [kinds.count(kind) for kind in ("inverter", "complex", "pass", "open", "wide", "bridge")]
            if any(counts):
                others.append(f"| {name} | " + " | ".join(map(str, counts)) + " |")
        if others:
            lines += ["", "## Other stages", "",
                      "| Cell | Inverter | Complex | Pass | Open | Wide | Bridge |", "|---|---|---|---|---|---|---|"]
            lines += others
            lines += ["", "The JSON summary gives the effective K of each inverter and complex stage. Pass, open, wide "
                      "and bridge stages are not reduced to a number."]
        lines.append("")

        # not reduced or not analysed
        missed = []
        for name, entry in self.cells.items():
            reasons = [f"{stage['output']}: {stage['kind']}, {stage['reason']}" for stage in entry["stages"]
                       if stage["kind"] in ("pass", "open", "wide", "bridge")]
            reasons += entry["notes"]
            if reasons:
                missed.append(f"- {name}: " + "; ".join(reasons))
        if missed:
            lines += ["## Cells not reduced or not analysed", ""] + missed + [""]

        findings = []
        for name, entry in self.cells.items():
            for check, state in entry["checks"].items():
                for finding in state["findings"]:
                    findings.append(f"- {name}, {check}: {common.finding_text(finding)}")
        if findings:
            lines += ["## Findings", ""] + findings + [""]
        return "\n".join(lines).rstrip() + "\n"


    def gates(self):
        for name, entry in self.cells.items():
            for stage in entry["stages"]:
                if stage["kind"] in stacks.NETWORKS and stage["prediction"]:
                    yield name, entry, stage

    def prediction_lines(self):
        rows = []
        for name, entry, stage in self.gates():
            capacitance = "device and wiring" if entry.get("wiring") else "device only"
            for corner, figures in stage["prediction"].items():
                by_input = figures["inputs"]
                corrected = ", ".join(f"{pin} {edges['ratio']:.3f}" for pin, edges in by_input.items())
                plain = ", ".join(f"{pin} {edges['ratio_uncorrected']:.3f}" for pin, edges in by_input.items())
                taus = ", ".join(f"{pin} {edges['tau_rise_s'] * 1e12:.1f}/{edges['tau_fall_s'] * 1e12:.1f}"
                                 for pin, edges in by_input.items())
                delays = ", ".join(f"{pin} {edges['t_plh_s'] * 1e12:.1f}/{edges['t_phl_s'] * 1e12:.1f}"
                                   for pin, edges in by_input.items())
                rows.append(f"| {name} | {stage['output']} | {corner} | {capacitance} | {taus} | {delays} | "
                            f"{corrected} | {figures['all']['ratio']:.3f} | {plain} |")
        if not rows:
            return []
        load = self.inputs["load_ff"]
        return ["", "## Rise/fall prediction", "",
                "Step-input delays to 50 % (Static CMOS Logic Circuits, Section 4.4) with each input switching alone "
                f"and the others at their enabling level, into {load:g} fF on each output port. The Elmore estimate "
                "adds the charge of every inner node that moves, each device taken as R = 1/(K V_DD). The judged "
                "figure is the corrected ratio t_pLH/t_pHL. The uncorrected ratio takes the output node alone.",
                "",
                "| Cell | Output | Corner | Capacitance | Elmore tau rise/fall (ps) | t_pLH/t_pHL (ps) | Ratio | "
                "All inputs | Uncorrected |",
                "|---|---|---|---|---|---|---|---|---|", *rows, ""]

    def threshold_lines(self):
        rows = []
        nor_page = False
        for name, _, stage in self.gates():
            for corner, levels in stage["thresholds"].items():
                values = levels["v1_v"]
                if len({round(value, 6) for value in values.values()}) == 1:
                    one = f"{next(iter(values.values())):.3f} (each input)"
                else:
                    one = ", ".join(f"{pin} {value:.3f}" for pin, value in values.items())
                printed = ""
                if "vn_printed_v" in levels:
                    nor_page = True
                    printed_values = sorted({round(value, 6) for value in levels["v1_printed_v"].values()})
                    printed = ", ".join(f"{value:.3f}" for value in printed_values) + f" / {levels['vn_printed_v']:.3f}"
                rows.append(f"| {name} | {stage['output']} | {corner} | {one} | {levels['vn_v']:.3f} | {printed} |")
        if not rows:
            return []
        lines = ["## Switching thresholds", "",
                 "V_1 switches one input with the others at their enabling level, and V_n switches every input "
                 "together (Static CMOS Logic Circuits, Section 4.4), from each corner's K and V_T. The deck uses "
                 "V_DD + V_TP with V_TP negative."]
        if nor_page:
            lines[-1] += " The NOR page of the notes prints V_DD - V_TP, whose V_1 / V_n stand in the last column."
        return lines + ["", "| Cell | Output | Corner | V_1 (V) | V_n (V) | NOR page form (V) |",
                        "|---|---|---|---|---|---|", *rows]


# Deck

class Deck:
    def __init__(self, values):
        rules = values.get("rules") or str(RULES)
        self.rules = common.read_rules(rules, REQUIRED)
        self.corners, self.k_square, self.physics, ratio_paths = read_ratios(values.get("ratio"), self.rules)
        device_names = self.rules["classes"]["nmos"] + self.rules["classes"]["pmos"] + self.rules["classes"]["not_analysed"]
        self.path, self.netlist, self.found, spellings = read_netlist(values.get("netlist"), device_names)
        self.defined = set(spellings)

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
        parasitics = values.get("parasitics")
        if parasitics not in (None, "", "device", "required"):
            raise DeckError(f"parasitics = {parasitics!r} is neither device nor required")
        self.parasitics = parasitics == "required"
        self.policies = read_policies(values.get("policy"), self.cells)

        self.report = SizingReport(DECK, CHECKS)
        self.report.inputs = {
            "netlist": values.get("netlist"),
            "ratio": ratio_paths,
            "corners": self.corners,
            "policy": values.get("policy"),
            "limit_pct": self.rules["policy"]["limit_pct"],
            "load_ff": self.rules["prediction"]["load_ff"],
            "rules": rules,
        }

    def run(self):
        for name in self.cells:
            print(f"{DECK}: {name}", flush=True)
            circuit = self.netlist.circuit_by_name(name.upper())
            elements = flatten(circuit, self.found, self.defined)
            ports = [pin.name() for pin in circuit.each_pin()]
            try:
                cell = Cell(name, elements, ports, self.rules, self.corners, self.k_square, self.physics)
            except DeckError as error:
                raise DeckError(f"netlist {self.path}: {error}") from error
            if self.parasitics and cell.transistors and not cell.wire_capacitance:
                raise DeckError(f"netlist {self.path}: cell {name} has no wiring capacitance, "
                                "and parasitics = required")
            self.judge(name, cell)
        return self.report

    def judge(self, name, cell):
        entry = self.report.cell(name)
        entry["stages"] = []
        entry["devices"] = {"transistors": len(cell.transistors), "not_analysed": cell.skipped, "wiring": cell.wiring}
        skipped = ", ".join(model.upper() for model in sorted(cell.skipped))

        # cells without transistors
        if not cell.transistors:
            reason = f"only {skipped} devices, which are not analysed" if cell.skipped else "no devices"
            for check in CHECKS:
                self.report.not_checked(name, check, reason)
            self.report.note(name, reason)
            return
        if cell.skipped:
            self.report.note(name, f"{skipped} devices not analysed")
        entry["wiring"] = bool(cell.wire_capacitance)
        if not cell.wire_capacitance:
            self.report.note(name, NO_WIRING)

        try:
            stages = cell.stages()
        except ValueError as error:
            for check in CHECKS:
                self.report.not_checked(name, check, str(error))
            self.report.note(name, str(error))
            return
        entry["supplies"] = {"ground": sorted(cell.ground), "power": sorted(cell.power)}
        for stage in stages:
            if stage.kind == "bridge":
                self.report.finding(name, "reduction", f"stage {stage.output}: {stage.reason}")
            elif stage.kind in ("pass", "wide"):
                self.report.not_checked(name, "reduction", f"stage {stage.output}: {stage.reason}")

        # declared policy
        policy = self.policies.get(name)
        if policy is None:
            for check in ("policy", "policy_match"):
                self.report.not_checked(name, check, "no declared policy")
        else:
            matches = [stage for stage in stages
                       if stage.kind == policy["network"] and stage.inputs == policy["inputs"]]
            if not matches:
                found = ", ".join(f"{stage.output} {stage.kind}{stage.inputs or ''}" for stage in stages)
                self.report.finding(name, "policy_match",
                                    f"no {policy['inputs']}-input {policy['network']} stage (stages: {found})")
            limit = self.rules["policy"]["limit_pct"]
            worst = None
            for stage in matches:
                ratio = stage.kn_over_kp[self.corners[0]]
                stage.policy = policy
                stage.policy_error_pct = (ratio / policy["value"] - 1.0) * 100.0
                if abs(stage.policy_error_pct) > limit:
                    self.report.finding(
                        name, "policy",
                        f"stage {stage.output}: K_N/K_P = {ratio:.4f} against {policy['policy']} "
                        f"{policy['value']:.4f}, error {stage.policy_error_pct:+.2f} %",
                        measured=round(stage.policy_error_pct, 3), required=f"within {limit:g} %")
                if worst is None or abs(stage.policy_error_pct) > abs(worst.policy_error_pct):
                    worst = stage
            if worst is not None:
                self.report.figure(name, "policy_error_pct", abs(worst.policy_error_pct))
                self.report.figure(name, "kn_over_kp", worst.kn_over_kp[self.corners[0]])
                for corner in self.corners[1:]:
                    self.report.figure(name, f"kn_over_kp_{corner}", worst.kn_over_kp[corner])
        entry["stages"] = [stage.summary() for stage in stages]


def main(scope=None, argv=None):
    values = common.options(DECK, KEYS, scope, argv)

    def body():
        bench = common.flag(values.get("bench"))
        deck = Deck(values)
        if bench and len(deck.cells) != 1:
            raise DeckError(f"bench mode takes one cell, not {len(deck.cells)}")
        if bench and deck.cells[0] not in deck.policies:
            raise DeckError(f"bench mode needs a declared policy for {deck.cells[0]}")
        report = deck.run()
        figures = (lambda: report.cell(deck.cells[0])["figures"]) if bench else None
        return common.conclude(DECK, values, report, deck.cells, OUT, figures)

    return common.run(DECK, body)


if __name__ == "__main__":
    common.finish(main(scope=globals()))
