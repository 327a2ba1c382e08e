# NOR2 worked example

import argparse
import json
import os
import shlex
import subprocess
import sys
from pathlib import Path

from decks import stacks

ROOT = Path(__file__).resolve().parents[1]
EXAMPLES = ROOT / "decks" / "examples"
NETLIST = EXAMPLES / "nor2_worked_example.cdl"
RATIO = EXAMPLES / "worked_example_ratio.json"
RULES = EXAMPLES / "worked_example_rules.toml"
WORK = ROOT / "build" / "decks" / "sizing_example"
PAGE = ROOT / "reports" / "decks" / "sizing_worked_example.md"
COMMAND = "python3 -m decks.sizing_example"

CELL = "nor2_worked_example"
ROUNDED = "nor2_worked_example_rounded"
OUTPUT = "Y"
CORNER = "example"

# givens of the example
LOAD_F = 1e-12
VDD_V = 5.0
DELAY_S = 0.5e-9
LENGTH_M = 0.6e-6
ROUNDED_WIDTHS_UM = (29.0, 7.0)

# figures as the notes print them
NOTES = {
    "K_peff": "7.4",
    "K_Neff": "6.90",
    "K_p1": "14.8",
    "K_N1": "6.90",
    "W_P": "28.56",
    "W_N": "6.9",
    "t_r": "0.5",
    "t_f": "0.5",
}
ROWS = (
    ("K_peff", "K_peff (1e-4 A/V²)", 1e-4),
    ("K_Neff", "K_Neff (1e-4 A/V²)", 1e-4),
    ("K_p1", "K_p1 = K_p2 (1e-4 A/V²)", 1e-4),
    ("K_N1", "K_N1 = K_N2 (1e-4 A/V²)", 1e-4),
    ("W_P", "W_P1 = W_P2 (µm)", 1e-6),
    ("W_N", "W_N1 = W_N2 (µm)", 1e-6),
    ("t_r", "t_r from the notes' widths (ns)", 1e-9),
    ("t_f", "t_f from the notes' widths (ns)", 1e-9),
)


class ExampleError(Exception):
    pass


def say(text):
    print(f"sizing_example: {text}", flush=True)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Inputs

