# Row template cases

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from decks import common  # noqa: E402

RULE_FILE = ROOT / "decks" / "rules" / "sg13g2_row.toml"
RULES = tomllib.loads(RULE_FILE.read_text())
DBU = 0.001
SITES = 3
GDS_NAME = "template_cases.gds"
LEF_NAME = "template_cases.lef"
NETLIST_NAME = "template_cases.sp"


def kit():
    return common.kit_rules(RULES["kit"]["rules"])


def step():
    """The kit's drawing grid, one step past or short of a limit."""
    return common.kit_value(kit(), "grid")


def keepout():
    """Half the kit's minimum space of each keep-out layer."""
    table = kit()
    return {layer: common.kit_value(table, rule) / 2
            for layer, rule in zip(RULES["keepout"]["layers"], RULES["keepout"]["space_rules"])}


def site():
    return RULES["site"]["width"]


def track(i, j):
    tracks = RULES["tracks"]
    return tracks["x_offset"] + i * tracks["x_pitch"], tracks["y_offset"] + j * tracks["y_pitch"]


def landing():
    return RULES["landing"]["long"], RULES["landing"]["short"]


def nm(value):
    return int(round(value / DBU))


# Cell parts

@dataclass
class Drawing:
    width: float
    parts: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)


def centred(x, y, width, height):
    return [x - width / 2, y - height / 2, x + width / 2, y + height / 2]


def frame(width):
    """Template shapes only: outline, rails, taps, wells and implants."""
    drawing = Drawing(width)
    parts = drawing.parts
    rails = RULES["rails"]
    parts["boundary"] = (("prBoundary",), [0.0, 0.0, width, RULES["site"]["height"]])

    # Draw rails with pin shapes and labels
    for label, span, name in ((rails["vss_label"], rails["vss"], "vss"), (rails["vdd_label"], rails["vdd"], "vdd")):
        parts[name] = (("Metal1",), [0.0, span[0], width, span[1]])
        parts[name + "_pin"] = (("Metal1_pin",), [0.0, span[0], width, span[1]])
        drawing.labels[label] = (width / 2, (span[0] + span[1]) / 2)

    # Draw tap strips, wells and implants
    substrate, well = RULES["substrate_tap"], RULES["well_tap"]
    parts["substrate_activ"] = (("Activ",), [0.0, substrate["activ"][0], width, substrate["activ"][1]])
    parts["well_activ"] = (("Activ",), [0.0, well["activ"][0], width, well["activ"][1]])
    overhang = substrate["psd_overhang"]
    parts["substrate_psd"] = (("pSD",), [-overhang, substrate["psd"][0], width + overhang, substrate["psd"][1]])
    nwell = RULES["nwell"]
    parts["nwell"] = (("NWell",), [-nwell["overhang"], nwell["y"][0], width + nwell["overhang"], nwell["y"][1]])
    implant = RULES["pmos_implant"]
    parts["pmos_psd"] = (("pSD",), [-implant["overhang"], implant["y"][0], width + implant["overhang"], implant["y"][1]])

    # Place tap contacts
    contacts = RULES["tap_contacts"]
    for strip in ("substrate", "well"):
        bottom, top = parts[strip + "_activ"][1][1:4:2]
        k = 0
        while contacts["first_x"] + k * contacts["pitch"] + contacts["size"] / 2 <= width + 1e-9:
            x = contacts["first_x"] + k * contacts["pitch"]
            parts[f"{strip}_contact_{k}"] = (("Cont",), centred(x, (bottom + top) / 2, contacts["size"], contacts["size"]))
            k += 1
    return drawing


def base(width=None):
    """The template with pin A on track point (1, 4) and a small device in the middle."""
    width = SITES * site() if width is None else width
    drawing = frame(width)
    set_pin(drawing, "A", *track(1, 4), *landing())

    # Draw a device well away from the side edges
    middle = width / 2
    parts = drawing.parts
    parts["device_activ"] = (("Activ",), [middle - 0.30, 0.50, middle + 0.30, 1.10])
    parts["device_poly"] = (("GatPoly",), [middle - 0.065, 0.35, middle + 0.065, 1.25])
    parts["device_cont"] = (("Cont",), [middle - 0.26, 0.72, middle - 0.10, 0.88])
    parts["device_metal"] = (("Metal1",), [middle - 0.29, 0.69, middle - 0.07, 0.91])
    return drawing


