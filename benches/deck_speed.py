# Template deck against the kit's DRC

import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from decks.common import DeckError, input_file
from lctech.confirm_rules import ConfirmError, drc_script

KIT_GDS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TOP = "deck_bench"
GAP = 5.0


class BenchError(RuntimeError):
    pass


def build_gds(out):
    """Place every kit cell under one top cell, apart, so both tools read one GDS."""
    layout = db.Layout()
    layout.read(str(input_file(KIT_GDS, "kit GDS")))
    cells = sorted(cell.name for cell in layout.top_cells())
    top = layout.create_cell(TOP)
    x = 0
    gap = int(round(GAP / layout.dbu))
    for name in cells:
        cell = layout.cell(name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += cell.bbox().width() + gap
    path = out / f"{TOP}.gds"
    layout.write(str(path))
    return path, cells


def timed(command, log):
    """Run a command; return its wall and child CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.returncode, wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/deck_bench")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # one GDS for both
    gds, cells = build_gds(out)
    print(f"deck-bench: {len(cells)} kit cells in {gds}", flush=True)

    # template deck on every kit cell
    deck = [sys.executable, "-m", "decks.template", "--gds", str(gds), "--cells", ",".join(cells),
            "--out", str(out / "template")]
    code, deck_wall, deck_cpu = timed(deck, out / "template.log")
    if code not in (0, 1):
        raise BenchError(f"the template deck could not run (exit {code}), see {out / 'template.log'}")
    print(f"deck-bench: template deck {deck_wall:.1f} s wall, {deck_cpu:.1f} s CPU", flush=True)

    # kit DRC, one process, no density
    script = drc_script()
    if not script.is_file():
        raise BenchError(f"the kit's run_drc.py is missing: {script}")
    drc = ["python3", str(script), f"--path={gds}", f"--run_dir={out / 'drc'}", f"--topcell={TOP}",
           "--no_density", "--mp=1"]
    code, drc_wall, drc_cpu = timed(drc, out / "drc.log")

    # run_drc.py exits 1 when it finds violations, so only a finished run counts
    if code not in (0, 1) or "Total DRC Run time" not in (out / "drc.log").read_text():
        raise BenchError(f"run_drc.py did not finish (exit {code}), see {out / 'drc.log'}")
    print(f"deck-bench: kit DRC {drc_wall:.1f} s wall, {drc_cpu:.1f} s CPU", flush=True)

    print(f"deck-bench: the deck takes {deck_wall / drc_wall:.3f} of the DRC's wall time "
          f"and {deck_cpu / drc_cpu:.3f} of its CPU time", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DeckError, ConfirmError) as error:
        print(f"deck-bench: {error}", flush=True)
        sys.exit(2)
