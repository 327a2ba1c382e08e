# Study tables: formula against simulation

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from benches import gate

CONFIG = Path("signoff/clerva.toml")
HEADER = ["row", "where", "value", "unit", "netlist"]
KINDS = ("risefall", "vth")
GATES = ("nand", "nor")
ALL = "all"
LAYOUT = "layout"
BINDING = "prediction_error_pct"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
UNITS = {"ps": "ps", "v": "V", "pct": "%"}
OUTPUTS = ("thresholds.md", "risefall.md")
ORIGIN = "make study"


class StudyError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    stretch: bool
    maximum: object
    about: str
    source: str
    kind: str
    cell: str


@dataclass
class Value:
    number: float
    text: str
    unit: str
    netlist: str
    line: int


@dataclass
class Gate:
    cell: str
    kind: str
    output: str
    inputs: list
    figures: dict
    enabling: str
    form: str
    prediction: dict
    thresholds: dict


@dataclass
class Switching:
    label: str
    tplh: Value
    tphl: Value
    predicted: float
    predicted_uncorrected: float

    @property
    def simulated(self):
        return self.tplh.number / self.tphl.number

    @property
    def error(self):
        return percent_error(self.predicted, self.simulated)

    @property
    def error_uncorrected(self):
        return percent_error(self.predicted_uncorrected, self.simulated)

    @property
    def rounding(self):
        share = half_unit(self.tplh.text) / self.tplh.number + half_unit(self.tphl.text) / self.tphl.number
        return 100.0 * self.predicted / self.simulated * share


@dataclass
class Verdict:
    gate: Gate
    corner: str
    singles: list
    together: Switching
    worst: Switching
    binding: Value
    row: Row

    @property
    def judged(self):
        return abs(self.worst.error)

    @property
    def limit(self):
        return float(self.row.maximum)

    @property
    def missed(self):
        return self.judged > self.limit


@dataclass
class Threshold:
    label: str
    formula: float
    printed: object
    simulated: Value


def shown(path):
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


def percent_error(predicted, simulated):
    return (predicted - simulated) / simulated * 100.0


def half_unit(text):
    return float(Decimal(1).scaleb(Decimal(text).as_tuple().exponent)) / 2.0


def pick_worst(cases):
    return max(cases, key=lambda case: abs(case.error))


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is not a number: {value!r}")
    return float(value)


def positive(value, what):
    found = number(value, what)
    if found <= 0:
        raise StudyError(f"{what} is not positive: {value!r}")
    return found


def kind_of(bench):
    for kind in KINDS:
        if bench.startswith(kind + "_"):
            return kind
    return None


def read_config(path):
    rows, benches, corners, entries = [], {}, [], []
    pending, seen = [Path(path)], set()

    # gather the file and its includes
    while pending:
        current = pending.pop(0)
        if current in seen:
            raise StudyError(f"{current} is included twice")
        seen.add(current)
        try:
            data = tomllib.loads(current.read_text())
        except FileNotFoundError:
            raise StudyError(f"the configuration {current} is missing") from None
        except (OSError, UnicodeDecodeError) as error:
            raise StudyError(f"cannot read the configuration {current}: {error}") from None
        except tomllib.TOMLDecodeError as error:
            raise StudyError(f"the configuration {current} is not valid TOML: {error}") from None
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for entry in data.get("bench", []):
            benches[entry.get("name")] = entry
        corners += [entry.get("name") for entry in data.get("corner", [])]
        entries += [(entry, shown(current)) for entry in data.get("spec", [])]

    if not corners or not all(isinstance(corner, str) and corner for corner in corners):
        raise StudyError(f"{path} and its includes name no corners")

    # a [[corner]] of the same name in another file adds keys to it, such as its Liberty
    corners = list(dict.fromkeys(corners))

    # keep the rows that name a figure
    for entry, source in entries:
        figure = entry.get("figure", "")
        if not isinstance(figure, str) or "." not in figure:
            continue
        bench, _, quantity = figure.rpartition(".")
        kind = kind_of(bench)
        cell = benches.get(bench, {}).get("cell") or entry.get("cell")
        if kind and not isinstance(cell, str):
            raise StudyError(f"{source}: neither row {entry.get('name')} nor bench {bench} names its cell")
        rows.append(Row(name=str(entry.get("name", "")), bench=bench, quantity=quantity.lower(),
                        stretch=bool(entry.get("stretch", False)), maximum=entry.get("max"),
                        about=str(entry.get("about", "")), source=source, kind=kind, cell=cell))
    return rows, corners


