# SG13G2 technology for lclayout

import math

# lclayout loads this file by path without __file__, so the project root must be on PYTHONPATH
from lclayout.layout.layers import *  # noqa: F403
from lclayout.writer.gds_writer import GdsWriter

from layout import layers
from lctech import rules as kit

rule = kit.values()
row = kit.row()
setting = kit.SETTINGS

db_unit = 1e-9
transistor_channel_width_sizing = 1

# Output layers
output_map = {
    l_ndiffusion: layers.ACTIV,
    l_pdiffusion: layers.ACTIV,
    l_poly: layers.GATPOLY,
    l_pdiff_contact: layers.CONT,
    l_ndiff_contact: layers.CONT,
    l_poly_contact: layers.CONT,
    l_metal1: layers.METAL1,
    l_metal1_pin: layers.METAL1_PIN,
    l_metal1_label: layers.METAL1_LABEL,
    l_via1: layers.VIA1,
    l_metal2: layers.METAL2,
    l_metal2_pin: layers.METAL2_PIN,
    l_metal2_label: layers.METAL2_LABEL,
    l_abutment_box: layers.BOUNDARY,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Routing layers
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
    l_metal2: "hv",
}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = set()

# Cell geometry
unit_cell_height = row["height"]
unit_cell_width = setting["unit_cell_width"]
power_rail_width = row["rail_width"]
routing_grid_pitch_x = setting["routing_grid_pitch_x"]
routing_grid_pitch_y = row["y_pitch"]
grid_offset_x = setting["grid_offset_x"]
# Centre the tracks in the row, so the outer ones lie inside the rails and can reach them
grid_offset_y = (unit_cell_height % (2 * routing_grid_pitch_y)) // 2
grid_ys = list(range(grid_offset_y, unit_cell_height, routing_grid_pitch_y))

# Transistors
gate_length = rule["Gat_a"]
gate_extension = rule["Gat_c"]
minimum_gate_width_nfet = rule["Act_a"]
minimum_gate_width_pfet = rule["Act_a"]

# Widths and cuts
minimum_width = {
    l_poly: rule["Gat_a"],
    l_metal1: rule["M1_a"],
    l_metal2: rule["Mn_a"],
}
wire_width = dict(minimum_width)
wire_width_horizontal = dict(wire_width)
minimum_pin_width = rule["M1_a"]
via_size = {
    l_poly_contact: rule["Cnt_a"],
    l_pdiff_contact: rule["Cnt_a"],
    l_ndiff_contact: rule["Cnt_a"],
    l_via1: rule["V1_a"],
}


