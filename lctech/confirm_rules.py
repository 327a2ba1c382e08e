# lclayout rules against the kit's DRC

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from layout import layers
from layout.rules import RuleFileError, rule, rule_path
from lctech.rules import NOT_EXPRESSED, RULES, values

RUN_DRC = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
COMMAND = ".venv/bin/python -m lctech.confirm_rules --out build/lclayout_rules --report build/lclayout_rules/lclayout_rules.md"
TOP = "lclayout_rules"
DBU = 0.001

# Sheet geometry in nm, not rules
PITCH = 8000
COLUMNS = 8
TIE_CORNER = 600
SITE_ROOM = 4800
LENGTH = 2000
CHANNEL = 500
INNER = 1000
REACH = 1000
SLACK = 100

LAYERS = {
    "Activ": layers.ACTIV,
    "GatPoly": layers.GATPOLY,
    "Cont": layers.CONT,
    "Metal1": layers.METAL1,
    "Via1": layers.VIA1,
    "Metal2": layers.METAL2,
    "pSD": layers.PSD,
    "NWell": layers.NWELL,
}
WIDTH_KEYS = {"Activ": "Act_a", "GatPoly": "Gat_a", "Metal1": "M1_a", "Metal2": "Mn_a", "pSD": "pSD_a", "NWell": "NW_a"}
CUT_KEYS = {"Cont": "Cnt_a", "Via1": "V1_a"}

# Cuts and what holds them
CUT_BELOW = {"Cont": ("Activ", "GatPoly"), "Via1": ("Metal1",)}
CUT_ABOVE = {"Cont": "Metal1", "Via1": "Metal2"}

# Supporting shapes keep these rules with SLACK to spare
COVER_KEYS = {
    ("Activ", "Cont"): "Cnt_c",
    ("GatPoly", "Cont"): "Cnt_d",
    ("Metal1", "Cont"): "M1_c1",
    ("Metal1", "Via1"): "V1_c1",
    ("Metal2", "Via1"): "Mn_c",
}
END_CAP = "Gat_c"
DIFFUSION_END = "Act_c"

CONFIRMED = "CONFIRMED"
NOT_CONFIRMED = "NOT CONFIRMED"
ROLE_TEXT = {"at": "at the value", "past": "past the value", "under": "one step under", "over": "one step over"}


class ConfirmError(RuntimeError):
    pass


def key_nm(key):
    return int(round(rule(key) * 1000))


def grid_nm():
    return key_nm("grid")


def slack(key):
    return key_nm(key) + SLACK


def grow(box, amount):
    return db.Box(box.left - amount, box.bottom - amount, box.right + amount, box.top + amount)


@dataclass
class Structure:
    rule: object
    role: str
    value: int
    target: int
    shapes: list = field(default_factory=list)
    core: db.Box = None
    box: db.Box = None
    checks: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.rule.check} {ROLE_TEXT[self.role]}"

    def rect(self, layer, left, bottom, right, top):
        if layer not in LAYERS:
            raise ConfirmError(f"{self.rule.check}: no drawn layer {layer}")
        if right <= left or top <= bottom:
            raise ConfirmError(f"{self.rule.check}: empty box {left},{bottom} {right},{top} on {layer}")
        box = db.Box(left, bottom, right, top)
        self.shapes.append((layer, box))
        return box

    def first(self, layer):
        return next(box for drawn, box in self.shapes if drawn == layer)


# Supporting shapes

def cut_supports(structure, cut, box, taken=()):
    if not any(layer in taken for layer in CUT_BELOW[cut]):
        below = CUT_BELOW[cut][0]
        host = grow(box, slack(COVER_KEYS[(below, cut)]))
        structure.rect(below, host.left, host.bottom, host.right, host.top)
    above = CUT_ABOVE[cut]
    if above not in taken:
        cover = grow(box, slack(COVER_KEYS[(above, cut)]))
        structure.rect(above, cover.left, cover.bottom, cover.right, cover.top)