def set_pin(drawing, name, x, y, width, height):
    drawing.parts["pin_" + name] = (("Metal1", "Metal1_pin"), centred(x, y, width, height))
    drawing.labels[name] = (x, y)


# Edits

SIDES = {"left": 0, "bottom": 1, "right": 2, "top": 3}


def edge(part, side, delta):
    def apply(drawing):
        layers, box = drawing.parts[part]
        box = list(box)
        box[SIDES[side]] += delta
        drawing.parts[part] = (layers, box)
    return apply


def edges(names, side, delta):
    def apply(drawing):
        for name in names:
            edge(name, side, delta)(drawing)
    return apply


def move(part, dx, dy):
    def apply(drawing):
        layers, box = drawing.parts[part]
        drawing.parts[part] = (layers, [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy])
    return apply


def drop(part):
    def apply(drawing):
        del drawing.parts[part]
    return apply


def put(part, layers, box):
    def apply(drawing):
        drawing.parts[part] = (tuple(layers), list(box))
    return apply


def pin(name, dx=0.0, dy=0.0, size=None, at=(1, 4)):
    """A pin shape of landing size (or `size`) centred dx, dy away from a track point."""
    def apply(drawing):
        x, y = track(*at)
        width, height = size or landing()
        set_pin(drawing, name, x + dx, y + dy, width, height)
    return apply


def label(text, x, y):
    def apply(drawing):
        drawing.labels[text] = (x, y)
    return apply


def unlabel(text):
    def apply(drawing):
        del drawing.labels[text]
    return apply


def strip_device(drawing):
    for part in [part for part in drawing.parts if part.startswith(("device_", "pin_"))]:
        del drawing.parts[part]
    for text in [text for text in drawing.labels if text not in (RULES["rails"]["vss_label"], RULES["rails"]["vdd_label"])]:
        del drawing.labels[text]


def ell(thickness):
    """Pin A as an L of two arms `thickness` wide, its box large enough for a landing."""
    long, short = landing()
    x, y = track(1, 4)
    left, bottom = x - long / 2, y - short / 2
    return (put("pin_A", ("Metal1", "Metal1_pin"), [left, bottom, left + long, bottom + thickness]),
            put("pin_A_arm", ("Metal1", "Metal1_pin"), [left, bottom, left + thickness, bottom + 2 * short]))


def probe(layer, side, distance, y=2.50, size=None):
    """A keep-out layer shape `distance` from a side edge."""
    sizes = {"Activ": (0.20, 0.30), "GatPoly": (0.13, 0.30), "Cont": (0.16, 0.16), "Metal1": (0.16, 0.30)}
    width, height = size or sizes[layer]

    def apply(drawing):
        if side == "left":
            box = [distance, y, distance + width, y + height]
        else:
            box = [drawing.width - distance - width, y, drawing.width - distance, y + height]
        drawing.parts[f"probe_{layer}_{side}_{y}"] = ((layer,), box)
    return apply


def strap(side, distance):
    """A Metal1 strap joined to the VSS rail's inner edge, `distance` from a side edge."""
    top = RULES["rails"]["vss"][1]
    return probe("Metal1", side, distance, y=top, size=(0.20, 0.60 - top))


# Cases

@dataclass
class Case:
    name: str
    edits: tuple = ()
    width: float = None
    shift: float = 0.0
    findings: tuple = ()
    figures: dict = field(default_factory=dict)
    frame_only: bool = False
    nested: bool = False

    def drawing(self):
        drawing = base(self.width)
        if self.frame_only:
            strip_device(drawing)
        for apply in self.edits:
            apply(drawing)
        return drawing


