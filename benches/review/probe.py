# Review probes on a schematic DICE flip-flop

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path
from string import Template

from benches.ratio.fit import RatioError, check_section, kit_files, read_corners

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LIMITS = ROOT / "signoff" / "clerva.limits.toml"
CELL_FILE = HERE / "dice_dff.sp"
STRIKE_DECK = HERE / "strike.sp"
PULSE_DECK = HERE / "pulse.sp"
RESULTS_FILE = "results.txt"
POOL_SIZE = 4

VARIANTS = {"base": "dice_dff_base", "split": "dice_dff_split"}
CLOCK_NODES = {"base": ("clkb", "clkbb"), "split": ("clkb_a", "clkbb_a", "clkb_b", "clkbb_b")}
MASTER = ("m1", "m2", "m3", "m4")
SLAVE = ("s1", "s2", "s3", "s4")
STATE_NODES = MASTER + SLAVE + ("q",)
LOAD = "5f"

# strike
CHARGE = 100e-15
RISE = 5e-12
FALL = 50e-12
CHARGE_TOLERANCE = 0.01
STRIKE_SLEW = 0.1e-9
STRIKE_TIME = 3.0e-9
STRIKE_CHECK = 2.9e-9
STRIKE_STOP = 5.5e-9
STRIKE_STEP = 1e-12

# pulse width
PULSE_SLEWS = (0.0186e-9, 0.0966e-9)
PULSE_LOW = 10e-12
PULSE_HIGH = 1e-9
PULSE_STEPS = 10
PULSE_EDGE = 0.3e-9
PULSE_SETTLE = 1.5e-9
PULSE_STEP = 1e-12

# Runs pause a little after the last measurement, well short of the stop time
RUN_TAIL = 20e-12
RUN_SPARE = 100e-12

# Logic levels as fractions of VDD, anything between is unsettled
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


class ProbeError(RuntimeError):
    pass


def strike_peak(charge=CHARGE, rise=RISE, fall=FALL):
    if fall <= rise:
        raise ProbeError(f"the strike's fall time {fall} s must exceed its rise time {rise} s")
    return charge / (fall - rise)


def strike_current(times, start=0.0, charge=CHARGE, rise=RISE, fall=FALL):
    """Current of ngspice's EXP source with both delays at start."""
    peak = strike_peak(charge, rise, fall)
    current = []
    for value in times:
        age = value - start
        current.append(0.0 if age <= 0 else peak * (math.exp(-age / fall) - math.exp(-age / rise)))
    return current


def check_charge(measured, charge=CHARGE, tolerance=CHARGE_TOLERANCE):
    if not math.isfinite(measured) or abs(measured - charge) > tolerance * charge:
        raise ProbeError(f"the strike integrates to {measured * 1e15:.3f} fC, "
                         f"not {charge * 1e15:g} fC within {tolerance:.0%}")
    return measured


def full_ramp(slew):
    return slew / (HIGH_LEVEL - LOW_LEVEL)


def edge_points(points, time_50, level, slew, vdd):
    """Append a straight ramp to level whose 50 % crossing is at time_50."""
    half = full_ramp(slew) / 2
    start = points[-1][1]
    points.append((time_50 - half, start))
    points.append((time_50 + half, level * vdd))
    return points


def pulse_points(start_level, width, slew, vdd, edge=PULSE_EDGE):
    """Clock points with 50 % crossings at edge and edge + width."""
    ramp = full_ramp(slew)
    other = 1 - start_level
    begin = start_level * vdd
    points = [(0.0, begin), (edge - ramp / 2, begin)]
    if width > ramp:
        points += [(edge + ramp / 2, other * vdd), (edge + width - ramp / 2, other * vdd)]
    else:
        # A pulse shorter than the ramp never reaches the far rail
        fraction = 0.5 + width / (2 * ramp)
        points.append((edge + width / 2, begin + (other - start_level) * fraction * vdd))
    points.append((edge + width + ramp / 2, begin))
    return points


def pwl_text(points):
    return " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)