def plain(structure, layer, left, bottom, right, top):
    box = structure.rect(layer, left, bottom, right, top)
    if layer in CUT_KEYS:
        cut_supports(structure, layer, box)
    return box


def transistor(structure, x, y, length, width, left, right, bottom, top):
    """Activ from (x, y) to (x + length, y + width) under a vertical gate, with the given overhangs."""
    structure.rect("Activ", x - left, y, x + length + right, y + width)
    structure.rect("GatPoly", x, y - bottom, x + length, y + width + top)
    return db.Box(x, y, x + length, y + width)


def device(structure):
    """Gate with roomy overhangs at the origin."""
    end = slack(DIFFUSION_END)
    cap = slack(END_CAP)
    return transistor(structure, 0, 0, slack(WIDTH_KEYS["GatPoly"]), CHANNEL, end, end, cap, cap)


def substrate_tie(structure, x, y):
    """P+ Activ with one contact and Metal1 in pSD, outside NWell."""
    cut = key_nm("Cnt_a")
    contact = structure.rect("Cont", x, y, x + cut, y + cut)
    cut_supports(structure, "Cont", contact)
    implant = grow(contact, slack("Cnt_c") + slack("pSD_c"))
    structure.rect("pSD", implant.left, implant.bottom, implant.right, implant.top)


def well(structure, left, bottom, right, top):
    """NWell from (left, bottom) to (right, top), stretched to the right over a well tie."""
    cut = key_nm("Cnt_a")
    x = right + REACH
    y = (bottom + top - cut) // 2
    contact = structure.rect("Cont", x, y, x + cut, y + cut)
    cut_supports(structure, "Cont", contact)
    tie = grow(contact, slack("Cnt_c") + slack("NW_e"))
    structure.rect("NWell", left, bottom, tie.right, top)
    if tie.bottom < bottom or tie.top > top:
        structure.rect("NWell", tie.left, tie.bottom, tie.right, tie.top)


# Structures by kind

def draw_width(structure):
    value = structure.value
    layer = structure.rule.layers[0]
    if layer in CUT_KEYS:
        raise ConfirmError(f"{structure.rule.check}: a cut has one exact size, so its kind is size, not width")
    plain(structure, layer, 0, 0, value, LENGTH)


def draw_space(structure):
    value = structure.value
    entry = structure.rule
    if len(entry.layers) == 2 and entry.layers[0] != entry.layers[1]:
        draw_space_between(structure, value, *entry.layers)
        return
    layer = entry.layers[0]
    if layer in CUT_KEYS:
        cut = key_nm(CUT_KEYS[layer])
        first = structure.rect(layer, 0, 0, cut, cut)
        second = structure.rect(layer, cut + value, 0, 2 * cut + value, cut)
        cut_supports(structure, layer, first + second)
        return
    width = slack(WIDTH_KEYS[layer])
    plain(structure, layer, 0, 0, width, LENGTH)
    plain(structure, layer, width + value, 0, 2 * width + value, LENGTH)


def draw_space_between(structure, value, first, second):
    check = structure.rule.check
    if first in CUT_KEYS and second in CUT_BELOW[first] and len(CUT_BELOW[first]) > 1:
        host = next(layer for layer in CUT_BELOW[first] if layer != second)
        cut = key_nm(CUT_KEYS[first])
        contact = structure.rect(first, 0, 0, cut, cut)
        cut_supports(structure, first, contact, taken=(host,))
        end = slack(DIFFUSION_END)
        cap = slack(END_CAP)
        if host == "Activ":
            # put the contact on the diffusion beside the gate
            edge = slack(COVER_KEYS[("Activ", first)])
            transistor(structure, cut + value, -edge, slack(WIDTH_KEYS["GatPoly"]), cut + 2 * edge,
                       cut + value + edge, end, cap, cap)
        else:
            # put the contact on the gate beyond the diffusion
            edge = slack(COVER_KEYS[("GatPoly", first)])
            transistor(structure, -edge, -value - CHANNEL, cut + 2 * edge, CHANNEL, end, end, cap,
                       value + cut + edge)
        return

    if second == "NFET gate" and first in WIDTH_KEYS and first not in ("Activ", "GatPoly"):
        # lay the shape beyond the channel end of an NMOS
        gate = device(structure)
        activ = structure.first("Activ")
        plain(structure, first, activ.left, gate.top + value, activ.right,
              gate.top + value + slack(WIDTH_KEYS[first]))
        return

    if first not in WIDTH_KEYS or second not in WIDTH_KEYS:
        raise ConfirmError(f"{check}: no structure for the space from {first} to {second}")
    first_width = slack(WIDTH_KEYS[first])
    plain(structure, first, 0, 0, first_width, LENGTH)
    plain(structure, second, first_width + value, 0, first_width + value + slack(WIDTH_KEYS[second]), LENGTH)


