# Cell datasheet

import argparse
import json
import os
import shlex
import struct
import sys
import tomllib
import zlib
from bisect import bisect_right
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

SITE_WIDTH_UM = 0.48
ROW_HEIGHT_UM = 3.78
SLEW_NS = 0.1
FIXED_LOAD_PF = 0.010
FANOUT = 4
IMAGE_WIDTH = 600
IMAGE_LIMIT_BYTES = 100_000
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech"

# Energy is read in pJ, since the tables are in V^2 pF
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

NETWORKS = {"nand": "NAND", "nor": "NOR", "inv": "inverter"}
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
POLICIES = {
    "equal_delay": "sized for equal rise and fall delay",
    "equal_noise_margin": "sized for equal high and low noise margins",
}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    group: object
    library: object
    path: Path


def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


# Liberty tables and interpolation

def bracket(index, value, what, unit):
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise DatasheetError(f"{what} index {index} does not rise")
    if not index[0] <= value <= index[-1]:
        raise DatasheetError(f"{what} {value:g} {unit} is outside the table's index "
                             f"({index[0]:g} to {index[-1]:g} {unit})")
    if len(index) == 1:
        return 0, 0, 0.0
    lower = min(bisect_right(index, value) - 1, len(index) - 2)
    return lower, lower + 1, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(index_1, index_2, values, slew, load):
    """Bilinear value at (slew, load); rows follow index_1 and columns index_2."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise DatasheetError(f"table is {values.shape}, its index {len(index_1)}x{len(index_2)}")
    low_row, high_row, row_weight = bracket(list(index_1), slew, "input transition", "ns")
    low_column, high_column, column_weight = bracket(list(index_2), load, "load", "pF")
    low = values[low_row, low_column] * (1 - column_weight) + values[low_row, high_column] * column_weight
    high = values[high_row, low_column] * (1 - column_weight) + values[high_row, high_column] * column_weight
    return float(low * (1 - row_weight) + high * row_weight)


def numbers(entries, what):
    text = ",".join(plain(entry) for entry in (entries if isinstance(entries, list) else [entries]))
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise DatasheetError(f"{what} is not a list of numbers") from None


def template(cell, name):
    for kind in ("lu_table_template", "power_lut_template"):
        found = cell.library.get_groups(kind, name)
        if found:
            return found[0]
    return None


def table(cell, group, kind, where):
    found = group.get_groups(kind)
    if len(found) != 1:
        raise DatasheetError(f"{cell.path}: {where} has {len(found)} {kind} tables")
    data = found[0]
    what = f"{cell.path}: {where} {kind}"

    # Check the axes against the template, and take its index where the table has none
    shape = template(cell, plain(data.args[0])) if data.args else None
    if shape is not None:
        slew_variable = plain(shape.get("variable_1", ""))
        load_variable = plain(shape.get("variable_2", ""))
        if slew_variable not in SLEW_VARIABLES or load_variable != LOAD_VARIABLE:
            raise DatasheetError(f"{what}: template axes are {slew_variable} by {load_variable}, "
                                 f"not input transition by load")
    indexes = []
    for key in ("index_1", "index_2"):
        source = data if key in data else shape
        if source is None or key not in source:
            raise DatasheetError(f"{what} has no {key}")
        indexes.append(numbers(source[key], f"{what} {key}"))
    try:
        values = data.get_array("values")
    except Exception as error:
        raise DatasheetError(f"{what} values cannot be read: {error}") from None
    return indexes[0], indexes[1], values


def read_library(path):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read Liberty {path}: {error.strerror}") from None
    except Exception as error:
        raise DatasheetError(f"cannot parse Liberty {path}: {str(error).splitlines()[0]}") from None
    if getattr(library, "group_name", None) != "library":
        raise DatasheetError(f"{path} holds no library group")

    # Check the units the datasheet converts from
    for key, unit in UNITS.items():
        if plain(library.get(key, "")) != unit:
            raise DatasheetError(f"{path}: {key} is {plain(library.get(key, 'missing'))}, expected {unit}")
    load_unit = [plain(item).lower() for item in library.get("capacitive_load_unit", [])]
    if load_unit not in (["1", "pf"], ["1.0", "pf"]):
        raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf)")
    return library


def open_cell(liberty, name, corner):
    path = Path(str(liberty).replace("{corner}", corner))
    library = read_library(path)
    found = library.get_groups("cell", name)
    if len(found) != 1:
        raise DatasheetError(f"cell {name} is missing from Liberty {path}")
    return Cell(name, found[0], library, path)


def pins(cell):
    return {plain(pin.args[0]): pin for pin in cell.group.get_groups("pin")}


def output_pin(cell):
    outputs = [pin for pin in cell.group.get_groups("pin") if plain(pin.get("direction", "")) == "output"]
    if len(outputs) != 1:
        raise DatasheetError(f"{cell.path}: cell {cell.name} has {len(outputs)} outputs, a datasheet needs one")
    return outputs[0]


def input_capacitances(cell):
    found = {}
    for name, pin in pins(cell).items():
        if plain(pin.get("direction", "")) == "input":
            if "capacitance" not in pin:
                raise DatasheetError(f"{cell.path}: input {name} of {cell.name} has no capacitance")
            found[name] = float(pin["capacitance"])
    if not found:
        raise DatasheetError(f"{cell.path}: cell {cell.name} has no input")
    return found


def fanout_load(cell):
    capacitances = input_capacitances(cell)
    return FANOUT * sum(capacitances.values()) / len(capacitances)


# Worst arcs at one point

def lookup(cell, group, kind, slew, load):
    where = f"{cell.name} {plain(group.get('related_pin', ''))}"
    index_1, index_2, values = table(cell, group, kind, where)
    try:
        return interpolate(index_1, index_2, values, slew, load)
    except DatasheetError as error:
        raise DatasheetError(f"{cell.path}: {where} {kind}: {error}") from None


def worst(cell, group_kind, kind, slew, load):
    """Largest table value over the output's arcs, as (input, value, arc group)."""
    best = None
    output = output_pin(cell)
    for group in output.get_groups(group_kind):
        related = plain(group.get("related_pin", ""))
        value = lookup(cell, group, kind, slew, load)
        if best is None or value > best[1]:
            best = (related, value, group)
    if best is None:
        raise DatasheetError(f"{cell.path}: cell {cell.name} has no {group_kind} group")
    return best