def read_devices(path):
    try:
        summary = json.loads(Path(path).read_text())
        devices = {kind: (float(summary[kind]["k_square_a_per_v2"]), abs(float(summary[kind]["vt_v"])))
                   for kind in ("nmos", "pmos")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ExampleError(f"cannot read the ratio file {shown(path)}: {error}") from error
    if summary.get("corner") != CORNER:
        raise ExampleError(f"the ratio file {shown(path)} is for corner {summary.get('corner')!r}, not {CORNER!r}")
    return devices


def deck_command(work):
    return [sys.executable, "-m", "decks.sizing",
            "--netlist", shown(NETLIST), "--ratio", shown(RATIO), "--rules", shown(RULES),
            "--cells", f"{CELL},{ROUNDED}", "--out", shown(work)]


def run_deck(work):
    command = deck_command(work)
    say("running python3 " + shlex.join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def read_stage(summary, cell):
    """K_peff and K_Neff of the cell's NOR2 stage at the example corner."""
    cells = summary.get("cells")
    entry = cells.get(cell) if isinstance(cells, dict) else None
    if not isinstance(entry, dict) or not isinstance(entry.get("stages"), list):
        raise ExampleError(f"sizing.json has no cell {cell} with stages")
    stages = [stage for stage in entry["stages"]
              if isinstance(stage, dict) and str(stage.get("output", "")).lower() == OUTPUT.lower()]
    if len(stages) != 1:
        raise ExampleError(f"sizing.json has {len(stages)} stages with output {OUTPUT} in {cell}, not 1")
    stage = stages[0]
    if stage.get("kind") != "nor" or stage.get("inputs") != 2:
        raise ExampleError(f"the {OUTPUT} stage of {cell} is a {stage.get('inputs')}-input "
                           f"{stage.get('kind')}, not a 2-input nor")
    values = []
    for key in ("kp_eff_a_per_v2", "kn_eff_a_per_v2"):
        value = (stage.get(key) or {}).get(CORNER)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ExampleError(f"the {OUTPUT} stage of {cell} has no positive {key} for corner {CORNER}")
        values.append(float(value))
    return tuple(values)


def deck_figures(work):
    summary_path = Path(work) / "sizing.json"
    summary_path.unlink(missing_ok=True)
    result = run_deck(work)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    if result.returncode not in (0, 1):
        raise ExampleError(f"the sizing deck exited with {result.returncode}")
    if result.returncode == 1:
        say("the sizing deck reports findings on the example; its K values are still read")
    try:
        summary = json.loads(summary_path.read_text())
    except (OSError, ValueError) as error:
        raise ExampleError(f"cannot read the deck output {shown(summary_path)}: {error}") from error
    if not isinstance(summary, dict):
        raise ExampleError(f"{shown(summary_path)} is not a JSON object")
    return {cell: read_stage(summary, cell) for cell in (CELL, ROUNDED)}


# Hand design and forward check

def design(devices, form):
    """Invert the 0.5 ns requirement into K_eff, device K and widths."""
    k_square_n, vt_n = devices["nmos"]
    k_square_p, vt_p = devices["pmos"]
    kp_eff = stacks.k_for_delay(LOAD_F, DELAY_S, VDD_V, vt_p / VDD_V, form)
    kn_eff = stacks.k_for_delay(LOAD_F, DELAY_S, VDD_V, vt_n / VDD_V, form)

    # take two PMOS in series and one conducting NMOS
    kp_device = 2.0 * kp_eff
    kn_device = kn_eff

    # Divide by K'/2 rather than K', because the notes write K = (K'/2)(W/L) and the
    # ratio file holds K'/2 as k_square.
    return {
        "K_peff": kp_eff,
        "K_Neff": kn_eff,
        "K_p1": kp_device,
        "K_N1": kn_device,
        "W_P": kp_device * LENGTH_M / k_square_p,
        "W_N": kn_device * LENGTH_M / k_square_n,
    }


def times(devices, kp_eff, kn_eff, form):
    vt_n = devices["nmos"][1]
    vt_p = devices["pmos"][1]
    return {
        "t_r": stacks.step_delay(LOAD_F, kp_eff, VDD_V, vt_p / VDD_V, form),
        "t_f": stacks.step_delay(LOAD_F, kn_eff, VDD_V, vt_n / VDD_V, form),
    }


def figures(devices, deck):
    table = {}
    for form in stacks.FORMS:
        values = design(devices, form)
        values.update(times(devices, *deck[CELL], form))
        table[form] = values
    rounded = {form: times(devices, *deck[ROUNDED], form) for form in stacks.FORMS}
    return table, rounded


# Page

def significant(value):
    return f"{value:.4g}"


def percent(value, reference):
    return f"{(value / reference - 1.0) * 100.0:+.2f} %"


def relation(value, reference):
    change = (value / reference - 1.0) * 100.0
    return f"{abs(change):.2f} % {'above' if change > 0 else 'below'}"


def page(devices, deck, table, rounded, command):
    kp_eff, kn_eff = deck[CELL]
    k_square_n, vt_n = devices["nmos"]
    k_square_p, vt_p = devices["pmos"]
    general = table["general"]
    example = table["example"]

    lines = [
        f"Generated by `{command}`; do not edit.",
        "",
        "# Sizing worked example: two-input NOR",
        "",
        "This page takes the two-input NOR of Static CMOS Logic Circuits, Section 4.4, NOR gate design example, "
        "through the library's calculator. The example sizes the gate in a 0.6 µm, 5 V process so that "
        "its worst-case rise and fall times are at most 0.5 ns into C_L = 1 pF, with V_TN = 0.8 V, "
        "V_TP = -0.9 V, K'_N = 120 µA/V², K'_P = 60 µA/V² and L = 0.6 µm. "
        "The notes write K = (K'/2)(W/L), so the ratio file holds k_square = K'/2 "
        f"({k_square_n * 1e6:g} µA/V² for example_nmos, {k_square_p * 1e6:g} µA/V² for example_pmos).",
        "",
        f"The sizing deck reads `{shown(NETLIST)}` with `{shown(RATIO)}` and `{shown(RULES)}` and reduces the series and parallel "
        f"networks as it would for any library. For the notes' widths it finds K_peff = {significant(kp_eff / 1e-4)}e-4 A/V² "
        f"and K_Neff = {significant(kn_eff / 1e-4)}e-4 A/V². The general and example's columns invert the 0.5 ns "
        "requirement with `decks.stacks.k_for_delay`, then take K_p1 = 2 K_peff (two PMOS in series) and "
        "K_N1 = K_Neff (one NMOS conducts in the worst case), and W = K L / (K'/2). The t_r and t_f rows "
        "run the deck's K_eff forward with `decks.stacks.step_delay`. You can use the page to see how the "
        "deck and the calculator relate to a design worked by hand.",
        "",
        "| Quantity | The notes | General form | Example's form | Difference from the notes, general / example |",
        "|---|---|---|---|---|",
    ]
    for key, label, unit in ROWS:
        notes = NOTES[key]
        cells = [significant(table[form][key] / unit) for form in stacks.FORMS]
        difference = " / ".join(percent(table[form][key] / unit, float(notes)) for form in stacks.FORMS)
        shown_notes = f"≤ {notes}" if key.startswith("t_") else notes
        lines.append(f"| {label} | {shown_notes} | {cells[0]} | {cells[1]} | {difference} |")
    lines.append("")

    # find the form that the notes' widths follow
    notes_width = float(NOTES["W_P"]) * 1e-6
    closest = min(stacks.FORMS, key=lambda form: abs(table[form]["W_P"] - notes_width))
    other = next(form for form in stacks.FORMS if form != closest)
    names = {"general": "the general form", "example": "the example's form"}
    kp_from_width = notes_width * k_square_p / LENGTH_M / 2.0
    printed_kp = float(NOTES["K_peff"]) * 1e-4
    printed_kn = float(NOTES["K_Neff"]) * 1e-4
    width_from_print = 2.0 * printed_kp * LENGTH_M / k_square_p
    lines += [
        "## Differences",
        "",
        f"The notes' own widths follow {names[closest]}. W_P = {NOTES['W_P']} µm is "
        f"K_p1 = {significant(2 * kp_from_width / 1e-4)}e-4 A/V², so K_peff = {significant(kp_from_width / 1e-4)}e-4 A/V². "
        f"{names[closest].capitalize()} gives {significant(table[closest]['K_peff'] / 1e-4)}e-4 A/V² "
        f"(W_P = {significant(table[closest]['W_P'] / 1e-6)} µm) and {names[other]} gives "
        f"{significant(table[other]['K_peff'] / 1e-4)}e-4 A/V² (W_P = {significant(table[other]['W_P'] / 1e-6)} µm). "
        f"The printed K_Neff = {NOTES['K_Neff']}e-4 A/V² is {relation(printed_kn, general['K_Neff'])} the general "
        f"form's {significant(general['K_Neff'] / 1e-4)}e-4 and {relation(printed_kn, example['K_Neff'])} the "
        f"example's {significant(example['K_Neff'] / 1e-4)}e-4.",
        "",
        f"The printed K_peff = {NOTES['K_peff']}e-4 A/V² does not agree with W_P = {NOTES['W_P']} µm. "
        f"It and K_p1 = {NOTES['K_p1']}e-4 A/V² give W_P = {significant(width_from_print / 1e-6)} µm. "
        f"For |V_TP| = {vt_p:g} V it is {relation(printed_kp, general['K_peff'])} the general form and "
        f"{relation(printed_kp, example['K_peff'])} the example's form.",
        "",
        f"The notes' widths before rounding give t_r = {significant(general['t_r'] / 1e-9)} ns and "
        f"t_f = {significant(general['t_f'] / 1e-9)} ns in the general form. t_r is "
        f"{relation(general['t_r'], DELAY_S)} and t_f {relation(general['t_f'], DELAY_S)} the 0.5 ns requirement. "
        f"The rounded widths of {ROUNDED} ({ROUNDED_WIDTHS_UM[0]:g} µm and {ROUNDED_WIDTHS_UM[1]:g} µm) "
        f"give t_r = {significant(rounded['general']['t_r'] / 1e-9)} ns and "
        f"t_f = {significant(rounded['general']['t_f'] / 1e-9)} ns in the general form, and "
        f"t_r = {significant(rounded['example']['t_r'] / 1e-9)} ns and "
        f"t_f = {significant(rounded['example']['t_f'] / 1e-9)} ns in the example's form.",
        "",
        "The calculator in `decks/stacks.py` takes the general form unless told otherwise, which squares "
        "(1 - α) in the first term as the transient section of the same notes does. The example writes "
        "(α_P - 0.1)/(1 - α_P) unsquared, and its column is printed beside the general one only. "
        "The sizing deck's own delays are 50 % delays and take no part in this page.",
        "",
        "This page is a comparison of the notes with the calculator and never a pass mark. "
        "No limit applies to the difference column.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=None, help=f"page to write (default: {shown(PAGE)})")
    parser.add_argument("--work", type=Path, default=None, help=f"folder for the deck's output (default: {shown(WORK)})")
    args = parser.parse_args(argv)
    out = PAGE if args.out is None else Path(os.path.abspath(args.out))
    work = WORK if args.work is None else Path(os.path.abspath(args.work))
    command = " ".join([COMMAND, *map(shlex.quote, argv)])

    try:
        devices = read_devices(RATIO)
        deck = deck_figures(work)
    except ExampleError as error:
        print(f"sizing_example: cannot run: {error}", flush=True)
        return 2

    for cell, (kp_eff, kn_eff) in deck.items():
        say(f"{cell}: K_peff = {kp_eff:.6g} A/V^2, K_Neff = {kn_eff:.6g} A/V^2 from the deck")
    table, rounded = figures(devices, deck)
    for form in stacks.FORMS:
        values = table[form]
        say(f"{form} form: K_peff = {values['K_peff']:.6g}, K_Neff = {values['K_Neff']:.6g}, "
            f"W_P = {values['W_P'] * 1e6:.4f} um, W_N = {values['W_N'] * 1e6:.4f} um, "
            f"t_r = {values['t_r'] * 1e9:.4f} ns, t_f = {values['t_f'] * 1e9:.4f} ns")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(devices, deck, table, rounded, command))
    say(f"wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
