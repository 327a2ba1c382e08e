# Small cells for the LEF writer tests

import argparse
from pathlib import Path

import klayout.db as db

from layout import layers
from layout.rules import rule

HEIGHT = 3.78
INVERTER_WIDTH = 1.44
PAIR_WIDTH = 1.92
N_WIDTH = 0.74
P_WIDTH = 1.12
N_BOTTOM = 0.60
P_BOTTOM = 2.06
ACTIV_LEFT = 0.305
INVERTER_ACTIV_RIGHT = 1.135
PAIR_ACTIV_RIGHT = 1.615
LEFT_GATE = 0.72
RIGHT_GATE = 1.20
POLY_BOTTOM = 0.42
POLY_TOP = 3.36

INVERTER_PININFO = "A:I Y:O VDD:B VSS:B"
PAIR_PININFO = "A:I B:I Y:O VDD:B VSS:B"


def gate_length():
    return rule("Gat_a")


def box(shapes, left, bottom, right, top):
    shapes.insert(db.DBox(left, bottom, right, top))


def label(shapes, text, x, y):
    shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contact(shapes, x, y):
    half = rule("Cnt_a") / 2
    box(shapes, x - half, y - half, x + half, y + half)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def draw_frame(drawing, width, boundary=True, rail_pins=True):
    if boundary:
        box(drawing.shapes(layers.BOUNDARY), 0, 0, width, HEIGHT)

    # Draw rails
    for name, bottom, top in (("VSS", -0.22, 0.22), ("VDD", 3.56, 4.00)):
        box(drawing.shapes(layers.METAL1), 0, bottom, width, top)
        if rail_pins:
            box(drawing.shapes(layers.METAL1_PIN), 0, bottom, width, top)
            label(drawing.shapes(layers.METAL1_LABEL), name, width / 2, (bottom + top) / 2)

    # Draw taps and wells
    for bottom, top in ((-0.15, 0.15), (3.63, 3.93)):
        box(drawing.shapes(layers.ACTIV), 0, bottom, width, top)
        for site in range(round(width / 0.48)):
            contact(drawing.shapes(layers.CONT), 0.24 + 0.48 * site, (bottom + top) / 2)
    box(drawing.shapes(layers.PSD), -0.07, -0.18, width + 0.07, 0.18)
    box(drawing.shapes(layers.PSD), -0.07, 1.76, width + 0.07, 3.60)
    box(drawing.shapes(layers.NWELL), -0.24, 1.75, width + 0.24, 4.17)


def draw_gate(drawing, center, length, pad_left, pad_right):
    poly = drawing.shapes(layers.GATPOLY)
    box(poly, center - length / 2, POLY_BOTTOM, center + length / 2, POLY_TOP)
    box(poly, pad_left, 1.58, pad_right, 1.82)


def draw_input(drawing, name, contact_x, metal_left, metal_right, pin=True, on_metal2=False):
    contact(drawing.shapes(layers.CONT), contact_x, 1.70)
    box(drawing.shapes(layers.METAL1), metal_left, 1.57, metal_right, 1.83)
    if on_metal2:
        center = (metal_left + metal_right) / 2
        box(drawing.shapes(layers.VIA1), center - 0.095, 1.605, center + 0.095, 1.795)
        box(drawing.shapes(layers.METAL2), center - 0.145, 1.20, center + 0.145, 2.20)
        box(drawing.shapes(layers.METAL2_PIN), center - 0.145, 1.20, center + 0.145, 2.20)
        label(drawing.shapes(layers.METAL2_LABEL), name, center, 1.70)
    elif pin:
        box(drawing.shapes(layers.METAL1_PIN), metal_left, 1.57, metal_right, 1.83)
        label(drawing.shapes(layers.METAL1_LABEL), name, (metal_left + metal_right) / 2, 1.70)


def draw_supply_straps(drawing, xs):
    cont = drawing.shapes(layers.CONT)
    metal = drawing.shapes(layers.METAL1)
    for x in xs[:1]:
        contact(cont, x, 0.97)
        box(metal, x - 0.10, 0.0, x + 0.10, 1.10)
    for x in xs:
        contact(cont, x, 2.62)
        box(metal, x - 0.10, 2.49, x + 0.10, 3.78)


