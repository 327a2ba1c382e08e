# Pin roles from Liberty

from dataclasses import dataclass, field

from decks import common
from decks.common import DeckError

LEVELS = ("L", "H")
HOLD = "N"


@dataclass
class CellRoles:
    name: str
    directions: dict = field(default_factory=dict)
    controls: dict = field(default_factory=dict)
    sequential: list = field(default_factory=list)
    bus_hold: list = field(default_factory=list)


def text(value):
    """Attribute value as plain text; liberty-parser keeps quoted strings in their own type."""
    value = getattr(value, "value", value)
    return str(value).strip().strip('"').strip()


def read_liberty(path):
    """Roles of every cell's pins, read with liberty-parser."""
    path = common.input_file(path, "Liberty")
    try:
        from liberty.parser import parse_liberty
    except ImportError as error:
        raise DeckError(f"liberty-parser is not installed, so Liberty {path} cannot be read") from error
    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise DeckError(f"Liberty {path} cannot be read: {str(error).splitlines()[0] if str(error) else error!r}") from error
    if getattr(library, "group_name", None) != "library":
        raise DeckError(f"Liberty {path} holds no library group")
    cells = {}
    for group in library.get_groups("cell"):
        if not group.args:
            raise DeckError(f"Liberty {path} has a cell group without a name")
        roles = cell_roles(path, group)
        cells[roles.name] = roles
    if not cells:
        raise DeckError(f"Liberty {path} holds no cell")
    return path, cells


def cell_roles(path, group):
    roles = CellRoles(text(group.args[0]))
    where = f"Liberty {path}, cell {roles.name}"
    pins = []
    for bus in group.get_groups("bus") + group.get_groups("bundle"):
        pins += bus.get_groups("pin")
    pins += group.get_groups("pin")
    for pin in pins:
        direction = text(pin.get("direction", ""))
        for name in pin.args:
            name = text(name)
            if direction:
                roles.directions[name] = direction
            if text(pin.get("clock", "false")) == "true":
                roles.controls.setdefault(name, "clock")
            if text(pin.get("clock_gate_clock_pin", "false")) == "true":
                roles.controls.setdefault(name, "clock")
            if text(pin.get("driver_type", "")) == "bus_hold":
                roles.bus_hold.append(name)

    # storage groups
    for kind, keys in (("ff", ("clocked_on", "clocked_on_also", "clear", "preset")),
                       ("latch", ("enable", "enable_also", "clear", "preset")),
                       ("ff_bank", ("clocked_on", "clocked_on_also", "clear", "preset")),
                       ("latch_bank", ("enable", "enable_also", "clear", "preset"))):
        for storage in group.get_groups(kind):
            roles.sequential.append(kind)
            for key in keys:
                value = storage.get(key)
                if value is None:
                    continue
                role = "clock" if key.startswith(("clocked", "enable")) else key
                for name in expression_pins(where, key, text(value)):
                    roles.controls.setdefault(name, role)
    for table in group.get_groups("statetable"):
        roles.sequential.append("statetable")
        for name in statetable_clocks(where, table):
            roles.controls.setdefault(name, "clock")

    unknown = sorted(name for name in roles.controls if name not in roles.directions)
    if unknown:
        raise DeckError(f"{where}: control {', '.join(unknown)} is not a pin of the cell")
    return roles


def expression_pins(where, key, expression):
    from liberty.boolean_functions import parse_boolean_function
    try:
        function = parse_boolean_function(expression)
    except Exception as error:
        raise DeckError(f"{where}: {key} {expression!r} cannot be read") from error
    names = sorted(str(symbol) for symbol in getattr(function, "free_symbols", ()))
    if not names:
        raise DeckError(f"{where}: {key} {expression!r} names no pin")
    return names


def statetable_clocks(where, table):
    """Inputs whose one level alone holds the state ("N" with every other input "-")."""
    if len(table.args) != 2:
        raise DeckError(f"{where}: statetable has {len(table.args)} arguments, not inputs and states")
    inputs = text(table.args[0]).split()
    rows = [row.strip() for row in text(table.get("table", "")).replace("\\", "").split(",")]
    rows = [row for row in rows if row]
    if not inputs or not rows:
        raise DeckError(f"{where}: statetable is empty")
    clocks = []
    for row in rows:
        fields = [part.split() for part in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[2]) != len(fields[1]):
            raise DeckError(f"{where}: statetable row {row!r} cannot be read")
        levels, following = fields[0], fields[2]
        set_inputs = [index for index, level in enumerate(levels) if level != "-"]
        if len(set_inputs) == 1 and levels[set_inputs[0]] in LEVELS and all(state == HOLD for state in following):
            clocks.append(inputs[set_inputs[0]])
    return sorted(set(clocks))
