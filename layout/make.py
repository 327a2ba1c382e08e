# GDS writer for one or more cells

import argparse
import importlib.util
import sys
from pathlib import Path

from layout.builder import LayoutError
from layout.rules import RuleFileError

ROOT = Path(__file__).resolve().parent.parent


def load(cell, cells_dir=ROOT / "cells"):
    source = Path(cells_dir, cell, f"{cell}.py")
    if not source.is_file():
        raise LayoutError(f"no layout source for cell {cell}: {source} is missing")
    spec = importlib.util.spec_from_file_location(f"cells.{cell}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise LayoutError(f"{source} has no build() function")
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cells into GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)

    for cell in args.cells:
        try:
            drawn = load(cell, args.cells_dir).build()
            if drawn.name != cell:
                raise LayoutError(f"{cell}.py draws a cell named {drawn.name}")
            path = drawn.write(Path(args.out, f"{cell}.gds"))
        except (LayoutError, RuleFileError) as error:
            print(f"gds: {error}", file=sys.stderr)
            return 2
        print(f"gds: {cell}: {drawn.sites} sites, {drawn.width:.2f} x {drawn.height:.2f} um -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
