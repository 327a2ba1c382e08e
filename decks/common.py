# Deck support

import argparse
import json
import math
import os
import shlex
import sys
import tomllib
import traceback
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

CLEAN = 0
FINDINGS = 1
CANNOT_RUN = 2


class DeckError(Exception):
    pass


# Options

def options(deck, keys, scope=None, argv=None):
    """Read the deck's keys from KLayout's -rd variables or from --key VALUE.

    `keys` maps each key to its help text. Every value arrives as a string.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m decks.{deck}")
    for key, text in keys.items():
        parser.add_argument(f"--{key}", help=text)
    values = vars(parser.parse_args(sys.argv[1:] if argv is None else argv))
    for key in keys:
        if scope and key in scope and values.get(key) is None:
            values[key] = str(scope[key])
    return values


def command_line(deck, values):
    """The deck's call as a python3 command, for the first line of its reports."""
    words = [f"--{key} {shlex.quote(str(value))}" for key, value in values.items()
             if value is not None and key != "out"]
    return f"python3 -m decks.{deck} " + " ".join(words)


def flag(value):
    if value in (None, "", "0", "false", "no"):
        return False
    if value in ("1", "true", "yes"):
        return True
    raise DeckError(f"flag value {value!r} is neither 1 nor 0")


def name_list(value, what):
    if value is None:
        return None
    names = [name.strip() for name in value.split(",") if name.strip()]
    if not names:
        raise DeckError(f"the {what} list is empty")
    return names


def input_file(value, what):
    if not value:
        raise DeckError(f"no {what} given")
    path = Path(os.path.expandvars(value))
    if "$" in str(path):
        raise DeckError(f"{what} {value}: an environment variable in it is not set")
    if not path.is_file():
        raise DeckError(f"{what} {path} is missing")
    if path.stat().st_size == 0:
        raise DeckError(f"{what} {path} is empty")
    return path


# Rule files

def read_rules(path, required):
    """Read a TOML rule file and hold it to its dotted keys."""
    path = input_file(path, "rule file")
    try:
        with open(path, "rb") as handle:
            rules = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"rule file {path} cannot be read: {error}") from error
    for key, kind in required.items():
        value = lookup(rules, key, path)
        if not conforms(value, kind):
            raise DeckError(f"rule file {path}: {key} = {value!r} is not {describe(kind)}")
    return rules


def lookup(rules, key, path):
    value = rules
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise DeckError(f"rule file {path} lacks {key}")
        value = value[part]
    return value


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def conforms(value, kind):
    if kind == "number":
        return is_number(value)
    if kind == "positive":
        return is_number(value) and value > 0
    if kind == "span":
        return isinstance(value, list) and len(value) == 2 and all(map(is_number, value)) and value[0] < value[1]
    if kind == "layer":
        return (isinstance(value, list) and len(value) == 2
                and all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in value))
    if kind == "layers":
        return isinstance(value, list) and all(conforms(part, "layer") for part in value)
    if kind == "text":
        return isinstance(value, str) and value != ""
    if kind == "texts":
        return isinstance(value, list) and value and all(isinstance(part, str) and part for part in value)
    if kind == "names":
        return isinstance(value, list) and all(isinstance(part, str) and part for part in value)
    raise ValueError(kind)


def describe(kind):
    return {
        "number": "a number",
        "positive": "a positive number",
        "span": "a pair of increasing numbers",
        "layer": "a [layer, datatype] pair",
        "layers": "a list of [layer, datatype] pairs",
        "text": "a text",
        "texts": "a list of texts",
        "names": "a list of texts, which may be empty",
    }[kind]


def kit_rules(path):
    """Rule values of the kit's DRC deck (its tech JSON, table drc_rules)."""
    path = input_file(path, "kit rule file")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError, UnicodeDecodeError) as error:
        raise DeckError(f"kit rule file {path} cannot be read: {error}") from error
    if not isinstance(table, dict):
        raise DeckError(f"kit rule file {path} has no drc_rules table")
    return path, table


def kit_value(kit, name):
    path, table = kit
    value = table.get(name)
    if not is_number(value) or value <= 0:
        raise DeckError(f"kit rule file {path} has no positive value for {name}: {value!r}")
    return float(value)


# Layouts

def read_layout(path, what="GDS"):
    path = input_file(path, what)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{what} {path} cannot be read: {error}") from error
    if layout.cells() == 0:
        raise DeckError(f"{what} {path} holds no cell")
    return layout


def pick_cells(layout, names, path):
    if names is None:
        names = sorted(cell.name for cell in layout.top_cells())
        if not names:
            raise DeckError(f"GDS {path} has no top cell")
        return names
    missing = [name for name in names if layout.cell(name) is None]
    if missing:
        raise DeckError(f"GDS {path} has no cell {', '.join(missing)}")
    return names


# Netlists

def read_netlist(path):
    """SPICE netlist through KLayout's reader, which folds names to upper case."""
    path = input_file(path, "netlist")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise DeckError(f"netlist {path} cannot be read: {error}") from error
    return path, netlist


def read_ports(path, cells):
    path, netlist = read_netlist(path)
    ports = {}
    for cell in cells:
        circuit = netlist.circuit_by_name(cell.upper())
        if circuit is None:
            raise DeckError(f"netlist {path} has no subcircuit {cell}")
        ports[cell] = [pin.name() for pin in circuit.each_pin()]
    return ports


