# dice_latch_1 layout

from layout import layers
from layout.builder import Cell, snap
from layout.rules import rule

SITES = 34

# Activ rows: NMOS from the bottom, PMOS from the top, each 0.30 um inside pSD.i and pSD.j
N_BOTTOM = 0.48
P_TOP = 3.30
WIDTHS = {
    "write": (0.80, 1.00),
    "ring": (0.30, 0.45),
    "chain": (0.42, 0.64),
    "buffer": (0.50, 0.75),
    "data": (0.50, 1.00),
}

# Contact rows: low in the NMOS row and high in the PMOS row, to free the channel
N_CONTACTS = {0.80: [0.63, 0.97]}
N_CONTACT = [0.63]
P_CONTACTS = {0.45: [3.15]}
P_CONTACT_PAIR = [2.81, 3.15]

# Channel between the rows: poly buses and Metal1 levels
LOWER_BUS = 1.35
UPPER_BUS = 2.10
WRITE_LOW = 1.36
STORE_UP = 1.70
STORE_DOWN = 2.04
WRITE_HIGH = 2.38
N_POCKET = 1.02
P_POCKET = 2.60

# Metal2 tracks
LINK = 1.87
X1_TRACK = 2.69
CLK_TRACK = 3.51
D_B_TRACK = 1.87
D_I_TRACK = 2.69
W_TRACKS = {"W1": 2.28, "W2": 1.46, "W3": 1.05, "W4": 0.64}
W1_RETURN = 3.10

# Height of the D_B gate contact, clear of the wider D_B pull-up beside it
D_B_GATE = 2.06

# Block positions, set so that pins land on track points
CHAIN_1_GATE = 0.56
BUS_1_CONTACT = 1.50
SWITCH_STACKS = [(1.89, ["W1", "D_B", "W3"]), (3.42, ["W2", "D_I", "W4"])]
BUFFER_GATE = 5.25
OUTPUT_GATE = 6.945
CHAIN_2_GATE = 15.09
BUS_2_CONTACT = 14.69

# Ring columns: every second column must clear the 3.00 um pair limit
RING_LEFT = 8.36
RING_PITCH = 1.77
W_JOG = 0.76
STRIP_INSET = 0.04


def half_gate():
    return rule("Gat_a") / 2


def contact_step():
    """Gate centre to the centre of a neighbouring diffusion contact."""
    return snap(rule("Gat_a") / 2 + rule("Cnt_f") + rule("Cnt_a") / 2)


def contact_end():
    """Contact centre to the end of the Activ that holds it."""
    return snap(rule("Cnt_a") / 2 + rule("Cnt_c"))


def ring_gate():
    """Storage contact to ring gate, so that a ring gate contact clears the storage pad."""
    return snap(rule("Cnt_a") + rule("M1_c1") + rule("M1_b"))


def via_side():
    return snap(rule("V1_a") / 2 + rule("V1_c"))


def diffusion(cell, kind, x, width, net=None):
    """Contacts and Metal1 pad over one diffusion at x; supplies are strapped to their rail."""
    if kind == "nmos":
        rows = N_CONTACTS.get(width, N_CONTACT)
    else:
        rows = P_CONTACTS.get(width, P_CONTACT_PAIR)
    for y in rows:
        cell.square(layers.CONT, x, y, rule("Cnt_a"))
    box = cell.column_pad(x, rows)
    cell.metal1(*box)
    if net == "VSS":
        cell.metal1(box[0], 0, box[2], box[3])
    elif net == "VDD":
        cell.metal1(box[0], box[1], box[2], cell.template["rails"]["vdd"][0])
    return box


def n_activ(cell, left, right, width):
    cell.rect(layers.ACTIV, left, N_BOTTOM, right, snap(N_BOTTOM + width))


def p_activ(cell, left, right, width):
    cell.rect(layers.ACTIV, left, snap(P_TOP - width), right, P_TOP)


def gate_line(cell, x, bottom, top):
    cell.rect(layers.GATPOLY, snap(x - half_gate()), bottom, snap(x + half_gate()), top)


def n_gate_bottom():
    return snap(N_BOTTOM - rule("Gat_c"))


