# nor3_sym_1 layout

from layout.builder import Cell, snap
from layout.rules import rule

WIDTH_N = 0.175
WIDTH_P = 1.12
SITES = 5


def build():
    cell = Cell("nor3_sym_1", SITES)

    # the narrow pull-down needs contact heads, which keep Gat_d from each gate
    edge = cell.activ_edge()
    head = rule("Cnt_a") / 2 + rule("Cnt_c")
    to_gate = max(rule("Cnt_f"), rule("Gat_d") + rule("Cnt_c"))
    half_gate = rule("Gat_a") / 2
    first = snap(edge + head + rule("Cnt_a") / 2 + to_gate + half_gate)
    pitch = snap(rule("Gat_a") + 2 * to_gate + rule("Cnt_a"))
    gates = [snap(first + index * pitch) for index in range(3)]

    # parallel pull-down near the VSS rail
    nmos = cell.stack("nmos", gates, ["VSS", "Y", "VSS", "Y"], y=0.61, width=WIDTH_N)

    # series pull-up, VDD on the left, Y on the right
    top = 3.30
    pmos = cell.stack("pmos", gates, ["VDD", None, None, "Y"], y=snap(top - WIDTH_P), width=WIDTH_P)

    bottom, top = cell.gate_extent(nmos, pmos)
    for x in gates:
        cell.gate(x, bottom, top)

    # inputs C, B, A on tracks 1 to 3 of row 4
    cell.input_pin("C", 1, gates[0])
    cell.input_pin("B", 2, gates[1])

    # A's contact moves right of its landing, so its poly pad clears B's gate by Gat_b
    clear = snap(gates[1] + half_gate + rule("Gat_b") + rule("Cnt_d") + rule("Cnt_a") / 2)
    cell.input_pin("A", 3, gates[2], contact_x=clear)

    # supply straps into the rails
    cell.rail_straps(nmos, pmos)

    # output bar over the pull-down on row 3, strap up the right side
    bar_bottom, bar_top = 1.155, 1.365
    strap_left, strap_right = 2.04, 2.20
    cell.strap(nmos, "Y", bar_top)
    pull_down_left = min(x for net, x, rows in nmos.contacts if net == "Y")
    net, x, rows = pmos.contacts[-1]
    x1, y1, x2, y2 = cell.column_pad(x, rows)
    cell.metal1(x1, y1, strap_right, y2)
    cell.metal1(strap_left, bar_bottom, strap_right, y2)
    bar_left = snap(pull_down_left - rule("Cnt_a") / 2)
    cell.pin("Y", bar_left, bar_bottom, strap_right, bar_top, label_at=(cell.track_x(3), cell.track_y(3)))
    return cell
