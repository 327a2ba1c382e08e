# Characterisation view cases

import itertools
from pathlib import Path

KIT_LIBERTY = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
HERE = Path(__file__).resolve().parent
VERILOG_PLAIN = HERE / "nand3_case.v"
VERILOG_WITH_SPECIFY = HERE / "nand3_case_specify.v"

INPUTS = ("A", "B", "C")
SIZE = 7

# Fall delays are set to 3.2 times the rise delays, so a swapped pair is obvious
FALL_OVER_RISE = 3.2


def grid(base, slew_step, load_step):
    return [[base + slew_step * row + load_step * column for column in range(SIZE)]
            for row in range(SIZE)]


def arc(related, offset):
    rise = grid(0.011 + offset, 0.0173, 0.131 / 3)
    return {
        "related_pin": related,
        "timing_sense": "negative_unate",
        "cell_rise": rise,
        "cell_fall": [[FALL_OVER_RISE * value for value in row] for row in rise],
        "rise_transition": grid(0.017 + offset, 0.021, 0.16),
        "fall_transition": grid(0.034 + offset, 0.025, 0.31),
    }


def power_arc(related, offset):
    return {
        "related_pin": related,
        "rise_power": grid(0.0011 + offset, 0.0004, 0.00002),
        "fall_power": grid(0.0009 + offset, 0.0003, 0.00001),
    }


def leakage():
    states = {}
    for number, levels in enumerate(itertools.product((False, True), repeat=len(INPUTS))):
        when = "&".join(name if level else "!" + name for name, level in zip(INPUTS, levels))
        states[when] = 45.0 + 25.125 * number
    return states


def nand3_cell(name="nand3_sym_1"):
    return {
        "name": name,
        "area": 9.072,
        "power_pin": "VDD",
        "ground_pin": "VSS",
        "leakage": leakage(),
        "inputs": {pin: {"capacitance": 0.0029 + 0.0001 * index,
                         "rise_capacitance": 0.00295 + 0.0001 * index,
                         "fall_capacitance": 0.0028 + 0.0001 * index}
                   for index, pin in enumerate(INPUTS)},
        "outputs": {"Y": {
            "function": "!(A&B&C)",
            "max_capacitance": 0.3,
            "timing": [arc(pin, 0.004 * index) for index, pin in enumerate(INPUTS)],
            "internal_power": [power_arc(pin, 0.0001 * index) for index, pin in enumerate(INPUTS)],
        }},
    }


def library_data(name="clerva_case_typ_1p20V_25C"):
    return {
        "name": name,
        "kit_liberty": str(KIT_LIBERTY),
        "vdd": 1.2,
        "temperature": 25,
        "process": 1,
        "delay_template": "TIMING_DELAY_7x7ds1",
        "power_template": "POWER_7x7ds1",
        "cells": [nand3_cell()],
    }
