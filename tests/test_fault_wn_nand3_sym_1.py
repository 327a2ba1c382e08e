# NMOS width fault on nand3_sym_1

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "wn_nand3_sym_1.patch"
RATIO = ROOT / "build" / "ratio" / "typ_1p20V_25C.json"
CELL = "nand3_sym_1"
SKIP = shutil.ignore_patterns("__pycache__")
PATCH_FLAGS = ["patch", "-p1", "--batch", "--forward", "--fuzz=0"]
ACTIV, GATPOLY, PSD = (1, 0), (5, 0), (14, 0)
LENGTH_UM = 0.13
WIDTHS = {False: {"nmos": 0.74, "pmos": 0.53}, True: {"nmos": 0.53, "pmos": 0.53}}
LIMIT_PCT = 5.0
UNITS_UM = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def pdk_env():
    return dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))


def build(copy, patched):
    print(f"building {'patched' if patched else 'clean'} copy in {copy}")
    shutil.copytree(ROOT / "cells" / CELL, copy / "cells" / CELL, ignore=SKIP)
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=SKIP)
    shutil.copytree(ROOT / "decks", copy / "decks", ignore=SKIP)

    # apply the fault
    if patched:
        result = subprocess.run([*PATCH_FLAGS, "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == 0, result.stdout + result.stderr
        assert not list(copy.rglob("*.rej")) and not list(copy.rglob("*.orig"))

    # draw the cell
    result = subprocess.run([sys.executable, "-m", "layout.make", CELL, "--out", str(copy / "gds")],
                            cwd=copy, env=pdk_env(), capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def cdl_widths(path):
    widths = {"nmos": [], "pmos": []}
    for line in path.read_text().splitlines():
        if line[:1].upper() != "M":
            continue
        tokens = line.split()
        kinds = [MODELS[token.lower()] for token in tokens if token.lower() in MODELS]
        assert len(kinds) == 1, f"no single model on {line!r}"
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        assert parameters.get("m", "1") == "1" and parameters.get("ng", "1") == "1", line
        match = re.fullmatch(r"([0-9.]+)([unp]?)", parameters["w"])
        assert match, f"unread width on {line!r}"
        widths[kinds[0]].append(round(float(match.group(1)) * UNITS_UM[match.group(2)], 4))
    return widths


def drawn_widths(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    psd = region(PSD)
    gates = (region(GATPOLY) & region(ACTIV)).merged()

    # split the channels by pSD and read each one's width across the vertical poly
    widths = {}
    for kind, channels in (("nmos", gates.outside(psd)), ("pmos", gates.inside(psd))):
        widths[kind] = []
        for channel in channels.each():
            assert channel.is_box(), f"{kind} channel {channel} is not a box"
            box = channel.bbox()
            assert round(box.width() * layout.dbu, 4) == LENGTH_UM, f"{kind} channel {box} is not {LENGTH_UM} um long"
            widths[kind].append(round(box.height() * layout.dbu, 4))
    assert gates.count() == len(widths["nmos"]) + len(widths["pmos"]), "a channel straddles the pSD edge"
    return widths


def run_sizing(copy, out, bench):
    assert RATIO.is_file(), f"{RATIO} is missing; make ratio writes it"
    command = [sys.executable, "-m", "decks.sizing", "--netlist", str(copy / "cells" / CELL / f"{CELL}.cdl"),
               "--cells", CELL, "--ratio", str(RATIO), "--policy", str(copy / "cells" / "{cell}" / "policy.toml"),
               "--out", str(out)]
    if bench:
        command += ["--bench", "1"]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def bench_figure(result, name):
    found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, f"no single {name} line in the bench output"
    return float(found[0])


def by_hand(widths):
    ratio = json.loads(RATIO.read_text())
    r = ratio["nmos"]["k_square_a_per_v2"] / ratio["pmos"]["k_square_a_per_v2"]

    # a series stack of three NMOS has a third of one device's K, and the NAND rule multiplies by n = 3
    kn_over_kp = r * widths["nmos"] / widths["pmos"]
    return kn_over_kp, abs(kn_over_kp / 3.0 - 1.0) * 100.0


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    base = tmp_path_factory.mktemp("wn_nand3_sym_1")
    return {patched: build(base / ("patched" if patched else "clean"), patched) for patched in (False, True)}


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().split("\n--- ", 1)[0]
    print(head)
    assert "deliberate test bug" in head.lower()


def test_patch_applies_cleanly(tmp_path):
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / "cells" / CELL, ignore=SKIP)
    result = subprocess.run([*PATCH_FLAGS, "--dry-run", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr

    # check it edits only the schematic and the layout
    targets = re.findall(r"^\+\+\+ b/(\S+)", PATCH.read_text(), re.MULTILINE)
    assert sorted(targets) == [f"cells/{CELL}/{CELL}.cdl", f"cells/{CELL}/{CELL}.py"]


@pytest.mark.parametrize("patched", (False, True), ids=("clean", "patched"))
def test_cdl_widths(copies, patched):
    widths = cdl_widths(copies[patched] / "cells" / CELL / f"{CELL}.cdl")
    print(f"{'patched' if patched else 'clean'} CDL widths: {widths}")
    for kind in ("nmos", "pmos"):
        assert widths[kind] == [WIDTHS[patched][kind]] * 3


@pytest.mark.parametrize("patched", (False, True), ids=("clean", "patched"))
def test_drawn_channel_widths(copies, patched):
    drawn = drawn_widths(copies[patched] / "gds" / f"{CELL}.gds")
    print(f"{'patched' if patched else 'clean'} drawn channel widths: {drawn}")
    for kind in ("nmos", "pmos"):
        assert drawn[kind] == [WIDTHS[patched][kind]] * 3

    # check the schematic says the same
    schematic = cdl_widths(copies[patched] / "cells" / CELL / f"{CELL}.cdl")
    assert {kind: sorted(values) for kind, values in drawn.items()} == \
        {kind: sorted(values) for kind, values in schematic.items()}


@pytest.mark.parametrize("patched", (False, True), ids=("clean", "patched"))
def test_sizing_bench(copies, patched, tmp_path):
    result = run_sizing(copies[patched], tmp_path, bench=True)
    assert result.returncode == 0, result.stdout + result.stderr
    error = bench_figure(result, "policy_error_pct")
    kn_over_kp = bench_figure(result, "kn_over_kp")
    expected_ratio, expected_error = by_hand(WIDTHS[patched])
    print(f"policy_error_pct = {error} (by hand {expected_error:.4f}), kn_over_kp = {kn_over_kp} (by hand {expected_ratio:.4f})")

    # the patched error sits near 28.5 %, far from both the limit and a missed factor of n
    if patched:
        assert error > LIMIT_PCT
    else:
        assert error < LIMIT_PCT
    assert error == pytest.approx(expected_error, abs=0.01)
    assert kn_over_kp == pytest.approx(expected_ratio, rel=1e-4)


@pytest.mark.parametrize("patched", (False, True), ids=("clean", "patched"))
def test_sizing_findings(copies, patched, tmp_path):
    result = run_sizing(copies[patched], tmp_path, bench=False)
    assert result.returncode == (1 if patched else 0), result.stdout + result.stderr
    report = json.loads((tmp_path / "sizing.json").read_text())
    checks = report["cells"][CELL]["checks"]
    print(f"exit {report['exit']}, {report['findings']} findings, policy check {checks['policy']['state']}")
    assert report["exit"] == result.returncode
    if patched:
        assert report["findings"] == 1
        assert checks["policy"]["state"] == "findings" and len(checks["policy"]["findings"]) == 1
        assert checks["policy"]["findings"][0]["measured"] == pytest.approx(-by_hand(WIDTHS[True])[1], abs=0.01)
    else:
        assert report["findings"] == 0
        assert checks["policy"]["state"] == "clean"
    assert checks["policy_match"]["state"] == "clean" and checks["reduction"]["state"] == "clean"
