# Stand-in for the kit's run_drc.py

import argparse
import os
import shutil
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--path", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--topcell", required=True)
parser.add_argument("--mp")
parser.add_argument("--no_density", action="store_true")
args = parser.parse_args()
mode = os.environ.get("CONFIRM_FAKE_MODE", "report")
print(f"fake run_drc: mode {mode}, layout {args.path}")

# fail the way the kit's script does when klayout stops
if mode == "crash":
    print("Traceback (most recent call last):", file=sys.stderr)
    print("subprocess.CalledProcessError: Command 'klayout -b -r ihp-sg13g2.drc' returned non-zero exit status 1.",
          file=sys.stderr)
    sys.exit(1)

# hand over the report database the test chose
if mode == "report":
    target = Path(args.run_dir, f"{Path(args.path).stem}_{args.topcell}_full.lyrdb")
    shutil.copy(os.environ["CONFIRM_FAKE_REPORT"], target)
print("ERROR | KLayout DRC Check Failed: Violations were detected in the layout.")
sys.exit(1)
