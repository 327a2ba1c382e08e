# Row template deck

import math
import os
import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from decks import common
from decks.common import DeckError
from decks.lefread import read_lef

DECK = "template"
RULES = Path(__file__).resolve().parent / "rules" / "sg13g2_row.toml"
OUT = "build/decks/template"

KEYS = {
    "gds": "GDS file of the library",
    "lef": "LEF file of the library (optional)",
    "netlist": "SPICE netlist whose subcircuit ports name each cell's pins (optional)",
    "cells": "comma-separated cell names (default: every top cell)",
    "rules": "row rule file (default: decks/rules/sg13g2_row.toml)",
    "out": f"report folder (default: {OUT})",
    "bench": "1 to print figures for signoff and exit 0",
}

CHECKS = {
    "height": "prBoundary from the row's bottom to its height",
    "width": "width in whole sites, origin at the lower left",
    "rails": "VSS and VDD rails on Metal1 with pin shape and label, over the whole width",
    "substrate_tap": "substrate tap Activ strip inside its pSD strip",
    "well_tap": "well tap Activ strip inside NWell and outside pSD",
    "tap_contacts": "tap contacts at the site pitch in both tap strips",
    "nwell": "NWell edges and overhang at both side edges",
    "pmos_implant": "pSD edges and overhang at both side edges",
    "signal_pins": "every signal pin holds a Via1 landing centred on a track point",
    "keepout": "device layers keep half their minimum space from both side edges",
    "lef_size": "LEF SIZE in whole sites and the row height",
    "lef_pins": "every LEF signal pin holds a Via1 landing centred on a track point",
    "abutment": "rails, taps, NWell and pSD meet each kit neighbour without gap or jog, with the space kept across the edge",
}

REQUIRED = {
    "site.name": "text",
    "site.width": "positive",
    "site.height": "positive",
    "tracks.x_pitch": "positive",
    "tracks.y_pitch": "positive",
    "tracks.x_offset": "number",
    "tracks.y_offset": "number",
    "rails.vss": "span",
    "rails.vdd": "span",
    "rails.vss_label": "text",
    "rails.vdd_label": "text",
    "substrate_tap.activ": "span",
    "substrate_tap.psd": "span",
    "substrate_tap.psd_overhang": "number",
    "well_tap.activ": "span",
    "tap_contacts.size": "positive",
    "tap_contacts.first_x": "number",
    "tap_contacts.pitch": "positive",
    "nwell.y": "span",
    "nwell.overhang": "number",
    "pmos_implant.y": "span",
    "pmos_implant.overhang": "number",
    "landing.long": "positive",
    "landing.short": "positive",
    "keepout.layers": "texts",
    "keepout.space_rules": "texts",
    "layers.prBoundary": "layer",
    "layers.Activ": "layer",
    "layers.GatPoly": "layer",
    "layers.Cont": "layer",
    "layers.Metal1": "layer",
    "layers.Metal1_pin": "layer",
    "layers.Metal1_label": "layer",
    "layers.Metal2_label": "layer",
    "layers.pSD": "layer",
    "layers.NWell": "layer",
    "lef.metal1": "text",
    "lef.supply_uses": "texts",
    "kit.rules": "text",
    "abutment.gds": "text",
    "abutment.neighbours": "texts",
}

SUPPLY_USES = ("POWER", "GROUND")


def um(value, dbu):
    return round(value * dbu, 4)


def shapes(region, dbu):
    """Region polygons as marker lists in um."""
    result = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            result.append([um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu)])
        else:
            points = []
            for point in polygon.each_point_hull():
                points += [um(point.x, dbu), um(point.y, dbu)]
            result.append(points)
    return result


def box_um(box, dbu):
    return [um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu)]


def label_marker(position, dbu):
    """A small box around a label, for the marker browser."""
    half = int(round(0.01 / dbu))
    return [um(position.x - half, dbu), um(position.y - half, dbu), um(position.x + half, dbu), um(position.y + half, dbu)]


def span_text(box, dbu):
    return f"x {um(box.left, dbu)} to {um(box.right, dbu)}, y {um(box.bottom, dbu)} to {um(box.top, dbu)}"


def sign(value):
    return (value > 0) - (value < 0)