def node_values(value):
    """Logic level of every state node when the flip-flop stores value."""
    other = 1 - value
    return {"m1": other, "m2": value, "m3": other, "m4": value,
            "s1": value, "s2": other, "s3": value, "s4": other, "q": value}


def initial_text(master, slave, vdd):
    levels = node_values(master)
    levels.update({name: node_values(slave)[name] for name in SLAVE})
    return " ".join(f"v(xff.{name})={levels[name] * vdd:g}" for name in MASTER + SLAVE)


def measure_text(prefix, moment):
    return "\n".join(f"meas tran {prefix}_{name} find v({'q' if name == 'q' else 'xff.' + name}) at={moment:.6e}"
                     for name in STATE_NODES)


def echo_text(names):
    return "\n".join(f'echo "{name} = $&{name}" >> {RESULTS_FILE}' for name in names)


def state_names(prefix):
    return [f"{prefix}_{name}" for name in STATE_NODES]


def read_results(path, names):
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"ngspice wrote no figures: {path}")

    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ProbeError(f"{path}:{number}: cannot read the line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ProbeError(f"{path}:{number}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ProbeError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1)] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ProbeError(f"{path} lacks the figures {', '.join(missing)}")
    return values


def logic_level(voltage, vdd):
    if voltage < LOW_LEVEL * vdd:
        return 0
    if voltage > HIGH_LEVEL * vdd:
        return 1
    return None


def levels_at(values, prefix, vdd):
    return {name: logic_level(values[f"{prefix}_{name}"], vdd) for name in STATE_NODES}


def check_state(levels, expected, where):
    wrong = [name for name in expected if levels[name] != expected[name]]
    if wrong:
        shown = ", ".join(f"{name}={levels[name]}" for name in wrong)
        raise ProbeError(f"{where}: the flip-flop is not in the set-up state ({shown})")


def group_change(before, after, names):
    if all(after[name] == before[name] for name in names):
        return "kept"
    if all(after[name] is not None and after[name] != before[name] for name in names):
        return "flipped"
    return "unsettled"