def cases():
    """Every case: a clean one at each limit and a failing one a grid step past it.

    A case with no findings listed must be clean in every check.
    """
    grid = step()
    half = keepout()
    rails = RULES["rails"]
    vss, vdd = rails["vss_label"], rails["vdd_label"]
    places = frame(SITES * site()).labels
    long, short = landing()
    found = [Case("base"), Case("two_sites", width=2 * site()), Case("nested_base", nested=True)]

    # Move the outline
    found += [
        Case("height_top_out", (edge("boundary", "top", grid),), findings=("height",)),
        Case("height_top_in", (edge("boundary", "top", -grid),), findings=("height",)),
        Case("height_bottom_out", (edge("boundary", "bottom", -grid),), findings=("height",)),
        Case("height_bottom_in", (edge("boundary", "bottom", grid),), findings=("height",)),
        Case("width_step_wide", width=SITES * site() + grid, findings=("width",)),
        Case("width_step_narrow", width=SITES * site() - grid, findings=("width",)),
        Case("origin_one_site", shift=site(), findings=("width",)),
        # the whole cell moves with its origin, so pin A leaves its track too
        Case("origin_step", shift=grid, findings=("width", "signal_pins")),
    ]

    # Move rail edges and ends with their pin shapes
    for rail in ("vss", "vdd"):
        pair = (rail, rail + "_pin")
        for side, outward in (("bottom", -1), ("top", 1)):
            found.append(Case(f"rail_{rail}_{side}_out", (edges(pair, side, outward * grid),), findings=("rails",)))
            found.append(Case(f"rail_{rail}_{side}_in", (edges(pair, side, -outward * grid),), findings=("rails",)))
        for side, outward in (("left", -1), ("right", 1)):
            found.append(Case(f"rail_{rail}_{side}_past", (edges(pair, side, outward * grid),), findings=("rails",)))
            found.append(Case(f"rail_{rail}_{side}_short", (edges(pair, side, -outward * grid),), findings=("rails",)))
    found += [
        Case("rail_vss_pin_short", (edge("vss_pin", "right", -grid),), findings=("rails",)),
        Case("rail_vdd_unlabelled", (unlabel(vdd),), findings=("rails",)),
        Case("rail_vss_label_off_pin", (label(vss, 0.72, 1.20),), findings=("rails",)),
        Case("rail_labels_swapped", (label(vss, *places[vdd]), label(vdd, *places[vss])), findings=("rails",)),
    ]

    # Join straps and butted diffusion on the inner side
    middle = SITES * site() / 2
    found += [
        Case("rail_vss_strap", (put("strap", ("Metal1",), [middle + 0.10, rails["vss"][1], middle + 0.30, 0.60]),)),
        Case("rail_vdd_strap", (put("strap", ("Metal1",), [middle + 0.10, 3.00, middle + 0.30, rails["vdd"][0]]),)),
        Case("substrate_tap_butted", (put("butted", ("Activ",),
                                          [middle + 0.10, RULES["substrate_tap"]["activ"][1], middle + 0.30, 0.50]),)),
    ]

    # Move tap strip edges
    for strip, check in (("substrate", "substrate_tap"), ("well", "well_tap")):
        for side, outward in (("bottom", -1), ("top", 1)):
            found.append(Case(f"{strip}_activ_{side}_out", (edge(strip + "_activ", side, outward * grid),), findings=(check,)))
            found.append(Case(f"{strip}_activ_{side}_in", (edge(strip + "_activ", side, -outward * grid),), findings=(check,)))
    found += [
        Case("substrate_activ_right_short", (edge("substrate_activ", "right", -grid),), findings=("substrate_tap",)),
        Case("well_activ_left_past", (edge("well_activ", "left", -grid),), findings=("well_tap",)),
    ]
    for side, outward in (("bottom", -1), ("top", 1), ("left", -1), ("right", 1)):
        found.append(Case(f"substrate_psd_{side}_out", (edge("substrate_psd", side, outward * grid),), findings=("substrate_tap",)))
        found.append(Case(f"substrate_psd_{side}_in", (edge("substrate_psd", side, -outward * grid),), findings=("substrate_tap",)))
    well_activ = RULES["well_tap"]["activ"]
    found += [
        Case("well_tap_under_psd", (put("well_psd", ("pSD",), [middle - 0.20, well_activ[0] + 0.05, middle + 0.20, well_activ[1] - 0.05]),),
             findings=("well_tap",)),
        Case("well_tap_outside_nwell", (edge("nwell", "top", well_activ[1] - grid - RULES["nwell"]["y"][1]),),
             findings=("well_tap", "nwell")),
    ]

    # Move, resize and drop tap contacts
    found += [
        Case("contact_off_pitch_x", (move("substrate_contact_1", grid, 0),), findings=("tap_contacts",)),
        Case("contact_off_pitch_y", (move("well_contact_2", 0, grid),), findings=("tap_contacts",)),
        Case("contact_missing_substrate", (drop("substrate_contact_0"),), findings=("tap_contacts",)),
        Case("contact_missing_well", (drop("well_contact_2"),), findings=("tap_contacts",)),
        Case("contact_oversize", (edge("substrate_contact_1", "right", grid),), findings=("tap_contacts",)),
        Case("contact_undersize", (edge("well_contact_0", "top", -grid),), findings=("tap_contacts",)),
    ]

    # Move NWell and PMOS implant edges
    for part, check in (("nwell", "nwell"), ("pmos_psd", "pmos_implant")):
        for side, outward in (("bottom", -1), ("top", 1), ("left", -1), ("right", 1)):
            found.append(Case(f"{part}_{side}_out", (edge(part, side, outward * grid),), findings=(check,)))
            found.append(Case(f"{part}_{side}_in", (edge(part, side, -outward * grid),), findings=(check,)))

    # Move, shrink and split signal pins
    worst = "worst_pin_offset_um"
    found += [
        Case("pin_on_track", figures={worst: 0.0}),
        Case("pin_upright", (pin("A", size=(short, long)),), figures={worst: 0.0}),
        Case("pin_wide", (pin("A", dx=0.05, dy=-0.03, size=(long + 0.12, short + 0.08)),), figures={worst: 0.0}),
        Case("pin_x_right", (pin("A", dx=grid),), findings=("signal_pins",), figures={worst: grid}),
        Case("pin_x_left", (pin("A", dx=-grid),), findings=("signal_pins",), figures={worst: grid}),
        Case("pin_y_up", (pin("A", dy=grid),), findings=("signal_pins",), figures={worst: grid}),
        Case("pin_y_down", (pin("A", dy=-grid),), findings=("signal_pins",), figures={worst: grid}),
        Case("pin_upright_x", (pin("A", dx=grid, size=(short, long)),), findings=("signal_pins",), figures={worst: grid}),
        Case("pins_a_nearer", (pin("A", dx=0.01), pin("B", dx=0.03, at=(2, 5))),
             findings=("signal_pins",), figures={worst: 0.03}),
        Case("pins_b_nearer", (pin("A", dx=0.03), pin("B", dx=0.01, at=(2, 5))),
             findings=("signal_pins",), figures={worst: 0.03}),
        Case("pin_too_narrow", (pin("A", size=(long - grid, short)),), findings=("signal_pins",), figures={worst: None}),
        Case("pin_too_low", (pin("A", size=(long, short - grid)),), findings=("signal_pins",), figures={worst: None}),
        Case("pins_a_without_landing", (pin("A", size=(long - grid, short)), pin("B", dx=0.01, at=(2, 5))),
             findings=("signal_pins",), figures={worst: None}),
        Case("pins_b_without_landing", (pin("A", dx=0.01), pin("B", size=(long - grid, short), at=(2, 5))),
             findings=("signal_pins",), figures={worst: None}),
        Case("pin_label_off_shape", (label("A", *track(2, 6)),), findings=("signal_pins",)),
        Case("pin_shape_without_metal", (put("pin_A", ("Metal1_pin",), centred(*track(1, 4), long, short)),),
             findings=("signal_pins",), figures={worst: None}),
        Case("pin_l_shape", ell(short - grid), findings=("signal_pins",), figures={worst: None}),
        Case("pin_l_shape_holding", ell(short), figures={worst: 0.0}),
        Case("no_signal_pin", frame_only=True),
        Case("supply_named_pin", (pin("VPWR", dx=0.05, at=(2, 6)),), findings=("signal_pins",)),
    ]

    # Place keep-out probes on each side
    least = "least_keepout_um"
    for layer, distance in half.items():
        for side in ("left", "right"):
            found.append(Case(f"keepout_{layer}_{side}_at", (probe(layer, side, distance),), figures={least: None}))
            found.append(Case(f"keepout_{layer}_{side}_step", (probe(layer, side, distance - grid),),
                              findings=("keepout",), figures={least: round(distance - grid, 4)}))
    found += [
        Case("keepout_strap_left_at", (strap("left", half["Metal1"]),), figures={least: None}),
        Case("keepout_strap_left_step", (strap("left", half["Metal1"] - grid),),
             findings=("keepout",), figures={least: round(half["Metal1"] - grid, 4)}),
        Case("keepout_strap_right_step", (strap("right", half["Metal1"] - grid),),
             findings=("keepout",), figures={least: round(half["Metal1"] - grid, 4)}),
        Case("keepout_nearer_left", (probe("Metal1", "left", 0.02), probe("Metal1", "right", 0.06)),
             findings=("keepout",), figures={least: 0.02}),
        Case("keepout_nearer_right", (probe("Metal1", "left", 0.06), probe("Metal1", "right", 0.02)),
             findings=("keepout",), figures={least: 0.02}),
        Case("keepout_nearer_activ", (probe("Activ", "left", 0.02), probe("Metal1", "left", 0.06)),
             findings=("keepout",), figures={least: 0.02}),
        Case("keepout_nearer_metal", (probe("Activ", "left", 0.06), probe("Metal1", "left", 0.02)),
             findings=("keepout",), figures={least: 0.02}),
    ]

    # Add base copies for the LEF and netlist runs
    names = {case.name for case in found}
    found += [Case(name) for name in [*lef_cases(), *NETLIST_PORTS] if name not in names]
    assert len({case.name for case in found}) == len(found)
    return found