def read_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path} is missing; signoff sim writes it, and make study runs that first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None

    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path} does not begin with the line {','.join(HEADER)}")
    values = {}
    for line, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or not fields[0] or not fields[1]:
            raise StudyError(f"{path}:{line}: cannot read the line {','.join(fields)!r}")
        row, where, figure, unit, netlist = fields
        if not NUMBER.fullmatch(figure) or not math.isfinite(float(figure)):
            raise StudyError(f"{path}:{line}: the value {figure!r} of row {row} is not a number")
        if (row, where) in values:
            raise StudyError(f"{path}:{line}: row {row} at {where} appears twice")
        values[(row, where)] = Value(float(figure), figure, unit, netlist, line)
    return values


class Figures:
    def __init__(self, rows, values, corners, config, source):
        self.values, self.corners = values, corners
        self.config, self.source = config, source
        self.index = {}
        for row in rows:
            if row.kind:
                self.index.setdefault((row.kind, row.cell, row.quantity), []).append(row)

        # reject values that are not at a plain corner
        names = {row.name for group in self.index.values() for row in group}
        for (name, where), value in values.items():
            if name in names and where not in corners:
                raise StudyError(f"{self.source}:{value.line}: row {name} is at {where!r}, which is not one of the "
                                 f"corners {', '.join(corners)}")

    def cells(self):
        owner = {row.name: row.cell for group in self.index.values() for row in group}
        return list(dict.fromkeys(owner[name] for name, _ in self.values if name in owner))

    def benches(self):
        owner = {row.name: row.bench for group in self.index.values() for row in group}
        return list(dict.fromkeys(owner[name] for name, _ in self.values if name in owner))

    def binding(self, cell):
        found = [row for row in self.index.get(("risefall", cell, BINDING), []) if not row.stretch]
        if len(found) != 1 or found[0].maximum is None:
            raise StudyError(f"{self.config} and its includes need exactly one binding row with a max on the figure "
                             f"{BINDING} of the risefall bench of {cell}, and hold {len(found)}")
        number(found[0].maximum, f"the max of row {found[0].name}")
        return found[0]

    def value(self, kind, cell, quantity, corner, rows=None):
        rows = rows or self.index.get((kind, cell, quantity))
        if not rows:
            raise StudyError(f"{self.config} has no row on the figure {quantity} of the {kind} bench of {cell}")
        found = [(row, self.values[(row.name, corner)]) for row in rows if (row.name, corner) in self.values]
        if not found:
            raise StudyError(f"{self.source} has no value of row {' or '.join(row.name for row in rows)} "
                             f"({kind} figure {quantity} of {cell}) at {corner}")

        # check every row on the figure
        first_row, first = found[0]
        unit = UNITS.get(quantity.rsplit("_", 1)[-1])
        for row, value in found:
            where = f"{self.source}:{value.line}: row {row.name}"
            if value.number != first.number:
                raise StudyError(f"{where} gives {value.text} at {corner}, and row {first_row.name} gives {first.text}")
            if value.unit and unit and value.unit != unit:
                raise StudyError(f"{where} is in {value.unit!r}, and the figure {quantity} is in {unit}")
            if value.netlist != LAYOUT:
                raise StudyError(f"{where} was simulated on the {value.netlist or 'unnamed'} netlist, and the study "
                                 f"compares the extracted ones; build the layout and run {ORIGIN} again")
        return first