def draw_enclosure(structure):
    """The outer layer keeps the value on three sides of the inner one and reaches far on the fourth."""
    value = structure.value
    outer, inner = structure.rule.layers
    if inner in CUT_KEYS:
        cut = key_nm(CUT_KEYS[inner])
        contact = structure.rect(inner, 0, 0, cut, cut)
        structure.rect(outer, -value, -value, cut + REACH, cut + value)
        cut_supports(structure, inner, contact, taken=(outer,))
        return

    if (outer, inner) == ("NWell", "Activ"):
        # put P+ Activ in the well
        activ = structure.rect("Activ", 0, 0, INNER, INNER)
        implant = grow(activ, slack("pSD_c"))
        structure.rect("pSD", implant.left, implant.bottom, implant.right, implant.top)
        well(structure, -value, -value, implant.right, INNER + value)
        return

    if (outer, inner) == ("pSD", "PFET gate"):
        # hold the value at both channel ends only. Source and drain need pSD_c around them, so the
        # implant cannot come that close to the gate's sides.
        gate = device(structure)
        activ = structure.first("Activ")
        side = slack("pSD_c")
        implant = structure.rect("pSD", activ.left - side, gate.bottom - value, activ.right + side, gate.top + value)
        body = grow(activ, slack("NW_c")) + implant
        well(structure, body.left, body.bottom, body.right, body.top)
        return

    raise ConfirmError(f"{structure.rule.check}: no structure for the enclosure of {inner} by {outer}")


def draw_extension(structure):
    value = structure.value
    pair = tuple(structure.rule.layers)
    length = slack(WIDTH_KEYS["GatPoly"])
    cap = slack(END_CAP)
    end = slack(DIFFUSION_END)
    if pair == ("GatPoly", "Activ"):
        transistor(structure, 0, 0, length, CHANNEL, end, end, cap, value)
    elif pair == ("Activ", "GatPoly"):
        transistor(structure, 0, 0, length, CHANNEL, value, end, cap, cap)
    else:
        raise ConfirmError(f"{structure.rule.check}: no structure for the extension of {pair[0]} over {pair[1]}")


def area_sides(area, least):
    """Two grid-step sides whose product is `area` nm², the shorter no less than `least`."""
    step = grid_nm()
    if area % (step * step):
        raise ConfirmError(f"an area of {area} nm² is not a whole number of {step} nm grid squares")
    squares = area // (step * step)
    for short in range(math.isqrt(squares), 0, -1):
        if squares % short == 0 and short * step >= least:
            return short * step, squares // short * step
    raise ConfirmError(f"no rectangle of {area} nm² on the {step} nm grid is {least} nm wide")


def draw_area(structure):
    layer = structure.rule.layers[0]
    short, long = area_sides(structure.target, key_nm(WIDTH_KEYS[layer]))
    if structure.role != "at":
        # move one long edge a grid step in
        long -= grid_nm()
    plain(structure, layer, 0, 0, short, long)


def draw_size(structure):
    value = structure.value
    layer = structure.rule.layers[0]
    if layer not in CUT_KEYS:
        raise ConfirmError(f"{structure.rule.check}: size rules are for cuts, and {layer} is not one")
    plain(structure, layer, 0, 0, value, value)