# Size the pads over cuts
# lclayout has one enclosure per pair, so Metal1 takes the endcap value on every side. Its
# minimum-area cleaner cannot move Metal1, so a pad over a lone cut is made square at the
# layer's minimum area instead.
def pad_enclosure(cut, endcap, area):
    side = math.isqrt(area - 1) + 1
    step = kit.grid()
    return max(endcap, -(-(side - cut) // (2 * step)) * step)


contact_pad = pad_enclosure(rule["Cnt_a"], rule["M1_c1"], rule["M1_d"])
via_pad_metal1 = pad_enclosure(rule["V1_a"], rule["V1_c1"], rule["M1_d"])
via_pad_metal2 = pad_enclosure(rule["V1_a"], rule["V1_c1"], rule["Mn_d"])
pad_metal1 = max(rule["Cnt_a"] + 2 * contact_pad, rule["V1_a"] + 2 * via_pad_metal1)
pad_metal2 = rule["V1_a"] + 2 * via_pad_metal2

# Space the metals for their pads
# The router spaces nodes by the wire width, but a node over a cut becomes a wider pad, so the
# pad's excess is added to the rule. Spacing the cut layers instead drops the contacts at the
# cell edge and splits the routing graph.
metal1_spacing = rule["M1_b"] + max(0, pad_metal1 - wire_width[l_metal1])
metal2_spacing = rule["Mn_b"] + max(0, pad_metal2 - wire_width[l_metal2])

# Place the transistors
# A rail track node blocks every Metal1 node within wire width plus metal1_spacing, edge
# included, so the nearest diffusion contact must sit one grid step beyond it. A narrow
# diffusion is widened around its contact, so that contact also keeps Act_b from the tap strips.
contact_reach = rule["Cnt_a"] // 2 + rule["Cnt_c"]
rail_track = max(grid_ys[0], unit_cell_height - grid_ys[-1])
transistor_offset_y = max(
    row["substrate_psd_top"] + rule["pSD_j"],
    unit_cell_height - row["pmos_psd_top"] + rule["pSD_i"],
    row["substrate_activ_top"] + rule["Act_b"] + contact_reach,
    unit_cell_height - row["well_activ_bottom"] + rule["Act_b"] + contact_reach,
    rail_track + wire_width[l_metal1] + metal1_spacing + kit.grid() - contact_reach,
)

# Spacing
min_spacing = {
    (l_ndiffusion, l_ndiffusion): rule["Act_b"],
    (l_pdiffusion, l_pdiffusion): rule["Act_b"],
    (l_pdiffusion, l_ndiffusion): rule["Act_b"],
    (l_ndiffusion, l_poly_contact): rule["Cnt_e"],
    (l_pdiffusion, l_poly_contact): rule["Cnt_e"],
    (l_nwell, l_pwell): 0,
    (l_poly, l_ndiffusion): rule["Gat_d"],
    (l_poly, l_pdiffusion): rule["Gat_d"],
    (l_poly, l_poly): rule["Gat_b"],
    (l_poly, l_ndiff_contact): rule["Cnt_f"],
    (l_poly, l_pdiff_contact): rule["Cnt_f"],
    (l_poly_contact, l_poly_contact): rule["Cnt_b"],
    (l_ndiff_contact, l_ndiff_contact): rule["Cnt_b"],
    (l_pdiff_contact, l_pdiff_contact): rule["Cnt_b"],
    (l_poly_contact, l_ndiff_contact): rule["Cnt_b"],
    (l_poly_contact, l_pdiff_contact): rule["Cnt_b"],
    (l_metal1, l_metal1): metal1_spacing,
    (l_metal2, l_metal2): metal2_spacing,
    (l_via1, l_via1): rule["V1_b"],
    (l_metal1, l_border_horizontal): (rule["M1_b"] + 1) // 2,
    (l_poly, l_border_horizontal): (rule["Gat_b"] + 1) // 2,
    (l_ndiffusion, l_border_horizontal): (rule["Act_b"] + 1) // 2,
    (l_pdiffusion, l_border_horizontal): (rule["Act_b"] + 1) // 2,
    (l_metal2, l_border_horizontal): (rule["Mn_b"] + 1) // 2,
    (l_metal2, l_border_vertical): (rule["Mn_b"] + 1) // 2,
    (l_via1, l_border_horizontal): (rule["V1_b"] + 1) // 2,
    (l_via1, l_border_vertical): (rule["V1_b"] + 1) // 2,
    (l_ndiffusion, l_border_vertical): row["substrate_activ_top"] + rule["Act_b"],
    (l_pdiffusion, l_border_vertical): unit_cell_height - row["well_activ_bottom"] + rule["Act_b"],
}

# Enclosure
# The well and tap enclosures are lclayout settings: they leave no room for its own taps,
# since the row template's tap strips tie every cell.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule["Cnt_c"],
    (l_pdiffusion, l_pdiff_contact): rule["Cnt_c"],
    (l_poly, l_poly_contact): rule["Cnt_d"],
    (l_metal1, l_ndiff_contact): contact_pad,
    (l_metal1, l_pdiff_contact): contact_pad,
    (l_metal1, l_poly_contact): contact_pad,
    (l_metal1, l_via1): via_pad_metal1,
    (l_metal2, l_via1): via_pad_metal2,
    (l_nplus, l_ndiff_contact): setting["tap_enclosure"],
    (l_pplus, l_pdiff_contact): setting["tap_enclosure"],
    (l_nwell, l_nplus): unit_cell_height,
    (l_pwell, l_pplus): unit_cell_height,
}

minimum_notch = {
    l_ndiffusion: rule["Act_b"],
    l_pdiffusion: rule["Act_b"],
    l_poly: rule["Gat_b"],
    l_metal1: rule["M1_b"],
    l_metal2: rule["Mn_b"],
}

min_area = {
    l_metal1: rule["M1_d"],
    l_metal2: rule["Mn_d"],
}

# Router weights
orientation_change_penalty = setting["orientation_change_penalty"]
weights_horizontal = {
    l_poly: setting["weight_poly"],
    l_metal1: setting["weight_metal1"],
    l_metal2: setting["weight_metal2"],
}
weights_vertical = dict(weights_horizontal)
via_weights = {
    (l_metal1, l_ndiffusion): setting["weight_contact"],
    (l_metal1, l_pdiffusion): setting["weight_contact"],
    (l_metal1, l_poly): setting["weight_contact"],
    (l_metal1, l_metal2): setting["weight_via1"],
}
multi_via = {
    (l_metal1, l_poly): 1,
}