def read_gate(folder, cell, corners):
    path = Path(folder) / f"{cell}-extracted" / "sizing.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing; make decks writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise StudyError(f"{path} is not valid JSON: {error}") from None

    # find the one predicted stage
    found = report.get("cells", {}).get(cell) if isinstance(report, dict) else None
    if not isinstance(found, dict):
        raise StudyError(f"{path} has no cell {cell}")
    stages = [stage for stage in found.get("stages", []) if isinstance(stage, dict) and stage.get("prediction")]
    if len(stages) != 1:
        raise StudyError(f"{path}: {cell} has {len(stages)} stages with a prediction, and the study takes exactly one")
    stage = stages[0]
    kind, output, enabling = stage.get("kind"), stage.get("output"), stage.get("enabling")
    inputs = stage.get("input_names")
    if kind not in GATES:
        raise StudyError(f"{path}: the predicted stage of {cell} is of kind {kind!r}, not one of {', '.join(GATES)}")
    if not isinstance(output, str) or not isinstance(enabling, str) or not output or not enabling:
        raise StudyError(f"{path}: the predicted stage of {cell} lacks its output or enabling level")
    if not isinstance(inputs, list) or not inputs or not all(isinstance(one, str) and one for one in inputs):
        raise StudyError(f"{path}: the predicted stage of {cell} has no list of input_names")

    # name each input as the benches spell it
    figures = {one: gate.figure_name(one) for one in inputs}
    if len(set(figures.values())) != len(inputs) or ALL in figures.values():
        raise StudyError(f"{path}: the inputs {', '.join(inputs)} of {cell} do not give distinct figure names")

    prediction, thresholds, forms = {}, {}, set()
    for corner in corners:
        where = f"{path}: {cell} at {corner}"
        predicted = stage["prediction"].get(corner) if isinstance(stage["prediction"], dict) else None
        levels = stage.get("thresholds", {}).get(corner) if isinstance(stage.get("thresholds"), dict) else None
        if not isinstance(predicted, dict):
            raise StudyError(f"{where}: the prediction has no corner {corner}")
        if not isinstance(levels, dict):
            raise StudyError(f"{where}: the thresholds have no corner {corner}")

        # read the predicted ratios
        edges = predicted.get("inputs")
        if not isinstance(edges, dict) or set(edges) != set(inputs):
            raise StudyError(f"{where}: the prediction's inputs are not exactly {', '.join(inputs)}")
        cases = {figures[one]: edges[one] for one in inputs} | {ALL: predicted.get("all")}
        ratios = {}
        for figure, edge in cases.items():
            if not isinstance(edge, dict):
                raise StudyError(f"{where}: the prediction has no edges for {figure}")
            ratios[figure] = (positive(edge.get("ratio"), f"{where}: ratio of {figure}"),
                              positive(edge.get("ratio_uncorrected"), f"{where}: ratio_uncorrected of {figure}"))
        wiring = predicted.get("wiring")
        if not isinstance(wiring, bool):
            raise StudyError(f"{where}: the prediction's wiring is not true or false")
        prediction[corner] = {"load_f": number(predicted.get("load_f"), f"{where}: load_f"),
                              "wiring": wiring, "ratios": ratios}

        # read the formula thresholds
        first = levels.get("v1_v")
        if not isinstance(first, dict) or set(first) != set(inputs):
            raise StudyError(f"{where}: the thresholds' v1_v does not hold exactly {', '.join(inputs)}")
        values = {figures[one]: number(first[one], f"{where}: v1_v of {one}") for one in inputs}
        values[ALL] = number(levels.get("vn_v"), f"{where}: vn_v")
        printed = None
        if kind == "nor":
            first = levels.get("v1_printed_v")
            if not isinstance(first, dict) or set(first) != set(inputs):
                raise StudyError(f"{where}: the thresholds' v1_printed_v does not hold exactly {', '.join(inputs)}")
            printed = {figures[one]: number(first[one], f"{where}: v1_printed_v of {one}") for one in inputs}
            printed[ALL] = number(levels.get("vn_printed_v"), f"{where}: vn_printed_v")
        form = levels.get("form")
        if not isinstance(form, str) or not form:
            raise StudyError(f"{where}: the thresholds name no form")
        forms.add(form)
        thresholds[corner] = {"formula": values, "printed": printed}

    if len(forms) != 1:
        raise StudyError(f"{path}: {cell} gives its thresholds in the forms {', '.join(sorted(forms))} "
                         "at different corners")
    return Gate(cell=cell, kind=kind, output=output, inputs=inputs, figures=figures, enabling=enabling,
                form=forms.pop(), prediction=prediction, thresholds=thresholds)


