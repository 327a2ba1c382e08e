# lclayout trial on the combinational cells

import argparse
import json
import os
import platform
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from layout import layers
from layout.builder import row_rules
from layout.lef import LefError, load_cell, write_lef
from lctech.finish import FinishError, finish

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "lctech" / "sg13g2_tech.py"
CONFIG = "signoff/lclayout.toml"
CHECKS = ("drc", "lvs", "abutment", "lef")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
COMMAND = "make lclayout"
SEEDS = (0, 1, 2)

# Causes seen on this trial's markers
CAUSES = {
    "M1.b": "a Metal1 pad over a cut is wider than the wire that the router spaced, so the metal1_spacing of "
            "lctech/sg13g2_tech.py no longer covers the pad's excess",
    "Act.b": "a narrow diffusion widened around its contact reaches the tap strip, so transistor_offset_y no "
             "longer keeps the contact far enough from the cell edge",
    "pSD.d": "a narrow NMOS diffusion widened around its contact reaches the substrate tap's pSD, so "
             "transistor_offset_y no longer keeps the contact far enough from the cell edge",
}

# Causes of the template deck's findings
TEMPLATE_CAUSES = {
    "signal_pins": "lclayout's pin is the whole Metal1 of its net, routed on a 0.30 um x grid and on y tracks half a "
                   "pitch off the row's, so no 0.29 x 0.21 um landing in it is centred on a track point",
    "lef_pins": "the LEF pins are lclayout's pin shapes, so they hold no landing on a track point either",
}


class TrialError(RuntimeError):
    pass


