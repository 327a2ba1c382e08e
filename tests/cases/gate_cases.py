# Gate bench cases

import json
import math
import os
from pathlib import Path

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
VDD = {TYPICAL: 1.2, SLOW: 1.08}
LOAD_F = 10e-15
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")

# NAND3 with a weak pull-down, so t_pHL is several times t_pLH; ports out of the usual order
NAND3 = "nand3_case"
NAND3_PORTS = ["VGND", "ZN", "IN2", "VPWR", "IN1", "IN3"]
NAND3_INPUTS = ["IN1", "IN2", "IN3"]
NAND3_N_UM = 0.5
NAND3_P_UM = 1.0
NAND3_TEXT = f"""* three-input NAND, pull-down stack from the output
.subckt {NAND3} {' '.join(NAND3_PORTS)}
XN1 ZN IN1 n1 VGND sg13_lv_nmos w={NAND3_N_UM}u l=0.13u ng=1 m=1
XN2 n1 IN2 n2 VGND sg13_lv_nmos w={NAND3_N_UM}u l=0.13u ng=1 m=1
XN3 n2 IN3 VGND VGND sg13_lv_nmos w={NAND3_N_UM}u l=0.13u ng=1 m=1
XP1 ZN IN1 VPWR VPWR sg13_lv_pmos w={NAND3_P_UM}u l=0.13u ng=1 m=1
XP2 ZN IN2 VPWR VPWR sg13_lv_pmos w={NAND3_P_UM}u l=0.13u ng=1 m=1
XP3 ZN IN3 VPWR VPWR sg13_lv_pmos w={NAND3_P_UM}u l=0.13u ng=1 m=1
C0 ZN VGND 0.5f
.ends {NAND3}
"""

# NOR2 with lower-case port names
NOR2 = "nor2_case"
NOR2_PORTS = ["b", "a", "vss", "qn", "vdd"]
NOR2_INPUTS = ["a", "b"]
NOR2_TEXT = f"""* two-input NOR
.subckt {NOR2} {' '.join(NOR2_PORTS)}
XN1 qn a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 qn b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 qn a p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XP2 p1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
C0 qn vss 0.3f
.ends {NOR2}
"""

# AND2: the NAND drives an inner net, and the port is an inverter's
AND2 = "and2_case"
AND2_TEXT = f"""* two-input AND, NAND and inverter
.subckt {AND2} A B Y VDD VSS
XN1 nb A n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XP1 nb A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 nb B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN3 Y nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP3 Y nb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
C0 nb VSS 0.2f
.ends {AND2}
"""

NETLISTS = {NAND3: NAND3_TEXT, NOR2: NOR2_TEXT, AND2: AND2_TEXT}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


def header_text(process="tt", temp=25, vdd=1.2):
    return (f".lib {pdk_root() / MODELS} mos_{process}\n"
            f".temp {temp:g}\n"
            f".param vdd={vdd:g}\n")


def edges(ratio):
    """Delays made up around the given ratio; the benches read only the ratio."""
    return {"t_plh_s": 50e-12 * ratio, "t_phl_s": 50e-12, "t_plh_uncorrected_s": 45e-12 * ratio,
            "t_phl_uncorrected_s": 45e-12, "tau_rise_s": 30e-12, "tau_fall_s": 30e-12,
            "ratio": ratio, "ratio_uncorrected": ratio}


def stage(kind, output, inputs, corners, ratios, v1, vn, load_f=LOAD_F):
    """A NAND or NOR stage as the sizing deck reports it, with the given figures at each corner."""
    return {
        "output": output,
        "kind": kind,
        "inputs": len(inputs),
        "input_names": list(inputs),
        "enabling": "high" if kind == "nand" else "low",
        "prediction": {corner: {"vdd_v": VDD[corner], "load_f": load_f, "wiring": True,
                                "inputs": {name: edges(ratios[name]) for name in inputs},
                                "all": edges(ratios["all"])} for corner in corners},
        "thresholds": {corner: {"v1_v": dict(v1), "vn_v": vn, "form": "general"} for corner in corners},
    }


def report(cell, stages, power, ground):
    return {"deck": "sizing", "cells": {cell: {"supplies": {"ground": list(ground), "power": list(power)},
                                               "wiring": True, "stages": list(stages)}}}


def nand3_report(corners=(TYPICAL, SLOW)):
    ratios = {"IN1": 0.30, "IN2": 0.33, "IN3": 0.36, "all": 2.0}
    v1 = {"IN1": 0.66, "IN2": 0.68, "IN3": 0.70}
    return report(NAND3, [stage("nand", "ZN", NAND3_INPUTS, corners, ratios, v1, 0.75)], ["VPWR"], ["VGND"])


# Measured output levels on the rails, for the settle and rail-to-rail checks
def settled_levels(vdd):
    return {"tphl": 50e-12, "tplh": 40e-12, "out_before_rise": vdd, "out_before_fall": 0.0, "out_end": vdd,
            "supply": vdd}


def swept_levels(vdd):
    return {"vm": vdd / 2, "out_max": vdd, "out_min": 0.0, "supply": vdd}


# Levels that no check may take as settled (MISSING drops the measure)
MISSING = "missing"
GARBLED_LEVELS = [MISSING, None, math.nan, math.inf, -math.inf, "1.2", True]


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def write_json(folder, name, data):
    return write(folder, name, json.dumps(data, indent=1) + "\n")
