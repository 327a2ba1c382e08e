# Conductance-ratio bench

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "clerva.limits.toml"
DECK = Path(__file__).with_name("ratio.sp")

KIT = "ihp-sg13g2"
KIT_NGSPICE = Path(KIT, "libs.tech", "ngspice")
MODEL_FILE = KIT_NGSPICE / "models" / "cornerMOSlv.lib"
KIT_SPICEINIT = KIT_NGSPICE / ".spiceinit"

# Kit model and the sign that makes i(Vd) a positive drain current
DEVICES = {
    "nmos": ("sg13_lv_nmos", -1),
    "pmos": ("sg13_lv_pmos", 1),
}
WIDTH_UM = 1.0
LENGTH_UM = 0.13
FIT_FROM_V = 0.6
STEP_V = 0.005
DATA_FILE = "drain.dat"
POOL_SIZE = 4


class RatioError(RuntimeError):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RatioError("PDK_ROOT is not set, so the kit's models cannot be found")

    root = str(Path(root).resolve())
    model = Path(root, MODEL_FILE)
    if not model.is_file():
        raise RatioError(f"the kit's model file cornerMOSlv.lib is missing: {model}")

    spiceinit = Path(root, KIT_SPICEINIT)
    if not spiceinit.is_file():
        raise RatioError(f"the kit's ngspice init file is missing: {spiceinit}")
    return model, osdi_files(spiceinit, root)


