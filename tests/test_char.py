# Characteriser tests

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.gate import spiceinit
from benches.ratio.fit import kit_files, read_corners
from char.__main__ import DELAY_TEMPLATE, kit_liberty, template_index
from char.gates import Corner, Runs, capacitances, read_cell, tables

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

CASES = ROOT / "tests" / "cases" / "char"
LIMITS = ROOT / "signoff" / "clerva.limits.toml"
RATIO = ROOT / "build" / "ratio" / "typ_1p20V_25C.json"
TYPICAL = "typ_1p20V_25C"

INVERTER = "inverter_skew_1"
NETLIST = CASES / f"{INVERTER}.spice"
DESCRIPTION = CASES / f"{INVERTER}.toml"
WIDTH_N_UM = 1.0
WIDTH_P_UM = 0.3

SLEW_NS = 0.1
LOAD_PF = 0.02
DELAY_TOLERANCE = 0.03
SLEW_TOLERANCE = 0.01
MIN_SKEW = 1.5
CAPACITANCE_FACTOR = 1.4
CANNOT_RUN = 2
JOBS = 4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})", re.MULTILINE)
RUN_COUNT = re.compile(r"^char: (\S+) at \S+: (\d+) ngspice runs", re.MULTILINE)


@pytest.fixture(scope="module")
def typical():
    model, _ = kit_files()
    table = next(corner for corner in read_corners(LIMITS) if corner["name"] == TYPICAL)
    return Corner(table["name"], table["process"], table["vdd"], table["temp"], model)


@pytest.fixture(scope="module")
def inverter():
    return read_cell(INVERTER, NETLIST, DESCRIPTION)


def environment(**changes):
    """The caller's environment without a signoff start-up folder, so ngspice reads the kit's OSDI files."""
    kept = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    return kept | changes


def write_lef(folder, cells):
    path = folder / "cell.lef"
    path.write_text("".join(f"MACRO {cell}\n  SIZE 1.0 BY 3.78 ;\nEND {cell}\n" for cell in cells))
    return path


