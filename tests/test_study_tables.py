# Study table tests

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.study import tables

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "study"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CANNOT_RUN = "study: cannot run:"


def run_tables(folder, out, *extra, values=None, sizing=None, config=None):
    command = [sys.executable, "-m", "benches.study.tables",
               "--values", str(values or folder / "values.csv"),
               "--sizing", str(sizing or folder / "sizing"),
               "--config", str(config or folder / "config.toml"),
               "--out", str(out), *map(str, extra)]
    print("running", " ".join(command[3:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def pages(out):
    return {name: (out / name).read_text() for name in tables.OUTPUTS}


def table_lines(text):
    return [line for line in text.splitlines() if line.startswith("| ")]


def edit_values(folder, change):
    path = folder / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def edit_sizing(folder, cell, change):
    path = folder / "sizing" / f"{cell}-extracted" / "sizing.json"
    report = json.loads(path.read_text())
    change(report["cells"][cell]["stages"][-1])
    path.write_text(json.dumps(report))


def set_value(row, corner, text):
    def change(lines):
        found = [index for index, line in enumerate(lines) if line.startswith(f"{row},{corner},")]
        assert len(found) == 1, (row, corner)
        fields = lines[found[0]].split(",")
        fields[2] = text
        lines[found[0]] = ",".join(fields)
        return lines
    return change


def assert_cannot_run(result, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert CANNOT_RUN in result.stderr
    for word in words:
        assert word in result.stderr, word


def switching(label, predicted):
    value = tables.Value(1.0, "1.0", "ps", "layout", 0)
    return tables.Switching(label, value, value, predicted, predicted)


# worked by hand from tests/cases/study: ratio = t_pLH/t_pHL, error = (predicted - ratio)/ratio
# nand2_case typ, B: 44/40 = 1.1, (1.21 - 1.1)/1.1 = +10 %, (1.0 - 1.1)/1.1 = -9.09 %
# nand2_case slow, A: 60/50 = 1.2, (1.37988 - 1.2)/1.2 = +14.99 %, (1.08 - 1.2)/1.2 = -10 %
# nor2_case typ, D0: 80/40 = 2.0, (2.3002 - 2.0)/2.0 = +15.01 %, (1.5 - 2.0)/2.0 = -25 %
# nor2_case slow, all: 100/40 = 2.5, (2.5 - 2.5)/2.5 = 0 %, (2.0 - 2.5)/2.5 = -20 %
HAND_DELAYS = [
    f"| {TYPICAL} | B | 44.00 | 40.00 | 1.1000 | 1.2100 | +10.00 | 1.0000 | -9.09 |",
    f"| {SLOW} | A | 60.00 | 50.00 | 1.2000 | 1.3799 | +14.99 | 1.0800 | -10.00 |",
    f"| {TYPICAL} | D0 | 80.00 | 40.00 | 2.0000 | 2.3002 | +15.01 | 1.5000 | -25.00 |",
    f"| {SLOW} | all together | 100.00 | 40.00 | 2.5000 | 2.5000 | 0.00 | 2.0000 | -20.00 |",
]

# worst single input: nand2_case B (10 > 4) and A (14.99 > 10); nor2_case D0 (15.01 > 8) and D[1] (12 > 10)
HAND_VERDICTS = [
    f"| nand2_case | {TYPICAL} | 10 | B | 10.00 | 10.00 | 15 | met |",
    f"| nand2_case | {SLOW} | 10 | A | 14.99 | 14.99 | 15 | met |",
    f"| nor2_case | {TYPICAL} | 10 | D0 | 15.01 | 15.01 | 15 | missed |",
    f"| nor2_case | {SLOW} | 10 | D[1] | 12.00 | 12.00 | 15 | met |",
]

# simulated less formula in mV: 0.5632 - 0.55, 0.4987 - 0.50, and the NOR against both forms
HAND_THRESHOLDS = [
    f"| {TYPICAL} | V_1, A switching | 0.5500 | 0.5632 | +13.2 |",
    f"| {SLOW} | V_1, B switching | 0.5000 | 0.4987 | -1.3 |",
    f"| {SLOW} | V_n, all together | 0.5600 | 0.5550 | -5.0 |",
    f"| {TYPICAL} | V_1, D[1] switching | 0.4000 | 0.4500 | 0.4260 | +26.0 | -24.0 |",
    f"| {TYPICAL} | V_n, all together | 0.3500 | 0.3900 | 0.3387 | -11.3 | -51.3 |",
]


def test_hand_worked_tables(case, tmp_path):
    result = run_tables(case, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    found = pages(tmp_path / "out")
    delays = table_lines(found["risefall.md"])
    for line in HAND_DELAYS + HAND_VERDICTS:
        assert line in delays, line
    thresholds = table_lines(found["thresholds.md"])
    for line in HAND_THRESHOLDS:
        assert line in thresholds, line
    assert len([line for line in thresholds if " switching " in line or "all together" in line]) == 12


def test_corner_repeated_to_add_its_liberty(case, tmp_path):
    # a [[corner]] of a locked name in the configuration adds its lib and is no second corner
    text = (case / "config.toml").read_text()
    (case / "config.toml").write_text(text + f'\n[[corner]]\nname = "{TYPICAL}"\nlib = ["lib/typical.lib"]\n')
    result = run_tables(case, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    thresholds = table_lines(pages(tmp_path / "out")["thresholds.md"])
    print("threshold rows with a corner repeated:", len(thresholds))
    assert len([line for line in thresholds if " switching " in line or "all together" in line]) == 12


def test_pages_name_their_run_and_sources(case, tmp_path):
    assert run_tables(case, tmp_path / "out").returncode == 0
    for name, text in pages(tmp_path / "out").items():
        print(name, text.splitlines()[2][:200])
        assert "`make study`" in text
        assert "spec/values.csv" in text and "sizing.json" in text
        assert "Static CMOS Logic Circuits, Section 4.4" in text
    found = pages(tmp_path / "out")
    assert "0.1 ns input slew" in found["risefall.md"] and "(10 fF)" in found["risefall.md"]
    assert "no load and no input slew" in found["thresholds.md"]
    assert "general form of the formulas" in found["thresholds.md"]
    assert "NOR page form (V)" in found["thresholds.md"]
    assert "risefall_prediction_nand2_case and risefall_prediction_nor2_case of tests/cases/study/limits.toml" \
        in found["risefall.md"]


def test_miss_listed_and_inside_not(case, tmp_path):
    assert run_tables(case, tmp_path / "out").returncode == 0
    text = pages(tmp_path / "out")["risefall.md"]
    misses = [line for line in text.splitlines() if line.startswith("- ")]
    print(misses)
    assert misses == [f"- nor2_case misses the limit at {TYPICAL}. With input D0 switching, the corrected prediction "
                      "of 2.3002 is 15.01 % above the simulated ratio of 2.0000, and the limit is 15 %."]
    assert not any("nand2_case" in line for line in misses)


def test_no_miss_says_so(case, tmp_path):
    edit_sizing(case, "nor2_case", lambda stage: stage["prediction"][TYPICAL]["inputs"]["D0"].update(ratio=2.2998))
    edit_values(case, set_value("risefall_prediction_nor2_case", TYPICAL, "14.99"))
    assert run_tables(case, tmp_path / "out").returncode == 0
    text = pages(tmp_path / "out")["risefall.md"]
    assert "Every gate meets its limit at every corner." in text
    assert "missed" not in text


def test_worst_input_both_orders():
    small, large = switching("A", 1.04), switching("B", 0.88)
    assert tables.pick_worst([small, large]).label == "B"
    assert tables.pick_worst([large, small]).label == "B"
    above, below = switching("A", 1.10), switching("B", 0.95)
    assert tables.pick_worst([above, below]).label == "A"
    assert tables.pick_worst([below, above]).label == "A"


def test_worst_input_swapped_in_files(case, tmp_path):
    def swap(stage):
        edges = stage["prediction"][TYPICAL]["inputs"]
        edges["A"]["ratio"], edges["B"]["ratio"] = 1.1 * 1.1, 1.25 * 1.04

    # A now errs by +10 % and B by +4 %
    edit_sizing(case, "nand2_case", swap)
    edit_values(case, set_value("case_risefall_tplh_b_ps_nand2_case", TYPICAL, "50.0"))
    edit_values(case, set_value("case_risefall_tplh_a_ps_nand2_case", TYPICAL, "44.0"))
    assert run_tables(case, tmp_path / "out").returncode == 0
    lines = table_lines(pages(tmp_path / "out")["risefall.md"])
    assert f"| nand2_case | {TYPICAL} | 10 | A | 10.00 | 10.00 | 15 | met |" in lines


def test_all_inputs_never_judged(case, tmp_path):
    # every input together errs by -30 %, past the limit, and is shown but not judged
    edit_sizing(case, "nand2_case", lambda stage: stage["prediction"][TYPICAL]["all"].update(ratio=1.4))
    assert run_tables(case, tmp_path / "out").returncode == 0
    text = pages(tmp_path / "out")["risefall.md"]
    assert f"| {TYPICAL} | all together | 60.00 | 30.00 | 2.0000 | 1.4000 | -30.00 |" in text
    assert f"| nand2_case | {TYPICAL} | 10 | B | 10.00 | 10.00 | 15 | met |" in text


# nand2_case typ: the printed delays carry 0.05 ps, so B allows 100 x 1.1 x (0.05/44 + 0.05/40) = 0.2625,
# the largest of the two inputs, and a binding value of 10.3 adds 0.05: 0.3 is inside 0.3125, 0.4 is not
def test_cross_check_within_rounding(case, tmp_path):
    edit_values(case, set_value("risefall_prediction_nand2_case", TYPICAL, "10.3"))
    assert run_tables(case, tmp_path / "out").returncode == 0


def test_cross_check_disagreement(case, tmp_path):
    edit_values(case, set_value("risefall_prediction_nand2_case", TYPICAL, "10.4"))
    result = run_tables(case, tmp_path / "out")
    assert_cannot_run(result, "nand2_case", TYPICAL, "risefall_prediction_nand2_case", "10.4")
    assert not (tmp_path / "out").exists()


def test_cells_option(case, tmp_path):
    assert run_tables(case, tmp_path / "out", "--cells", "nor2_case").returncode == 0
    text = pages(tmp_path / "out")["thresholds.md"]
    assert "## nor2_case" in text and "## nand2_case" not in text


def test_repeats_exactly(case, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert run_tables(case, first).returncode == 0
    assert run_tables(case, second).returncode == 0
    assert pages(first) == pages(second)
    for text in pages(first).values():
        assert str(tmp_path) not in text and str(ROOT) not in text


def drop_line(prefix):
    return lambda lines: [line for line in lines if not line.startswith(prefix)]


VALUES_FAULTS = {
    "empty": (lambda lines: [], "does not begin with the line"),
    "header": (lambda lines: ["row,corner,value,unit,netlist"] + lines[1:], "does not begin with the line"),
    "short line": (lambda lines: lines + [f"case_vth_vn_v_nand2_case,{TYPICAL},0.6"], "cannot read the line"),
    "blank line": (lambda lines: lines[:5] + [""] + lines[5:], "cannot read the line"),
    "text value": (set_value("case_vth_vn_v_nand2_case", TYPICAL, "high"), "is not a number"),
    "nan value": (set_value("case_vth_vn_v_nand2_case", TYPICAL, "nan"), "is not a number"),
    "twice": (lambda lines: lines + [lines[1]], "appears twice"),
    "absent delay": (drop_line(f"case_risefall_tphl_b_ps_nand2_case,{TYPICAL},"), "case_risefall_tphl_b_ps_nand2_case"),
    "absent threshold": (drop_line(f"case_vth_v1_d_1__v_nor2_case,{SLOW},"), "case_vth_v1_d_1__v_nor2_case"),
    "absent binding": (drop_line(f"risefall_prediction_nor2_case,{SLOW},"), "risefall_prediction_nor2_case"),
    "other conditions": (lambda lines: [line.replace(f",{SLOW},", f",{SLOW} vdd=1.0,") for line in lines],
                         "not one of the corners"),
    "wrong unit": (lambda lines: [line.replace(",ps,", ",ns,") for line in lines], "is in 'ns'"),
    "schematic": (lambda lines: [line.replace(",layout", ",schematic") for line in lines], "schematic netlist"),
    "zero delay": (set_value("case_risefall_tphl_all_ps_nor2_case", SLOW, "0.0"), "is not a delay"),
    "no study rows": (lambda lines: [line for line in lines if line.startswith(("row,", "sizing_"))],
                      "holds no row of a risefall or vth bench"),
}


@pytest.mark.parametrize("fault", VALUES_FAULTS)
def test_values_faults(case, tmp_path, fault):
    change, words = VALUES_FAULTS[fault]
    edit_values(case, change)
    result = run_tables(case, tmp_path / "out")
    assert_cannot_run(result, words)
    assert not (tmp_path / "out").exists()


def test_values_missing(case, tmp_path):
    (case / "values.csv").unlink()
    assert_cannot_run(run_tables(case, tmp_path / "out"), "values.csv is missing")


def drop_key(*path):
    def change(stage):
        for key in path[:-1]:
            stage = stage[key]
        del stage[path[-1]]
    return change


def set_key(value, *path):
    def change(stage):
        for key in path[:-1]:
            stage = stage[key]
        stage[path[-1]] = value
    return change


SIZING_FAULTS = {
    "prediction corner": ("nand2_case", drop_key("prediction", SLOW), f"the prediction has no corner {SLOW}"),
    "threshold corner": ("nor2_case", drop_key("thresholds", TYPICAL), f"the thresholds have no corner {TYPICAL}"),
    "printed form": ("nor2_case", drop_key("thresholds", SLOW, "v1_printed_v"), "v1_printed_v"),
    "uncorrected ratio": ("nand2_case", drop_key("prediction", TYPICAL, "all", "ratio_uncorrected"),
                          "ratio_uncorrected of all"),
    "text ratio": ("nand2_case", set_key("1.2", "prediction", TYPICAL, "inputs", "A", "ratio"), "ratio of a"),
    "lost input": ("nand2_case", drop_key("prediction", TYPICAL, "inputs", "B"), "not exactly A, B"),
    "no vn": ("nand2_case", drop_key("thresholds", SLOW, "vn_v"), "vn_v is not a number"),
    "no input names": ("nor2_case", drop_key("input_names"), "no list of input_names"),
    "no prediction": ("nor2_case", drop_key("prediction"), "0 stages with a prediction"),
}


@pytest.mark.parametrize("fault", SIZING_FAULTS)
def test_sizing_faults(case, tmp_path, fault):
    cell, change, words = SIZING_FAULTS[fault]
    edit_sizing(case, cell, change)
    assert_cannot_run(run_tables(case, tmp_path / "out"), cell, words)
    assert not (tmp_path / "out").exists()


def test_sizing_missing(case, tmp_path):
    (case / "sizing" / "nor2_case-extracted" / "sizing.json").unlink()
    assert_cannot_run(run_tables(case, tmp_path / "out"), "nor2_case-extracted", "is missing", "make decks")


def test_sizing_garbled(case, tmp_path):
    path = case / "sizing" / "nand2_case-extracted" / "sizing.json"
    path.write_text(path.read_text()[:200])
    assert_cannot_run(run_tables(case, tmp_path / "out"), "is not valid JSON")


def test_config_lacks_a_row(case, tmp_path):
    text = (case / "config.toml").read_text()
    entry = '[[spec]]\nname = "case_vth_vn_v_nor2_case"\n'
    assert entry in text
    (case / "config.toml").write_text(text.replace(entry, '[[spec]]\nname = "case_vth_vn_v_nor2_case_gone"\n'))
    assert_cannot_run(run_tables(case, tmp_path / "out"), "no value of row case_vth_vn_v_nor2_case_gone")
    (case / "config.toml").write_text(text.replace(entry, entry.replace("[[spec]]", "[[gone]]")).replace(
        'figure = "vth_nor2_case.vn_v"', ""))
    assert_cannot_run(run_tables(case, tmp_path / "out"), "no row on the figure vn_v of the vth bench of nor2_case")


def test_config_lacks_the_limit(case, tmp_path):
    limits = (CASE / "limits.toml").read_text()
    (case / "limits.toml").write_text(limits.replace("max = 15\n", "stretch = true\n", 1))
    text = (case / "config.toml").read_text()
    (case / "config.toml").write_text(text.replace("tests/cases/study/limits.toml", str(case / "limits.toml")))
    assert_cannot_run(run_tables(case, tmp_path / "out"), "binding row", "nand2_case")


def test_config_missing(case, tmp_path):
    assert_cannot_run(run_tables(case, tmp_path / "out", config=case / "nothing.toml"), "nothing.toml is missing")


def test_cells_option_without_rows(case, tmp_path):
    assert_cannot_run(run_tables(case, tmp_path / "out", "--cells", "nokit_nand2"), "nokit_nand2")


def test_stages_without_a_prediction_are_passed_over(case, tmp_path):
    path = case / "sizing" / "nand2_case-extracted" / "sizing.json"
    report = json.loads(path.read_text())
    stages = report["cells"]["nand2_case"]["stages"]
    stages.insert(0, {"output": "YB", "kind": "inverter", "prediction": None, "thresholds": None})
    path.write_text(json.dumps(report))
    result = run_tables(case, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert pages(tmp_path / "out") == pages_of_clean_case(tmp_path)


def pages_of_clean_case(tmp_path):
    folder = tmp_path / "clean"
    shutil.copytree(CASE, folder)
    assert run_tables(folder, tmp_path / "clean_out").returncode == 0
    return pages(tmp_path / "clean_out")