def edge(cell, direction, slew, load):
    """Worst delay of one output edge, with the transition of the same arc."""
    related, delay, group = worst(cell, "timing", f"cell_{direction}", slew, load)
    transition = lookup(cell, group, f"{direction}_transition", slew, load)
    return {"input": related, "delay": delay, "transition": transition}


def ratios(ours, kit, corner, slew_ns, load_pf):
    """Worst rise and fall delay of ours over the kit's, each edge from its own tables.

    ours and kit are (Liberty path, cell name) pairs, the path with an optional {corner}.
    """
    ours_cell = open_cell(ours[0], ours[1], corner)
    kit_cell = open_cell(kit[0], kit[1], corner)
    return {direction: edge(ours_cell, direction, slew_ns, load_pf)["delay"]
            / edge(kit_cell, direction, slew_ns, load_pf)["delay"]
            for direction in ("rise", "fall")}


def leakage(cell):
    states = [float(group["value"]) for group in cell.group.get_groups("leakage_power")]
    if not states or "cell_leakage_power" not in cell.group:
        raise DatasheetError(f"{cell.path}: cell {cell.name} has no leakage states or cell_leakage_power")
    return min(states), max(states), float(cell.group["cell_leakage_power"])


# Other inputs

def macro_size(path, name):
    from decks.common import DeckError
    from decks.lefread import read_lef
    try:
        macros = read_lef(Path(path))
    except DeckError as error:
        raise DatasheetError(str(error)) from None
    if name not in macros or None in macros[name]["size"]:
        raise DatasheetError(f"LEF {path} has no MACRO {name} with a SIZE")
    return macros[name]["size"]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot parse {path}: {error}") from None


def read_sizing(path, cell, corners):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"cannot parse {path}: {error}") from None
    try:
        entry = data["cells"][cell]
        figures = {"typical": float(entry["figures"]["kn_over_kp"])}
        for corner in corners[1:]:
            figures[corner] = float(entry["figures"][f"kn_over_kp_{corner}"])
        policy = entry["stages"][0]["policy"]
        policy = {key: policy[key] for key in ("network", "inputs", "policy", "value")}
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: no sizing figure {error} for {cell}") from None
    return policy, figures


