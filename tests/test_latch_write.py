# DICE latch write and hold bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

from benches.ratio.fit import kit_files

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
CDL = ROOT / "cells" / "dice_latch_1" / "dice_latch_1.cdl"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def spice(tmp_path, drop=(), rename=None):
    """The schematic with its kit devices as subcircuit calls, some devices left out or a net renamed."""
    lines = []
    for line in CDL.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0].startswith("M"):
            line = "X" + line
        if rename:
            line = re.sub(rf"\b{rename[0]}\b", rename[1], line)
        lines.append(line)
    path = tmp_path / "latch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench(tmp_path, netlist):
    model, _ = kit_files()
    header = tmp_path / "header.spice"
    header.write_text(f"* typ_1p20V_25C\n.lib {model} mos_tt\n.temp 25\n.param vdd=1.2\n")
    command = [sys.executable, "-m", "benches.latch_write", "--cell", "dice_latch_1", "--header", str(header),
               "--netlist", str(netlist), "--dir", str(tmp_path / "run"), "--corner", "typ_1p20V_25C", "--vdd", "1.2"]
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_schematic_writes_and_holds(tmp_path):
    result, figures = bench(tmp_path, spice(tmp_path))
    assert result.returncode == 0
    assert figures == {"writes": 5, "holds": 4, "failed_writes": 0, "failed_holds": 0}


def test_one_node_written_alone_fails(tmp_path):
    # X2, X3 and X4 lose their second write switch, so only X1 is written and the ring restores it
    drop = ("MN9", "MP9", "MN11", "MP11", "MN13", "MP13")
    result, figures = bench(tmp_path, spice(tmp_path, drop=drop))
    assert result.returncode == 0
    assert figures["failed_writes"] >= 1
    assert figures["failed_holds"] >= 1


def test_weak_data_buffer_fails_the_transparent_write(tmp_path):
    # with the D_B pull-up back at 0.75 um the ring holds X1 and X3 low against it while D falls
    text = spice(tmp_path).read_text().replace("XMP4 D_B D VDD VDD sg13_lv_pmos m=1 w=1.000u",
                                                "XMP4 D_B D VDD VDD sg13_lv_pmos m=1 w=750.00n")
    assert "w=750.00n" in text.split("XMP4")[1].splitlines()[0]
    netlist = tmp_path / "weak.spice"
    netlist.write_text(text)
    result, figures = bench(tmp_path, netlist)
    assert result.returncode == 0
    assert figures["failed_writes"] >= 1


def test_missing_storage_net_cannot_run(tmp_path):
    result, _ = bench(tmp_path, spice(tmp_path, rename=("X3", "N3")))
    assert result.returncode == 2
    assert "has no net X3" in result.stderr