def osdi_files(spiceinit, root):
    files = []
    for line in spiceinit.read_text().splitlines():
        match = re.match(r"\s*osdi\s+(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        name = match.group(1).strip("'\"")
        name = name.replace("$PDK_ROOT", root).replace("$PDK", KIT)
        path = Path(name)
        if not path.is_file():
            raise RatioError(f"the osdi file {path.name} named in {spiceinit} is missing: {path}")
        files.append(path)

    if not any(path.name == "psp103.osdi" for path in files):
        raise RatioError(f"the osdi file psp103.osdi is not named in {spiceinit}")
    return files


def check_section(model, section):
    text = model.read_text(errors="replace")
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise RatioError(f"the kit's model file has no section {section}: {model}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RatioError(f"cannot read the limits file {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise RatioError(f"the limits file {path} is not valid TOML: {error}") from error

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise RatioError(f"the limits file {path} has no [[corner]] tables")

    corners = []
    for table in tables:
        name = table.get("name")
        process = table.get("process")
        vdd = table.get("vdd")
        temp = table.get("temp")
        if not isinstance(name, str) or not isinstance(process, str):
            raise RatioError(f"a corner in {path} lacks a name or a process: {table}")
        if not (is_number(vdd) and is_number(temp)):
            raise RatioError(f"corner {name} in {path} lacks a number for vdd or temp")
        if vdd <= FIT_FROM_V:
            raise RatioError(f"corner {name} has vdd = {vdd} V, at or below the fit's start at {FIT_FROM_V} V")
        corners.append({"name": name, "process": process, "section": f"mos_{process}",
                        "vdd": float(vdd), "temp": float(temp)})
    return corners


def read_curve(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RatioError(f"ngspice wrote no data: {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RatioError(f"cannot read the ngspice data {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise RatioError(f"the ngspice data {path} has {table.shape[0]} rows of {table.shape[1]} columns, not a sweep")
    if not np.all(np.isfinite(table)):
        raise RatioError(f"the ngspice data {path} holds a value that is not a number")
    return np.abs(table[:, 0]), table[:, 1]


def value_at(gate, current, voltage):
    index = int(np.argmin(np.abs(gate - voltage)))
    if abs(gate[index] - voltage) > STEP_V / 10:
        raise RatioError(f"the sweep has no point at |V_GS| = {voltage} V")
    return float(current[index])


def fit_square_law(gate, current, low, high):
    window = (gate >= low - 1e-9) & (gate <= high + 1e-9)
    if np.count_nonzero(window) < 3:
        raise RatioError(f"fewer than 3 points between {low} V and {high} V")
    if np.any(current[window] <= 0):
        raise RatioError("the drain current is not positive in the fit range, so the device type may be swapped")

    slope, intercept = np.polyfit(gate[window], np.sqrt(current[window]), 1)
    if slope <= 0:
        raise RatioError("sqrt(I) falls with |V_GS|, so the curve is not a saturated MOSFET")
    return float(slope * slope), float(-intercept / slope)


def deck_text(corner, device, model):
    model_name, polarity = DEVICES[device]
    sign = -polarity
    values = {
        "model_file": model,
        "section": corner["section"],
        "temp": f"{corner['temp']:g}",
        "drain_voltage": f"{sign * corner['vdd']:g}",
        "device": model_name,
        "width_um": f"{WIDTH_UM:g}",
        "length_um": f"{LENGTH_UM:g}",
        "gate_stop": f"{sign * corner['vdd']:g}",
        "gate_step": f"{sign * STEP_V:g}",
        "polarity": f"{polarity:d}",
        "data_file": DATA_FILE,
    }
    return Template(DECK.read_text()).substitute(values)


def run_device(corner, device, run_folder, model, osdi):
    run_folder.mkdir(parents=True, exist_ok=True)
    data = run_folder / DATA_FILE
    data.unlink(missing_ok=True)

    # write run files
    init_lines = [f"osdi '{path}'" for path in osdi] + ["set num_threads=1"]
    (run_folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    (run_folder / "ratio.sp").write_text(deck_text(corner, device, model))

    # run ngspice
    log = run_folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=run_folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RatioError(f"ngspice failed on {corner['name']} {device} (exit {result.returncode}), see {log}")

    # fit the curve
    gate, current = read_curve(data)
    vdd = corner["vdd"]
    k, vt = fit_square_law(gate, current, FIT_FROM_V, vdd)
    return {
        "device": DEVICES[device][0],
        "k_a_per_v2": k,
        "k_square_a_per_v2": k / (WIDTH_UM / LENGTH_UM),
        "vt_v": vt,
        "ion_a": value_at(gate, current, vdd),
        "curve": str(data),
    }


def run_corners(corners, out):
    model, osdi = kit_files()
    for corner in corners:
        check_section(model, corner["section"])
    if shutil.which("ngspice") is None:
        raise RatioError("ngspice is not on PATH")

    jobs = [(corner, device) for corner in corners for device in DEVICES]
    workers = min(len(jobs), POOL_SIZE)
    print(f"ratio: {len(jobs)} ngspice runs, {workers} at a time, in {out / 'run'}")
    k_square = "K' (uA/V^2)"
    print(f"{'corner':<18}{'device':<8}{'K (uA/V^2)':>12}{k_square:>13}{'V_T (V)':>9}{'I_on (uA)':>11}")

    # run devices in parallel
    results = {corner["name"]: {} for corner in corners}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {
            pool.submit(run_device, corner, device, out / "run" / corner["name"] / device, model, osdi):
            (corner["name"], device)
            for corner, device in jobs
        }
        for future in as_completed(futures):
            name, device = futures[future]
            figures = future.result()
            results[name][device] = figures
            print(f"{name:<18}{device:<8}{figures['k_a_per_v2'] * 1e6:>12.2f}"
                  f"{figures['k_square_a_per_v2'] * 1e6:>13.2f}{figures['vt_v']:>9.4f}"
                  f"{figures['ion_a'] * 1e6:>11.2f}", flush=True)

    # write one summary per corner
    print(f"{'corner':<18}{'r = K_n/K_p':>12}{'I_on,n/I_on,p':>15}")
    summaries = {}
    for corner in corners:
        figures = results[corner["name"]]
        for device in DEVICES:
            figures[device]["curve"] = str(Path(figures[device]["curve"]).relative_to(out))
        summary = {
            "corner": corner["name"],
            "process": corner["process"],
            "section": corner["section"],
            "vdd_v": corner["vdd"],
            "temp_c": corner["temp"],
            "width_um": WIDTH_UM,
            "length_um": LENGTH_UM,
            "fit_from_v": FIT_FROM_V,
            "nmos": figures["nmos"],
            "pmos": figures["pmos"],
            "r": figures["nmos"]["k_a_per_v2"] / figures["pmos"]["k_a_per_v2"],
            "ion_ratio": figures["nmos"]["ion_a"] / figures["pmos"]["ion_a"],
        }
        path = out / f"{corner['name']}.json"
        path.write_text(json.dumps(summary, indent=2) + "\n")
        print(f"{corner['name']:<18}{summary['r']:>12.4f}{summary['ion_ratio']:>15.4f}   {path}")
        summaries[corner["name"]] = summary
    return summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.ratio.fit",
                                     description="Fit K and V_T of sg13_lv_nmos and sg13_lv_pmos per corner.")
    parser.add_argument("--out", required=True, type=Path, help="output folder, for example build/ratio")
    parser.add_argument("--corner", help="run only this corner")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] tables")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        if args.corner is not None:
            known = [corner["name"] for corner in corners]
            if args.corner not in known:
                raise RatioError(f"unknown corner {args.corner}; {args.limits} has {', '.join(known)}")
            corners = [corner for corner in corners if corner["name"] == args.corner]
        args.out.mkdir(parents=True, exist_ok=True)
        run_corners(corners, args.out)
    except RatioError as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