def truth_table(function, inputs):
    try:
        expression = parse_boolean_function(function)
    except Exception as error:
        raise DatasheetError(f"function {function!r} cannot be read: {error}") from None
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in inputs)
    if unknown:
        raise DatasheetError(f"function {function!r} uses {', '.join(unknown)}, which are not inputs")
    rows = []
    for levels in product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        value = expression.subs({symbol: bool(state[str(symbol)]) for symbol in expression.free_symbols})
        rows.append(list(levels) + [int(bool(value))])
    return rows


# Layout picture

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    found = sorted(Path(root, LAYER_PROPERTIES).glob("*.lyp"))
    return found[0] if found else None


def png_text(data, keyword, text):
    """PNG with a tEXt chunk placed after IHDR, because a PNG must begin with its signature."""
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    return data[:header_end] + chunk + data[header_end:]


def render(gds, cell, png, header, properties):
    import klayout.db as db
    import klayout.lay as lay

    # Load the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"cannot read GDS {gds}: {str(error).splitlines()[0]}") from None
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise DatasheetError(f"GDS {gds} has no cell {cell}")
    view.cellview(index).cell_name = cell
    if properties is not None:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Save and stamp the picture
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0:
        raise DatasheetError(f"cell {cell} in {gds} is empty")
    height = max(1, round(IMAGE_WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(png), IMAGE_WIDTH, height, 0, 0, 0, db.DBox(), False)
    data = png_text(png.read_bytes(), "Comment", header)
    if len(data) > IMAGE_LIMIT_BYTES:
        png.unlink()
        raise DatasheetError(f"picture of {cell} is {len(data)} bytes, over the limit of {IMAGE_LIMIT_BYTES}")
    png.write_bytes(data)


# Markdown

def row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table_lines(header, rows):
    return [row(header), row(["---"] * len(header))] + [row(cells) for cells in rows]


def sites(width):
    count = width / SITE_WIDTH_UM
    return f"{round(count)}" if abs(count - round(count)) < 1e-6 else f"{count:.2f}"


def describe(cell, policy):
    network = NETWORKS.get(policy["network"], policy["network"].upper())
    count = COUNTS.get(int(policy["inputs"]), str(policy["inputs"]))
    sizing = POLICIES.get(policy["policy"], f"sized by the {policy['policy']} policy")
    return f"{cell} is a {count}-input {network} {sizing}."


def write_markdown(options, header, sides, corners, declared, policy, figures, sizes, properties):
    ours, kit = options.cell, options.counterpart
    first = sides[corners[0]]
    output = plain(output_pin(first["ours"]).args[0])
    function = plain(output_pin(first["ours"]).get("function", ""))
    inputs = list(input_capacitances(first["ours"]))
    lines = [header, "", f"# {ours}", ""]

    # Describe the cell
    lines += [
        f"{describe(ours, declared)} Its kit counterpart is {kit}, which is shown beside it in every table. "
        f"The kit figures come from {kit} characterised by the same characteriser with the same settings, "
        f"not from the kit's own Liberty.",
        "",
        "## Function",
        "",
        f"`{output} = {function}`",
        "",
    ]
    lines += table_lines(inputs + [output], truth_table(function, inputs))

    # List pin capacitance
    lines += ["", "## Pins", "",
              f"Input capacitance is in fF, from the Liberty of each corner. Kit columns are {kit}.", ""]
    header_row = ["Pin", "Direction"]
    for corner in corners:
        header_row += [corner, f"Kit {corner}"]
    rows = []
    for name, pin in pins(first["ours"]).items():
        cells = [name, plain(pin.get("direction", ""))]
        for corner in corners:
            for side in ("ours", "kit"):
                found = pins(sides[corner][side])
                if name not in found:
                    cell = sides[corner][side]
                    raise DatasheetError(f"pin {name} of {cell.name} is missing from Liberty {cell.path}")
                value = found[name].get("capacitance")
                cells.append("" if value is None else f"{float(value) * 1000:.3f}")
        rows.append(cells)
    lines += table_lines(header_row, rows)

    # Compare areas
    lines += ["", "## Area", "", f"Both cells are placed on the {SITE_WIDTH_UM} um site in rows "
              f"{ROW_HEIGHT_UM} um high. Sizes come from the MACRO SIZE of each LEF.", ""]
    lines += table_lines(["", ours, kit], [
        ["Width (um)"] + [f"{sizes[side][0]:.3f}" for side in ("ours", "kit")],
        ["Height (um)"] + [f"{sizes[side][1]:.3f}" for side in ("ours", "kit")],
        ["Area (um^2)"] + [f"{sizes[side][0] * sizes[side][1]:.3f}" for side in ("ours", "kit")],
        ["Width (sites)"] + [sites(sizes[side][0]) for side in ("ours", "kit")],
    ])

    # Tabulate timing at both points
    lines += [
        "", "## Timing", "",
        f"Timing is given at an input transition of {SLEW_NS} ns and two loads: (a) {COUNTS[FANOUT]} times the mean "
        f"input capacitance of {kit} at that corner, and (b) {FIXED_LOAD_PF * 1000:g} fF. Every value is "
        f"interpolated bilinearly in the Liberty tables, whose rows follow the input transition and whose "
        f"columns follow the load. Each edge is taken at the input with the largest delay for that edge, "
        f"and its output transition comes from the same arc. The ratio is {ours} over {kit}, for the rise "
        f"and the fall edge each on its own.",
    ]
    for corner in corners:
        side = sides[corner]
        rows = []
        for label, load in side["points"]:
            for direction in ("rise", "fall"):
                mine = edge(side["ours"], direction, SLEW_NS, load)
                theirs = edge(side["kit"], direction, SLEW_NS, load)
                rows.append([label, direction, mine["input"], f"{mine['delay'] * 1000:.1f}", theirs["input"],
                             f"{theirs['delay'] * 1000:.1f}", f"{mine['delay'] / theirs['delay']:.3f}",
                             f"{mine['transition'] * 1000:.1f}", f"{theirs['transition'] * 1000:.1f}"])
        lines += ["", f"### {corner}", ""]
        lines += table_lines(["Load (fF)", "Output", "Input", "Delay (ps)", "Kit input", "Kit delay (ps)",
                              "Ratio", "Transition (ps)", "Kit transition (ps)"], rows)

    # Tabulate energy and leakage
    lines += [
        "", "## Energy and leakage", "",
        "Energy per output transition is read from rise_power and fall_power at the same points, "
        "for the input that draws the most on that edge.", "",
    ]
    rows = []
    for corner in corners:
        side = sides[corner]
        for label, load in side["points"]:
            for direction in ("rise", "fall"):
                mine = worst(side["ours"], "internal_power", f"{direction}_power", SLEW_NS, load)
                theirs = worst(side["kit"], "internal_power", f"{direction}_power", SLEW_NS, load)
                rows.append([corner, label, direction, mine[0], f"{mine[1] * 1000:.3f}", theirs[0],
                             f"{theirs[1] * 1000:.3f}"])
    lines += table_lines(["Corner", "Load (fF)", "Output", "Input", "Energy (fJ)", "Kit input",
                          "Kit energy (fJ)"], rows)
    lines += ["", "Leakage is in pW over every input state. cell_leakage_power is the mean of the states.", ""]
    rows = []
    for corner in corners:
        mine = leakage(sides[corner]["ours"])
        theirs = leakage(sides[corner]["kit"])
        rows.append([corner] + [f"{value:.2f}" for pair in zip(mine, theirs) for value in pair])
    lines += table_lines(["Corner", "Least", "Kit least", "Greatest", "Kit greatest", "cell_leakage_power",
                          "Kit cell_leakage_power"], rows)

    # Quote the sizing deck
    slow = [corner for corner in figures if corner != "typical"]
    lines += [
        "", "## Sizing", "",
        "K_N/K_P is the ratio of the pull-down to the pull-up conductance factor, from the sizing deck. "
        "The policy is judged at typical only, so the other corners are shown without a limit.", "",
    ]
    lines += table_lines(["Network", "Inputs", "Policy", "Target K_N/K_P", "K_N/K_P typical"]
                         + [f"K_N/K_P {corner}" for corner in slow],
                         [[policy["network"], policy["inputs"], policy["policy"], f"{float(policy['value']):.3f}",
                           f"{figures['typical']:.3f}"] + [f"{figures[corner]:.3f}" for corner in slow]])

    # Link the picture
    colours = f"the kit's layer properties ({properties.name})" if properties else "KLayout's default colours"
    lines += ["", "## Layout", "", f"![layout]({ours}.png)", "",
              f"The picture is drawn from {options.gds} with {colours}.", ""]
    return "\n".join(lines)


# Command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet",
                                     description="Write a cell's datasheet beside its kit counterpart")
    parser.add_argument("cell")
    parser.add_argument("--counterpart", required=True, help="kit cell to compare with")
    parser.add_argument("--out", default="build/datasheet", help="folder of the datasheets")
    parser.add_argument("--liberty", default="lib/clerva_{corner}.lib")
    parser.add_argument("--kitref", default="build/kitref/kitref_{corner}.lib",
                        help="Liberty of the kit counterpart from our own characteriser")
    parser.add_argument("--corners", default="typ_1p20V_25C,slow_1p08V_125C")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--kit-lef", default="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--sizing", default="build/decks/sizing/{cell}/sizing.json")
    parser.add_argument("--policy", default="cells/{cell}/policy.toml")
    return parser.parse_args(argv)