def p_gate_top():
    return snap(P_TOP + rule("Gat_c"))


def area_patch(cell, x, y):
    """Metal1 around a lone via and contact, tall enough for M1_d."""
    half_x = via_side()
    half_y = snap(rule("M1_d") / (2 * half_x) / 2 + 0.005)
    cell.metal1(snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
    return half_y


def inverter(cell, gate, kind, contact_y):
    """Inverter with the supply on the left and the output on the right.

    The gate contact sits left of the gate, over the supply, so that the output
    runs straight up between the rows.
    """
    n_width, p_width = WIDTHS[kind]
    step = contact_step()
    supply, output = snap(gate - step), snap(gate + step)
    left, right = snap(supply - contact_end()), snap(output + contact_end())

    # draw the devices
    n_activ(cell, left, right, n_width)
    p_activ(cell, left, right, p_width)
    gate_line(cell, gate, n_gate_bottom(), p_gate_top())
    diffusion(cell, "nmos", supply, n_width, "VSS")
    diffusion(cell, "pmos", supply, p_width, "VDD")
    n_pad = diffusion(cell, "nmos", output, n_width)
    p_pad = diffusion(cell, "pmos", output, p_width)

    # join the output across the rows
    cell.metal1(n_pad[0], n_pad[1], n_pad[2], p_pad[3])

    # contact the gate over the supply
    pad = rule("Cnt_a") / 2 + rule("Cnt_d")
    contact_x = snap(gate - 2 * pad)
    cell.rect(layers.GATPOLY, snap(contact_x - pad), snap(contact_y - pad), snap(gate + half_gate()), snap(contact_y + pad))
    cell.square(layers.CONT, contact_x, contact_y, rule("Cnt_a"))
    cell.contact_pad(contact_x, contact_y)
    return {"output": output, "contact": (contact_x, contact_y)}


def inverter_pair(cell, left_gate, kind, contact_ys, right_kind=None):
    """Two inverters sharing the supply between their gates, outputs at both ends.

    Each output crosses the channel on a strip set outward from its contacts,
    so that the gate contacts can sit on the gates.
    """
    n_width, p_width = WIDTHS[kind]
    p_right = WIDTHS[right_kind or kind][1]
    step = contact_step()
    gates = [left_gate, snap(left_gate + 2 * step)]
    supply = snap(left_gate + step)
    outputs = [snap(left_gate - step), snap(gates[1] + step)]

    # draw the devices
    n_activ(cell, snap(outputs[0] - contact_end()), snap(outputs[1] + contact_end()), n_width)
    # a wider right PMOS steps up Act_c before its gate, so that its drain/source extension holds
    step_at = snap(gates[1] - half_gate() - rule("Act_c")) if p_right > p_width else supply
    cell.step_activ([snap(outputs[0] - contact_end()), step_at, snap(outputs[1] + contact_end())], [p_width, p_right],
                    P_TOP, "top")
    for gate in gates:
        gate_line(cell, gate, n_gate_bottom(), p_gate_top())
    diffusion(cell, "nmos", supply, n_width, "VSS")
    diffusion(cell, "pmos", supply, p_width, "VDD")

    # join each output across the rows
    strips = []
    for output, side, width in zip(outputs, (-1, 1), (p_width, p_right)):
        n_pad = diffusion(cell, "nmos", output, n_width)
        p_pad = diffusion(cell, "pmos", output, width)
        inner = snap(output + side * STRIP_INSET)
        outer = snap(inner + side * rule("M1_a"))
        cell.metal1(min(inner, outer), n_pad[1], max(inner, outer), p_pad[3])
        strips.append(snap((inner + outer) / 2))

    # contact both gates
    for gate, y in zip(gates, contact_ys):
        cell.gate_contact(gate, y)
        cell.contact_pad(gate, y)
    return {"gates": gates, "strips": strips, "contacts": list(zip(gates, contact_ys))}


def ring_column(cell, x):
    """One ring column at the x of its NMOS storage contact.

    The NMOS strip steps from the write width to the ring width, and the PMOS
    strip mirrors it, so each ring gate has a pocket for its contact.
    """
    n_write, p_write = WIDTHS["write"]
    n_ring, p_ring = WIDTHS["ring"]
    step, end, ring = contact_step(), contact_end(), ring_gate()
    write_x = snap(x - 2 * step)
    supply_x = snap(x + ring + step)
    parts = {}

    # draw the NMOS: W | BB2 | X | ring | VSS
    cell.step_activ([snap(write_x - end), snap(x + end), snap(supply_x + end)], [n_write, n_ring], N_BOTTOM)
    parts["n_x"] = diffusion(cell, "nmos", x, n_write)
    parts["n_w"] = diffusion(cell, "nmos", write_x, n_write)
    diffusion(cell, "nmos", supply_x, n_ring, "VSS")
    gate_line(cell, snap(x - step), n_gate_bottom(), snap(LOWER_BUS + rule("Gat_a")))
    gate_line(cell, snap(x + ring), n_gate_bottom(), N_POCKET)
    cell.gate_contact(snap(x + ring), N_POCKET)
    cell.contact_pad(snap(x + ring), N_POCKET, upright=False)

    # draw the PMOS mirrored: VDD | ring | X | B2 | W
    cell.step_activ([snap(2 * x - supply_x - end), snap(x - end), snap(2 * x - write_x + end)], [p_ring, p_write],
                    P_TOP, "top")
    parts["p_x"] = diffusion(cell, "pmos", x, p_write)
    parts["p_w"] = diffusion(cell, "pmos", snap(2 * x - write_x), p_write)
    diffusion(cell, "pmos", snap(2 * x - supply_x), p_ring, "VDD")
    gate_line(cell, snap(x + step), UPPER_BUS, p_gate_top())
    gate_line(cell, snap(x - ring), P_POCKET, p_gate_top())
    cell.gate_contact(snap(x - ring), P_POCKET)
    cell.contact_pad(snap(x - ring), P_POCKET)
    return parts


def build():
    cell = Cell("dice_latch_1", SITES)
    step, ring = contact_step(), ring_gate()
    upper_contact = snap(UPPER_BUS + rule("Gat_a") / 2)
    lower_contact = snap(LOWER_BUS + rule("Gat_a") / 2)
    bus_reach = snap(rule("Cnt_a") / 2 + rule("Cnt_d"))

    # place clock chain 1 at the left end; CLK_B1 reaches its second gate on the upper bus
    chain_1 = inverter_pair(cell, CHAIN_1_GATE, "chain", (1.68, upper_contact))
    clk_left = chain_1["contacts"][0]
    cell.wire(layers.METAL1, [(chain_1["strips"][0], upper_contact), chain_1["contacts"][1]])

    # contact the CLK_BB1 bus
    cell.gate_contact(BUS_1_CONTACT, lower_contact)
    cell.contact_pad(BUS_1_CONTACT, lower_contact, upright=False)
    cell.wire(layers.METAL1, [(chain_1["strips"][1], lower_contact), (BUS_1_CONTACT, lower_contact)])

    # draw the first write switches, each diffusion tied across the rows
    risers = {}
    gates = []
    for start, nets in SWITCH_STACKS:
        left, right = snap(start - contact_end()), snap(start + 4 * step + contact_end())
        n_activ(cell, left, right, WIDTHS["write"][0])
        p_activ(cell, left, right, WIDTHS["write"][1])
        for index, net in enumerate(nets):
            x = snap(start + 2 * index * step)
            n_pad = diffusion(cell, "nmos", x, WIDTHS["write"][0])
            p_pad = diffusion(cell, "pmos", x, WIDTHS["write"][1])
            cell.metal1(n_pad[0], n_pad[1], n_pad[2], p_pad[3])
            risers[net] = x
        for index in range(2):
            x = snap(start + (2 * index + 1) * step)
            gate_line(cell, x, n_gate_bottom(), snap(LOWER_BUS + rule("Gat_a")))
            gate_line(cell, x, UPPER_BUS, p_gate_top())
            gates.append(x)

    # join their gates on the CLK_BB1 and CLK_B1 buses
    cell.poly_bus(snap(BUS_1_CONTACT - bus_reach), snap(gates[-1] + half_gate()), LOWER_BUS)
    cell.poly_bus(snap(chain_1["gates"][1] - half_gate()), snap(gates[-1] + half_gate()), UPPER_BUS)

    # place the D buffers: D_I | D_B gate | supply | D gate | D_B
    # the D_B pull-up is wider, so that D_B rises against the ring while the latch is transparent
    buffers = inverter_pair(cell, BUFFER_GATE, "buffer", (D_B_GATE, 1.26), right_kind="data")
    d_i_strip, d_b_strip = buffers["strips"]
    cell.wire(layers.METAL1, [(d_b_strip, D_B_GATE), buffers["contacts"][0]])

    # place the output inverter
    output = inverter(cell, OUTPUT_GATE, "buffer", LINK)

    # draw the ring columns; column k holds the NMOS of X(k) and the PMOS of X(k+1)
    columns = {k: snap(RING_LEFT + (k - 1) * RING_PITCH) for k in range(1, 5)}
    parts = {k: ring_column(cell, x) for k, x in columns.items()}

    # list the storage node under each column's contacts, for a pair measurement apart from the deck
    cell.storage = [(f"X{k}", "nmos", x, N_CONTACTS[WIDTHS["write"][0]][0]) for k, x in columns.items()]
    cell.storage += [(f"X{k % 4 + 1}", "pmos", x, P_CONTACT_PAIR[0]) for k, x in columns.items()]

    # place clock chain 2 at the right end: CLK_BB2 | CLK_B2 gate | supply | CLK gate | CLK_B2
    chain_2 = inverter_pair(cell, CHAIN_2_GATE, "chain", (upper_contact, 1.68))
    clk_right = chain_2["contacts"][1]
    cell.gate_contact(BUS_2_CONTACT, lower_contact)
    cell.contact_pad(BUS_2_CONTACT, lower_contact)
    cell.wire(layers.METAL1, [(chain_2["strips"][0], lower_contact), (BUS_2_CONTACT, lower_contact)])
    cell.wire(layers.METAL1, [(chain_2["strips"][1], upper_contact), chain_2["contacts"][0]])

    # join the second switches on the CLK_BB2 and CLK_B2 buses
    cell.poly_bus(snap(columns[1] - step - half_gate()), snap(BUS_2_CONTACT + bus_reach), LOWER_BUS)
    cell.poly_bus(snap(columns[1] + step - half_gate()), snap(chain_2["gates"][0] + half_gate()), UPPER_BUS)

    # wire each column: X(k) up to its PMOS ring gate, X(k+1) down to its NMOS one
    for k, x in columns.items():
        cell.wire(layers.METAL1, [(x, parts[k]["n_x"][3]), (x, STORE_UP), (snap(x - ring), STORE_UP),
                                  (snap(x - ring), P_POCKET)])
        cell.wire(layers.METAL1, [(x, parts[k]["p_x"][1]), (x, STORE_DOWN), (snap(x + ring), STORE_DOWN),
                                  (snap(x + ring), N_POCKET)])

    # link neighbouring columns on Metal2
    for k in range(1, 4):
        left, right = snap(columns[k] + ring), snap(columns[k + 1] - ring)
        cell.via1_stack(left, LINK, metal2_upright=False)
        cell.via1_stack(right, LINK, metal2_upright=False)
        cell.metal2_track(left, right, LINK)

    # bring X1 from column 1 to the output gate, and from column 4 back over the ring
    contact_x, contact_y = output["contact"]
    x1_left, x1_right = snap(columns[1] - ring), snap(columns[4] + ring)
    cell.via1_stack(contact_x, contact_y, metal2_upright=False)
    area_patch(cell, contact_x, contact_y)
    cell.via1_stack(x1_left, LINK, metal2_upright=False)
    cell.metal2_track(contact_x, x1_left, LINK)
    cell.via1_stack(x1_left, X1_TRACK, metal2_upright=False)
    cell.via1_stack(x1_right, LINK, metal2_upright=False)
    cell.wire(layers.METAL2, [(x1_left, X1_TRACK), (x1_right, X1_TRACK), (x1_right, LINK)], rule("Mn_a"))

    # wire W2 to W4 between columns, then back to the first switches on Metal2
    for k in range(2, 5):
        net = f"W{k}"
        n_x, p_x = snap(columns[k] - 2 * step), snap(columns[k - 1] + 2 * step)
        jog = snap(columns[k] - W_JOG)
        cell.wire(layers.METAL1, [(n_x, parts[k]["n_w"][3]), (n_x, WRITE_LOW), (jog, WRITE_LOW), (jog, WRITE_HIGH),
                                  (p_x, WRITE_HIGH), (p_x, parts[k - 1]["p_w"][1])])
        track = W_TRACKS[net]
        drop = n_x if track < WRITE_LOW else jog
        cell.via1_stack(drop, track, upright=drop == jog, metal2_upright=False)
        if drop == n_x:
            # A via on the NMOS pad leaves a notch under the channel wire, so fill it.
            cell.metal1(snap(drop - via_side() - rule("V1_c1") + rule("V1_c")), track,
                        snap(drop + via_side() + rule("V1_c1") - rule("V1_c")), WRITE_LOW)
        cell.via1_stack(risers[net], track, upright=False)
        cell.metal2_track(risers[net], drop, track)

    # wire W1, which wraps round the ring: NMOS side in column 1, PMOS side in column 4
    n_x, jog = snap(columns[1] - 2 * step), snap(columns[1] - W_JOG)
    track = W_TRACKS["W1"]
    cell.wire(layers.METAL1, [(n_x, parts[1]["n_w"][3]), (n_x, WRITE_LOW), (jog, WRITE_LOW), (jog, track)])
    cell.via1_stack(jog, track, metal2_upright=False)
    p_x = snap(columns[4] + 2 * step)
    cell.via1_stack(p_x, W1_RETURN, upright=False)
    for y, end in ((track, jog), (W1_RETURN, p_x)):
        cell.via1_stack(risers["W1"], y, upright=False)
        cell.metal2_track(risers["W1"], end, y)

    # run D_B and D_I back to the first switches
    for net, track, source in (("D_B", D_B_TRACK, d_b_strip), ("D_I", D_I_TRACK, d_i_strip)):
        cell.via1_stack(risers[net], track, upright=False)
        cell.via1_stack(source, track, metal2_upright=False)
        cell.metal2_track(risers[net], source, track)

    # run CLK over the top to chain 2
    cell.via1_stack(*clk_left)
    cell.via1_stack(*clk_right)
    cell.wire(layers.METAL2, [clk_left, (clk_left[0], CLK_TRACK), (clk_right[0], CLK_TRACK), clk_right], rule("Mn_a"))
    area_patch(cell, *clk_right)

    # draw D on its gate contact, stretched to the Metal1 area rule
    landing = cell.template["landing"]
    x, y = buffers["contacts"][1]
    half_y = area_patch(cell, x, y)
    cell.pin("D", snap(x - landing["short"] / 2), snap(y - half_y), snap(x + landing["short"] / 2), snap(y + half_y))

    # draw CLK from its gate contact right to the next track point
    x, y = clk_left
    track = cell.track_x(round(x / cell.template["tracks"]["x_pitch"]) + 1)
    cell.pin("CLK", snap(x - landing["short"] / 2), snap(y - landing["long"] / 2), snap(track + landing["short"] / 2),
             snap(y + landing["long"] / 2), label_at=(track, y))

    # draw Q over the whole output strip
    q_x = output["output"]
    q_pad = cell.column_pad(q_x, N_CONTACT)
    p_pad = cell.column_pad(q_x, P_CONTACT_PAIR)
    cell.pin("Q", snap(q_x - landing["short"] / 2), q_pad[1], snap(q_x + landing["short"] / 2), p_pad[3],
             label_at=(q_x, 1.68))

    # name the inner nets for the benches
    for k in range(1, 5):
        cell.net_label(f"X{k % 4 + 1}", snap(columns[k] + ring), 1.30)
    cell.net_label("CLK_B1", chain_1["strips"][0], 1.30)
    cell.net_label("CLK_BB1", chain_1["strips"][1], 1.80)
    cell.net_label("CLK_B2", chain_2["strips"][1], 1.30)
    cell.net_label("CLK_BB2", chain_2["strips"][0], 1.80)
    return cell