# GDS

def draw(drawing, layout, name, shift=0.0, nested=False):
    cell = layout.create_cell(name)
    if nested:
        body = draw(drawing, layout, name + "_body", shift)
        cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
        return cell
    index = {layer: layout.layer(*RULES["layers"][layer]) for layer in RULES["layers"]}
    for layers, box in drawing.parts.values():
        for layer in layers:
            cell.shapes(index[layer]).insert(db.Box(nm(box[0] + shift), nm(box[1]), nm(box[2] + shift), nm(box[3])))
    for text, (x, y) in drawing.labels.items():
        cell.shapes(index["Metal1_label"]).insert(db.Text(text, db.Trans(nm(x + shift), nm(y))))
    return cell


def write_gds(folder):
    """Draw every case as a top cell of one GDS."""
    layout = db.Layout()
    layout.dbu = DBU
    for case in cases():
        draw(case.drawing(), layout, case.name, case.shift, case.nested)
    path = Path(folder) / GDS_NAME
    layout.write(str(path))
    return path


# LEF

def lef_rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def lef_pin(name, use, box):
    return [f"  PIN {name}", "    DIRECTION INOUT ;" if use != "SIGNAL" else "    DIRECTION INPUT ;",
            f"    USE {use} ;", "    PORT", f"      LAYER {RULES['lef']['metal1']} ;", f"        {lef_rect(box)}",
            "    END", f"  END {name}"]


