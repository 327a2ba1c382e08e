# LEF macro reader tests

import os
from pathlib import Path

import pytest

from decks.common import DeckError
from decks.lefread import read_lef

ROOT = Path(__file__).resolve().parents[1]
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef")

LIBRARY = """\
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

LAYER Metal1
  TYPE ROUTING ;
  PITCH 0.42 ;
  PROPERTY LEF58_AREA "AREA 0.09 ; END" ;
END Metal1

# a comment, with END and MACRO in it
MACRO pair_1
  CLASS CORE ;
  FOREIGN pair_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PROPERTY CatenaDesignType "cell # with ; inside" ;
  PIN A
    DIRECTION INPUT ;
    use signal ;
    ANTENNAGATEAREA 0.1 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.575 0.335 1.785 ;
        RECT MASK 1 0.4 1.4 0.6 1.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.8 1.5 1.1 1.5 1.1 2.2 0.8 2.2 ;
      LAYER Metal2 ;
        RECT 0.8 1.5 1.1 2.2 ;
    END
  END B
  PIN VDD
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1.2 0.5 1.4 1.2 ;
  END
END pair_1

MACRO fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END fill_1

END LIBRARY
"""


def write(tmp_path, text, name="case.lef"):
    path = tmp_path / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


# Macros, pins and shapes

def test_library(tmp_path):
    macros = read_lef(write(tmp_path, LIBRARY))
    assert list(macros) == ["pair_1", "fill_1"]
    pair = macros["pair_1"]
    assert pair["size"] == (1.92, 3.78)
    assert list(pair["pins"]) == ["A", "B", "VDD"]
    assert macros["fill_1"] == {"size": (0.48, 3.78), "pins": {}}


def test_pin_use(tmp_path):
    pins = read_lef(write(tmp_path, LIBRARY))["pair_1"]["pins"]
    assert pins["A"]["use"] == "SIGNAL"
    assert pins["B"]["use"] == "SIGNAL"
    assert pins["VDD"]["use"] == "POWER"


def test_rect_corners_are_ordered(tmp_path):
    shapes = read_lef(write(tmp_path, LIBRARY))["pair_1"]["pins"]["A"]["shapes"]
    assert shapes == {"Metal1": [
        [(0.335, 1.575), (0.625, 1.575), (0.625, 1.785), (0.335, 1.785)],
        [(0.4, 1.4), (0.6, 1.4), (0.6, 1.6), (0.4, 1.6)],
    ]}


def test_polygon_and_layers(tmp_path):
    shapes = read_lef(write(tmp_path, LIBRARY))["pair_1"]["pins"]["B"]["shapes"]
    assert shapes["Metal1"] == [[(0.8, 1.5), (1.1, 1.5), (1.1, 2.2), (0.8, 2.2)]]
    assert len(shapes["Metal2"]) == 1


def test_obstruction_is_no_pin(tmp_path):
    pins = read_lef(write(tmp_path, LIBRARY))["pair_1"]["pins"]
    assert all((1.2, 0.5) not in shape for pin in pins.values() for layer in pin["shapes"].values() for shape in layer)


def test_missing_size(tmp_path):
    macros = read_lef(write(tmp_path, "MACRO bare\n  CLASS CORE ;\nEND bare\n"))
    assert macros["bare"]["size"] == (None, None)


# Real files

def test_kit_library():
    macros = read_lef(KIT_LEF / "sg13g2_stdcell.lef")
    assert len(macros) == 84
    inverter = macros["sg13g2_inv_1"]
    assert inverter["size"] == (1.44, 3.78)
    assert inverter["pins"]["VDD"]["use"] == "POWER"
    assert inverter["pins"]["VSS"]["use"] == "GROUND"
    assert inverter["pins"]["A"]["use"] == "SIGNAL"
    assert inverter["pins"]["A"]["shapes"]["Metal1"]