def judge(gate, corner, figures):
    ratios = gate.prediction[corner]["ratios"]
    cases = []
    for label, figure in [*((one, gate.figures[one]) for one in gate.inputs), (ALL, ALL)]:
        tplh = figures.value("risefall", gate.cell, f"tplh_{figure}_ps", corner)
        tphl = figures.value("risefall", gate.cell, f"tphl_{figure}_ps", corner)
        for value, edge in ((tplh, "t_pLH"), (tphl, "t_pHL")):
            if value.number <= 0:
                raise StudyError(f"{figures.source}:{value.line}: {edge} of {gate.cell} with {label} switching at "
                                 f"{corner} is {value.text} ps, which is not a delay")
        cases.append(Switching(label, tplh, tphl, *ratios[figure]))

    singles, together = cases[:-1], cases[-1]
    row = figures.binding(gate.cell)
    verdict = Verdict(gate=gate, corner=corner, singles=singles, together=together, worst=pick_worst(singles),
                      binding=figures.value("risefall", gate.cell, BINDING, corner, [row]), row=row)

    # The delays come rounded as printed, so the bench's own figure may differ by what that rounding moves.
    allowed = max(case.rounding for case in singles) + half_unit(verdict.binding.text) + 1e-9
    if abs(verdict.judged - verdict.binding.number) > allowed:
        raise StudyError(f"{gate.cell} at {corner}: row {row.name} holds {BINDING} = {verdict.binding.text}, and the "
                         f"delays with the deck's ratios give {verdict.judged:.4f} (rounding allows {allowed:.4f})")
    return verdict


def measure_thresholds(gate, corner, figures):
    found = []
    formula, printed = gate.thresholds[corner]["formula"], gate.thresholds[corner]["printed"]
    for label, figure, quantity in [*((one, gate.figures[one], f"v1_{gate.figures[one]}_v") for one in gate.inputs),
                                    (ALL, ALL, "vn_v")]:
        simulated = figures.value("vth", gate.cell, quantity, corner)
        found.append(Threshold(label, formula[figure], printed[figure] if printed else None, simulated))
    return found


def signed(value, digits):
    rounded = round(value, digits)
    return f"{0.0:.{digits}f}" if rounded == 0 else f"{rounded:+.{digits}f}"


def plain(value, digits):
    return f"{value:.{digits}f}"


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table(header, lines):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(rows)


def describe(gate):
    held = {"high": "held high", "low": "held low"}.get(gate.enabling, f"held at the {gate.enabling} level")
    return (f"{gate.cell} is a {len(gate.inputs)}-input {gate.kind.upper()} with output {gate.output} and inputs "
            f"{listed(gate.inputs)}. The inputs that do not switch are {held}.")


def provenance(figures, config, kinds):
    benches = [bench for bench in figures.benches() if kind_of(bench) in kinds]
    return (f"`{ORIGIN}` wrote this page. It runs `signoff sim {shown(config)}` on the benches {listed(benches)}, "
            f"and then `python -m benches.study.tables`, which reads the simulated figures from that run's "
            f"spec/values.csv and the formula figures from the sizing deck's sizing.json on each extracted netlist")