def characterise(cells, folder, netlist, description, env=None):
    command = [sys.executable, "-m", "char", *cells,
               "--netlist", str(netlist), "--description", str(description), "--lef", str(write_lef(folder, cells)),
               "--out", str(folder / "lib"), "--runs", str(folder / "runs"), "--corners", TYPICAL, "-j", str(JOBS)]
    print("running python -m char", " ".join(command[3:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env or environment(), capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result


# Reference deck

def reference_delays(corner, folder):
    """Inverter delays from a plain deck of its own, with TRIG/TARG measures at half the supply."""
    vdd = corner.vdd
    half = vdd / 2
    full = SLEW_NS * 1e-9 / 0.6
    fall_at, rise_at, stop = 1e-9, 4e-9, 7e-9
    deck = "\n".join([
        "Reference delays of inverter_skew_1",
        f".lib '{corner.model}' mos_{corner.process}",
        f".include '{NETLIST}'",
        f".temp {corner.temp:g}",
        f"vsupply supply 0 {vdd:g}",
        f"vin a 0 pwl(0 {vdd:g} {fall_at:g} {vdd:g} {fall_at + full:.6g} 0 {rise_at:g} 0 {rise_at + full:.6g} {vdd:g})",
        f"xinverter a y supply 0 {INVERTER}",
        f"cload y 0 {LOAD_PF * 1e3:g}f",
        f".tran 1p {stop:g} 0 1p",
        f".meas tran input_slew trig v(a) val={0.8 * vdd:g} fall=1 targ v(a) val={0.2 * vdd:g} fall=1",
        f".meas tran rise_delay trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
        f".meas tran fall_delay trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        ".end",
        "",
    ])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    (folder / "reference.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "reference.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited {result.returncode}, see {folder / 'reference.log'}"
    values = {name.lower(): float(number) for name, number in MEASURE.findall(result.stdout)}
    for name in ("input_slew", "rise_delay", "fall_delay"):
        assert name in values, f"measure {name} failed, see {folder / 'reference.log'}"
    return values


# Tests

def test_delays_match_plain_deck(typical, inverter, tmp_path):
    print(f"characterising {INVERTER} at {TYPICAL}, {SLEW_NS} ns slew and {LOAD_PF} pF load", flush=True)
    timing = tables(inverter, typical, Runs(tmp_path / "char", JOBS), [SLEW_NS], [LOAD_PF],
                    {"!A": 0.0, "A": 0.0})["A"]
    table_rise, table_fall = timing["cell_rise"][0][0], timing["cell_fall"][0][0]
    print(f"  table: cell_rise {table_rise:.4f} ns, cell_fall {table_fall:.4f} ns")

    print("running the plain reference deck", flush=True)
    reference = reference_delays(typical, tmp_path / "reference")
    rise, fall = reference["rise_delay"] * 1e9, reference["fall_delay"] * 1e9
    print(f"  deck: rise {rise:.4f} ns, fall {fall:.4f} ns, input 20 to 80 % {reference['input_slew'] * 1e9:.4f} ns")

    # check the deck itself before it judges the table
    assert reference["input_slew"] * 1e9 == pytest.approx(SLEW_NS, rel=SLEW_TOLERANCE)
    assert rise > MIN_SKEW * fall, f"the deck's rise {rise:.4f} ns is not {MIN_SKEW} times its fall {fall:.4f} ns"

    assert table_rise == pytest.approx(rise, rel=DELAY_TOLERANCE), "cell_rise"
    assert table_fall == pytest.approx(fall, rel=DELAY_TOLERANCE), "cell_fall"


def test_pin_capacitance_near_hand_figure(typical, inverter, tmp_path):
    if not RATIO.is_file():
        pytest.fail(f"{RATIO} is missing; run make ratio")
    ratio = json.loads(RATIO.read_text())
    try:
        per_um = {device: ratio[device]["c_gate_f_per_um"] for device in ("nmos", "pmos")}
    except KeyError as error:
        pytest.fail(f"{RATIO} lacks the gate capacitance {error}; run make ratio")
    hand = (per_um["nmos"] * WIDTH_N_UM + per_um["pmos"] * WIDTH_P_UM) * 1e12
    print(f"hand figure from {RATIO.name}: {hand * 1e3:.3f} fF", flush=True)

    slews, _ = template_index(kit_liberty(TYPICAL), DELAY_TEMPLATE)
    print(f"measuring the pin capacitance of {INVERTER} at a {slews[0]} ns slew", flush=True)
    measured = capacitances(inverter, typical, Runs(tmp_path / "char", JOBS), slews[0])["A"]
    for key, value in measured.items():
        print(f"  {key}: {value * 1e3:.3f} fF, {value / hand:.2f} times the hand figure")
        assert hand / CAPACITANCE_FACTOR < value < hand * CAPACITANCE_FACTOR, key


BROKEN = {
    "no_ports": ("broken_no_ports", CASES / "broken_no_ports.spice", DESCRIPTION, None, "has no ports"),
    "not_spice": ("broken_not_spice", CASES / "broken_not_spice.spice", DESCRIPTION, None, "has no .SUBCKT"),
    "no_model_file": (INVERTER, NETLIST, DESCRIPTION, "empty_kit", "cornerMOSlv.lib is missing"),
    "missing_port": (INVERTER, NETLIST, CASES / "broken_port.toml", None, "has no port Z"),
    "ngspice_fails": ("broken_model", CASES / "broken_model.spice", DESCRIPTION, None, "unknown subckt"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_cannot_run(case, tmp_path):
    cell, netlist, description, kit, expected = BROKEN[case]
    print(f"case {case}: expecting exit {CANNOT_RUN} with {expected!r}", flush=True)
    env = None
    if kit:
        (tmp_path / kit).mkdir()
        env = environment(PDK_ROOT=str(tmp_path / kit))
    result = characterise([cell], tmp_path, netlist, description, env)

    assert result.returncode == CANNOT_RUN
    lines = [line for line in result.stdout.splitlines() if line.startswith("char: cannot run: ")]
    assert lines, "no 'char: cannot run:' line"
    assert expected in lines[-1]
    assert not list(tmp_path.glob("lib/*.lib")), "a Liberty was written"


def test_run_folder_per_deck(tmp_path):
    second = "inverter_copy_1"
    print(f"copying {INVERTER} as {second}", flush=True)
    for name in (INVERTER, second):
        (tmp_path / f"{name}.spice").write_text(NETLIST.read_text().replace(INVERTER, name))
    result = characterise([INVERTER, second], tmp_path, tmp_path / "{cell}.spice", DESCRIPTION)
    assert result.returncode == 0

    print("checking the deck folders of both cells", flush=True)
    folders = {}
    for name in (INVERTER, second):
        decks = sorted(path.parent for path in (tmp_path / "runs" / TYPICAL / name).rglob("*.sp"))
        folders[name] = {deck.resolve() for deck in decks}
        assert len(folders[name]) == len(decks), f"two decks of {name} share a folder"
        for folder in decks:
            files = sorted(path.name for path in folder.iterdir() if path.name != ".spiceinit")
            assert len(files) == 2 and files[1] == files[0].replace(".log", ".sp"), (folder, files)
        print(f"  {name}: {len(decks)} deck folders")

    reported = {name: int(count) for name, count in RUN_COUNT.findall(result.stdout)}
    assert reported == {name: len(decks) for name, decks in folders.items()}
    assert not folders[INVERTER] & folders[second]
    assert (tmp_path / "lib" / f"clerva_{TYPICAL}.lib").is_file()


def test_area_from_the_lef_size(tmp_path):
    # the Liberty area is the LEF's SIZE, since signoff's lvs figure comes only after signoff run
    from char import CharError
    from char.__main__ import lef_area

    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  CLASS CORE ;\n  SIZE 2.40 BY 3.78 ;\nEND cell\n")
    print("area of a 2.40 x 3.78 um LEF:", lef_area(lef, "cell"))
    assert lef_area(lef, "cell") == pytest.approx(9.072)
    lef.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(CharError, match="no SIZE line in MACRO cell"):
        lef_area(lef, "cell")
    with pytest.raises(CharError, match="cannot be read"):
        lef_area(tmp_path / "missing.lef", "cell")
