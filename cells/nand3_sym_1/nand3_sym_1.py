# nand3_sym_1 layout

from layout.builder import Cell, snap
from layout.rules import rule

WIDTH_N = 0.74
WIDTH_P = 0.530
SITES = 5


def build():
    cell = Cell("nand3_sym_1", SITES)

    # gate columns at the contacted pitch from the left edge
    edge = cell.activ_edge()
    first = snap(edge + rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f") + rule("Gat_a") / 2)
    pitch = cell.contacted_pitch()
    gates = [snap(first + index * pitch) for index in range(3)]

    # series pull-down, VSS on the left, Y on the right
    nmos = cell.stack("nmos", gates, ["VSS", None, None, "Y"], y=0.70, width=WIDTH_N)

    # parallel pull-up under the VDD rail
    top = 3.28
    pmos = cell.stack("pmos", gates, ["VDD", "Y", "VDD", "Y"], y=snap(top - WIDTH_P), width=WIDTH_P)

    bottom, top = cell.gate_extent(nmos, pmos)
    for x in gates:
        cell.gate(x, bottom, top)

    # inputs C, B, A on tracks 1 to 3 of row 4
    for net, track, gate in zip(("C", "B", "A"), (1, 2, 3), gates):
        cell.input_pin(net, track, gate)

    # supply straps into the rails
    cell.rail_straps(nmos, pmos)

    # output bar under the pull-up, strap down the right side
    bar_bottom, bar_top = 2.415, 2.625
    strap_left, strap_right = 1.815, 2.025
    cell.strap(pmos, "Y", bar_bottom)
    pull_up_left = min(x for net, x, rows in pmos.contacts if net == "Y")
    cell.metal1(snap(pull_up_left - rule("Cnt_a") / 2), bar_bottom, strap_right, bar_top)
    net, x, rows = nmos.contacts[-1]
    x1, y1, x2, y2 = cell.column_pad(x, rows)
    cell.metal1(x1, y1, strap_right, y2)
    output = cell.track_x(4)
    cell.pin("Y", strap_left, y1, strap_right, bar_top, label_at=(output, cell.track_y(5)))
    return cell
