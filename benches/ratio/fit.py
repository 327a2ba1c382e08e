# Conductance-ratio bench

import argparse
import json
import math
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
CAPACITANCE_DECK = Path(__file__).with_name("capacitance.sp")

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

# Capacitance ramp (s) and the charge measures of capacitance.sp
RAMP_DELAY_S = 0.1e-9
RAMP_S = 1e-9
RAMP_STOP_S = 1.2e-9
RAMP_STEP_S = 1e-12
CHARGE_FILE = "charge.dat"
CHARGES = {
    "drain_charge": "c_diffusion_f_per_um",
    "gate_charge": "c_gate_f_per_um",
}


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


# Source rail first, then the other rail
def swing(corner, device):
    if device == "pmos":
        return corner["vdd"], 0.0
    return 0.0, corner["vdd"]


def capacitance_deck_text(corner, device, model):
    start, end = swing(corner, device)
    values = {
        "model_file": model,
        "section": corner["section"],
        "temp": f"{corner['temp']:g}",
        "device": DEVICES[device][0],
        "width_um": f"{WIDTH_UM:g}",
        "length_um": f"{LENGTH_UM:g}",
        "rail": f"{start:g}",
        "start": f"{start:g}",
        "end": f"{end:g}",
        "delay": f"{RAMP_DELAY_S:g}",
        "ramp_end": f"{RAMP_DELAY_S + RAMP_S:g}",
        "stop": f"{RAMP_STOP_S:g}",
        "step": f"{RAMP_STEP_S:g}",
        "charge_file": CHARGE_FILE,
    }
    return Template(CAPACITANCE_DECK.read_text()).substitute(values)


def run_ngspice(deck_name, deck, corner, device, run_folder, osdi):
    run_folder.mkdir(parents=True, exist_ok=True)

    # write run files
    init_lines = [f"osdi '{path}'" for path in osdi] + ["set num_threads=1"]
    (run_folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    (run_folder / deck_name).write_text(deck)

    # run ngspice
    log = run_folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RatioError(f"ngspice failed on {corner['name']} {device} (exit {result.returncode}), see {log}")
    return log


def read_charges(path, log):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RatioError(f"ngspice wrote no data: {path}")

    # name the failed measures that ngspice logged
    log_text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    for line in log_text.splitlines():
        if re.search(r"\bmeas\b.*\bfailed", line, re.IGNORECASE):
            raise RatioError(f"a capacitance measure failed in ngspice ({line.strip()}), see {log}")

    charges = {}
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        if name not in CHARGES or name in charges:
            raise RatioError(f"unexpected line in the capacitance results {path}: {line!r}")
        if len(fields) != 2:
            raise RatioError(f"capacitance measure {name} has no single value in {path}: {line!r}, so it failed")
        try:
            charges[name] = float(fields[1])
        except ValueError as error:
            raise RatioError(f"capacitance measure {name} is not a number in {path}: {line!r}") from error

    missing = [name for name in CHARGES if name not in charges]
    if missing:
        raise RatioError(f"the capacitance results {path} lack {', '.join(missing)}")
    return charges


def capacitances(charges, start, end, path):
    # ngspice's i(V) flows into the source's positive node, so the node takes -i(V)
    figures = {}
    for name, key in CHARGES.items():
        value = -charges[name] / (end - start) / WIDTH_UM
        if not math.isfinite(value) or value <= 0:
            raise RatioError(f"capacitance measure {name} gives {key} = {value!r} F/um, "
                             f"not a positive finite number, from {path}")
        figures[key] = value
    return figures


def run_capacitance(corner, device, run_folder, model, osdi):
    charge_file = run_folder / CHARGE_FILE
    charge_file.unlink(missing_ok=True)
    deck = capacitance_deck_text(corner, device, model)
    log = run_ngspice("capacitance.sp", deck, corner, device, run_folder, osdi)

    start, end = swing(corner, device)
    return capacitances(read_charges(charge_file, log), start, end, charge_file)


def run_device(corner, device, run_folder, model, osdi):
    data = run_folder / DATA_FILE
    data.unlink(missing_ok=True)
    run_ngspice("ratio.sp", deck_text(corner, device, model), corner, device, run_folder, osdi)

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

    runs = {"curve": run_device, "capacitance": run_capacitance}
    jobs = [(corner, device, kind) for corner in corners for device in DEVICES for kind in runs]
    workers = min(len(jobs), POOL_SIZE)
    print(f"ratio: {len(jobs)} ngspice runs, {workers} at a time, in {out / 'run'}")
    k_square = "K' (uA/V^2)"
    print(f"{'corner':<18}{'device':<8}{'K (uA/V^2)':>12}{k_square:>13}{'V_T (V)':>9}{'I_on (uA)':>11}"
          f"{'C_d (fF/um)':>13}{'C_g (fF/um)':>13}")

    # run curves and capacitances in parallel
    results = {corner["name"]: {device: {} for device in DEVICES} for corner in corners}
    failures = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for index, (corner, device, kind) in enumerate(jobs):
            folder = device if kind == "curve" else f"{device}_{kind}"
            future = pool.submit(runs[kind], corner, device, out / "run" / corner["name"] / folder, model, osdi)
            futures[future] = (index, corner["name"], device, kind)

        for future in as_completed(futures):
            index, name, device, kind = futures[future]
            try:
                figures = future.result()
            except RatioError as error:
                print(f"ratio: {name} {device} {kind}: {error}", file=sys.stderr, flush=True)
                failures.append((index, error))
                continue

            done = results[name][device]
            done[kind] = figures
            if len(done) == len(runs):
                merged = {**done["curve"], **done["capacitance"]}
                results[name][device] = merged
                print(f"{name:<18}{device:<8}{merged['k_a_per_v2'] * 1e6:>12.2f}"
                      f"{merged['k_square_a_per_v2'] * 1e6:>13.2f}{merged['vt_v']:>9.4f}"
                      f"{merged['ion_a'] * 1e6:>11.2f}{merged['c_diffusion_f_per_um'] * 1e15:>13.3f}"
                      f"{merged['c_gate_f_per_um'] * 1e15:>13.3f}", flush=True)

    # drop old summaries so that a failed run leaves none behind
    if failures:
        for corner in corners:
            (out / f"{corner['name']}.json").unlink(missing_ok=True)
        failures.sort(key=lambda failure: failure[0])
        raise RatioError(f"{len(failures)} of {len(jobs)} ngspice runs failed, first: {failures[0][1]}")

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
        # replace the summary in one step, because the decks may be reading it
        path = out / f"{corner['name']}.json"
        partial = path.with_suffix(".json.partial")
        partial.write_text(json.dumps(summary, indent=2) + "\n")
        os.replace(partial, path)
        print(f"{corner['name']:<18}{summary['r']:>12.4f}{summary['ion_ratio']:>15.4f}   {path}")
        summaries[corner["name"]] = summary
    return summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.ratio.fit",
                                     description="Fit K and V_T and measure the drain and gate capacitance "
                                                 "of sg13_lv_nmos and sg13_lv_pmos per corner.")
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