# Draw for connectivity only. Some spacings are under the kit's minimum, which the LEF writer never sees.
def draw_inverter(path, name="lef_inv", boundary=True, a_pin=True, a_on_metal2=False, y_pin=True,
                  y_label=True, stray_pin=False, second_label=None, bare_pin=False, split_y=False):
    """Draw a 1.44 um inverter and write it to path."""
    drawing = Drawing(name)
    length = gate_length()
    draw_frame(drawing, INVERTER_WIDTH, boundary=boundary)

    # Draw devices
    activ = drawing.shapes(layers.ACTIV)
    box(activ, ACTIV_LEFT, N_BOTTOM, INVERTER_ACTIV_RIGHT, N_BOTTOM + N_WIDTH)
    box(activ, ACTIV_LEFT, P_BOTTOM, INVERTER_ACTIV_RIGHT, P_BOTTOM + P_WIDTH)
    draw_gate(drawing, LEFT_GATE, length, 0.40, LEFT_GATE)

    # Draw wiring
    draw_input(drawing, "A", 0.52, 0.31, 0.65, pin=a_pin, on_metal2=a_on_metal2)
    draw_supply_straps(drawing, [0.48])
    cont = drawing.shapes(layers.CONT)
    metal = drawing.shapes(layers.METAL1)
    contact(cont, 0.96, 0.97)
    contact(cont, 0.96, 2.62)
    if split_y:
        box(metal, 0.85, 0.84, 1.07, 1.50)
        box(metal, 0.85, 1.90, 1.07, 2.75)
    else:
        box(metal, 0.85, 0.84, 1.07, 2.75)
    pins = [(0.85, 1.00, 1.07, 1.50), (0.85, 2.30, 1.07, 2.75)] if split_y else [(0.85, 1.20, 1.07, 2.20)]
    for left, bottom, right, top in pins:
        if y_pin:
            box(drawing.shapes(layers.METAL1_PIN), left, bottom, right, top)
        if y_label:
            label(drawing.shapes(layers.METAL1_LABEL), "Y", 0.96, (bottom + top) / 2)
    if second_label:
        label(drawing.shapes(layers.METAL1_LABEL), second_label, 0.96, 1.30)
    if a_on_metal2:
        box(drawing.shapes(layers.VIA1), 0.865, 2.50, 1.055, 2.69)
        box(drawing.shapes(layers.METAL2), 0.815, 2.45, 1.105, 3.30)

    # Add faulty shapes
    if stray_pin:
        box(drawing.shapes(layers.METAL1_PIN), 0.38, 0.40, 0.58, 0.80)
    if bare_pin:
        box(drawing.shapes(layers.METAL1_PIN), 1.20, 1.20, 1.30, 1.40)
        label(drawing.shapes(layers.METAL1_LABEL), "Y", 1.25, 1.30)
    return drawing.write(path)


def draw_pair(path, left_length, right_length, name="lef_pair", merged_pins=False):
    """Draw a 1.92 um two-input NAND whose gates have the given lengths."""
    drawing = Drawing(name)
    draw_frame(drawing, PAIR_WIDTH)

    # Draw devices
    activ = drawing.shapes(layers.ACTIV)
    box(activ, ACTIV_LEFT, N_BOTTOM, PAIR_ACTIV_RIGHT, N_BOTTOM + N_WIDTH)
    box(activ, ACTIV_LEFT, P_BOTTOM, PAIR_ACTIV_RIGHT, P_BOTTOM + P_WIDTH)
    draw_gate(drawing, LEFT_GATE, left_length, 0.40, LEFT_GATE)
    draw_gate(drawing, RIGHT_GATE, right_length, RIGHT_GATE, 1.54)

    # Draw wiring
    draw_input(drawing, "A", 0.52, 0.31, 0.65)
    draw_input(drawing, "B", 1.42, 1.30, 1.58)
    draw_supply_straps(drawing, [0.48, 1.47])
    cont = drawing.shapes(layers.CONT)
    metal = drawing.shapes(layers.METAL1)
    contact(cont, 1.47, 0.97)
    contact(cont, 0.96, 2.62)
    box(metal, 1.34, 0.84, 1.80, 1.10)
    box(metal, 1.70, 0.84, 1.80, 2.30)
    box(metal, 0.86, 2.10, 1.80, 2.30)
    box(metal, 0.86, 2.10, 1.06, 2.75)
    box(drawing.shapes(layers.METAL1_PIN), 0.86, 2.10, 1.70, 2.30)
    label(drawing.shapes(layers.METAL1_LABEL), "Y", 1.32, 2.20)

    # Short A to B
    if merged_pins:
        box(metal, 0.65, 1.65, 1.30, 1.75)
    return drawing.write(path)


def write_cdl(path, cell, pininfo, ports=None):
    path = Path(path)
    names = ports if ports is not None else [entry.split(":")[0] for entry in pininfo.split()]
    lines = [f".SUBCKT {cell} {' '.join(names)}"]
    if pininfo:
        lines.append(f"*.PININFO {pininfo}")
    lines += [".ENDS", ""]
    path.write_text("\n".join(lines))
    return path


def main():
    parser = argparse.ArgumentParser(description="Draw the LEF test cells.")
    parser.add_argument("folder")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    length = gate_length()
    for path in (draw_inverter(folder / "lef_inv.gds"),
                 draw_pair(folder / "lef_pair.gds", length, 2 * length),
                 write_cdl(folder / "lef_inv.cdl", "lef_inv", INVERTER_PININFO),
                 write_cdl(folder / "lef_pair.cdl", "lef_pair", PAIR_PININFO)):
        print("wrote", path)


if __name__ == "__main__":
    main()