def run_ngspice(folder, deck, names, setup):
    """Run one deck in its own folder and return its figures and run time."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULTS_FILE).unlink(missing_ok=True)
    init_lines = [f"osdi '{path}'" for path in setup["osdi"]] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    (folder / "probe.sp").write_text(deck)

    log = folder / "ngspice.log"
    started = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise ProbeError(f"ngspice failed (exit {result.returncode}), see {log}")
    return read_results(folder / RESULTS_FILE, names), elapsed


def deck_common(corner, variant, setup):
    return {
        "model_file": setup["model"],
        "section": corner["section"],
        "cell_file": CELL_FILE,
        "temp": f"{corner['temp']:g}",
        "vdd": f"{corner['vdd']:g}",
        "cell": VARIANTS[variant],
        "load": LOAD,
    }


def strike_sense(node, clock):
    """Level of a clock node and the sense a strike there takes."""
    level = clock if node.startswith("clkbb") else 1 - clock
    return level, ("p+ up" if level == 0 else "n+ down")


def strike_case(corner, variant, clock, stored, node, folder, setup):
    vdd = corner["vdd"]
    new = 1 - stored
    level, sense = strike_sense(node, clock)

    # build the clock and data
    clock_points = [(0.0, 0.0)]
    edge_points(clock_points, 0.5e-9, 1, STRIKE_SLEW, vdd)
    if clock == 0:
        edge_points(clock_points, 1.0e-9, 0, STRIKE_SLEW, vdd)
    data_points = [(0.0, stored * vdd)]
    edge_points(data_points, 1.0e-9 if clock == 1 else 1.3e-9, new, STRIKE_SLEW, vdd)

    # route the strike current
    if level == 0:
        source, sense_pins = ("0", "strike_sense"), ("strike_sense", f"xff.{node}")
    else:
        source, sense_pins = ("strike_sense", "0"), (f"xff.{node}", "strike_sense")

    names = state_names("before") + state_names("after") + ["charge", "q_low", "q_high", "node_low", "node_high"]
    values = deck_common(corner, variant, setup)
    values.update({
        "clock_points": pwl_text(clock_points),
        "data_points": pwl_text(data_points),
        "initial": initial_text(stored, stored, vdd),
        "source_from": source[0], "source_to": source[1],
        "sense_from": sense_pins[0], "sense_to": sense_pins[1],
        "peak": f"{strike_peak():.9e}",
        "strike_time": f"{STRIKE_TIME:.6e}",
        "rise": f"{RISE:.6e}", "fall": f"{FALL:.6e}",
        "step": f"{STRIKE_STEP:.6e}", "stop": f"{STRIKE_STOP:.6e}", "pause": f"{STRIKE_STOP + RUN_TAIL:.6e}",
        "run_stop": f"{STRIKE_STOP + RUN_TAIL + RUN_SPARE:.6e}",
        "node": node,
        "measures": measure_text("before", STRIKE_CHECK) + "\n" + measure_text("after", STRIKE_STOP),
        "echoes": echo_text(names),
    })
    figures, elapsed = run_ngspice(folder, Template(STRIKE_DECK.read_text()).substitute(values), names, setup)
    check_charge(figures["charge"])

    # compare the state before and after
    before = levels_at(figures, "before", vdd)
    expected = node_values(stored)
    if clock == 0:
        expected.update({name: node_values(new)[name] for name in MASTER})
    check_state(before, expected, f"{folder} before the strike")
    after = levels_at(figures, "after", vdd)
    return {
        "corner": corner["name"], "variant": variant, "clock": clock, "stored": stored,
        "node": node, "sense": sense,
        "master": group_change(before, after, MASTER),
        "slave": group_change(before, after, SLAVE),
        "q": group_change(before, after, ("q",)),
        "q_excursion_v": figures["q_high"] if stored == 0 else vdd - figures["q_low"],
        "node_range_v": [figures["node_low"], figures["node_high"]],
        "charge_fc": figures["charge"] * 1e15,
        "seconds": elapsed,
    }


def pulse_run(corner, variant, kind, new, slew, width, folder, setup):
    """One clock pulse of the given width, true when the new value is stored."""
    vdd = corner["vdd"]
    stored = 1 - new
    stop = PULSE_EDGE + width + PULSE_SETTLE
    start_level = 0 if kind == "high" else 1
    check_before = PULSE_EDGE - full_ramp(slew) / 2 - 0.05e-9

    names = state_names("before") + state_names("after")
    values = deck_common(corner, variant, setup)
    values.update({
        "clock_points": pwl_text(pulse_points(start_level, width, slew, vdd)),
        "data": f"{new * vdd:g}",
        "initial": initial_text(new if kind == "high" else stored, stored, vdd),
        "step": f"{PULSE_STEP:.6e}", "pause": f"{stop + RUN_TAIL:.6e}",
        "run_stop": f"{stop + RUN_TAIL + RUN_SPARE:.6e}",
        "measures": measure_text("before", check_before) + "\n" + measure_text("after", stop),
        "echoes": echo_text(names),
    })
    figures, elapsed = run_ngspice(folder, Template(PULSE_DECK.read_text()).substitute(values), names, setup)

    expected = node_values(stored)
    if kind == "high":
        expected.update({name: node_values(new)[name] for name in MASTER})
    check_state(levels_at(figures, "before", vdd), expected, f"{folder} before the pulse")
    after = levels_at(figures, "after", vdd)
    return after == node_values(new), elapsed


def bisect_width(passes, low=PULSE_LOW, high=PULSE_HIGH, steps=PULSE_STEPS):
    """Least passing width by a fixed count of halvings after two bracket runs."""
    if not passes(high):
        raise ProbeError(f"a pulse of {high * 1e12:g} ps does not write, so there is no bracket")
    if passes(low):
        return {"width_s": low, "resolution_s": 0.0, "below_range": True}

    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return {"width_s": high, "resolution_s": high - low, "below_range": False}


def check_monotone(runs, where):
    """Fail when a wider pulse failed to write and a narrower one wrote."""
    widest_failure = max((run["width_ps"] for run in runs if not run["written"]), default=-math.inf)
    narrowest_pass = min((run["width_ps"] for run in runs if run["written"]), default=math.inf)
    if widest_failure > narrowest_pass:
        raise ProbeError(f"{where}: a {widest_failure:.1f} ps pulse failed but a {narrowest_pass:.1f} ps pulse wrote, "
                         "so the least width is not a single threshold")


def pulse_case(corner, variant, kind, new, slew, folder, setup):
    runs = []

    def passes(width):
        written, elapsed = pulse_run(corner, variant, kind, new, slew, width,
                                     folder / f"run_{len(runs):02d}", setup)
        runs.append({"width_ps": width * 1e12, "written": written, "seconds": elapsed})
        return written

    found = bisect_width(passes)
    check_monotone(runs, folder)
    return {"corner": corner["name"], "variant": variant, "kind": kind, "new": new,
            "slew_ns": slew * 1e9, **found, "runs": runs,
            "seconds": sum(run["seconds"] for run in runs)}


def worst_width(cases):
    """Widest least width over the data values, the figure that covers both."""
    if not cases:
        raise ProbeError("no pulse-width results to combine")
    return max(cases, key=lambda case: case["width_s"])


def probe_setup():
    try:
        model, osdi = kit_files()
        corners = read_corners(LIMITS)
        for corner in corners:
            check_section(model, corner["section"])
    except RatioError as error:
        raise ProbeError(str(error)) from error
    if shutil.which("ngspice") is None:
        raise ProbeError("ngspice is not on PATH")
    return {"model": str(model), "osdi": [str(path) for path in osdi]}, corners


def strike_jobs(corners, out):
    for corner in corners:
        for variant, nodes in CLOCK_NODES.items():
            for clock in (1, 0):
                for stored in (0, 1):
                    for node in nodes:
                        name = f"{variant}_clk{clock}_stored{stored}_{node}"
                        yield (strike_case, corner, variant, clock, stored, node,
                               out / "strike" / corner["name"] / name)


def pulse_jobs(corners, out):
    for corner in corners:
        for variant in VARIANTS:
            for kind in ("high", "low"):
                for new in (1, 0):
                    for slew in PULSE_SLEWS:
                        name = f"{variant}_{kind}_new{new}_slew{slew * 1e12:.0f}ps"
                        yield (pulse_case, corner, variant, kind, new, slew,
                               out / "pulse" / corner["name"] / name)


def run_job(job, setup):
    function, *arguments = job
    return function(*arguments, setup)


def yes_no(change):
    return {"kept": "no", "flipped": "yes"}.get(change, change)


def print_strike(result):
    print(f"strike {result['corner']:<16}{result['variant']:<7}CLK={result['clock']}  "
          f"stored={result['stored']}  {result['node']:<8}{result['sense']:<8}"
          f"master={yes_no(result['master']):<10}slave={yes_no(result['slave']):<10}"
          f"Q={yes_no(result['q']):<10}Q excursion={result['q_excursion_v']:.3f} V  "
          f"charge={result['charge_fc']:.2f} fC  ({result['seconds']:.1f} s)", flush=True)


def print_pulse(result):
    width = "<= " if result["below_range"] else ""
    print(f"pulse  {result['corner']:<16}{result['variant']:<7}CLK {result['kind']:<5}"
          f"new={result['new']}  slew={result['slew_ns']:.4f} ns  "
          f"least width {width}{result['width_s'] * 1e12:.1f} ps "
          f"(+/- {result['resolution_s'] * 1e12:.1f} ps, {len(result['runs'])} runs, "
          f"{result['seconds']:.1f} s)", flush=True)


def strike_order(result):
    return result["corner"], result["variant"], -result["clock"], result["stored"], result["node"]


def summarise(strikes, pulses):
    print("\nstrike summary (flip = yes)")
    print(f"{'corner':<17}{'cell':<7}{'CLK':<5}{'stored':<8}{'node':<9}{'sense':<9}"
          f"{'master':<9}{'slave':<9}{'Q':<9}")
    for result in sorted(strikes, key=strike_order):
        print(f"{result['corner']:<17}{result['variant']:<7}{result['clock']:<5}{result['stored']:<8}"
              f"{result['node']:<9}{result['sense']:<9}{yes_no(result['master']):<9}"
              f"{yes_no(result['slave']):<9}{yes_no(result['q']):<9}")

    print("\nleast clock pulse width, worse of the two data values")
    print(f"{'corner':<17}{'cell':<7}{'pulse':<7}{'slew (ns)':<11}{'width (ps)':<12}")
    groups = {}
    for result in pulses:
        key = (result["corner"], result["variant"], result["kind"], result["slew_ns"])
        groups.setdefault(key, []).append(result)
    summary = []
    for key in sorted(groups):
        worst = worst_width(groups[key])
        width = ("<= " if worst["below_range"] else "") + f"{worst['width_s'] * 1e12:.1f}"
        print(f"{key[0]:<17}{key[1]:<7}{key[2]:<7}{key[3]:<11.4f}{width:<12}")
        summary.append({"corner": key[0], "variant": key[1], "kind": key[2], "slew_ns": key[3],
                        "width_ps": worst["width_s"] * 1e12, "new": worst["new"],
                        "below_range": worst["below_range"]})

    # print the figures
    print()
    for result in sorted(strikes, key=strike_order):
        name = f"review.strike_{result['variant']}_clk{result['clock']}_stored{result['stored']}_{result['node']}"
        print(f"{name}_{result['corner']}.q_flips = {int(result['q'] != 'kept')}")
    for entry in summary:
        name = f"review.mpw_{entry['variant']}_{entry['kind']}_{entry['corner']}_slew{entry['slew_ns'] * 1e3:.0f}ps"
        print(f"{name} = {entry['width_ps']:.1f}")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.review.probe",
                                     description="Clock-node strikes and least clock pulse width on a schematic DICE flip-flop.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "review", help="output folder")
    parser.add_argument("--jobs", type=int, default=POOL_SIZE, help="ngspice processes at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        setup, corners = probe_setup()
        jobs = list(pulse_jobs(corners, args.out)) + list(strike_jobs(corners, args.out))
        print(f"review: {len(jobs)} jobs ({sum(1 for job in jobs if job[0] is pulse_case)} bisections of "
              f"{PULSE_STEPS + 2} runs, the rest single strike runs), {args.jobs} at a time, in {args.out}",
              flush=True)

        # run every job
        strikes, pulses, failures = [], [], []
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_job, job, setup): job for job in jobs}
            for future in as_completed(futures):
                job = futures[future]
                try:
                    result = future.result()
                except ProbeError as error:
                    failures.append(f"{job[-1]}: {error}")
                    print(f"review: FAILED {job[-1]}: {error}", file=sys.stderr, flush=True)
                    continue
                if job[0] is pulse_case:
                    pulses.append(result)
                    print_pulse(result)
                else:
                    strikes.append(result)
                    print_strike(result)

        if failures:
            raise ProbeError(f"{len(failures)} of {len(jobs)} jobs failed")
        summary = summarise(strikes, pulses)
    except ProbeError as error:
        print(f"review: {error}", file=sys.stderr)
        return 2

    # write the figures
    runs = sum(len(result["runs"]) for result in pulses) + len(strikes)
    seconds = sum(result["seconds"] for result in pulses + strikes)
    wall = time.monotonic() - started
    report = args.out / "review.json"
    report.write_text(json.dumps({"strikes": strikes, "pulses": pulses, "pulse_summary": summary,
                                  "runs": runs, "ngspice_seconds": seconds, "wall_seconds": wall},
                                 indent=2) + "\n")
    print(f"\nreview: {runs} ngspice runs, {seconds:.0f} s of ngspice time, {wall:.0f} s wall, figures in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
