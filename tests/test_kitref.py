# Kit counterparts through our characteriser

import os
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
KITREF = ROOT / "signoff" / "kitref.toml"
LIMITS = ROOT / "signoff" / "clerva.limits.toml"
CELLS = ("sg13g2_nand3_1", "sg13g2_nor3_1")


def corners(path):
    return [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
            for corner in tomllib.loads(path.read_text())["corner"]]


def body(path):
    """Netlist lines without comments or blank lines."""
    return [line.rstrip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_kitref_corners_equal_the_locked_ones():
    print("kitref corners:", corners(KITREF))
    assert corners(KITREF) == corners(LIMITS)


def test_characterised_netlist_is_the_one_signoff_simulates():
    # signoff's logic check on the kit cells writes the netlists it simulates
    for cell in CELLS:
        assert (ROOT / "build" / "kitref" / "kitref_typ_1p20V_25C.lib").is_file(), "run make kitref first"
    result = subprocess.run(["signoff", "run", str(KITREF.relative_to(ROOT)), "--only", "logic"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout[-600:])
    for cell in CELLS:
        ours = ROOT / "build" / "extracted" / f"{cell}.spice"
        simulated = ROOT / "build" / "signoff" / "kitref" / "netlists" / f"{cell}.spice"
        assert ours.is_file(), f"{ours} is missing; run make kitref"
        assert simulated.is_file(), f"signoff wrote no {simulated}"
        print(f"{cell}: {len(body(ours))} netlist lines compared")
        assert body(ours) == body(simulated)


# Ours-to-kit delay ratios against a second simulation

RAMP_NS = 0.1 / 0.6
EDGES_NS = (1.0, 5.0)
STOP_NS = 9.0
RATIO_TOLERANCE = 0.10
LOAD_COPIES = 4


def second_simulation(cell, counterpart, folder):
    """Worst rise and fall delay of each cell, each input driven by one ramp into four copies of the kit cell."""
    from benches.gate import spiceinit
    from benches.ratio.fit import kit_files

    model, _ = kit_files()
    network = tomllib.loads((ROOT / "cells" / cell / "policy.toml").read_text())["network"]
    level = "high" if network == "nand" else "low"
    ports = {}
    for name in (cell, counterpart):
        for line in (ROOT / "build" / "extracted" / f"{name}.spice").read_text().splitlines():
            if line.lower().startswith(".subckt"):
                ports[name] = line.split()[2:]
    lines = [f"* ours-to-kit ratio of {cell}", f".lib '{model}' mos_tt",
             f".include '{ROOT / 'build' / 'extracted' / f'{cell}.spice'}'",
             f".include '{ROOT / 'build' / 'extracted' / f'{counterpart}.spice'}'",
             ".temp 25", "vdd vdd 0 1.2", "vhigh high 0 1.2", "vlow low 0 0",
             f"vin in 0 pwl(0 0 {EDGES_NS[0]}n 0 {EDGES_NS[0] + RAMP_NS:.4f}n 1.2 {EDGES_NS[1]}n 1.2 "
             f"{EDGES_NS[1] + RAMP_NS:.4f}n 0)"]
    inputs = ("A", "B", "C")
    for name in (cell, counterpart):
        for pin in inputs:
            out = f"y_{name}_{pin}"
            nets = {port: level for port in inputs} | {pin: "in", "Y": out, "VDD": "vdd", "VSS": "0"}
            lines.append(f"x_{name}_{pin} " + " ".join(nets[port] for port in ports[name]) + f" {name}")
            for copy in range(LOAD_COPIES):
                load = {port: level for port in inputs} | {"A": out, "Y": f"z_{name}_{pin}_{copy}", "VDD": "vdd",
                                                             "VSS": "0"}
                lines.append(f"x_load_{name}_{pin}_{copy} " + " ".join(load[port] for port in ports[counterpart])
                             + f" {counterpart}")
            lines += [f".meas tran fall_{name}_{pin} trig v(in) val=0.6 rise=1 targ v({out}) val=0.6 fall=1",
                      f".meas tran rise_{name}_{pin} trig v(in) val=0.6 fall=1 targ v({out}) val=0.6 rise=1"]
    lines += [".option method=gear reltol=1e-4", f".tran 1p {STOP_NS}n 0 5p", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    (folder / "ratio.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-800:]
    values = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith(("rise_", "fall_")):
            values[words[0].lower()] = float(words[2])
    worst = {}
    for name in (cell, counterpart):
        for edge in ("rise", "fall"):
            found = [values[f"{edge}_{name}_{pin}".lower()] for pin in inputs]
            worst[(name, edge)] = max(found)
    return {edge: worst[(cell, edge)] / worst[(counterpart, edge)] for edge in ("rise", "fall")}


def test_ours_to_kit_ratios_against_a_second_simulation(tmp_path):
    from char.datasheet import fanout_load, open_cell, ratios

    for cell, counterpart in (("nand3_sym_1", "sg13g2_nand3_1"), ("nor3_sym_1", "sg13g2_nor3_1")):
        corner = "typ_1p20V_25C"
        kit = (str(ROOT / "build" / "kitref" / "kitref_{corner}.lib"), counterpart)
        load = fanout_load(open_cell(kit[0], counterpart, corner))
        tables = ratios((str(ROOT / "lib" / "clerva_{corner}.lib"), cell), kit, corner, 0.1, load)
        simulated = second_simulation(cell, counterpart, tmp_path / cell)
        print(f"{cell}: load {load * 1000:.2f} fF, tables {tables}, second simulation {simulated}")

        # a swapped edge moves each ratio by more than the tolerance
        assert abs(simulated["rise"] / simulated["fall"] - 1) > 3 * RATIO_TOLERANCE
        for edge in ("rise", "fall"):
            assert tables[edge] == pytest.approx(simulated[edge], rel=RATIO_TOLERANCE)
