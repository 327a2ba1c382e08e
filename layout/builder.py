# Cell builder

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import layers
from layout.rules import rule

ROW_RULES = Path(__file__).resolve().parent.parent / "decks" / "rules" / "sg13g2_row.toml"
DBU = 0.001


class LayoutError(RuntimeError):
    pass


def row_rules(path=ROW_RULES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def grid():
    return rule("grid")


def on_grid(value):
    step = grid()
    return abs(value / step - round(value / step)) < 1e-6


def snap(value):
    step = grid()
    return round(round(value / step) * step, 4)


def to_dbu(value):
    return int(round(value / DBU))


@dataclass
class Stack:
    """One diffusion strip with its gates, left to right."""

    kind: str
    gates: list
    nets: list
    y: float
    width: float
    contacts: list = field(default_factory=list)


class Cell:
    def __init__(self, name, sites, template=None):
        self.name = name
        self.template = template or row_rules()
        self.sites = sites
        self.width = snap(sites * self.template["site"]["width"])
        self.height = self.template["site"]["height"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.stacks = []
        self._draw_template()

    # Shapes

    def layer(self, pair):
        return self.layout.layer(*pair)

    def rect(self, pair, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if not on_grid(value):
                raise LayoutError(f"{self.name}: {value} um is off the {grid()} um grid on layer {pair}")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty box {x1},{y1} {x2},{y2} on layer {pair}")
        box = db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
        self.top.shapes(self.layer(pair)).insert(box)
        return box

    def label(self, pair, text, x, y):
        self.top.shapes(self.layer(pair)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def region(self, pair):
        return db.Region(self.top.begin_shapes_rec(self.layer(pair))).merged()

    # Row template

    def _draw_template(self):
        row = self.template
        width = self.width
        self.rect(layers.BOUNDARY, 0, 0, width, self.height)

        # rails
        for net, (bottom, top) in (("VSS", row["rails"]["vss"]), ("VDD", row["rails"]["vdd"])):
            self.rect(layers.METAL1, 0, bottom, width, top)
            self.rect(layers.METAL1_PIN, 0, bottom, width, top)
            self.label(layers.METAL1_LABEL, net, snap(width / 2), snap((bottom + top) / 2))

        # tap strips
        bottom, top = row["substrate_tap"]["activ"]
        self.rect(layers.ACTIV, 0, bottom, width, top)
        overhang = row["substrate_tap"]["psd_overhang"]
        bottom_psd, top_psd = row["substrate_tap"]["psd"]
        self.rect(layers.PSD, -overhang, bottom_psd, width + overhang, top_psd)
        well_bottom, well_top = row["well_tap"]["activ"]
        self.rect(layers.ACTIV, 0, well_bottom, width, well_top)

        # tap contacts
        size = row["tap_contacts"]["size"]
        x = row["tap_contacts"]["first_x"]
        while x < width:
            for centre in ((bottom + top) / 2, (well_bottom + well_top) / 2):
                self.square(layers.CONT, x, centre, size)
            x = snap(x + row["tap_contacts"]["pitch"])

        # wells and implant
        overhang = row["nwell"]["overhang"]
        self.rect(layers.NWELL, -overhang, row["nwell"]["y"][0], width + overhang, row["nwell"]["y"][1])
        overhang = row["pmos_implant"]["overhang"]
        self.rect(layers.PSD, -overhang, row["pmos_implant"]["y"][0], width + overhang, row["pmos_implant"]["y"][1])

    def square(self, pair, x, y, size):
        half = size / 2
        return self.rect(pair, snap(x - half), snap(y - half), snap(x + half), snap(y + half))

    # Devices

    def activ_edge(self):
        """Least distance from a side edge to device Activ.

        Half the Activ space keeps abutted cells apart, and the implant's overhang
        past the edge must still give pSD_c around P+ Activ in a lone cell.
        """
        overhang = self.template["pmos_implant"]["overhang"]
        return snap(max(rule("Act_b") / 2, rule("pSD_c") - overhang))

    def contacted_pitch(self):
        return snap(rule("Gat_a") + 2 * rule("Cnt_f") + rule("Cnt_a"))

    def stack(self, kind, gates, nets, y, width, contacts=None):
        """Draw Activ for a row of gates at x centres `gates`.

        `nets` has one entry per diffusion (len(gates) + 1); None marks an
        uncontacted series node. Diffusions narrower than a contact get a
        contact head, which must stay Gat_d clear of the neighbouring gates.
        """
        if len(nets) != len(gates) + 1:
            raise LayoutError(f"{self.name}: {len(gates)} gates need {len(gates) + 1} diffusion nets")
        for value in (y, width, *gates):
            if not on_grid(value):
                raise LayoutError(f"{self.name}: {value} um is off the grid")
        if width < rule("Act_a"):
            raise LayoutError(f"{self.name}: {kind} width {width} um is under Act_a")
        length = rule("Gat_a")
        half_gate = length / 2
        cont = rule("Cnt_a")
        enclosure = rule("Cnt_c")
        head = width < cont + 2 * enclosure
        to_gate = rule("Cnt_f")
        if head:
            # a contact head is wider than the channel, so it keeps Gat_d from the poly
            to_gate = max(to_gate, rule("Gat_d") + enclosure)
        end = to_gate + cont + enclosure

        left = snap(gates[0] - half_gate - (end if nets[0] else rule("Act_c")))
        right = snap(gates[-1] + half_gate + (end if nets[-1] else rule("Act_c")))
        self.rect(layers.ACTIV, left, y, right, snap(y + width))
        placed = Stack(kind, list(gates), list(nets), y, width)

        rows = self._contact_rows(y, width, contacts)
        for index, net in enumerate(nets):
            if net is None:
                continue
            if index == 0:
                x = snap(gates[0] - half_gate - to_gate - cont / 2)
            elif index == len(gates):
                x = snap(gates[-1] + half_gate + to_gate + cont / 2)
            else:
                x = snap((gates[index - 1] + gates[index]) / 2)
                clearance = (gates[index] - gates[index - 1] - length) / 2 - cont / 2
                if clearance < to_gate - 1e-9:
                    raise LayoutError(f"{self.name}: gates at {gates[index - 1]} and {gates[index]} um "
                                      f"leave {clearance:.3f} um from contact to poly, under {to_gate:.3f}")
            if head:
                centre = snap(y + width / 2)
                half = cont / 2 + enclosure
                self.rect(layers.ACTIV, snap(x - half), snap(centre - half), snap(x + half), snap(centre + half))
                rows_here = [centre]
            else:
                rows_here = rows
            for row_y in rows_here:
                self.square(layers.CONT, x, row_y, cont)
            placed.contacts.append((net, x, rows_here))
        self.stacks.append(placed)
        return placed

    def _contact_rows(self, y, width, count=None):
        cont = rule("Cnt_a")
        space = rule("Cnt_b")
        enclosure = rule("Cnt_c")
        room = width - 2 * enclosure
        fit = max(1, int(math.floor((room + space) / (cont + space) + 1e-9)))
        count = fit if count is None else count
        if count > fit:
            raise LayoutError(f"{self.name}: {count} contacts do not fit in {width} um of Activ")
        span = count * cont + (count - 1) * space
        first = y + enclosure + (room - span) / 2 + cont / 2
        first = snap(math.floor(first / grid() + 1e-9) * grid())
        return [snap(first + index * (cont + space)) for index in range(count)]

    def gate(self, x, bottom, top):
        half = rule("Gat_a") / 2
        self.rect(layers.GATPOLY, snap(x - half), bottom, snap(x + half), top)

    def gate_contact(self, x, y):
        """Poly pad with one contact centred on (x, y)."""
        half = rule("Cnt_a") / 2 + rule("Cnt_d")
        self.rect(layers.GATPOLY, snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        self.square(layers.CONT, x, y, rule("Cnt_a"))

    def gate_extent(self, *stacks):
        """Poly column from below the lowest stack to above the highest."""
        overhang = rule("Gat_c")
        bottom = min(stack.y for stack in stacks)
        top = max(stack.y + stack.width for stack in stacks)
        return snap(bottom - overhang), snap(top + overhang)

    def step_activ(self, edges, heights, y, align="bottom"):
        """Activ strip whose height changes at each inner x of `edges`.

        `y` is the shared edge: the bottom for an NMOS strip, the top for a PMOS one.
        """
        if len(edges) != len(heights) + 1:
            raise LayoutError(f"{self.name}: {len(heights)} heights need {len(heights) + 1} edges")
        if align not in ("bottom", "top"):
            raise LayoutError(f"{self.name}: align must be bottom or top, not {align}")
        for left, right, height in zip(edges, edges[1:], heights):
            if height < rule("Act_a"):
                raise LayoutError(f"{self.name}: Activ height {height} um is under Act_a")
            bottom, top = (y, snap(y + height)) if align == "bottom" else (snap(y - height), y)
            self.rect(layers.ACTIV, left, bottom, right, top)

    # Wiring

    def contact_pad(self, x, y, upright=True):
        """Metal1 over one contact, with the endcap on the long sides."""
        half = rule("Cnt_a") / 2
        cap = half + rule("M1_c1")
        half_x, half_y = (half, cap) if upright else (cap, half)
        return self.metal1(snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))

    def column_pad(self, x, rows):
        """Metal1 over a column of contacts."""
        half = rule("Cnt_a") / 2
        cap = half + rule("M1_c1")
        return snap(x - half), snap(min(rows) - cap), snap(x + half), snap(max(rows) + cap)

    def metal1(self, x1, y1, x2, y2):
        return self.rect(layers.METAL1, x1, y1, x2, y2)

    def metal2(self, x1, y1, x2, y2):
        return self.rect(layers.METAL2, x1, y1, x2, y2)

    def via1(self, x, y):
        self.square(layers.VIA1, x, y, rule("V1_a"))

    def strap(self, stack, net, y):
        """Metal1 from every contact column of `net` in `stack` to height `y`."""
        for name, x, rows in stack.contacts:
            if name == net:
                x1, y1, x2, y2 = self.column_pad(x, rows)
                self.metal1(x1, min(y1, y), x2, max(y2, y))

    def rail_straps(self, *stacks):
        """Tie every VSS and VDD contact column into its rail."""
        for stack in stacks:
            self.strap(stack, "VSS", 0)
            self.strap(stack, "VDD", self.template["rails"]["vdd"][0])

    def pin(self, net, x1, y1, x2, y2, label_at=None):
        """Metal1 pin shape; the label sits on the track point it serves."""
        self.metal1(x1, y1, x2, y2)
        self.rect(layers.METAL1_PIN, x1, y1, x2, y2)
        x, y = label_at or (snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.label(layers.METAL1_LABEL, net, x, y)

    def input_pin(self, net, track, gate_x, row=4, contact_x=None):
        """Input pin on a track point of `row`, wired to its gate through a poly contact.

        The contact sits over the gate where the landing allows, else at the
        landing's nearer end; `contact_x` overrides that where a neighbour needs room.
        The pad reaches a full pad row (area M1_d) with the endcap top and bottom.
        """
        x = self.track_x(track)
        y = self.track_y(row)
        x1, y1, x2, y2 = self.landing(x, y)
        half = rule("Cnt_a") / 2
        if contact_x is None:
            contact_x = snap(min(max(gate_x, x1 + half), x2 - half))
        contact_y = snap(y1 + rule("M1_c1") + half)
        self.gate_contact(contact_x, contact_y)
        x1 = min(x1, snap(contact_x - half))
        x2 = max(x2, snap(contact_x + half))
        top = max(y2, y1 + rule("M1_d") / (x2 - x1))
        top = snap(math.ceil(top / grid() - 1e-9) * grid())
        self.pin(net, x1, y1, x2, top, label_at=(x, y))
        return x1, y1, x2, top

    def wire(self, pair, points, width=None):
        """Manhattan wire through `points`; every point gets a square end of half the width."""
        width = rule("M1_a") if width is None else width
        half = width / 2
        if len(points) < 2:
            raise LayoutError(f"{self.name}: a wire needs two points, got {points}")
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"{self.name}: wire from {x1},{y1} to {x2},{y2} is not Manhattan")
            self.rect(pair, snap(min(x1, x2) - half), snap(min(y1, y2) - half),
                      snap(max(x1, x2) + half), snap(max(y1, y2) + half))

    def via1_stack(self, x, y, upright=True, metal2_upright=None):
        """Via1 with its Metal1 and Metal2 pads; each pad has its endcaps up and down, or sideways.

        The Metal2 pad follows the Metal1 one unless `metal2_upright` says otherwise.
        """
        half = rule("V1_a") / 2
        m1_side, m1_cap = half + rule("V1_c"), half + rule("V1_c1")
        # The rule file has no Metal2 endcap entry, so V1_c1 (the same 0.05 um) stands in for M2.c1.
        m2_side, m2_cap = half + rule("Mn_c"), half + rule("V1_c1")
        metal2_upright = upright if metal2_upright is None else metal2_upright
        for pair, side, cap, standing in ((layers.METAL1, m1_side, m1_cap, upright),
                                          (layers.METAL2, m2_side, m2_cap, metal2_upright)):
            half_x, half_y = (side, cap) if standing else (cap, side)
            self.rect(pair, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
        self.via1(x, y)

    def metal2_track(self, x1, x2, y):
        """Horizontal Metal2 between two Via1 centres, with the endcap past each via (M2.c1, as in via1_stack)."""
        cap = rule("V1_a") / 2 + rule("V1_c1")
        half = rule("Mn_a") / 2
        left, right = sorted((x1, x2))
        return self.rect(layers.METAL2, snap(left - cap), snap(y - half), snap(right + cap), snap(y + half))

    def poly_bus(self, x1, x2, bottom):
        """Horizontal GatPoly line one gate length high, joining the gates that reach it."""
        return self.rect(layers.GATPOLY, x1, bottom, x2, snap(bottom + rule("Gat_a")))

    def net_label(self, net, x, y):
        """Name an inner net with text on Metal1's drawing layer, at a point on its metal.

        Pin labels stay on the label layer; these never become LEF pins.
        """
        point = db.Point(to_dbu(x), to_dbu(y))
        if not any(polygon.inside(point) for polygon in self.region(layers.METAL1).each()):
            raise LayoutError(f"{self.name}: label {net} at {x},{y} is not on Metal1")
        self.label(layers.METAL1, net, x, y)

    # Track points

    def track_x(self, index):
        return snap(self.template["tracks"]["x_offset"] + index * self.template["tracks"]["x_pitch"])

    def track_y(self, index):
        return snap(self.template["tracks"]["y_offset"] + index * self.template["tracks"]["y_pitch"])

    def landing(self, x, y, upright=False):
        """Via1 landing box centred on a track point."""
        long = self.template["landing"]["long"]
        short = self.template["landing"]["short"]
        half_x, half_y = ((short, long) if upright else (long, short))
        return snap(x - half_x / 2), snap(y - half_y / 2), snap(x + half_x / 2), snap(y + half_y / 2)

    # Output

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
