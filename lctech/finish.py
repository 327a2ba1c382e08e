# lclayout cell finishing

import argparse
import math
import sys

import klayout.db as db

from layout import layers
from layout.builder import Cell, LayoutError, row_rules
from layout.lef import LefError, load_cell

# Layers taken over from lclayout; its boundary, wells and labels are drawn anew
KEPT = (
    layers.ACTIV,
    layers.GATPOLY,
    layers.CONT,
    layers.METAL1,
    layers.VIA1,
    layers.METAL2,
)
PINS = (
    (layers.METAL1_PIN, layers.METAL1_LABEL),
    (layers.METAL2_PIN, layers.METAL2_LABEL),
)
SUPPLIES = ("VDD", "VSS")


class FinishError(RuntimeError):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def finish(source, name, site_width):
    layout, cell = load_cell(source, name)
    boundary = region(layout, cell, layers.BOUNDARY).bbox()
    if boundary.empty():
        raise FinishError(f"lclayout's cell {name} has no boundary on {layers.BOUNDARY}")
    if boundary.left != 0 or boundary.bottom != 0:
        raise FinishError(f"lclayout's boundary of {name} does not start at the origin: {boundary}")
    height = row_rules()["site"]["height"]
    if abs(boundary.height() * layout.dbu - height) > 1e-6:
        raise FinishError(f"lclayout's boundary of {name} is {boundary.height() * layout.dbu:g} um high, "
                          f"not the row's {height:g} um")

    # Pad to whole sites
    sites = math.ceil(round(boundary.width() * layout.dbu, 4) / site_width - 1e-9)
    finished = Cell(name, sites)
    scale = layout.dbu / finished.layout.dbu
    if abs(scale - round(scale)) > 1e-9:
        raise FinishError(f"lclayout's database unit {layout.dbu} um is not a multiple of the builder's")
    magnify = db.ICplxTrans(round(scale))

    # Copy device and wiring layers
    for pair in KEPT:
        shapes = region(layout, cell, pair).transformed(magnify)
        finished.top.shapes(finished.layer(pair)).insert(shapes)

    # Copy signal pins with one label each
    for pin_layer, label_layer in PINS:
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        pins = region(layout, cell, pin_layer).transformed(magnify)
        for text in cell.shapes(index).each():
            if not text.is_text() or text.text_string in SUPPLIES:
                continue
            point = magnify * db.Point(text.text_pos)
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            shapes = pins.interacting(probe)
            if shapes.is_empty():
                raise FinishError(f"pin label {text.text_string} of {name} lies on no pin shape")
            finished.top.shapes(finished.layer(pin_layer)).insert(shapes)
            finished.top.shapes(finished.layer(label_layer)).insert(db.Text(text.text_string, db.Trans(point)))
    return finished, boundary.width() * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lctech.finish",
                                     description="Put an lclayout cell into the SG13G2 row template.")
    parser.add_argument("--gds", required=True, help="lclayout's GDS")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        site_width = row_rules()["site"]["width"]
        finished, raw_width = finish(arguments.gds, arguments.cell, site_width)
        path = finished.write(arguments.out)
    except (FinishError, LayoutError, LefError, OSError) as error:
        print(f"finish: {error}", file=sys.stderr)
        return 2
    print(f"finish: {arguments.cell}: lclayout width {raw_width:.3f} um, padded to {finished.sites} sites "
          f"({finished.width:.2f} um) -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