def lef_macro(name, size=None, pins=None):
    width = SITES * site()
    size = size or (width, RULES["site"]["height"])
    rails = RULES["rails"]
    x, y = track(1, 4)
    pins = {"A": ("SIGNAL", centred(x, y, *landing())), **(pins or {})}
    pins[rails["vdd_label"]] = ("POWER", [0.0, rails["vdd"][0], width, rails["vdd"][1]])
    pins[rails["vss_label"]] = ("GROUND", [0.0, rails["vss"][0], width, rails["vss"][1]])
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {RULES['site']['name']} ;"]
    for pin_name, (use, box) in pins.items():
        lines += lef_pin(pin_name, use, box)
    lines += ["  OBS", f"    LAYER {RULES['lef']['metal1']} ;", "      " + lef_rect([0.6, 0.69, 0.8, 0.91]), "  END",
              f"END {name}", ""]
    return lines


def lef_cases():
    """LEF macros by cell: (macro keywords, checks with findings)."""
    grid = step()
    long, short = landing()
    width = SITES * site()
    height = RULES["site"]["height"]
    x, y = track(1, 4)
    off = centred(*track(2, 6), long, short)
    off = [off[0] + 0.05, off[1], off[2] + 0.05, off[3]]
    return {
        "base": ({}, ()),
        "lef_two_sites": ({"size": (2 * site(), height)}, ()),
        "lef_size_step": ({"size": (width + grid, height)}, ("lef_size",)),
        "lef_height_step_up": ({"size": (width, height + grid)}, ("lef_size",)),
        "lef_height_step_down": ({"size": (width, height - grid)}, ("lef_size",)),
        "lef_pin_upright": ({"pins": {"A": ("SIGNAL", centred(x, y, short, long))}}, ()),
        "lef_pin_other_track": ({"pins": {"A": ("SIGNAL", centred(*track(2, 5), long, short))}}, ()),
        "lef_pin_x_step": ({"pins": {"A": ("SIGNAL", centred(x + grid, y, long, short))}}, ("lef_pins",)),
        "lef_pin_y_step": ({"pins": {"A": ("SIGNAL", centred(x, y + grid, long, short))}}, ("lef_pins",)),
        "lef_supply_uses": ({"pins": {"VPWR": ("POWER", off), "VGND": ("GROUND", off)}}, ()),
        "lef_supply_as_signal": ({"pins": {"VPWR": ("SIGNAL", off)}}, ("lef_pins",)),
        "supply_named_pin": ({"pins": {"VPWR": ("POWER", off)}}, ()),
    }


