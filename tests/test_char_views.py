# Liberty and Verilog view tests

import copy
import importlib.util
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from char import liberty_writer
from char.liberty_writer import LibertyError, write_library
from char.verilog import VerilogError, fill_specify

ROOT = Path(__file__).resolve().parents[1]

SPEC = importlib.util.spec_from_file_location("view_cases", ROOT / "tests" / "cases" / "char" / "view_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SLEW_INDEX = 2
LOAD_INDEX = 4


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    data = cases.library_data()
    path = tmp_path_factory.mktemp("views") / f"{data['name']}.lib"
    write_library(data, path)
    return data, path


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written[1].read_text())


def output_pin(library):
    return library.get_group("cell", "nand3_sym_1").get_group("pin", "Y")


def arc_groups(pin, kind):
    return {group["related_pin"].value: group for group in pin.get_groups(kind)}


def test_read_back_values(written, library):
    data, path = written
    print(f"reading back {path.name} and checking one value in every table")
    expected_output = data["cells"][0]["outputs"]["Y"]
    pin = output_pin(library)
    checked = 0
    for kind, tables, key in (("timing", TIMING_TABLES, "timing"),
                              ("internal_power", POWER_TABLES, "internal_power")):
        groups = arc_groups(pin, kind)
        for position, arc in enumerate(expected_output[key]):
            for number, table in enumerate(tables):
                row, column = (position + number) % 7, (3 * position + number) % 7
                values = groups[arc["related_pin"]].get_group(table).get_array("values")
                assert values[row][column] == pytest.approx(arc[table][row][column], rel=1e-5), (table, arc["related_pin"])
                checked += 1
    print(f"  {checked} tables match")

    cell = library.get_group("cell", "nand3_sym_1")
    leakage = data["cells"][0]["leakage"]
    assert cell["cell_leakage_power"] == pytest.approx(sum(leakage.values()) / len(leakage), rel=1e-5)
    assert len(cell.get_groups("leakage_power")) == len(leakage)


def test_index_matches_kit(library):
    print(f"comparing every table index with the templates in {cases.KIT_LIBERTY.name}")
    kit = parse_liberty(cases.KIT_LIBERTY.read_text())
    templates = {"timing": kit.get_group("lu_table_template", "TIMING_DELAY_7x7ds1"),
                 "internal_power": kit.get_group("power_lut_template", "POWER_7x7ds1")}
    pin = output_pin(library)
    count = 0
    for kind, template in templates.items():
        for group in pin.get_groups(kind):
            for table in group.groups:
                assert table.args == template.args
                for index in ("index_1", "index_2"):
                    assert table.get_array(index).tolist() == template.get_array(index).tolist()
                count += 1
    print(f"  {count} tables use the kit's index")


def test_no_wire_load(written, library):
    print("checking that no wire_load group or attribute was written")
    names = {group.group_name for group in library.groups}
    assert not any(name.startswith("wire_load") for name in names), names
    assert "wire_load" not in written[1].read_text()


def test_non_finite_value_raises(tmp_path):
    print("writing a cell_rise table that holds NaN")
    data = cases.library_data()
    data["cells"][0]["outputs"]["Y"]["timing"][1]["cell_rise"][3][2] = math.nan
    with pytest.raises(LibertyError, match="not finite"):
        write_library(data, tmp_path / "nan.lib")


def test_wrong_shape_raises(tmp_path):
    print("writing a rise_power table with a row missing")
    data = cases.library_data()
    del data["cells"][0]["outputs"]["Y"]["internal_power"][0]["rise_power"][6]
    with pytest.raises(LibertyError, match="rows"):
        write_library(data, tmp_path / "short.lib")

    print("writing a cell_fall row one value short")
    data = cases.library_data()
    data["cells"][0]["outputs"]["Y"]["timing"][0]["cell_fall"][2].pop()
    with pytest.raises(LibertyError, match="row 2"):
        write_library(data, tmp_path / "narrow.lib")


def test_missing_template_raises(tmp_path):
    print("asking for a delay template the kit does not have")
    data = cases.library_data()
    data["delay_template"] = "TIMING_DELAY_9x9"
    with pytest.raises(LibertyError, match="TIMING_DELAY_9x9"):
        write_library(data, tmp_path / "template.lib")


def test_repeats_byte_for_byte(written, tmp_path):
    data, path = written
    print("writing the library again from a fresh read of the kit and comparing bytes")
    liberty_writer.parsed_kit.cache_clear()
    again = write_library(copy.deepcopy(data), tmp_path / path.name)
    assert again.read_bytes() == path.read_bytes()


def specify_line(arc):
    rise = arc["cell_rise"][SLEW_INDEX][LOAD_INDEX]
    fall = arc["cell_fall"][SLEW_INDEX][LOAD_INDEX]
    return f"({arc['related_pin']} => Y) = ({rise:.3f}, {fall:.3f});"


def test_fill_specify_point(written):
    data, path = written
    print(f"filling the specify block at slew index {SLEW_INDEX}, load index {LOAD_INDEX}")
    text = fill_specify(cases.VERILOG_PLAIN.read_text(), path, "nand3_sym_1", SLEW_INDEX, LOAD_INDEX)
    lines = [line.strip() for line in text.splitlines()]
    for arc in data["cells"][0]["outputs"]["Y"]["timing"]:
        rise = arc["cell_rise"][SLEW_INDEX][LOAD_INDEX]
        fall = arc["cell_fall"][SLEW_INDEX][LOAD_INDEX]
        assert fall > 2 * rise
        assert specify_line(arc) in lines, specify_line(arc)
        print(f"  {specify_line(arc)}")
    assert lines[0] == "// nand3_sym_1"
    assert "input transition 0.174 ns" in lines[1] and "output load 0.108 pF" in lines[1], lines[1]
    assert text.index("endspecify") < text.index("endmodule")


def test_fill_specify_idempotent(written):
    path = written[1]
    print("filling twice, and replacing an existing specify block")
    once = fill_specify(cases.VERILOG_PLAIN.read_text(), path, "nand3_sym_1", SLEW_INDEX, LOAD_INDEX)
    twice = fill_specify(once, path, "nand3_sym_1", SLEW_INDEX, LOAD_INDEX)
    assert once == twice

    replaced = fill_specify(cases.VERILOG_WITH_SPECIFY.read_text(), path, "nand3_sym_1", SLEW_INDEX, LOAD_INDEX)
    assert "9.999" not in replaced
    lines = [line.strip() for line in replaced.splitlines()]
    assert lines.count("specify") == 1 and lines.count("endspecify") == 1
    assert replaced.replace("// Old delays\n", "") == once


def test_fill_specify_errors(written):
    path = written[1]
    verilog = cases.VERILOG_PLAIN.read_text()
    print("asking for a cell that is not in the library")
    with pytest.raises(VerilogError, match="nand2_missing"):
        fill_specify(verilog, path, "nand2_missing", SLEW_INDEX, LOAD_INDEX)

    print("asking for a point outside the 7x7 table")
    with pytest.raises(VerilogError, match="no point"):
        fill_specify(verilog, path, "nand3_sym_1", 7, 0)

    print("passing Verilog without a module")
    with pytest.raises(VerilogError, match="no module"):
        fill_specify("// nand3_sym_1\n`timescale 1ns/10ps\n", path, "nand3_sym_1", SLEW_INDEX, LOAD_INDEX)