def expand(value, cell):
    text = os.path.expandvars(str(value).replace("{cell}", cell))
    if "$" in text:
        raise DatasheetError(f"{value} names an environment variable that is not set")
    return text


def build(options, command):
    header = f"Generated by `{command}`; do not edit."
    cell, kit = options.cell, options.counterpart
    corners = [corner.strip() for corner in options.corners.split(",") if corner.strip()]
    if not corners:
        raise DatasheetError("no corner given")
    for key in ("liberty", "kitref", "lef", "gds", "sizing", "policy"):
        setattr(options, key, expand(getattr(options, key), cell))
    options.kit_lef = expand(options.kit_lef, kit)

    # Read both cells at every corner
    sides = {}
    for corner in corners:
        ours_cell = open_cell(options.liberty, cell, corner)
        kit_cell = open_cell(options.kitref, kit, corner)
        ours_function = plain(output_pin(ours_cell).get("function", ""))
        kit_function = plain(output_pin(kit_cell).get("function", ""))
        inputs = list(input_capacitances(ours_cell))
        if truth_table(ours_function, inputs) != truth_table(kit_function, inputs):
            raise DatasheetError(f"{kit} computes {kit_function}, {cell} computes {ours_function}")
        load = fanout_load(kit_cell)
        sides[corner] = {"ours": ours_cell, "kit": kit_cell,
                         "points": [(f"(a) {load * 1000:.2f}", load),
                                    (f"(b) {FIXED_LOAD_PF * 1000:.2f}", FIXED_LOAD_PF)]}

    # Read sizes, policy and sizing
    sizes = {"ours": macro_size(options.lef, cell), "kit": macro_size(options.kit_lef, kit)}
    declared = read_toml(options.policy)
    missing = [key for key in ("network", "inputs", "policy") if key not in declared]
    if missing:
        raise DatasheetError(f"{options.policy} has no {', '.join(missing)}")
    policy, figures = read_sizing(options.sizing, cell, corners)
    if not Path(options.gds).is_file():
        raise DatasheetError(f"GDS {options.gds} not found")

    # Write the picture and the page
    properties = layer_properties()
    text = write_markdown(options, header, sides, corners, declared, policy, figures, sizes, properties)
    folder = Path(options.out) / cell
    folder.mkdir(parents=True, exist_ok=True)
    png = folder / f"{cell}.png"
    render(options.gds, cell, png, header, properties)
    page = folder / "datasheet.md"
    page.write_text(text)
    return page, png


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parse(argv)
    command = shlex.join(["python", "-m", "char.datasheet"] + argv)
    try:
        written = build(options, command)
    except DatasheetError as error:
        print(f"char.datasheet: cannot run: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"char.datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
