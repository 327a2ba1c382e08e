# Liberty library writer

import copy
import functools
import math
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

DIGITS = 6

KIT_ATTRIBUTES = (
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_max_transition",
)

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(RuntimeError):
    pass


def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what}: value {value} is not finite")
    return float(f"{value:.{DIGITS}g}")


def text(value):
    return f"{value:.{DIGITS}g}"


# Parsing a kit file takes over a second, so parsed files are kept. Everything
# taken from the cached tree is copied first, so the tree never changes.
@functools.lru_cache(maxsize=4)
def parsed_kit(path, modified, size):
    library = parse_liberty(Path(path).read_text())
    if library.group_name != "library":
        raise LibertyError(f"{path} holds no library group")
    return library


def read_kit_header(kit_path):
    kit_path = Path(kit_path)
    if not kit_path.is_file():
        raise LibertyError(f"kit Liberty {kit_path} not found")
    status = kit_path.stat()
    return parsed_kit(str(kit_path.resolve()), status.st_mtime_ns, status.st_size)


def kit_attributes(kit, kit_path):
    attributes = []
    for name in KIT_ATTRIBUTES:
        found = [attribute for attribute in kit.attributes if attribute.name == name]
        if len(found) != 1:
            raise LibertyError(f"{kit_path}: expected one {name}, found {len(found)}")
        attributes.append(copy.deepcopy(found[0]))
    return attributes


def kit_template(kit, kind, name, kit_path):
    found = kit.get_groups(kind, name)
    if len(found) != 1:
        raise LibertyError(f"{kit_path}: no {kind} named {name}")
    template = copy.deepcopy(found[0])
    for index in ("index_1", "index_2"):
        if index not in template:
            raise LibertyError(f"{kit_path}: template {name} has no {index}")
    return template


def extended_template(template, prefix, extra):
    """The kit's template with added index points, renamed after its new size."""
    if not extra or not any(extra.values()):
        return template
    values = index_values(template)
    for position, key in enumerate(("index_1", "index_2")):
        added = [number(value, f"{key} point") for value in extra.get(key, [])]
        values[position] = sorted(set(values[position]) | set(added))
        template.attributes = [attribute for attribute in template.attributes if attribute.name != key]
    template.args = [f"{prefix}_{len(values[0])}x{len(values[1])}"]
    for position, key in enumerate(("index_1", "index_2")):
        template.attributes.append(Attribute(key, [EscapedString(", ".join(text(value) for value in values[position]))]))
    return template


def index_values(template):
    values = []
    for index in ("index_1", "index_2"):
        entries = ",".join(str(entry.value) for entry in template[index])
        try:
            values.append([float(item) for item in entries.split(",") if item.strip()])
        except ValueError:
            raise LibertyError(f"template {template.args[0]}: {index} is not a list of numbers") from None
    return values


def table(kind, template, rows, what):
    name = template.args[0]
    row_count, column_count = (len(values) for values in index_values(template))
    if not isinstance(rows, (list, tuple)) or len(rows) != row_count:
        raise LibertyError(f"{what}: table needs {row_count} rows for {name}")
    lines = []
    for row_number, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != column_count:
            raise LibertyError(f"{what}: row {row_number} needs {column_count} values for {name}")
        values = [number(value, f"{what}[{row_number}]") for value in row]
        lines.append(EscapedString(", ".join(text(value) for value in values)))

    # Copy the index straight from the template so the grid is the kit's own
    group = Group(kind, args=[name])
    group.attributes.append(copy.deepcopy(Attribute("index_1", template["index_1"])))
    group.attributes.append(copy.deepcopy(Attribute("index_2", template["index_2"])))
    group.attributes.append(Attribute("values", lines))
    return group


def pg_pin(name, voltage_name, kind):
    return Group("pg_pin", args=[name], attributes=[
        Attribute("voltage_name", voltage_name),
        Attribute("pg_type", kind),
    ])


def input_pin(name, values, cell):
    what = f"{cell['name']}/{name}"
    attributes = [Attribute("direction", "input")]
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if key not in values:
            raise LibertyError(f"{what}: missing {key}")
        attributes.append(Attribute(key, number(values[key], f"{what} {key}")))
    attributes.append(Attribute("related_power_pin", cell["power_pin"]))
    attributes.append(Attribute("related_ground_pin", cell["ground_pin"]))
    return Group("pin", args=[name], attributes=attributes)