def thresholds_page(gates, corners, figures, config, measured):
    lines = ["# Switching thresholds, formula against simulation", ""]
    lines.append(
        f"The sizing deck computes the switching thresholds of {listed(gate.cell for gate in gates)} from the "
        "equivalent-inverter formulas of Static CMOS Logic Circuits, Section 4.4. V_1 is the threshold with one "
        "input switching and the others at the enabling level, and V_n the threshold with every input switching "
        "together. The vth testbench finds both by a DC sweep of the extracted netlist at "
        f"{listed(corners)}, as the input voltage at which V_out = V_in, so no load and no input slew apply. "
        f"{provenance(figures, config, ('vth',))}. The difference is the simulated threshold less the formula's, "
        "in mV, and no limit applies to it.")

    for gate in gates:
        lines += ["", f"## {gate.cell}", "", describe(gate)]
        rows = []
        for corner in corners:
            for found in measured[(gate.cell, corner)]:
                label = "V_n, all together" if found.label == ALL else f"V_1, {found.label} switching"
                line = [corner, label, plain(found.formula, 4)]
                if found.printed is not None:
                    line.append(plain(found.printed, 4))
                line.append(plain(found.simulated.number, 4))
                line.append(signed((found.simulated.number - found.formula) * 1e3, 1))
                if found.printed is not None:
                    line.append(signed((found.simulated.number - found.printed) * 1e3, 1))
                rows.append(line)
        if gate.thresholds[corners[0]]["printed"] is None:
            header = ["Corner", "Threshold", "Formula (V)", "Simulated (V)", "Difference (mV)"]
        else:
            lines += ["", f"The {gate.form} form of the formulas, which has (V_DD + V_TP), is the judged one and "
                      "the one that the sizing deck uses. The NOR page of the same section prints V_1 and V_n with "
                      "(V_DD - V_TP). The deck gives that form's values beside the judged ones, and they are shown "
                      "here for comparison only."]
            form = gate.form.capitalize()
            header = ["Corner", "Threshold", f"{form} form (V)", "NOR page form (V)", "Simulated (V)",
                      f"Difference from {gate.form} (mV)", "Difference from NOR page (mV)"]
        lines += ["", table(header, rows)]
    return "\n".join(lines) + "\n"