def write_lef(folder):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for name, (keywords, _) in lef_cases().items():
        lines += lef_macro(name, **keywords)
    lines += ["END LIBRARY", ""]
    path = Path(folder) / LEF_NAME
    path.write_text("\n".join(lines))
    return path


# Netlist

NETLIST_PORTS = {"base": ["A", "VDD", "VSS"], "netlist_missing_port": ["A", "B", "VDD", "VSS"]}


def write_netlist(folder):
    lines = ["* template deck ports"]
    for name, ports in NETLIST_PORTS.items():
        lines += [f".subckt {name} {' '.join(ports)}", f".ends {name}"]
    path = Path(folder) / NETLIST_NAME
    path.write_text("\n".join(lines + [".end", ""]))
    return path


# Bad inputs

def rule_text(section, key, value=None):
    """The default rule file with one key replaced by `value`, or dropped when value is None."""
    lines = RULE_FILE.read_text().splitlines()
    current = None
    result = []
    for line in lines:
        heading = re.match(r"\s*\[([^\]]+)\]\s*$", line)
        if heading:
            current = heading.group(1)
        if current == section and re.match(rf"\s*{re.escape(key)}\s*=", line):
            if value is not None:
                result.append(f"{key} = {value}")
            continue
        result.append(line)
    return "\n".join(result) + "\n"


def write_bad_inputs(folder):
    folder = Path(folder)
    cut = lef_macro("base")
    bad = {
        "empty.gds": b"",
        "garbled.gds": bytes([0x00, 0x06, 0x00, 0x02, 0x02, 0x58, 0xde, 0xad, 0xbe, 0xef, 0x17, 0x00]),
        "text.gds": b"this is not a GDS stream\n",
        "empty.lef": b"",
        "cut.lef": "\n".join(cut[:cut.index("  OBS")]).encode() + b"\n",
        "garbled.lef": bytes([0xff, 0xfe, 0x00, 0x4d, 0x41, 0x43, 0x52, 0x4f, 0x80, 0x81]),
        "bad_size.lef": b"MACRO base\n  SIZE wide BY 3.78 ;\nEND base\nEND LIBRARY\n",
        "no_macro.lef": b"VERSION 5.8 ;\nEND LIBRARY\n",
        "garbled.toml": b"[site\nname = CoreSite\nwidth = = 0.48\n",
        "no_vdd.toml": rule_text("rails", "vdd").encode(),
        "text_width.toml": rule_text("site", "width", '"0.48"').encode(),
        "falling_span.toml": rule_text("rails", "vss", f"[{RULES['rails']['vss'][1]}, {RULES['rails']['vss'][0]}]").encode(),
        "nokit.toml": rule_text("kit", "rules", '"$PDK_ROOT/nokit/rules.json"').encode(),
        "short_space_rules.toml": rule_text("keepout", "space_rules", '["Act_b", "Gat_b", "Cnt_b"]').encode(),
        "unknown_space_rule.toml": rule_text("keepout", "space_rules", '["Act_b", "Gat_b", "Cnt_b", "M1_nokit"]').encode(),
        "keepout_without_metal1.toml": (rule_text("keepout", "layers", '["Activ", "GatPoly", "Cont"]')
                                        .replace('"Cnt_b", "M1_b"]', '"Cnt_b"]')).encode(),
        "other.sp": b"* no cell of ours\n.subckt other A VDD VSS\n.ends other\n.end\n",
    }
    paths = {}
    for name, data in bad.items():
        paths[name] = folder / name
        paths[name].write_bytes(data)

    # Write a readable GDS without cells
    blank = db.Layout()
    blank.dbu = DBU
    paths["blank.gds"] = folder / "blank.gds"
    blank.write(str(paths["blank.gds"]))
    return paths


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = [write_gds(folder), write_lef(folder), write_netlist(folder)]
    written += list(write_bad_inputs(folder).values())
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the row template deck's test cases.")
    parser.add_argument("out", help="folder for the GDS, LEF, netlist and bad inputs")
    options = parser.parse_args(argv)
    try:
        written = write_all(options.out)
    except common.DeckError as error:
        sys.exit(f"template_cases: {error}")
    for path in written:
        print(f"wrote {path}", flush=True)
    print(f"{len(cases())} cells in {GDS_NAME}, {len(lef_cases())} macros in {LEF_NAME}", flush=True)


if __name__ == "__main__":
    main()