DRAW = {
    "width": draw_width,
    "space": draw_space,
    "enclosure": draw_enclosure,
    "extension": draw_extension,
    "area": draw_area,
    "size": draw_size,
}


# Sheet of structures

def variants(entry, value):
    """Roles and drawn values, the value itself first."""
    step = grid_nm()
    if entry.kind == "size":
        return [("at", value), ("under", value - step), ("over", value + step)]
    if entry.kind == "area":
        return [("at", value), ("past", value)]
    return [("at", value), ("past", value - step)]


def draw(rules=RULES, known=None):
    """Draw the structures of `rules` on one sheet; `known` maps rule keys to values in nm."""
    known = values() if known is None else known
    step = grid_nm()
    checks = [entry.check for entry in rules]
    twice = sorted({check for check in checks if checks.count(check) > 1})
    if twice:
        raise ConfirmError(f"more than one rule reports as {', '.join(twice)}, so their markers cannot be told apart")
    structures = []
    for entry in rules:
        if entry.kind not in DRAW:
            raise ConfirmError(f"{entry.key}: unknown rule kind {entry.kind}")
        if entry.key not in known:
            raise ConfirmError(f"{entry.key}: no value for the rule")
        value = known[entry.key]
        if entry.kind != "area" and value % step:
            raise ConfirmError(f"{entry.key} = {value} nm is off the {step} nm grid")
        for role, drawn in variants(entry, value):
            structure = Structure(entry, role, drawn, value)
            DRAW[entry.kind](structure)
            structures.append(structure)

    for index, structure in enumerate(structures):
        place(structure, index)
    return structures


def place(structure, index):
    step = grid_nm()
    left = index % COLUMNS * PITCH
    bottom = index // COLUMNS * PITCH
    bounds = db.Box()
    for _, box in structure.shapes:
        bounds += box
    if bounds.width() > SITE_ROOM or bounds.height() > SITE_ROOM:
        raise ConfirmError(f"{structure.name}: {bounds.width()} x {bounds.height()} nm does not fit its site")

    # centre the structure in its site
    x = left + PITCH // 2 - (bounds.left + bounds.right) // 2 // step * step
    y = bottom + PITCH // 2 - (bounds.bottom + bounds.top) // 2 // step * step
    move = db.Trans(x, y)
    structure.shapes = [(layer, box.transformed(move)) for layer, box in structure.shapes]
    structure.core = bounds.transformed(move)

    # add the substrate tie in the corner
    substrate_tie(structure, left + TIE_CORNER, bottom + TIE_CORNER)
    structure.box = db.Box()
    for _, box in structure.shapes:
        structure.box += box


def write_gds(structures, path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)
    for structure in structures:
        for layer, box in structure.shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# Kit DRC run

def drc_script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfirmError("PDK_ROOT is not set, so the kit's run_drc.py cannot be found")
    return Path(root, RUN_DRC)


