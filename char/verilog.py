# Verilog specify block from Liberty

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

HEADER_PREFIX = "// Specify delays written by make verilog (python -m char.verilog) from "
SPECIFY_BLOCK = re.compile(r"^[ \t]*specify\b.*?\bendspecify\b[^\n]*\n?", re.DOTALL | re.MULTILINE)


class VerilogError(RuntimeError):
    pass


def plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def read_library(liberty_path):
    liberty_path = Path(liberty_path)
    try:
        return parse_liberty(liberty_path.read_text())
    except OSError as error:
        raise VerilogError(f"cannot read {liberty_path}: {error.strerror}") from None
    except LibertyParserError as error:
        raise VerilogError(f"cannot parse {liberty_path}: {error}") from None


def index_values(table, key, where):
    if key not in table:
        raise VerilogError(f"{where}: table has no {key}")
    entries = table[key]
    text = ",".join(plain(entry) for entry in entries)
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise VerilogError(f"{where}: {key} is not a list of numbers") from None


def table_point(table, slew_index, load_index, where):
    slews = index_values(table, "index_1", where)
    loads = index_values(table, "index_2", where)
    values = table.get_array("values")
    if values.shape != (len(slews), len(loads)):
        raise VerilogError(f"{where}: values are {values.shape}, index is {len(slews)}x{len(loads)}")
    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
        raise VerilogError(f"{where}: no point ({slew_index}, {load_index}) in a "
                           f"{len(slews)}x{len(loads)} table")
    return slews[slew_index], loads[load_index], float(values[slew_index][load_index])


def cell_arcs(library, cell, slew_index, load_index):
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise VerilogError(f"cell {cell} not found in library {plain(library.args[0])}")

    # Collect one delay pair per arc
    arcs = []
    points = set()
    for pin in found[0].get_groups("pin"):
        if plain(pin.get("direction", "")) != "output":
            continue
        output = plain(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = plain(timing.get("related_pin", ""))
            where = f"{cell} {related} -> {output}"
            timing_type = plain(timing.get("timing_type", "combinational"))
            if timing_type != "combinational":
                raise VerilogError(f"{where}: timing_type {timing_type} is not supported")
            if any((related, output) == (arc[0], arc[1]) for arc in arcs):
                raise VerilogError(f"{where}: more than one timing group")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if len(tables) != 1:
                    raise VerilogError(f"{where}: no {kind} table")
                slew, load, delay = table_point(tables[0], slew_index, load_index, f"{where} {kind}")
                points.add((slew, load))
                delays.append(delay)
            arcs.append((related, output, delays[0], delays[1]))
    if not arcs:
        raise VerilogError(f"cell {cell} has no timing arcs")

    # Every table must share the grid point named in the header
    if len(points) != 1:
        raise VerilogError(f"cell {cell}: tables disagree on the grid point {sorted(points)}")
    return arcs, points.pop()


def load_unit(library):
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2:
        raise VerilogError("library has no capacitive_load_unit")
    scale, name = unit
    label = f"{name[:-1]}F" if str(name).lower().endswith("f") else str(name)
    return label if float(scale) == 1 else f"x {scale} {label}"


def specify_text(arcs):
    lines = ["  specify"]
    for related, output, rise, fall in arcs:
        lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def module_span(verilog_text, cell):
    module = re.search(rf"^[ \t]*module\s+{re.escape(cell)}\b", verilog_text, re.MULTILINE)
    if module is None:
        if re.search(r"^[ \t]*module\b", verilog_text, re.MULTILINE) is None:
            raise VerilogError("Verilog has no module")
        raise VerilogError(f"Verilog has no module {cell}")
    end = re.compile(r"^[ \t]*endmodule\b", re.MULTILINE).search(verilog_text, module.end())
    if end is None:
        raise VerilogError(f"module {cell} has no endmodule")
    return module.start(), end.start()


def set_header(verilog_text, cell, header):
    title = f"// {cell}"
    lines = verilog_text.split("\n")
    if not lines or lines[0].strip() != title:
        lines.insert(0, title)
    if len(lines) > 1 and lines[1].startswith(HEADER_PREFIX):
        lines[1] = header
    else:
        lines.insert(1, header)
    return "\n".join(lines)


def fill_specify(verilog_text, liberty_path, cell, slew_index=1, load_index=1):
    library = read_library(liberty_path)
    time_unit = plain(library.get("time_unit", ""))
    if time_unit != "1ns":
        raise VerilogError(f"library time_unit is {time_unit or 'missing'}, delays are written in ns")
    arcs, (slew, load) = cell_arcs(library, cell, slew_index, load_index)

    # Replace or add the specify block
    start, end = module_span(verilog_text, cell)
    body = SPECIFY_BLOCK.sub("", verilog_text[start:end]).rstrip()
    text = verilog_text[:start] + body + "\n\n" + specify_text(arcs) + verilog_text[end:]

    header = (f"{HEADER_PREFIX}{plain(library.args[0])} at input transition {slew:g} ns "
              f"and output load {load:g} {load_unit(library)}")
    return set_header(text, cell, header)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.verilog",
                                     description="Write Liberty delays into a cell's Verilog specify block.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--slew-index", type=int, default=1)
    parser.add_argument("--load-index", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        verilog_text = Path(arguments.verilog).read_text()
        text = fill_specify(verilog_text, arguments.liberty, arguments.cell,
                            arguments.slew_index, arguments.load_index)
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    except (VerilogError, OSError) as error:
        print(f"char.verilog: {error}", file=sys.stderr)
        return 2
    print(f"char.verilog: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