def risefall_page(gates, corners, figures, config, verdicts):
    loads = {f"{verdict.gate.prediction[verdict.corner]['load_f'] * 1e15:g}" for verdict in verdicts}
    load = f"the load of the sizing deck's prediction ({loads.pop()} fF)" if len(loads) == 1 else \
        "the load of the sizing deck's prediction, given per gate and corner below"
    rows = list({verdict.row.name: verdict.row for verdict in verdicts}.values())
    abouts = list(dict.fromkeys(row.about for row in rows))
    if len(abouts) == 1:
        conditions = f"The specification's row states the conditions as \"{abouts[0]}\"."
    else:
        conditions = " ".join(f"Row {row.name} states its conditions as \"{row.about}\"." for row in rows)

    lines = ["# Rise and fall delay ratio, formula against simulation", ""]
    lines.append(
        f"The sizing deck predicts the delay ratio t_pLH/t_pHL of {listed(gate.cell for gate in gates)} from the "
        "step-input delay formulas of Static CMOS Logic Circuits, Section 4.4, once with the Elmore correction of "
        "its stacks and once without. The risefall testbench simulates the extracted netlist at "
        f"{listed(corners)} with each input switching alone and then with every input switching together, and the "
        f"output carries {load}. {conditions} {provenance(figures, config, ('risefall',))}. "
        "The error is (predicted - simulated) / simulated.")

    # verdict per gate and corner
    files = {}
    for row in rows:
        files.setdefault(row.source, []).append(row.name)
    sources = listed(f"{'rows' if len(names) > 1 else 'row'} {listed(names)} of {source}"
                     for source, names in files.items())
    lines += ["", "## Verdict", "",
              "The judged figure is the largest |error| of the corrected prediction over the single inputs, at each "
              f"corner. Its limit comes from the {sources}. The binding row column is the figure that the "
              "testbench printed, which agrees with the one recomputed from the delays and the deck's ratios within "
              "rounding.", ""]
    summary = []
    for verdict in verdicts:
        femtofarads = verdict.gate.prediction[verdict.corner]["load_f"] * 1e15
        summary.append([verdict.gate.cell, verdict.corner, f"{femtofarads:g}", verdict.worst.label,
                        plain(verdict.judged, 2), plain(verdict.binding.number, 2), f"{verdict.limit:g}",
                        "missed" if verdict.missed else "met"])
    lines.append(table(["Gate", "Corner", "Load (fF)", "Worst input", "Judged error (%)", "Binding row (%)",
                        "Limit (%)", "Result"], summary))

    missed = [verdict for verdict in verdicts if verdict.missed]
    if missed:
        lines += ["", "These are listed misses:", ""]
        for verdict in missed:
            worst = verdict.worst
            side = "above" if worst.error > 0 else "below"
            lines.append(f"- {verdict.gate.cell} misses the limit at {verdict.corner}. With input {worst.label} "
                         f"switching, the corrected prediction of {plain(worst.predicted, 4)} is "
                         f"{plain(abs(worst.error), 2)} % {side} the simulated ratio of {plain(worst.simulated, 4)}, "
                         f"and the limit is {verdict.limit:g} %.")
    else:
        lines += ["", "Every gate meets its limit at every corner."]

    # delays per gate
    for gate in gates:
        text = describe(gate)
        bare = [corner for corner in corners if not gate.prediction[corner]["wiring"]]
        if bare:
            text += (f" The deck found no wiring capacitance in its extracted netlist at {listed(bare)}, so the "
                     "Elmore correction there counts device capacitance only.")
        lines += ["", f"## {gate.cell}", "", text]
        rows = []
        for verdict in (one for one in verdicts if one.gate is gate):
            for case in [*verdict.singles, verdict.together]:
                label = "all together" if case.label == ALL else case.label
                rows.append([verdict.corner, label, plain(case.tplh.number, 2), plain(case.tphl.number, 2),
                             plain(case.simulated, 4), plain(case.predicted, 4), signed(case.error, 2),
                             plain(case.predicted_uncorrected, 4), signed(case.error_uncorrected, 2)])
        header = ["Corner", "Switching", "t_pLH (ps)", "t_pHL (ps)", "Simulated ratio", "Predicted, Elmore",
                  "Error, Elmore (%)", "Predicted, no correction", "Error, no correction (%)"]
        lines += ["", table(header, rows)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.study.tables",
                                     description="Write the threshold and rise/fall study tables.")
    parser.add_argument("--values", required=True, type=Path, help="spec/values.csv of the signoff sim run")
    parser.add_argument("--sizing", required=True, type=Path,
                        help="folder of the sizing deck's runs, holding CELL-extracted/sizing.json")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration that holds the rows")
    parser.add_argument("--cells", help="cells to tabulate, with commas between them (default: every cell with rows)")
    parser.add_argument("--out", required=True, type=Path, help="output folder, for example build/study")
    args = parser.parse_args(argv)

    try:
        # read the runs
        rows, corners = read_config(args.config)
        values = read_values(args.values)
        figures = Figures(rows, values, corners, args.config, args.values)
        cells = args.cells.split(",") if args.cells else figures.cells()
        if not cells or not all(cells):
            raise StudyError(f"{args.values} holds no row of a risefall or vth bench, and no cell was named")
        print(f"study: {len(values)} values from {args.values}, cells {', '.join(cells)}, "
              f"corners {', '.join(corners)}")
        gates = [read_gate(args.sizing, cell, corners) for cell in cells]

        # compare at each corner
        verdicts, measured = [], {}
        for gate in gates:
            for corner in corners:
                measured[(gate.cell, corner)] = measure_thresholds(gate, corner, figures)
                verdict = judge(gate, corner, figures)
                verdicts.append(verdict)
                print(f"study: {gate.cell} at {corner}: worst input {verdict.worst.label}, "
                      f"{verdict.judged:.2f} % against {verdict.limit:g} %, {'missed' if verdict.missed else 'met'}")

        pages = {"thresholds.md": thresholds_page(gates, corners, figures, args.config, measured),
                 "risefall.md": risefall_page(gates, corners, figures, args.config, verdicts)}
    except StudyError as error:
        print(f"study: cannot run: {error}", file=sys.stderr)
        return 2

    # write both pages
    args.out.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (args.out / name).write_text(pages[name])
        print(f"study: wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