def run_drc(gds, run_dir, script, jobs):
    """Run the kit's DRC once with the main and the extra rule sets; return its log text and report files."""
    script = Path(script)
    if not script.is_file():
        raise ConfirmError(f"the kit's DRC script is missing: {script}")
    python = shutil.which("python3")
    if python is None:
        raise ConfirmError("python3 is not on PATH, and the kit's DRC script runs on it")
    if shutil.which("klayout") is None:
        raise ConfirmError("klayout is not on PATH, and the kit's DRC script runs it")

    # start from an empty run folder so that no old report is read
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(script), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={TOP}",
               "--no_density", f"--mp={jobs}"]
    print("drc:", " ".join(command), flush=True)
    log = run_dir.parent / "drc.log"
    started = time.monotonic()
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
    except OSError as error:
        raise ConfirmError(f"the kit's DRC did not start: {error}") from error
    with open(log, "w") as handle:
        for line in process.stdout:
            handle.write(line)
            shown = re.search(r"tables selected: (.*)|(maximum runset) on|(Violated rules.*)", line)
            if shown:
                stage = next(text for text in shown.groups() if text)
                print(f"drc: {time.monotonic() - started:4.0f} s  {stage[:150]}", flush=True)
    code = process.wait()
    elapsed = time.monotonic() - started
    text = log.read_text(errors="replace")

    # read the script's own verdict, since it exits 1 both for violations and for its failures
    finished = "KLayout DRC Check Failed" in text or "KLayout DRC Check Passed" in text
    if code not in (0, 1) or not finished or "generated an exception" in text or "Traceback" in text:
        tail = "\n".join(text.strip().splitlines()[-12:])
        raise ConfirmError(f"the kit's DRC did not complete (exit {code}), the end of {log} reads:\n{tail}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise ConfirmError(f"the kit's DRC wrote no report database in {run_dir}")
    print(f"drc: done in {elapsed:.0f} s, exit {code}, {len(reports)} report database(s)", flush=True)
    return text, reports, elapsed


def deck_rule_file(text):
    found = re.search(r"Using DRC JSON file: (\S+)", text)
    return Path(found.group(1)) if found else None


def deck_differences(rules, deck_file, known):
    """Rule values in the file the main deck read that differ from lclayout's."""
    if deck_file is None or not deck_file.is_file() or deck_file.resolve() == rule_path().resolve():
        return {}
    try:
        deck_values = json.loads(deck_file.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise ConfirmError(f"cannot read the rule file the deck used, {deck_file}: {error}") from error
    differences = {}
    for entry in rules:
        value = deck_values.get(entry.key)
        scale = 1e6 if entry.kind == "area" else 1000
        if not isinstance(value, (int, float)) or round(value * scale) != known[entry.key]:
            differences[entry.key] = value
    return differences


# Markers

def value_box(value):
    for test, shape in (("is_polygon", "polygon"), ("is_box", "box"), ("is_edge_pair", "edge_pair"),
                        ("is_edge", "edge"), ("is_path", "path"), ("is_text", "text")):
        if getattr(value, test)():
            return getattr(value, shape)().bbox()
    return None


def read_markers(paths):
    """Category descriptions by name, and markers as (category, box in nm or None)."""
    categories = {}
    markers = []
    for path in paths:
        database = rdb.ReportDatabase("")
        try:
            database.load(str(path))
        except Exception as error:
            raise ConfirmError(f"cannot read the report database {path}: {error}") from error
        names = {}
        pending = list(database.each_category())
        while pending:
            category = pending.pop()
            names[category.rdb_id()] = category.name()
            categories[category.name()] = category.description
            pending.extend(category.each_sub_category())
        if not names:
            raise ConfirmError(f"the report database {path} holds no category")

        for item in database.each_item():
            if item.category_id() not in names:
                raise ConfirmError(f"{path}: a marker has a category that the database does not define")
            cell = database.cell_by_id(item.cell_id())
            if cell is None or cell.name().split(":")[0] != TOP:
                name = cell.name() if cell is not None else "none"
                raise ConfirmError(f"{path}: a marker lies in cell {name}, but the sheet is flat in {TOP}")
            bounds = db.DBox()
            for value in item.each_value():
                box = value_box(value)
                if box is not None:
                    bounds += box
            box = None
            if not bounds.empty():
                box = db.Box(round(bounds.left / DBU), round(bounds.bottom / DBU),
                             round(bounds.right / DBU), round(bounds.top / DBU))
            markers.append((names[item.category_id()], box))
    return categories, markers


def attribute(structures, markers):
    """Count markers on the structures whose box they lie in or touch; return those outside every box."""
    outside = {}
    for category, box in markers:
        hits = [structure for structure in structures if box is not None and structure.box.touches(box)]
        for structure in hits:
            structure.checks[category] = structure.checks.get(category, 0) + 1
        if not hits:
            outside[category] = outside.get(category, 0) + 1
    return outside


# Verdicts

def judge(rules, structures, outside):
    verdicts = {}
    for entry in rules:
        own = [structure for structure in structures if structure.rule == entry]
        at = next(structure for structure in own if structure.role == "at")
        past = [structure for structure in own if structure.role != "at"]
        reasons = []

        # check the structure at the value
        if entry.check in at.checks:
            reasons.append(f"{entry.check} fired at the value")
        for check in sorted(at.checks):
            if check != entry.check:
                reasons.append(f"stray check {check} on the at-value structure")

        # check the structures past the value
        for structure in past:
            if entry.check not in structure.checks:
                reasons.append(f"{entry.check} missed the structure {ROLE_TEXT[structure.role]}")

        # look for the check anywhere else
        for structure in structures:
            if structure.rule != entry and entry.check in structure.checks:
                reasons.append(f"{entry.check} fired on another structure, {structure.name}")
        if entry.check in outside:
            reasons.append(f"{entry.check} fired outside every structure")

        verdicts[entry.check] = {
            "key": entry.key,
            "verdict": NOT_CONFIRMED if reasons else CONFIRMED,
            "reason": "; ".join(reasons),
            "at": sorted(at.checks),
            "past": {structure.role: sorted(structure.checks) for structure in past},
        }
    return verdicts


# Report

def value_text(entry, value):
    if entry.kind == "area":
        return f"{value / 1e6:g} um²"
    return f"{value / 1000:g}"


def past_text(entry, result):
    parts = []
    for role, checks in result["past"].items():
        text = entry.check if entry.check in checks else "missed"
        others = [check for check in checks if check != entry.check]
        if others:
            text += f" (also {', '.join(others)})"
        if len(result["past"]) > 1:
            text = f"{ROLE_TEXT[role]}: {text}"
        parts.append(text)
    return "; ".join(parts)


def source_text(run):
    deck_file = run["deck_file"]
    if deck_file is None:
        return "The kit's log does not name the rule file that its main deck read."
    if deck_file.resolve() == rule_path().resolve():
        return f"The main deck read its values from {deck_file.name}, the file lclayout reads."
    if run["differences"]:
        agreement = f"the two differ for {', '.join(run['differences'])}"
    else:
        agreement = "the two agree on every rule below"
    return (f"The main deck read its values from the kit's {deck_file.name} rather than {rule_path().name}, "
            f"and {agreement}.")


def outside_text(outside):
    if not outside:
        return ""
    count = sum(outside.values())
    markers = "1 marker lies" if count == 1 else f"{count} markers lie"
    return f"{markers} outside every structure, from {', '.join(sorted(outside))}. "


def write_report(path, rules, known, verdicts, run):
    confirmed = sum(1 for result in verdicts.values() if result["verdict"] == CONFIRMED)
    lines = [
        "# lclayout rules against the kit's DRC",
        "",
        f"Written by `make lclayout-rules` (`{COMMAND}`) and copied here by `make reports`. Do not edit it by hand.",
        "",
        f"Each rule value that lclayout takes from the kit's {rule_path().name} is drawn in one GDS, once "
        f"exactly at the value and once one {grid_nm() / 1000:g} um grid step past it on the failing side. "
        "Exact-size cuts get two failing structures, one step under and one step over, and an enclosure holds "
        f"its value on three sides of the inner shape. The structures sit on an {PITCH / 1000:g} um pitch, each with "
        "a substrate tie and the shapes that keep it clean in the full deck. The kit's DRC ran once over the "
        f"GDS with the main and the extra rule sets. {source_text(run)} "
        "The extra rule set, sg13g2_maximal.drc, has its values typed into the deck. A rule is confirmed when "
        "its check fires on the structure past the value and nowhere else, and nothing at all fires on the "
        "structure at the value. "
        f"{outside_text(run['outside'])}"
        f"{confirmed} of {len(verdicts)} rules are confirmed.",
        "",
        "| Rule | Key in the kit's file | Value (um) | lclayout uses it for | At the value | Past the value "
        "| Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in rules:
        result = verdicts[entry.check]
        at = ", ".join(result["at"]) or "clean"
        lines.append(f"| {entry.check} | {entry.key} | {value_text(entry, known[entry.key])} | {entry.used_for} "
                     f"| {at} | {past_text(entry, result)} | {result['verdict']} |")
    lines.append("")

    misses = [entry for entry in rules if verdicts[entry.check]["verdict"] != CONFIRMED]
    if misses:
        lines += ["## Rules not confirmed", ""]
        for entry in misses:
            text = f"- {entry.check} ({entry.key}): {verdicts[entry.check]['reason']}."
            description = run["categories"].get(entry.check)
            if description:
                text += f" The deck describes the check as \"{description.strip()}\"."
            if entry.key in run["differences"]:
                given = run["differences"][entry.key]
                text += " The deck's rule file lacks it." if given is None else f" The deck's rule file gives {given}."
            lines.append(text)
    else:
        lines.append("Every rule is confirmed.")
    lines += [
        "",
        "## Rules lclayout cannot express",
        "",
        "These kit rules have no setting in lclayout's technology format. The table gives how each cell meets "
        "them. The kit's DRC on the finished cells (`make lclayout`, reports/lclayout.md) judges every one, and the "
        "klayout.db builder draws any cell where lclayout's result breaks them.",
        "",
        "| Rule | Key in the kit's file | How it is met |",
        "|---|---|---|",
    ]
    for check, key, reason in NOT_EXPRESSED:
        lines.append(f"| {check} | {key or 'none'} | {reason} |")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def confirm(out, report, script=None, jobs=1, rules=RULES):
    out = Path(out)
    known = values()
    print(f"rules: {len(rules)} from {rule_path()}", flush=True)
    structures = draw(rules, known)
    gds = write_gds(structures, out / f"{TOP}.gds")
    print(f"gds: {len(structures)} structures on a {PITCH / 1000:g} um pitch, {gds}", flush=True)

    text, reports, elapsed = run_drc(gds.resolve(), (out / "drc").resolve(), script or drc_script(), jobs)
    categories, markers = read_markers(reports)
    missing = sorted({entry.check for entry in rules} - set(categories))
    if missing:
        raise ConfirmError(f"the DRC report has no category {', '.join(missing)}, so the deck never defines it")
    print(f"markers: {len(markers)} in {len(categories)} categories", flush=True)

    outside = attribute(structures, markers)
    if outside:
        print(f"markers outside every structure: {outside}", flush=True)
    verdicts = judge(rules, structures, outside)
    for entry in rules:
        result = verdicts[entry.check]
        print(f"  {entry.check:8} {result['verdict']:14} {result['reason']}", flush=True)

    # write the verdicts and the report
    deck_file = deck_rule_file(text)
    run = {
        "elapsed": elapsed,
        "outside": outside,
        "categories": categories,
        "deck_file": deck_file,
        "differences": deck_differences(rules, deck_file, known),
    }
    summary = {check: {"key": result["key"], "verdict": result["verdict"], "reason": result["reason"]}
               for check, result in verdicts.items()}
    (out / "verdicts.json").write_text(json.dumps(summary, indent=2) + "\n")
    write_report(Path(report), rules, known, verdicts, run)
    print(f"report: {report}, verdicts: {out / 'verdicts.json'}", flush=True)
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Confirm lclayout's rule values with the kit's DRC")
    parser.add_argument("--out", default="build/lclayout_rules")
    parser.add_argument("--report", default="build/lclayout_rules/lclayout_rules.md")
    parser.add_argument("--drc-script", help="the kit's run_drc.py, by default the one under PDK_ROOT")
    # run one job by default. A sheet this small checks faster in one klayout than split over many.
    parser.add_argument("--jobs", type=int, default=1, help="deck parts run at once (run_drc.py --mp)")
    args = parser.parse_args(argv)
    try:
        confirm(args.out, args.report, args.drc_script, args.jobs)
    except (ConfirmError, RuleFileError) as error:
        print(f"lclayout-rules: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