# Report

class Report:
    def __init__(self, deck, checks):
        self.deck = deck
        self.checks = dict(checks)
        self.cells = {}
        self.inputs = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = {
                "notes": [],
                "figures": {},
                "checks": {check: {"state": "clean", "findings": []} for check in self.checks},
            }
        return self.cells[name]

    def finding(self, cell, check, text, shapes=(), measured=None, required=None):
        entry = {"text": text, "measured": measured, "required": required, "shapes": [list(shape) for shape in shapes]}
        state = self.cell(cell)["checks"][check]
        state["state"] = "findings"
        state["findings"].append(entry)

    def not_checked(self, cell, check, reason):
        state = self.cell(cell)["checks"][check]
        if state["state"] == "clean":
            state["state"] = "not checked"
            state["reason"] = reason

    def note(self, cell, text):
        self.cell(cell)["notes"].append(text)

    def figure(self, cell, name, value):
        self.cell(cell)["figures"][name] = value

    def count(self, cell):
        return sum(len(state["findings"]) for state in self.cell(cell)["checks"].values())

    def total(self):
        return sum(self.count(cell) for cell in self.cells)

    def exit_code(self):
        return FINDINGS if self.total() else CLEAN

    # Writers

    def write(self, out, command):
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        self.write_rdb(out / f"{self.deck}.lyrdb")
        summary = {
            "deck": self.deck,
            "command": command,
            "inputs": self.inputs,
            "checks": self.checks,
            "findings": self.total(),
            "exit": self.exit_code(),
            "cells": self.cells,
        }
        (out / f"{self.deck}.json").write_text(json.dumps(summary, indent=1) + "\n")
        (out / f"{self.deck}.md").write_text(self.markdown(command))

    def write_rdb(self, path):
        database = rdb.ReportDatabase(self.deck)
        database.description = f"{self.deck} deck"
        categories = {}
        for check, text in self.checks.items():
            category = database.create_category(check)
            category.description = text
            categories[check] = category
        for name, entry in self.cells.items():
            rdb_cell = database.create_cell(name)
            for check, state in entry["checks"].items():
                for finding in state["findings"]:
                    item = database.create_item(rdb_cell.rdb_id(), categories[check].rdb_id())
                    for shape in finding["shapes"]:
                        item.add_value(marker(shape))
                    item.add_value(finding_text(finding))
        database.save(str(path))

    def markdown(self, command):
        lines = [
            f"Generated by `{command}`; do not edit.",
            "",
            f"# {self.deck.capitalize()} deck report",
            "",
        ]
        for key, value in self.inputs.items():
            lines.append(f"- {key}: {value}")
        lines.append(f"- cells: {len(self.cells)}, findings: {self.total()}")
        lines.append("")
        checks = list(self.checks)
        lines.append("| Cell | " + " | ".join(checks) + " |")
        lines.append("|---|" + "---|" * len(checks))
        for name, entry in self.cells.items():
            row = []
            for check in checks:
                state = entry["checks"][check]
                if state["findings"]:
                    row.append(str(len(state["findings"])))
                elif state["state"] == "not checked":
                    row.append("n/c")
                else:
                    row.append("ok")
            lines.append(f"| {name} | " + " | ".join(row) + " |")
        lines.append("")
        lines.append("A number is the count of findings, ok is clean and n/c is not checked (the reason is listed below).")
        lines.append("")
        details = []
        for name, entry in self.cells.items():
            rows = [f"- note: {text}" for text in entry["notes"]]
            for check, state in entry["checks"].items():
                if state["state"] == "not checked":
                    rows.append(f"- {check}: not checked, {state['reason']}")
                for finding in state["findings"]:
                    rows.append(f"- {check}: {finding_text(finding)}")
            if rows:
                details += [f"### {name}", ""] + rows + [""]
        if details:
            lines += ["## Findings and notes", ""] + details
        return "\n".join(lines).rstrip() + "\n"


def finding_text(finding):
    text = finding["text"]
    if finding["measured"] is not None or finding["required"] is not None:
        text += f" (measured {finding['measured']}, required {finding['required']})"
    return text


def marker(shape):
    if len(shape) == 4:
        return db.DBox(*shape)
    points = [db.DPoint(x, y) for x, y in zip(shape[0::2], shape[1::2])]
    return db.DPolygon(points)


# Running

def run(deck, body):
    """Run a deck body and turn every failure to run into exit 2."""
    try:
        code = body()
    except DeckError as error:
        print(f"{deck}: cannot run: {error}", flush=True)
        return CANNOT_RUN
    except Exception:
        traceback.print_exc()
        print(f"{deck}: cannot run: the deck failed, see the trace above", flush=True)
        return CANNOT_RUN
    return code


def conclude(deck, values, report, cells, default_out, bench_figures=None):
    """Write the reports and give the exit code; a bench prints its figures and exits 0."""
    out = values.get("out") or default_out
    report.write(out, command_line(deck, values))
    for cell in cells:
        print(f"{deck}: {cell}: {report.count(cell)} findings", flush=True)
    if bench_figures is not None:
        for key, value in bench_figures().items():
            print(f"{key} = {value:.6g}", flush=True)
        return CLEAN
    print(f"{deck}: {len(cells)} cells, {report.total()} findings, report in {out}", flush=True)
    return report.exit_code()


def finish(code):
    sys.stdout.flush()
    sys.exit(code)
