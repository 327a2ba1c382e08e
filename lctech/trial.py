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

# Causes seen on this trial's markers
CAUSES = {
    "M1.b": "lclayout spaces its routes by the wire width, but the pads over contacts and vias are wider (square "
            "at the Metal1 minimum area, because lclayout's own area cleaner fails), so a pad can come within M1_b "
            "of a neighbouring wire",
    "Act.b": "lclayout widens a diffusion narrower than a contact around that contact, past the spacing it keeps "
             "to the cell border, so it comes within Act_b of the substrate tap strip",
    "pSD.d": "lclayout widens a diffusion narrower than a contact around that contact, so it comes within pSD_d "
             "of the substrate tap's pSD",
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


def run_lclayout(cell, netlist, out, environment):
    lclayout = Path(environment, "bin", "lclayout")
    if not lclayout.is_file():
        raise TrialError(f"{lclayout} is missing; run `make lclayout-env`")
    setarch = shutil.which("setarch")
    if setarch is None:
        raise TrialError("setarch is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{cell}.log"

    # Fix hashing and turn off address randomisation, since lclayout orders sets of objects by id
    env = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(ROOT))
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
    return checks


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


def marker_count(text):
    match = re.search(r"(\d+) of '", text)
    return int(match.group(1)) if match else None


def write_report(path, results, abutment):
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
        f"`signoff run {CONFIG} --only {','.join(CHECKS)}` judged the result. "
        "lclayout ran with PYTHONHASHSEED=0 and address randomisation turned off, which makes its placement "
        "repeat from run to run.",
        "",
        "| Cell | lclayout exit | DRC | LVS | LEF | Sites, lclayout | Sites, klayout.db | Choice |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, result in results.items():
        run = result["run"]
        findings = result.get("findings")

        def verdict(name):
            if findings is None:
                return "not run"
            failed = findings[name]
            if not failed:
                return "clean"
            return ", ".join(f"{item.split('/', 1)[-1]} ({marker_count(text) or 'fail'})" for item, text in failed)

        lines.append(f"| {cell} | {run['exit']} | {verdict('drc')} | "
                     f"{verdict('lvs')} | {verdict('lef')} | {result.get('sites_lclayout', '-')} | "
                     f"{result['sites_klayout']} | {result['choice']} |")
    lines += [
        "",
        "A cell takes the lclayout result only when it passes these checks and is no larger than the klayout.db "
        "cell. Otherwise the klayout.db cell stays, and the rules below are met by drawing it with klayout.db.",
        "",
        "## Abutment",
        "",
    ]
    failed = [(item["name"], item.get("text", "")) for item in abutment.get("items", []) if item["status"] != "pass"]
    if failed:
        lines.append("| Item | Result |")
        lines.append("|---|---|")
        lines += [f"| {name} | {text.replace('|', '/')} |" for name, text in failed]
    else:
        lines.append("The finished cells abut each other and the kit's cells without a violation.")
    lines += ["", "## Rules lclayout could not meet", ""]
    rows = []
    for cell, result in results.items():
        if result.get("findings") is None:
            rows.append(f"| {cell} | lclayout | {'; '.join(result['run']['errors']) or 'no GDS'} | "
                        "drawn by klayout.db instead |")
            continue
        for name in ("drc", "lvs", "lef"):
            for item, text in result["findings"][name]:
                rule = item.split("/", 1)[-1]
                cause = CAUSES.get(rule, "not analysed") if name == "drc" else text
                rows.append(f"| {cell} | {name} {rule} | {cause} | drawn by klayout.db instead |")
    if rows:
        lines += ["| Cell | Check | Cause | Workaround |", "|---|---|---|---|", *rows]
    else:
        lines.append("None.")
    lines += ["", "## Placement", ""]
    for cell, result in results.items():
        lines.append(f"{cell}, upper row PMOS and lower row NMOS, as (source, gate, drain):")
        lines.append("")
        lines.append("```")
        lines += result["run"]["placement"] or ["no placement in lclayout's log"]
        lines.append("```")
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lctech.trial", description="Run lclayout on cells and judge them.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/lclayout")
    parser.add_argument("--environment", default=".venv-lclayout")
    parser.add_argument("--report", default="build/lclayout/lclayout.md")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    site = row_rules()["site"]["width"]

    try:
        results = {}
        for cell in arguments.cells:
            cdl = ROOT / "cells" / cell / f"{cell}.cdl"
            built = ROOT / "build" / "gds" / f"{cell}.gds"
            if not cdl.is_file() or not built.is_file():
                raise TrialError(f"{cell}: {cdl} or {built} is missing; run `make gds`")

            # Run lclayout
            print(f"lclayout: {cell}: placing and routing", flush=True)
            netlist = netlist_copy(cdl, cell, out / "netlist")
            run = run_lclayout(cell, netlist, out / "raw", arguments.environment)
            result = {"run": run, "sites_klayout": sites_of(built, cell)}
            print(f"lclayout: {cell}: exit {run['exit']}, {run['wall_s']} s wall, {run['cpu_s']} s CPU", flush=True)

            # Finish and write the LEF
            finished_gds = out / "gds" / f"{cell}.gds"
            finished_lef = out / "lef" / f"{cell}.lef"
            finished_gds.unlink(missing_ok=True)
            finished_lef.unlink(missing_ok=True)
            if run["gds"]:
                finished, raw_width = finish(run["gds"], cell, site)
                finished.write(finished_gds)
                write_lef(str(finished_gds), cell, str(cdl), str(finished_lef))
                result["sites_lclayout"] = finished.sites
                print(f"lclayout: {cell}: {raw_width:.3f} um wide, padded to {finished.sites} sites", flush=True)
            results[cell] = result

        # Judge the finished cells
        print(f"lclayout: signoff run {CONFIG} --only {','.join(CHECKS)}", flush=True)
        checks = run_signoff(out)
        for cell, result in results.items():
            result["findings"] = judge(checks, cell) if result["run"]["gds"] else None
            findings = result["findings"]
            clean = findings is not None and not any(findings.values()) and checks["abutment"]["status"] == "pass"
            smaller = clean and result["sites_lclayout"] <= result["sites_klayout"]
            result["choice"] = "lclayout" if smaller else "klayout.db"
            print(f"lclayout: {cell}: {'clean' if clean else 'not clean'}, choice {result['choice']}", flush=True)
    except (TrialError, FinishError, LefError, OSError) as error:
        print(f"lclayout: error: {error}", file=sys.stderr)
        return 2

    write_report(arguments.report, results, checks["abutment"])
    summary = {cell: {"choice": result["choice"], "exit": result["run"]["exit"],
                      "findings": result["findings"], "sites_lclayout": result.get("sites_lclayout"),
                      "sites_klayout": result["sites_klayout"]}
               for cell, result in results.items()}
    summary["abutment"] = [item["name"] for item in checks["abutment"].get("items", []) if item["status"] != "pass"]
    (out / "trial.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"lclayout: wrote {arguments.report} and {out / 'trial.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