def netlist_copy(cdl, cell, out):
    """Copy the schematic with the model names lclayout can type."""
    text = Path(cdl).read_text()
    models = set(re.findall(r"^\s*[MX]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    unknown = models - set(MODELS)
    if unknown:
        raise TrialError(f"{cdl}: no lclayout model name for {', '.join(sorted(unknown))}")
    for model, name in MODELS.items():
        text = re.sub(rf"\b{model}\b", name, text)
    path = Path(out, f"{cell}.sp")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_lclayout(cell, netlist, out, environment, seed=SEEDS[0]):
    lclayout = Path(environment, "bin", "lclayout")
    if not lclayout.is_file():
        raise TrialError(f"{lclayout} is missing; run `make lclayout-env`")
    setarch = shutil.which("setarch")
    if setarch is None:
        raise TrialError("setarch is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{cell}.log"

    # Fix hashing and turn off address randomisation, since lclayout orders sets of objects by id
    env = dict(os.environ, PYTHONHASHSEED=str(seed), PYTHONPATH=str(ROOT))
    command = [setarch, platform.machine(), "-R", str(lclayout), "--cell", cell, "--netlist", str(netlist),
               "--tech", str(TECH), "--output-dir", str(out), "--log", str(log)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    text = log.read_text() if log.is_file() else ""
    errors = [line.split("ERROR:", 1)[1].strip() for line in text.splitlines() if "ERROR:" in line]
    placement = re.search(r"Cell placement:\s*\n\s*\n(.*?)\n\s*\n", text, re.DOTALL)
    gds = out / f"{cell}.gds"
    return {
        "exit": result.returncode,
        "wall_s": round(wall, 1),
        "cpu_s": round(cpu, 1),
        "errors": errors or ([result.stderr.strip().splitlines()[-1]] if result.returncode and result.stderr.strip() else []),
        "placement": [line.strip() for line in placement.group(1).splitlines()] if placement else [],
        "gds": str(gds) if result.returncode == 0 and gds.is_file() else None,
    }


def sites_of(gds, cell):
    layout, top = load_cell(gds, cell)
    box = db.Region(top.begin_shapes_rec(layout.layer(*layers.BOUNDARY))).bbox()
    if box.empty():
        raise TrialError(f"{gds} has no boundary for {cell}")
    sites = box.width() * layout.dbu / row_rules()["site"]["width"]
    if abs(sites - round(sites)) > 1e-6:
        raise TrialError(f"{gds}: {cell} is not a whole number of sites wide")
    return round(sites)


def run_signoff(out):
    command = ["signoff", "run", CONFIG, "--only", ",".join(CHECKS)]
    if shutil.which("signoff") is None:
        raise TrialError("signoff is not on PATH")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "signoff.log").write_text(result.stdout + result.stderr)
    report = ROOT / "build" / "signoff" / "lclayout" / "report.json"
    if not report.is_file():
        raise TrialError(f"`{' '.join(command)}` wrote no {report}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    try:
        data = json.loads(report.read_text())
    except ValueError as error:
        raise TrialError(f"cannot read {report}: {error}") from error
    checks = data.get("checks", {})
    missing = [name for name in CHECKS if name not in checks]
    if missing:
        raise TrialError(f"{report} has no result for {', '.join(missing)}")
    shutil.copyfile(report, Path(out, "signoff.json"))
    return checks


def run_template(gds, cell, lef, cdl, out):
    """Template deck findings of one cell: [(check, text)], empty where it is clean."""
    command = [sys.executable, "-m", "decks.template", "--gds", str(gds), "--cells", cell, "--lef", str(lef),
               "--netlist", str(cdl), "--out", str(out)]
    report = Path(out, "template.json")
    report.unlink(missing_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "template.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise TrialError(f"`{' '.join(command)}` exited {result.returncode}:\n{result.stderr[-2000:]}")
    try:
        data = json.loads(report.read_text())
        checks = data["cells"][cell]["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise TrialError(f"cannot read the template deck's result for {cell} in {report}: {error}") from error
    findings = [(name, finding["text"]) for name, check in checks.items() for finding in check["findings"]]
    if (result.returncode == 0) != (not findings):
        raise TrialError(f"the template deck exited {result.returncode} with {len(findings)} findings for {cell}")
    return findings


def judge(checks, cell):
    """Per-check findings of one cell: {check: [(item, text)]}, empty where it passed."""
    findings = {}
    for name in ("drc", "lvs", "lef"):
        items = [item for item in checks[name].get("items", [])
                 if item["name"] == cell or item["name"].startswith(cell + "/")]
        if not items:
            raise TrialError(f"signoff's {name} check has no item for {cell}")
        findings[name] = [(item["name"], item.get("text", "")) for item in items if item["status"] != "pass"]
    return findings


def failed_abutment(checks):
    return [(item["name"], item.get("text", "")) for item in checks["abutment"].get("items", [])
            if item["status"] != "pass"]


def marker_count(text):
    match = re.search(r"(\d+) of '", text)
    return int(match.group(1)) if match else None


def seed_clean(run):
    """True when one seed's cell passed every signoff check and the template deck."""
    findings = run.get("findings")
    return (findings is not None and not any(findings.values()) and not run["abutment"]
            and not run["template"])


def choose(result):
    """The choice rule: (choice, reason) for one cell over every seed."""
    runs = result["seeds"]
    reasons = []
    missing = [seed for seed, run in runs.items() if run.get("findings") is None]
    if missing:
        reasons.append(f"lclayout gave no cell {at_seeds(missing)}")
    for name, label in (("drc", "the kit's DRC"), ("lvs", "LVS"), ("lef", "the LEF check")):
        failing = [seed for seed, run in runs.items() if run.get("findings") and run["findings"][name]]
        if failing:
            reasons.append(f"{label} fails {at_seeds(failing)}")
    failing = [seed for seed, run in runs.items() if run.get("findings") is not None and run["abutment"]]
    if failing:
        reasons.append(f"abutment fails {at_seeds(failing)}")
    for check in sorted({name for run in runs.values() for name, _ in run["template"]}):
        failing = [seed for seed, run in runs.items() if any(name == check for name, _ in run["template"])]
        reasons.append(f"the template deck finds {check} {at_seeds(failing)}")
    wider = sorted({run["sites"] for run in runs.values() if run.get("sites", 0) > result["sites_klayout"]})
    if wider:
        reasons.append(f"lclayout's cell is {' or '.join(map(str, wider))} sites wide against "
                       f"{result['sites_klayout']}")
    if reasons:
        return "klayout.db", "; ".join(reasons)
    return "lclayout", (f"clean in every check at every seed and {result['sites_klayout']} sites wide at most, "
                        "like the klayout.db cell")


def seeds_text(seeds):
    seeds = [str(seed) for seed in sorted(seeds)]
    return seeds[0] if len(seeds) == 1 else ", ".join(seeds[:-1]) + " and " + seeds[-1]


def at_seeds(seeds):
    return f"at seed{'s' if len(seeds) > 1 else ''} {seeds_text(seeds)}"


def verdict(run, name):
    findings = run.get("findings")
    if findings is None:
        return "not run"
    failed = findings[name]
    if not failed:
        return "clean"
    return ", ".join(f"{item.split('/', 1)[-1]} ({marker_count(text) or 'fail'})" for item, text in failed)


def template_verdict(run):
    if run.get("findings") is None:
        return "not run"
    if not run["template"]:
        return "clean"
    counts = {}
    for name, _ in run["template"]:
        counts[name] = counts.get(name, 0) + 1
    return ", ".join(f"{name} ({count})" for name, count in counts.items())


def write_report(path, results, seeds):
    lines = [
        f"<!-- Generated by `{COMMAND}` (python -m lctech.trial) and copied here by `make reports`; edit lctech/ "
        "and run both again. -->",
        "",
        "# lclayout trial",
        "",
        "lclayout 0.0.18 placed and routed each combinational cell from its schematic with the technology file "
        "lctech/sg13g2_tech.py, in the separate environment .venv-lclayout. The schematic's model names were "
        "rewritten to nmos and pmos, because lclayout takes a transistor's type from the first letter of its model. "
        "lctech/finish.py then put each cell into the row template (rails, tap strips, NWell and pSD) and padded it "
        "to whole sites, and layout/lef.py wrote its LEF. "
        f"`signoff run {CONFIG} --only {','.join(CHECKS)}` judged the result, and the template deck "
        "(python -m decks.template) judged each cell with its LEF against the row template.",
        "",
        "lclayout orders sets of objects by their address, so its placement and routing depend on the hash seed. "
        f"It ran under setarch -R with PYTHONHASHSEED set to each of {seeds_text(seeds)}, which makes each seed's "
        f"result repeat from run to run. The build under build/lclayout/gds and lef is seed {seeds[0]}'s.",
        "",
        "## Results",
        "",
        "| Cell | Seed | lclayout exit | DRC | LVS | LEF | Abutment | Template deck | Sites |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, result in results.items():
        for seed in seeds:
            run = result["seeds"][seed]
            abutment = "not run" if run.get("findings") is None else (
                "clean" if not run["abutment"] else ", ".join(name.split("/", 1)[-1] for name, _ in run["abutment"]))
            lines.append(f"| {cell} | {seed} | {run['exit']} | {verdict(run, 'drc')} | {verdict(run, 'lvs')} | "
                         f"{verdict(run, 'lef')} | {abutment} | {template_verdict(run)} | {run.get('sites', '-')} |")
    lines += [
        "",
        "A cell takes the lclayout result only when, at every seed, it passes the kit's DRC, LVS, the LEF check and "
        "abutment, the template deck finds nothing, and it is no wider than the klayout.db cell. Otherwise the "
        "klayout.db cell stays.",
        "",
        "| Cell | Sites, klayout.db | Choice | Reason |",
        "|---|---|---|---|",
    ]
    for cell, result in results.items():
        lines.append(f"| {cell} | {result['sites_klayout']} | {result['choice']} | {result['reason']} |")

    # Abutment items that failed
    abutment_rows = []
    for seed in seeds:
        runs = [result["seeds"][seed] for result in results.values()]
        for name, text in next((run["abutment"] for run in runs if run["abutment"]), []):
            abutment_rows.append(f"| {seed} | {name} | {text.replace('|', '/')} |")
    lines += ["", "## Abutment", ""]
    if abutment_rows:
        lines += ["| Seed | Item | Result |", "|---|---|---|", *abutment_rows]
    else:
        lines.append("At every seed the finished cells abut each other and the kit's cells without a violation.")

    # Findings and their causes
    lines += ["", "## Findings", ""]
    rows = []
    for cell, result in results.items():
        grouped = {}
        for seed in seeds:
            run = result["seeds"][seed]
            if run.get("findings") is None:
                key = ("lclayout", "; ".join(run["errors"]) or "no GDS")
                grouped.setdefault(key, []).append(seed)
                continue
            for name in ("drc", "lvs", "lef"):
                for item, text in run["findings"][name]:
                    rule = item.split("/", 1)[-1]
                    cause = CAUSES.get(rule, "not analysed") if name == "drc" else text
                    grouped.setdefault((f"{name} {rule}", cause), []).append(seed)
            for check, _ in run["template"]:
                key = (f"template {check}", TEMPLATE_CAUSES.get(check, "not analysed"))
                if seed not in grouped.get(key, []):
                    grouped.setdefault(key, []).append(seed)
        for (check, cause), found in grouped.items():
            rows.append(f"| {cell} | {check} | {seeds_text(found)} | {cause.replace('|', '/')} |")
    if rows:
        lines += ["| Cell | Check | Seeds | Cause |", "|---|---|---|---|", *rows]
    else:
        lines.append("None.")
    details = []
    for cell, result in results.items():
        texts = sorted({text for run in result["seeds"].values() for _, text in run["template"]})
        details += [f"- {cell}: {text}" for text in texts]
    if details:
        lines += ["", "The template deck's findings, over all seeds:", "", *details]

    # Placement per seed
    lines += ["", "## Placement", ""]
    for cell, result in results.items():
        placements = {}
        for seed in seeds:
            placement = tuple(result["seeds"][seed]["placement"])
            placements.setdefault(placement, []).append(seed)
        for placement, found in placements.items():
            lines.append(f"{cell} {at_seeds(found)}, upper row PMOS and lower row NMOS, "
                         "as (source, gate, drain):")
            lines.append("")
            lines.append("```")
            lines += list(placement) or ["no placement in lclayout's log"]
            lines.append("```")
            lines.append("")

    # Pin grid
    lines += [
        "## Pin grid",
        "",
        "The template deck wants every signal pin to hold a 0.29 x 0.21 um Via1 landing centred on a point of the "
        "row's track grid (0.48 um in x, 0.42 um in y, both from the origin). lclayout routes on its own grid "
        "instead (routing_grid_pitch_x 0.30 um, y tracks from 0.21 um), because its settings cannot take the "
        "row's tracks and keep these cells:",
        "",
        "- lclayout puts every gate on an x grid line, at multiples of unit_cell_width, so the gate pitch must be a "
        "multiple of routing_grid_pitch_x. At 0.48 um for both, every x grid line runs through a gate and the "
        "diffusion shared by two series transistors has no routing node, so lclayout stops at seed 0 with no "
        "routing terminal for NET1 and NET2 of either cell. At a 0.96 um gate pitch both cells are clean in "
        "the kit's DRC, LVS, LEF and abutment at seed 0 but 8 sites wide, and their pins are still 0.1 to "
        "0.165 um off the track points.",
        "- The row's y tracks lie on the rail centres, so the outer two fall on the cell's bottom and top edges. "
        "With grid_offset_y at 0 and a track at 3.78 um, at seed 0, nor3_sym_1 gets no routing terminal for NET1 "
        "and NET2, and nand3_sym_1 fails LVS with three PMOS and one NMOS source/drain left off VDD and VSS. "
        "The y tracks therefore start at 0.21 um, which keeps both rail tracks inside the rails.",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lctech.trial", description="Run lclayout on cells and judge them.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/lclayout")
    parser.add_argument("--environment", default=".venv-lclayout")
    parser.add_argument("--report", default="build/lclayout/lclayout.md")
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)),
                        help="hash seeds, comma separated; the first one's cells are left in the build")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    site = row_rules()["site"]["width"]

    try:
        seeds = [int(seed) for seed in arguments.seeds.split(",")]
    except ValueError:
        print(f"lclayout: error: --seeds {arguments.seeds} is not a list of integers", file=sys.stderr)
        return 2

    try:
        results = {}
        for cell in arguments.cells:
            cdl = ROOT / "cells" / cell / f"{cell}.cdl"
            built = ROOT / "build" / "gds" / f"{cell}.gds"
            if not cdl.is_file() or not built.is_file():
                raise TrialError(f"{cell}: {cdl} or {built} is missing; run `make gds`")
            results[cell] = {"cdl": cdl, "sites_klayout": sites_of(built, cell), "seeds": {}}

        # Run the first seed last, so the build and signoff's report are its own
        for seed in seeds[1:] + seeds[:1]:
            folder = out / f"seed{seed}"
            for cell, result in results.items():
                print(f"lclayout: {cell}: placing and routing at seed {seed}", flush=True)
                netlist = netlist_copy(result["cdl"], cell, out / "netlist")
                run = run_lclayout(cell, netlist, folder / "raw", arguments.environment, seed)
                print(f"lclayout: {cell}: exit {run['exit']}, {run['wall_s']} s wall, {run['cpu_s']} s CPU",
                      flush=True)

                # Finish and write the LEF where signoff reads them
                finished_gds = out / "gds" / f"{cell}.gds"
                finished_lef = out / "lef" / f"{cell}.lef"
                finished_gds.unlink(missing_ok=True)
                finished_lef.unlink(missing_ok=True)
                if run["gds"]:
                    finished, raw_width = finish(run["gds"], cell, site)
                    finished.write(finished_gds)
                    write_lef(str(finished_gds), cell, str(result["cdl"]), str(finished_lef))
                    run["sites"] = finished.sites
                    for path in (finished_gds, finished_lef):
                        (folder / path.parent.name).mkdir(parents=True, exist_ok=True)
                        shutil.copyfile(path, folder / path.parent.name / path.name)
                    print(f"lclayout: {cell}: {raw_width:.3f} um wide, padded to {finished.sites} sites", flush=True)
                result["seeds"][seed] = run

            # Judge the finished cells
            print(f"lclayout: seed {seed}: signoff run {CONFIG} --only {','.join(CHECKS)}", flush=True)
            checks = run_signoff(folder)
            abutment = failed_abutment(checks)
            for cell, result in results.items():
                run = result["seeds"][seed]
                run["findings"] = judge(checks, cell) if run["gds"] else None
                run["abutment"] = abutment if run["gds"] else []
                run["template"] = []
                if run["gds"]:
                    print(f"lclayout: {cell}: template deck at seed {seed}", flush=True)
                    run["template"] = run_template(folder / "gds" / f"{cell}.gds", cell,
                                                   folder / "lef" / f"{cell}.lef", result["cdl"],
                                                   folder / "template" / cell)
                print(f"lclayout: {cell}: seed {seed} {'clean' if seed_clean(run) else 'not clean'}", flush=True)

        for cell, result in results.items():
            result["choice"], result["reason"] = choose(result)
            print(f"lclayout: {cell}: choice {result['choice']} ({result['reason']})", flush=True)
    except (TrialError, FinishError, LefError, OSError) as error:
        print(f"lclayout: error: {error}", file=sys.stderr)
        return 2

    write_report(arguments.report, results, seeds)
    summary = {}
    for cell, result in results.items():
        summary[cell] = {
            "choice": result["choice"],
            "reason": result["reason"],
            "clean": all(seed_clean(run) for run in result["seeds"].values()),
            "sites_klayout": result["sites_klayout"],
            "seeds": {str(seed): {"exit": run["exit"], "findings": run["findings"], "abutment": run["abutment"],
                                  "template": run["template"], "sites": run.get("sites")}
                      for seed, run in sorted(result["seeds"].items())},
        }
    (out / "trial.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"lclayout: wrote {arguments.report} and {out / 'trial.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
