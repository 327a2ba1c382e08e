# Characterise cells into Liberty

import argparse
import os
import sys
import traceback
from pathlib import Path

from liberty.parser import parse_liberty

from benches.ratio.fit import RatioError, check_section, kit_files, read_corners
from char import CharError
from char.gates import Corner, Runs, capacitances, leakage, read_cell, tables
from decks.common import DeckError
from decks.lefread import read_lef

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "clerva.limits.toml"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
LIBRARY = "clerva_{corner}"


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(root) / KIT_LIBERTY.format(corner=corner)
    if not path.is_file():
        raise CharError(f"the kit's Liberty for corner {corner} is missing: {path}")
    return path


def template_index(path, name):
    """Index values of a kit table template, in the kit's units (ns and pF)."""
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CharError(f"the kit's Liberty {path} cannot be read: {error}") from error
    for group in library.groups:
        if group.group_name == "lu_table_template" and group.args == [name]:
            return [float(value) for value in group.get_array("index_1")[0]], \
                   [float(value) for value in group.get_array("index_2")[0]]
    raise CharError(f"the kit's Liberty {path} has no lu_table_template {name}")


def lef_area(path, cell):
    """Area of the cell's LEF SIZE in um^2."""
    try:
        macros = read_lef(Path(path))
    except DeckError as error:
        raise CharError(f"{error}; run make lef") from error
    if cell not in macros:
        raise CharError(f"LEF {path} has no MACRO {cell}")
    width, height = macros[cell]["size"]
    if width is None or height is None:
        raise CharError(f"LEF {path} has no SIZE line in MACRO {cell}")
    return round(width * height, 6)


def numbers(text, what):
    try:
        values = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise CharError(f"the added {what} points {text!r} are not numbers") from None
    if any(value <= 0 for value in values):
        raise CharError(f"an added {what} point is not positive: {text}")
    return values


def characterise(cell, corner, runs, slews, loads, area):
    states = leakage(cell, corner, runs)
    timing = tables(cell, corner, runs, slews, loads, states)
    pins = capacitances(cell, corner, runs, slews[0])
    arcs = [timing[pin] for pin in cell.inputs if pin in timing]
    return {
        "name": cell.name,
        "area": area,
        "power_pin": cell.power,
        "ground_pin": cell.ground,
        "leakage": states,
        "inputs": pins,
        "outputs": {cell.output: {
            "function": cell.function,
            "max_capacitance": cell.max_capacitance,
            "timing": [{key: entry[key] for key in ("related_pin", "timing_sense", "cell_rise", "cell_fall",
                                                    "rise_transition", "fall_transition")} for entry in arcs],
            "internal_power": [{key: entry[key] for key in ("related_pin", "rise_power", "fall_power")}
                               for entry in arcs],
        }},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description="Characterise cells into one Liberty per corner")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell")
    parser.add_argument("--description", default="cells/{cell}/char.toml", help="function and pin roles of each cell")
    parser.add_argument("--lef", default="build/lef/{cell}.lef", help="LEF of each cell, for its area")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner of the limits file)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file that names the corners")
    parser.add_argument("--slews", default="", help="comma-separated input transitions (ns) added to the kit's index")
    parser.add_argument("--loads", default="", help="comma-separated loads (pF) added to the kit's index")
    parser.add_argument("--library", default=LIBRARY, help="name of each corner's library (default: clerva_{corner})")
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--runs", default="build/char", help="folder of the ngspice runs")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    from char.liberty_writer import write_library

    try:
        if arguments.jobs < 1:
            raise CharError(f"-j {arguments.jobs} is not a count of runs")
        try:
            model, _ = kit_files()
            corners = read_corners(arguments.limits)
            wanted = arguments.corners.split(",") if arguments.corners else [corner["name"] for corner in corners]
            unknown = sorted(set(wanted) - {corner["name"] for corner in corners})
            if unknown:
                raise CharError(f"the limits file {arguments.limits} has no corner {', '.join(unknown)}")
            for corner in corners:
                check_section(model, corner["section"])
        except RatioError as error:
            raise CharError(str(error)) from error

        added_slews, added_loads = numbers(arguments.slews, "slew"), numbers(arguments.loads, "load")
        total_runs, total_cpu = 0, 0.0
        for table in corners:
            if table["name"] not in wanted:
                continue
            corner = Corner(table["name"], table["process"], table["vdd"], table["temp"], model)
            source = kit_liberty(corner.name)
            slews, loads = template_index(source, DELAY_TEMPLATE)
            slews = sorted(set(slews) | set(added_slews))
            loads = sorted(set(loads) | set(added_loads))
            cells = []
            for name in arguments.cells:
                cell = read_cell(name, arguments.netlist.format(cell=name), arguments.description.format(cell=name))
                area = lef_area(arguments.lef.format(cell=name), name)
                runs = Runs(Path(arguments.runs) / corner.name / name, arguments.jobs)
                print(f"char: {name} at {corner.name}", flush=True)
                cells.append(characterise(cell, corner, runs, slews, loads, area))
                print(f"char: {name} at {corner.name}: {runs.count} ngspice runs, {runs.cpu_s:.1f} CPU s", flush=True)
                total_runs += runs.count
                total_cpu += runs.cpu_s
            data = {
                "name": arguments.library.format(corner=corner.name),
                "kit_liberty": str(source),
                "vdd": corner.vdd,
                "temperature": corner.temp,
                "process": 1,
                "delay_template": DELAY_TEMPLATE,
                "power_template": POWER_TEMPLATE,
                "extra_index": {"index_1": added_slews, "index_2": added_loads},
                "cells": cells,
            }
            path = Path(arguments.out) / f"{data['name']}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            write_library(data, path)
            print(f"char: wrote {path}", flush=True)
        print(f"char: {total_runs} ngspice runs, {total_cpu:.1f} CPU s in all", flush=True)
    except CharError as error:
        print(f"char: cannot run: {error}", flush=True)
        return 2
    except Exception:
        traceback.print_exc()
        print("char: cannot run: the characteriser failed, see the trace above", flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