def output_pin(name, values, cell, delay_template, power_template):
    what = f"{cell['name']}/{name}"
    pin = Group("pin", args=[name], attributes=[
        Attribute("direction", "output"),
        Attribute("function", EscapedString(values["function"])),
        Attribute("max_capacitance", number(values["max_capacitance"], f"{what} max_capacitance")),
        Attribute("related_power_pin", cell["power_pin"]),
        Attribute("related_ground_pin", cell["ground_pin"]),
    ])

    # Add timing arcs
    for arc in values.get("timing", []):
        related = arc["related_pin"]
        timing = Group("timing", attributes=[
            Attribute("related_pin", EscapedString(related)),
            Attribute("timing_sense", arc["timing_sense"]),
            Attribute("timing_type", "combinational"),
        ])
        for kind in TIMING_TABLES:
            if kind not in arc:
                raise LibertyError(f"{what} from {related}: missing {kind}")
            timing.groups.append(table(kind, delay_template, arc[kind], f"{what} {kind} from {related}"))
        pin.groups.append(timing)

    # Add internal power arcs
    for arc in values.get("internal_power", []):
        related = arc["related_pin"]
        power = Group("internal_power", attributes=[
            Attribute("related_pin", EscapedString(related)),
        ])
        for kind in POWER_TABLES:
            if kind not in arc:
                raise LibertyError(f"{what} from {related}: missing {kind}")
            power.groups.append(table(kind, power_template, arc[kind], f"{what} {kind} from {related}"))
        pin.groups.append(power)
    return pin


def cell_group(cell, delay_template, power_template):
    name = cell["name"]
    leakage = cell.get("leakage") or {}
    if not leakage:
        raise LibertyError(f"{name}: no leakage states")
    states = {when: number(value, f"{name} leakage {when}") for when, value in leakage.items()}
    mean = number(sum(states.values()) / len(states), f"{name} cell_leakage_power")

    group = Group("cell", args=[name], attributes=[
        Attribute("area", number(cell["area"], f"{name} area")),
        Attribute("cell_leakage_power", mean),
    ])
    for when, value in states.items():
        group.groups.append(Group("leakage_power", attributes=[
            Attribute("value", value),
            Attribute("when", EscapedString(when)),
        ]))

    group.groups.append(pg_pin(cell["power_pin"], cell["power_pin"], "primary_power"))
    group.groups.append(pg_pin(cell["ground_pin"], cell["ground_pin"], "primary_ground"))
    for pin_name, values in cell.get("inputs", {}).items():
        group.groups.append(input_pin(pin_name, values, cell))
    for pin_name, values in cell.get("outputs", {}).items():
        group.groups.append(output_pin(pin_name, values, cell, delay_template, power_template))
    return group


def build_library(data):
    kit_path = data["kit_liberty"]
    kit = read_kit_header(kit_path)
    extra = data.get("extra_index")
    delay_template = extended_template(kit_template(kit, "lu_table_template", data["delay_template"], kit_path),
                                       "clerva_delay", extra)
    power_template = extended_template(kit_template(kit, "power_lut_template", data["power_template"], kit_path),
                                       "clerva_power", extra)
    name = data["name"]

    # Copy the kit header
    library = Group("library", args=[name])
    library.attributes.extend(kit_attributes(kit, kit_path))
    library.attributes.append(Attribute("default_operating_conditions", name))

    # Add supply voltages
    cells = data.get("cells", [])
    vdd = number(data["vdd"], "vdd")
    supplies = {}
    for cell in cells:
        supplies.setdefault(cell["power_pin"], vdd)
        supplies.setdefault(cell["ground_pin"], 0.0)
    for supply, voltage in supplies.items():
        library.attributes.append(Attribute("voltage_map", [supply, voltage]))

    # Add corner and templates
    library.groups.append(Group("operating_conditions", args=[name], attributes=[
        Attribute("process", number(data["process"], "process")),
        Attribute("temperature", number(data["temperature"], "temperature")),
        Attribute("voltage", vdd),
    ]))
    library.groups.append(delay_template)
    library.groups.append(power_template)

    for cell in cells:
        library.groups.append(cell_group(cell, delay_template, power_template))
    return library


def write_library(data, path):
    try:
        library = build_library(data)
    except KeyError as error:
        raise LibertyError(f"{data.get('name', 'library')}: missing field {error}") from None
    content = f"/* {data['name']}: generated by make lib (python -m char), copied to lib/ by make views */\n{library}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path