def core_edges(polygon):
    """Edges of a Manhattan polygon pulled in by one unit, degenerate results kept."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for points in contours:
        count = len(points)
        moved = []
        for k in range(count):
            before, here, after = points[k - 1], points[k], points[(k + 1) % count]
            # right-hand normals of both edges point into the polygon
            x = sign(here.y - before.y) + sign(after.y - here.y)
            y = -sign(here.x - before.x) - sign(after.x - here.x)
            moved.append(db.Point(here.x + x, here.y + y))
        for k in range(count):
            yield db.Edge(moved[k], moved[(k + 1) % count])


def core_distance(point, region):
    """Distance from a point to a region grown by one unit, measured to its core.

    The erosion below keeps exact fits by leaving one unit of slack, so the
    distance is taken to the slack-free edges and stays exact.
    """
    best = math.inf
    for polygon in region.each():
        if polygon.inside(point):
            return 0.0
        for edge in core_edges(polygon):
            best = min(best, segment_distance(point, edge))
    return best


def segment_distance(point, edge):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length))
    return math.hypot(point.x - (x1 + t * dx), point.y - (y1 + t * dy))


class Template:
    def __init__(self, rules, dbu):
        self.rules = rules
        self.dbu = dbu

        def u(value):
            return int(round(value / dbu))

        self.u = u
        self.site = u(rules["site"]["width"])
        self.height = u(rules["site"]["height"])
        tracks = rules["tracks"]
        self.pitch = (u(tracks["x_pitch"]), u(tracks["y_pitch"]))
        self.offset = (u(tracks["x_offset"]), u(tracks["y_offset"]))
        self.landings = [(u(rules["landing"]["long"]), u(rules["landing"]["short"])),
                         (u(rules["landing"]["short"]), u(rules["landing"]["long"]))]
        self.margin = self.height

    def band(self, x0, x1, span, overhang=0.0):
        return db.Box(x0 - self.u(overhang), self.u(span[0]), x1 + self.u(overhang), self.u(span[1]))

    def rails(self, x0, x1):
        rails = self.rules["rails"]
        return [(rails["vss_label"], self.band(x0, x1, rails["vss"])),
                (rails["vdd_label"], self.band(x0, x1, rails["vdd"]))]

    def taps(self, x0, x1):
        return [self.band(x0, x1, self.rules["substrate_tap"]["activ"]),
                self.band(x0, x1, self.rules["well_tap"]["activ"])]

    def tap_contacts(self, x0, x1):
        contacts = self.rules["tap_contacts"]
        half = self.u(contacts["size"]) // 2
        region = db.Region()
        x = x0 + self.u(contacts["first_x"])
        while x + half <= x1:
            for strip in self.taps(x0, x1):
                y = (strip.bottom + strip.top) // 2
                region.insert(db.Box(x - half, y - half, x + half, y + half))
            x += self.u(contacts["pitch"])
        return region

    def template_shapes(self, layer, x0, x1):
        """Shapes of the template itself on a keep-out layer.

        Rails and tap strips are taken past the side edges, because their own
        checks judge how far they run.
        """
        region = db.Region()
        reach = self.margin
        if layer == "Metal1":
            for _, box in self.rails(x0 - reach, x1 + reach):
                region.insert(box)
        elif layer == "Activ":
            for box in self.taps(x0 - reach, x1 + reach):
                region.insert(box)
        elif layer == "Cont":
            region = self.tap_contacts(x0, x1)
        return region

    def strip_bands(self, layer, x0, x1):
        if layer == "Metal1":
            return [box for _, box in self.rails(x0, x1)]
        if layer == "Activ":
            return self.taps(x0, x1)
        if layer == "pSD":
            return [self.band(x0, x1, self.rules["substrate_tap"]["psd"], self.rules["substrate_tap"]["psd_overhang"])]
        return []

    def strip_excess(self, layer, drawn, x0, x1):
        """What a misdrawn strip adds: everything past its outer edge, and full-width
        slivers on its inner side. The strip's own check reports both.
        """
        excess = db.Region()
        for band in self.strip_bands(layer, x0, x1):
            if band.center().y < self.height // 2:
                excess.insert(db.Box(band.left - self.margin, band.bottom - self.margin, band.right + self.margin, band.bottom))
            else:
                excess.insert(db.Box(band.left - self.margin, band.top, band.right + self.margin, band.top + self.margin))
            for polygon in (drawn - db.Region(band)).interacting(db.Region(band)).each():
                box = polygon.bbox()
                if box.left <= band.left and box.right >= band.right:
                    excess.insert(polygon)
        return excess & drawn

    def side_profile(self, layer, x0, x1):
        """Expected NWell or pSD at the left and right edge: (zone, expected) pairs."""
        if layer == "NWell":
            bands = [(self.rules["nwell"]["y"], self.rules["nwell"]["overhang"])]
        else:
            bands = [(self.rules["pmos_implant"]["y"], self.rules["pmos_implant"]["overhang"]),
                     (self.rules["substrate_tap"]["psd"], self.rules["substrate_tap"]["psd_overhang"])]
        widest = max(self.u(overhang) for _, overhang in bands) + self.margin
        left = db.Region()
        right = db.Region()
        for span, overhang in bands:
            left.insert(db.Box(x0 - self.u(overhang), self.u(span[0]), x0, self.u(span[1])))
            right.insert(db.Box(x1, self.u(span[0]), x1 + self.u(overhang), self.u(span[1])))
        zones = [db.Box(x0 - widest, -self.margin, x0, self.height + self.margin),
                 db.Box(x1, -self.margin, x1 + widest, self.height + self.margin)]
        if layer == "pSD":
            # the substrate tap's pSD is judged by its own check
            top = self.u(self.rules["substrate_tap"]["psd"][1])
            zones = [db.Box(zone.left, top, zone.right, zone.top) for zone in zones]
            left -= db.Region(db.Box(x0 - widest, -self.margin, x0, top))
            right -= db.Region(db.Box(x1, -self.margin, x1 + widest, top))
        return [("left", zones[0], left), ("right", zones[1], right)]

    # Landings

    def landing_offset(self, pin):
        """Distance from the nearest track point to a centre where a landing fits.

        Centres are found by eroding the pin with the landing at twice the
        resolution, so an exact fit keeps a non-empty set. Returns None when no
        landing fits anywhere in the pin.
        """
        doubled = pin.transformed(db.ICplxTrans(2.0))
        best = None
        for width, height in self.landings:
            centres = doubled.sized(-(width - 1), -(height - 1), 2)
            if centres.is_empty():
                continue
            box = pin.bbox()
            for i in self.indices(box.left, box.right, 0):
                for j in self.indices(box.bottom, box.top, 1):
                    point = db.Point(2 * (self.offset[0] + i * self.pitch[0]), 2 * (self.offset[1] + j * self.pitch[1]))
                    distance = core_distance(point, centres) / 2
                    if best is None or distance < best[0]:
                        best = (distance, point.x // 2, point.y // 2, width, height)
        return best

    def indices(self, low, high, axis):
        pitch, offset = self.pitch[axis], self.offset[axis]
        first = math.floor((low - offset) / pitch) - 1
        last = math.ceil((high - offset) / pitch) + 1
        return range(first, last + 1)


class Deck:
    def __init__(self, values):
        self.values = values
        rules_path = values.get("rules") or os.path.relpath(RULES)
        self.rules = common.read_rules(rules_path, REQUIRED)
        if len(self.rules["keepout"]["layers"]) != len(self.rules["keepout"]["space_rules"]):
            raise DeckError(f"rule file {rules_path}: keepout.layers and keepout.space_rules differ in length")
        for layer in self.rules["keepout"]["layers"]:
            if layer not in self.rules["layers"]:
                raise DeckError(f"rule file {rules_path}: keep-out layer {layer} is not in [layers]")
        for layer in ("Activ", "Metal1"):
            if layer not in self.rules["keepout"]["layers"]:
                raise DeckError(f"rule file {rules_path}: keepout.layers lacks {layer}, whose space the abutment check uses")
        self.kit = common.kit_rules(self.rules["kit"]["rules"])
        self.space = {layer: common.kit_value(self.kit, rule)
                      for layer, rule in zip(self.rules["keepout"]["layers"], self.rules["keepout"]["space_rules"])}

        self.gds = common.input_file(values.get("gds"), "GDS")
        self.layout = common.read_layout(self.gds)
        self.cells = common.pick_cells(self.layout, common.name_list(values.get("cells"), "cell"), self.gds)
        self.dbu = self.layout.dbu
        self.template = Template(self.rules, self.dbu)

        self.lef = None
        if values.get("lef"):
            path = common.input_file(values["lef"], "LEF")
            self.lef = read_lef(path)
            missing = [cell for cell in self.cells if cell not in self.lef]
            if missing:
                raise DeckError(f"LEF {path} has no MACRO {', '.join(missing)}")
        self.ports = None
        if values.get("netlist"):
            path = common.input_file(values["netlist"], "netlist")
            self.ports = common.read_ports(path, self.cells)

        self.neighbours = self.load_neighbours()
        self.report = common.Report(DECK, CHECKS)
        self.report.inputs = {
            "gds": str(values.get("gds")),
            "lef": values.get("lef") or "none",
            "netlist": values.get("netlist") or "none",
            "rules": rules_path,
            "neighbours": ", ".join(self.rules["abutment"]["neighbours"]),
        }

    # Inputs

    def load_neighbours(self):
        path = common.input_file(self.rules["abutment"]["gds"], "neighbour GDS")
        layout = common.read_layout(path, "neighbour GDS")
        scale = db.ICplxTrans(layout.dbu / self.dbu)
        neighbours = []
        for name in self.rules["abutment"]["neighbours"]:
            cell = layout.cell(name)
            if cell is None:
                raise DeckError(f"neighbour GDS {path} has no cell {name}")
            layers = {layer: shapes.transformed(scale) for layer, shapes in self.regions(layout, cell).items()}
            outline = layers["prBoundary"].bbox()
            if layers["prBoundary"].is_empty() or outline.bottom != 0 or outline.top != self.template.height:
                raise DeckError(f"neighbour {name} in {path} has no prBoundary of the row height")
            neighbours.append((name, layers, outline))
        return neighbours

    def regions(self, layout, cell):
        result = {}
        for name, (layer, datatype) in self.rules["layers"].items():
            index = layout.find_layer(layer, datatype)
            if name.endswith("_label"):
                result[name] = db.Texts(cell.begin_shapes_rec(index)) if index is not None else db.Texts()
            else:
                result[name] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        return result

    # Run

    def run(self):
        for name in self.cells:
            self.check_cell(name)
        return self.report

    def check_cell(self, name):
        report = self.report
        report.cell(name)
        layers = self.regions(self.layout, self.layout.cell(name))
        outline = self.check_outline(name, layers)
        if outline is None:
            for check in CHECKS:
                if check not in ("height", "width", "lef_size"):
                    report.not_checked(name, check, "the cell has no prBoundary to measure from")
        else:
            x0, x1 = outline.left, outline.right
            self.check_rails(name, layers, x0, x1)
            self.check_taps(name, layers, x0, x1)
            self.check_tap_contacts(name, layers, x0, x1)
            for layer, check in (("NWell", "nwell"), ("pSD", "pmos_implant")):
                self.check_side_edges(name, layers, layer, check, x0, x1)
            self.check_signal_pins(name, layers)
            self.check_keepout(name, layers, x0, x1)
            self.check_abutment(name, layers, x0, x1)
        if self.lef is None:
            report.not_checked(name, "lef_size", "no LEF given")
            report.not_checked(name, "lef_pins", "no LEF given")
        else:
            self.check_lef(name)
        report.figure(name, "findings", report.count(name))

    # Outline

    def check_outline(self, name, layers):
        boundary = layers["prBoundary"]
        dbu = self.dbu
        if boundary.is_empty():
            self.report.finding(name, "height", "no prBoundary shape", measured="none", required="one rectangle")
            self.report.finding(name, "width", "no prBoundary shape", measured="none", required="one rectangle")
            return None
        outline = boundary.bbox()
        if boundary.count() != 1 or not next(boundary.each()).is_box():
            self.report.finding(name, "height", "prBoundary is not one rectangle", shapes(boundary, dbu),
                                measured=f"{boundary.count()} polygons", required="one rectangle")
        height = self.template.height
        if outline.bottom != 0 or outline.top != height:
            self.report.finding(name, "height", f"prBoundary runs from y = {um(outline.bottom, dbu)} to {um(outline.top, dbu)}",
                                [box_um(outline, dbu)], measured=um(outline.height(), dbu), required=um(height, dbu))
        if outline.left != 0:
            self.report.finding(name, "width", f"lower-left corner at x = {um(outline.left, dbu)}",
                                [box_um(outline, dbu)], measured=um(outline.left, dbu), required=0.0)
        sites = outline.width() / self.template.site
        self.report.figure(name, "width_um", um(outline.width(), dbu))
        if outline.width() <= 0 or outline.width() % self.template.site:
            self.report.finding(name, "width", f"width {um(outline.width(), dbu)} um is {sites:.3f} sites",
                                [box_um(outline, dbu)], measured=um(outline.width(), dbu),
                                required=f"a multiple of {um(self.template.site, dbu)}")
        else:
            self.report.figure(name, "sites", outline.width() // self.template.site)
        return outline

    # Rails

    def check_strip(self, name, check, what, drawn, band):
        """A strip that runs the whole width: covered, with its four edges in place.

        Shapes that join the strip on its inner side (straps, butted diffusion)
        are allowed; the keep-out judges them near the side edges.
        """
        dbu = self.dbu
        margin = self.template.margin
        required = span_text(band, dbu)
        gap = db.Region(band) - drawn
        if not gap.is_empty():
            self.report.finding(name, check, f"{what} has a gap", shapes(gap, dbu),
                                measured=f"{um(gap.area(), dbu * dbu):.4f} um2 uncovered", required=required)

        # outer edge, side ends and inner edge
        bottom = band.center().y < self.template.height // 2
        if bottom:
            outer = db.Box(band.left - margin, band.bottom - margin, band.right + margin, band.bottom)
            inner = db.Box(band.left, band.top, band.right, band.top + 1)
        else:
            outer = db.Box(band.left - margin, band.top, band.right + margin, band.top + margin)
            inner = db.Box(band.left, band.bottom - 1, band.right, band.bottom)
        beyond = drawn & db.Region(outer)
        if not beyond.is_empty():
            edge = beyond.bbox().bottom if bottom else beyond.bbox().top
            self.report.finding(name, check, f"{what} reaches past its outer edge", shapes(beyond, dbu),
                                measured=um(edge, dbu), required=um(band.bottom if bottom else band.top, dbu))
        ends = drawn & (db.Region(db.Box(band.left - margin, band.bottom, band.left, band.top))
                        + db.Region(db.Box(band.right, band.bottom, band.right + margin, band.top)))
        if not ends.is_empty():
            self.report.finding(name, check, f"{what} runs past a side end", shapes(ends, dbu),
                                measured=span_text(ends.bbox(), dbu), required=required)
        if (db.Region(inner) - drawn).is_empty():
            self.report.finding(name, check, f"{what} is wider than its band over the whole width",
                                [box_um(inner, dbu)], measured="inner edge moved", required=required)

    def check_rails(self, name, layers, x0, x1):
        dbu = self.dbu
        pins = layers["Metal1_pin"]
        for label, band in self.template.rails(x0, x1):
            self.check_strip(name, "rails", f"{label} rail", layers["Metal1"], band)
            gap = db.Region(band) - pins
            if not gap.is_empty():
                self.report.finding(name, "rails", f"{label} rail is not pin shape over the whole width", shapes(gap, dbu),
                                    measured=f"{um(gap.area(), dbu * dbu):.4f} um2 uncovered", required=span_text(band, dbu))

            # label on the rail's pin shape
            rail_pins = pins.interacting(db.Region(band))
            labelled = any(text.string == label and any(polygon.inside(text.position()) for polygon in rail_pins.each())
                           for text in self.label_texts(layers))
            if not labelled:
                self.report.finding(name, "rails", f"no {label} label on the rail's pin shape", [box_um(band, dbu)],
                                    measured="none", required=f"label {label}")

    def label_texts(self, layers):
        return [text for text in layers["Metal1_label"].each()]

    # Taps

    def check_taps(self, name, layers, x0, x1):
        dbu = self.dbu
        rules = self.rules
        substrate, well = self.template.taps(x0, x1)
        self.check_strip(name, "substrate_tap", "substrate tap Activ", layers["Activ"], substrate)
        self.check_strip(name, "well_tap", "well tap Activ", layers["Activ"], well)
        implant = self.template.band(x0, x1, rules["substrate_tap"]["psd"], rules["substrate_tap"]["psd_overhang"])
        self.check_strip(name, "substrate_tap", "substrate tap pSD", layers["pSD"], implant)

        # well tap without pSD, inside NWell
        strip = db.Region(well)
        covered = layers["pSD"] & strip
        if not covered.is_empty():
            self.report.finding(name, "well_tap", "pSD over the well tap", shapes(covered, dbu),
                                measured=span_text(covered.bbox(), dbu), required="no pSD")
        outside = strip - layers["NWell"]
        if not outside.is_empty():
            self.report.finding(name, "well_tap", "well tap outside NWell", shapes(outside, dbu),
                                measured=span_text(outside.bbox(), dbu), required="inside NWell")

    def check_tap_contacts(self, name, layers, x0, x1):
        dbu = self.dbu
        contacts = self.rules["tap_contacts"]
        size = contacts["size"]
        expected = self.template.tap_contacts(x0, x1)
        strips = db.Region()
        for band in self.template.taps(x0, x1):
            strips.insert(band)
        drawn = layers["Cont"].interacting(strips)
        for polygon in expected.each():
            centre = polygon.bbox().center()
            if drawn.interacting(db.Region(polygon)).is_empty():
                self.report.finding(name, "tap_contacts", f"no tap contact at ({um(centre.x, dbu)}, {um(centre.y, dbu)})",
                                    [box_um(polygon.bbox(), dbu)], measured="missing", required=f"{size} um square")
        for polygon in drawn.each():
            box = polygon.bbox()
            if polygon.is_box() and not expected.interacting(db.Region(box)).is_empty() \
                    and any(square.bbox() == box for square in expected.each()):
                continue
            centre = box.center()
            self.report.finding(name, "tap_contacts",
                                f"tap contact at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) is "
                                f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um off the template's square",
                                [box_um(box, dbu)], measured=span_text(box, dbu),
                                required=f"{size} um square centred on x = {contacts['first_x']} + {contacts['pitch']} k")

    # Side edges

    def check_side_edges(self, name, layers, layer, check, x0, x1):
        dbu = self.dbu
        excess = self.template.strip_excess(layer, layers[layer], x0, x1) if layer == "pSD" else db.Region()
        for side, zone, expected in self.template.side_profile(layer, x0, x1):
            drawn = (layers[layer] - excess) & db.Region(zone)
            difference = drawn ^ expected
            if not difference.is_empty():
                measured = span_text(drawn.bbox(), dbu) if not drawn.is_empty() else "none"
                self.report.finding(name, check, f"{layer} at the {side} edge differs from the template", shapes(difference, dbu),
                                    measured=measured, required=span_text(expected.bbox(), dbu))

    # Signal pins

    def supplies(self, name):
        names = {self.rules["rails"]["vss_label"], self.rules["rails"]["vdd_label"]}
        if self.lef is not None:
            names |= {pin for pin, entry in self.lef[name]["pins"].items() if entry["use"] in self.rules["lef"]["supply_uses"]}
        return names

    def check_signal_pins(self, name, layers):
        dbu = self.dbu
        supplies = self.supplies(name)
        pins = layers["Metal1_pin"]
        metal = layers["Metal1"]
        labels = [text for text in self.label_texts(layers) if text.string not in supplies]
        names = {text.string.upper() for text in layers["Metal1_label"].each()}

        # pins labelled on another metal
        stray = []
        for layer, texts in layers.items():
            if layer.endswith("_label") and layer != "Metal1_label":
                stray += [(layer, text) for text in texts.each() if text.string not in supplies]
        for layer, text in stray:
            position = text.position()
            self.report.finding(name, "signal_pins", f"pin {text.string} is labelled on {layer}, not on Metal1_label",
                                [label_marker(position, dbu)],
                                measured=layer, required="Metal1_label")

        # ports of the netlist
        if self.ports is not None:
            for port in self.ports[name]:
                if port.upper() not in names:
                    self.report.finding(name, "signal_pins", f"port {port} of the netlist has no Metal1 pin label",
                                        measured="none", required=f"label {port} on a pin shape")

        if not labels and not stray:
            self.report.note(name, "no signal pin (a fill, decap or tie cell)")
            self.report.not_checked(name, "signal_pins", "the cell has no signal pin")
            return
        worst = 0.0
        for text in sorted(labels, key=lambda text: (text.string, text.position().x, text.position().y)):
            owners = [polygon for polygon in pins.each() if polygon.inside(text.position())]
            if not owners:
                position = text.position()
                self.report.finding(name, "signal_pins", f"label {text.string} is not on a pin shape",
                                    [label_marker(position, dbu)],
                                    measured="no pin shape", required="label on a pin shape")
                continue
            pin = db.Region()
            for polygon in owners:
                pin.insert(polygon)
            pin = (pin & metal).merged()
            offset = self.judge_landing(name, "signal_pins", text.string, pin, pin_shape=db.Region(owners))
            worst = max(worst, math.inf if offset is None else offset)
        self.report.figure(name, "worst_pin_offset_um", None if worst == math.inf else round(worst, 4))

    def judge_landing(self, name, check, pin_name, pin, pin_shape):
        """Report a pin that holds no landing on a track point; return its offset in um."""
        dbu = self.dbu
        long, short = self.rules["landing"]["long"], self.rules["landing"]["short"]
        required = f"a {long} x {short} um landing either way round centred on a track point"
        best = self.template.landing_offset(pin) if not pin.is_empty() else None
        if best is None:
            self.report.finding(name, check, f"pin {pin_name} holds no landing anywhere", shapes(pin_shape, dbu),
                                measured=span_text(pin_shape.bbox(), dbu), required=required)
            return None
        distance, x, y, width, height = best
        if distance > 0:
            self.report.finding(name, check,
                                f"pin {pin_name}: the nearest landing is {um(distance, dbu)} um from track point ({um(x, dbu)}, {um(y, dbu)})",
                                shapes(pin_shape, dbu), measured=um(distance, dbu), required=f"0 ({required})")
        return um(distance, dbu)

    # Keep-out

    def check_keepout(self, name, layers, x0, x1):
        dbu = self.dbu
        margin = self.template.margin
        least = None
        for layer, space in self.space.items():
            half = math.ceil(space / 2 / dbu - 1e-9)
            drawn = layers[layer]
            free = drawn - self.template.template_shapes(layer, x0, x1) - self.template.strip_excess(layer, drawn, x0, x1)
            for side, zone in (("left", db.Box(x0 - margin, -margin, x0 + half, self.template.height + margin)),
                               ("right", db.Box(x1 - half, -margin, x1 + margin, self.template.height + margin))):
                inside = free & db.Region(zone)
                for polygon in free.interacting(inside).each():
                    box = polygon.bbox()
                    distance = box.left - x0 if side == "left" else x1 - box.right
                    least = distance if least is None else min(least, distance)
                    self.report.finding(name, "keepout", f"{layer} {um(distance, dbu)} um from the {side} edge",
                                        shapes(db.Region(polygon) & db.Region(zone), dbu),
                                        measured=um(distance, dbu), required=f"at least {um(half, dbu)}")
        self.report.figure(name, "least_keepout_um", None if least is None else um(least, dbu))

    # LEF

    def check_lef(self, name):
        macro = self.lef[name]
        site = self.rules["site"]["width"]
        height = self.rules["site"]["height"]
        width, tall = macro["size"]
        if width is None:
            self.report.finding(name, "lef_size", "MACRO has no SIZE", measured="none", required="SIZE w BY h")
        else:
            sites = width / site
            if width <= 0 or abs(sites - round(sites)) > 1e-6:
                self.report.finding(name, "lef_size", f"SIZE width {width} is {sites:.3f} sites", [[0, 0, width, tall]],
                                    measured=width, required=f"a multiple of {site}")
            if abs(tall - height) > 1e-6:
                self.report.finding(name, "lef_size", f"SIZE height {tall}", [[0, 0, width, tall]],
                                    measured=tall, required=height)

        signal = {pin: entry for pin, entry in macro["pins"].items() if entry["use"] not in self.rules["lef"]["supply_uses"]}
        for pin, entry in sorted(signal.items()):
            region = db.Region()
            for points in entry["shapes"].get(self.rules["lef"]["metal1"], []):
                region.insert(db.Polygon([db.Point(self.template.u(x), self.template.u(y)) for x, y in points]))
            region.merge()
            if region.is_empty():
                self.report.finding(name, "lef_pins", f"LEF pin {pin} has no {self.rules['lef']['metal1']} shape",
                                    measured="none", required=f"a {self.rules['lef']['metal1']} shape")
                continue
            self.judge_landing(name, "lef_pins", pin, region, pin_shape=region)

    # Abutment

    def check_abutment(self, name, layers, x0, x1):
        orientations = (("R0", db.Trans(0, 0)), ("MY", db.Trans(db.Trans.M90, x0 + x1, 0)))
        for neighbour, theirs, outline in self.neighbours:
            for orientation, flip in orientations:
                ours = {layer: region.transformed(flip) for layer, region in layers.items() if not layer.endswith("_label")}
                for order in ("left", "right"):
                    # neighbour beside the cell, the cell at its own place
                    if order == "left":
                        shift, junction = db.Trans(x0 - outline.right, 0), x0
                    else:
                        shift, junction = db.Trans(x1 - outline.left, 0), x1
                    placed = {layer: region.transformed(shift) for layer, region in theirs.items() if not layer.endswith("_label")}
                    where = f"{neighbour} on the {order}, cell in {orientation}"
                    self.check_junction(name, ours, placed, junction, where, x0, x1,
                                        outline.left + shift.disp.x, outline.right + shift.disp.x)
        self.report.figure(name, "abutment_cases", len(self.neighbours) * 4)

    def check_junction(self, name, ours, theirs, junction, where, x0, x1, n0, n1):
        dbu = self.dbu
        template = self.template
        rules = self.rules
        low, high = min(x0, n0), max(x1, n1)
        margin = template.margin

        def window(half):
            return db.Box(junction - half, -margin, junction + half, template.height + margin)

        expected = {
            "Metal1": [box for _, box in template.rails(low, high)],
            "Activ": template.taps(low, high),
            "NWell": [template.band(low, high, rules["nwell"]["y"])],
            "pSD": [template.band(low, high, rules["pmos_implant"]["y"]), template.band(low, high, rules["substrate_tap"]["psd"])],
        }
        halves = {
            "Metal1": math.ceil(self.space["Metal1"] / 2 / dbu - 1e-9),
            "Activ": math.ceil(self.space["Activ"] / 2 / dbu - 1e-9),
            "NWell": template.u(rules["nwell"]["overhang"]),
            "pSD": min(template.u(rules["pmos_implant"]["overhang"]), template.u(rules["substrate_tap"]["psd_overhang"])),
        }
        for layer, boxes in expected.items():
            zone = db.Region(window(max(halves[layer], 1)))
            drawn = (ours[layer] + theirs[layer]).merged() & zone
            wanted = db.Region()
            for box in boxes:
                wanted.insert(box)
            wanted &= zone
            gap = wanted - drawn
            jog = drawn - wanted
            if not gap.is_empty():
                self.report.finding(name, "abutment", f"{where}: {layer} gap at the junction", shapes(gap, dbu),
                                    measured=span_text(gap.bbox(), dbu), required="no gap")
            if not jog.is_empty():
                self.report.finding(name, "abutment", f"{where}: {layer} jog at the junction", shapes(jog, dbu),
                                    measured=span_text(jog.bbox(), dbu), required="no jog")

        # space across the junction
        for layer, space in self.space.items():
            distance = int(round(space / dbu))
            mine = ours[layer] - template.template_shapes(layer, x0, x1)
            other = theirs[layer] - template.template_shapes(layer, n0, n1)
            pairs = mine.separation_check(other, distance)
            for pair in pairs.each():
                self.report.finding(name, "abutment", f"{where}: {layer} {um(pair.distance(), dbu)} um across the junction",
                                    [box_um(pair.bbox(), dbu)], measured=um(pair.distance(), dbu), required=f"at least {space}")


def main(scope=None, argv=None):
    values = common.options(DECK, KEYS, scope, argv)

    def body():
        bench = common.flag(values.get("bench"))
        deck = Deck(values)
        report = deck.run()
        figures = (lambda: {"findings": report.total()}) if bench else None
        return common.conclude(DECK, values, report, deck.cells, OUT, figures)

    return common.run(DECK, body)


if __name__ == "__main__":
    common.finish(main(scope=globals()))
