# SPICE and CDL netlists

import re
from dataclasses import dataclass

import klayout.db as db

from decks import common
from decks.common import DeckError

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
VALUE = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", re.IGNORECASE)
PININFO = re.compile(r"^\s*\*\.PININFO\s+(.*)$", re.IGNORECASE)


@dataclass
class Element:
    name: str
    model: str
    nets: list
    params: dict
    value: float = None


# Netlist

class Elements(db.NetlistSpiceReaderDelegate):
    """Collects every element line, so that no class is dropped unseen."""

    def wants_subcircuit(self, name):
        return name.upper() in self.device_names

    def element(self, circuit, letter, name, model, value, nets, params):
        key = model.lower() if model else letter.upper()
        entry = Element(letter.upper() + name, key, [net.expanded_name() for net in nets], dict(params), value)
        self.found.setdefault(circuit.name, []).append(entry)
        return True


def scan_netlist(path, seen=None, directions=None):
    """Names of the .SUBCKT lines as written, followed through .include.

    KLayout's reader skips a line it cannot read with a warning and takes a
    file that ends inside a subcircuit, so both are caught here. CDL pin
    directions (*.PININFO) go into `directions` by upper-case cell and pin.
    """
    seen = set() if seen is None else seen
    directions = {} if directions is None else directions
    if path in seen:
        return {}
    seen.add(path)
    names = {}
    inside = None
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DeckError(f"netlist {path} cannot be read: {error}") from error
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        match = PININFO.match(line)
        if match and inside is not None:
            read_pininfo(path, number, match.group(1), directions.setdefault(inside.upper(), {}))
            continue
        if not stripped or stripped[0] in "*$;+":
            continue
        if not (stripped[0].isalpha() or stripped[0] == "."):
            raise DeckError(f"netlist {path}, line {number}: cannot be read: {stripped[:40]!r}")
        match = SUBCKT.match(line)
        if match:
            if inside is not None:
                raise DeckError(f"netlist {path}, line {number}: .SUBCKT {match.group(1)} opens inside {inside}")
            inside = match.group(1)
            names.setdefault(inside.upper(), inside)
            continue
        if ENDS.match(line):
            inside = None
            continue
        if stripped[0] in "cC":
            check_capacitor(path, number, stripped, lines[number:])
        match = INCLUDE.match(line)
        if match:
            included = (path.parent / match.group(1)).resolve()
            if included.is_file():
                names.update(scan_netlist(included, seen, directions))
    if inside is not None:
        raise DeckError(f"netlist {path} ends inside .SUBCKT {inside}")
    return names


def read_pininfo(path, number, text, pins):
    for word in text.split():
        pin, colon, direction = word.rpartition(":")
        if not colon or not pin or direction.upper() not in ("I", "O", "B"):
            raise DeckError(f"netlist {path}, line {number}: *.PININFO entry {word!r} cannot be read")
        pins[pin.upper()] = direction.upper()


def check_capacitor(path, number, line, following):
    """A capacitor's value must be a plain number, which KLayout would otherwise read in part (1.2.3f as 1.2)."""
    words = line.split()
    for more in following:
        if not more.strip().startswith("+"):
            break
        words += more.strip()[1:].split()
    if len(words) < 4 or not VALUE.match(words[3]):
        raise DeckError(f"netlist {path}, line {number}: capacitor value cannot be read: {line[:60]!r}")


def read_netlist(path, device_names, directions=None):
    path = common.input_file(path, "netlist")
    delegate = Elements()
    delegate.device_names = {name.upper() for name in device_names}
    delegate.found = {}
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        raise DeckError(f"netlist {path} cannot be read: {error}") from error
    spellings = scan_netlist(path, directions=directions)
    if not spellings:
        raise DeckError(f"netlist {path} has no .SUBCKT")
    return path, netlist, delegate.found, spellings


def flatten(circuit, found, defined, nets=None, prefix="", depth=0):
    """Elements of a circuit and everything it calls, on the circuit's own net names."""
    if depth > 32:
        raise DeckError(f"subcircuit {circuit.name} is nested more than 32 deep")

    def outer(name):
        if nets is None:
            return name
        return nets.get(name) or prefix + name

    elements = [Element(prefix + element.name, element.model, [outer(net) for net in element.nets], element.params,
                        element.value)
                for element in found.get(circuit.name, [])]
    for call in circuit.each_subcircuit():
        called = call.circuit_ref()
        if called.name not in defined:
            raise DeckError(f"{circuit.name} calls {called.name}, which is neither a .SUBCKT of the netlist "
                            "nor a device class of the rule file")
        inner = {}
        for pin in called.each_pin():
            inside = called.net_for_pin(pin.id())
            outside = call.net_for_pin(pin.id())
            if inside is not None and outside is not None:
                inner[inside.expanded_name()] = outer(outside.expanded_name())
        elements += flatten(called, found, defined, inner, f"{prefix}{call.expanded_name()}/", depth + 1)
    return elements


def sort_elements(cell, elements, classes):
    """Elements by the rule file's classes: nmos, pmos, not_analysed or wiring; a class in no list is an error."""
    lists = {kind: {model.lower() for model in classes[kind]} for kind in ("nmos", "pmos", "not_analysed")}
    wiring = {name.upper() for name in classes["wiring"]}
    sorted_elements = []
    unknown = {}
    for element in elements:
        kind = next((kind for kind, models in lists.items() if element.model in models), None)
        if kind is None and element.model.upper() in wiring:
            kind = "wiring"
        if kind is None:
            unknown.setdefault(element.model, element.name)
        else:
            sorted_elements.append((kind, element))
    if unknown:
        listed = ", ".join(f"{model} ({name})" for model, name in sorted(unknown.items()))
        raise DeckError(f"cell {cell} has device classes in no list of the rule file: {listed}")
    return sorted_elements