# The kit's tech LEF opens its via definitions with "Via", in mixed case
def test_kit_tech_lef_has_no_macro():
    with pytest.raises(DeckError, match="has no MACRO"):
        read_lef(KIT_LEF / "sg13g2_tech.lef")


def test_own_cell():
    macros = read_lef(ROOT / "cells" / "nand3_sym_1" / "nand3_sym_1.lef")
    cell = macros["nand3_sym_1"]
    assert cell["size"] == (2.4, 3.78)
    assert set(cell["pins"]) == {"A", "B", "C", "Y", "VDD", "VSS"}
    assert cell["pins"]["A"]["shapes"]["Metal1"] == [[(1.295, 1.575), (1.585, 1.575), (1.585, 1.89), (1.295, 1.89)]]


# Files that cannot be read

BROKEN = {
    "macro_cut": ("MACRO cut\n  SIZE 0.48 BY 3.78 ;\n  PIN A\n", "ends while END A is expected"),
    "macro_end_name": ("MACRO one\n  SIZE 0.48 BY 3.78 ;\nEND two\n", "MACRO one is not closed by END one"),
    "pin_end_name": ("MACRO one\n  PIN A\n  END B\nEND one\n", "PIN A is not closed by END A"),
    "size_without_by": ("MACRO one\n  SIZE 0.48 3.78 ;\nEND one\n", "SIZE lacks BY"),
    "size_word": ("MACRO one\n  CLASS CORE ;\n  SIZE wide BY 3.78 ;\nEND one\n", "'wide' is not a number"),
    "size_open": ("MACRO one\n  SIZE 0.48 BY 3.78\nEND one\n", "SIZE is not closed by ';'"),
    "use_open": ("MACRO one\n  PIN A\n    USE SIGNAL\n  END A\nEND one\n", "USE is not closed by ';'"),
    "rect_three": ("MACRO one\n  PIN A\n    PORT\n      LAYER Metal1 ;\n      RECT 0 0 1 ;\n    END\n  END A\nEND one\n",
                   "RECT needs four numbers"),
    "polygon_two": ("MACRO one\n  OBS\n    LAYER Metal1 ;\n    POLYGON 0 0 1 1 ;\n  END\nEND one\n",
                    "POLYGON needs three or more points"),
    "rect_before_layer": ("MACRO one\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n    END\n  END A\nEND one\n",
                          "RECT before any LAYER"),
    "stray_semicolon": ("VERSION 5.8 ;\n;\nMACRO one\nEND one\n", "a stray ';'"),
    "end_outside": ("END UNITS\nMACRO one\nEND one\n", "END outside a block"),
    "site_cut": ("SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\n", "ends while END CoreSite is expected"),
    "no_macro": ("VERSION 5.8 ;\nEND LIBRARY\n", "has no MACRO"),
    "comments_only": ("# MACRO one\n# END one\n", "has no MACRO"),
    "not_text": (bytes([0x4d, 0x41, 0xff, 0xfe, 0x80, 0x00]), "cannot be read"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_broken(tmp_path, name):
    text, message = BROKEN[name]
    path = write(tmp_path, text)
    with pytest.raises(DeckError) as error:
        read_lef(path)
    assert message in str(error.value)
    assert str(path) in str(error.value)


def line_named(tmp_path, name):
    with pytest.raises(DeckError) as error:
        read_lef(write(tmp_path, BROKEN[name][0]))
    return str(error.value).split(", line ")[1].split(":")[0]


@pytest.mark.parametrize("name, line", [("size_word", "3"), ("size_without_by", "2")])
def test_line_of_a_bad_token(tmp_path, name, line):
    assert line_named(tmp_path, name) == line


# The line named is that of the faulty statement, also when the fault ends its line
@pytest.mark.parametrize("name, line", [("rect_three", "5"), ("stray_semicolon", "2")])
def test_line_of_a_bad_statement(tmp_path, name, line):
    assert line_named(tmp_path, name) == line


def test_missing_file(tmp_path):
    with pytest.raises(DeckError, match="cannot be read"):
        read_lef(tmp_path / "missing.lef")
