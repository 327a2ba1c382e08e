# lclayout rule values

from dataclasses import dataclass

from layout.builder import ROW_RULES, row_rules
from layout.rules import RuleFileError, rule, rule_path

DB_UNIT_NM = 1


@dataclass(frozen=True)
class Rule:
    key: str
    check: str
    kind: str
    layers: tuple
    group: str
    used_for: str


# Kinds: width and space of one layer, space between two layers (first to
# second), enclosure of the second layer by the first, extension of the first
# over the second, area of one layer, and size for exact-size cuts. The checks
# are the names under which the kit's DRC reports each rule.
RULES = (
    Rule("Act_a", "Act.a", "width", ("Activ",), "activ", "minimum_gate_width_nfet, minimum_gate_width_pfet"),
    Rule("Act_b", "Act.b", "space", ("Activ",), "activ",
         "min_spacing and minimum_notch of the diffusions, transistor_offset_y clear of the tap strips"),
    Rule("Gat_a", "Gat.a", "width", ("GatPoly",), "gatpoly", "gate_length, minimum_width of poly"),
    Rule("Gat_b", "Gat.b", "space", ("GatPoly",), "gatpoly", "min_spacing and minimum_notch of poly"),
    Rule("Gat_c", "Gat.c", "extension", ("GatPoly", "Activ"), "gatpoly", "gate_extension"),
    Rule("Gat_d", "Gat.d", "space", ("GatPoly", "Activ"), "gatpoly", "min_spacing of poly to the diffusions"),
    Rule("pSD_i", "pSD.i", "enclosure", ("pSD", "PFET gate"), "psd", "transistor_offset_y, PMOS gates inside the row's pSD"),
    Rule("pSD_j", "pSD.j", "space", ("pSD", "NFET gate"), "psd", "transistor_offset_y, NMOS gates clear of the tap's pSD"),
    Rule("Cnt_a", "Cnt.a", "size", ("Cont",), "cont", "via_size of the contacts, transistor_offset_y"),
    Rule("Cnt_b", "Cnt.b", "space", ("Cont",), "cont", "min_spacing between contacts"),
    Rule("Cnt_c", "Cnt.c", "enclosure", ("Activ", "Cont"), "cont",
         "minimum_enclosure of diffusion contacts, transistor_offset_y"),
    Rule("Cnt_d", "Cnt.d", "enclosure", ("GatPoly", "Cont"), "cont", "minimum_enclosure of poly contacts"),
    Rule("Cnt_e", "Cnt.e", "space", ("Cont", "Activ"), "cont", "min_spacing of poly contacts to the diffusions"),
    Rule("Cnt_f", "Cnt.f", "space", ("Cont", "GatPoly"), "cont", "min_spacing of diffusion contacts to poly"),
    Rule("M1_a", "M1.a", "width", ("Metal1",), "metal1", "minimum_width and wire_width of Metal1, transistor_offset_y"),
    Rule("M1_b", "M1.b", "space", ("Metal1",), "metal1",
         "minimum_notch of Metal1, half of it to the side edges, and min_spacing with the pad's excess over the wire"),
    Rule("M1_c1", "M1.c1", "enclosure", ("Metal1", "Cont"), "metal1", "minimum_enclosure of contacts by Metal1"),
    Rule("M1_d", "M1.d", "area", ("Metal1",), "metal1", "min_area of Metal1"),
    Rule("V1_a", "V1.a", "size", ("Via1",), "via1", "via_size of Via1"),
    Rule("V1_b", "V1.b", "space", ("Via1",), "via1", "min_spacing between Via1 cuts"),
    Rule("V1_c1", "V1.c1", "enclosure", ("Metal1", "Via1"), "via1", "minimum_enclosure of Via1 by Metal1"),
    Rule("Mn_a", "M2.a", "width", ("Metal2",), "metal2", "minimum_width and wire_width of Metal2"),
    Rule("Mn_b", "M2.b", "space", ("Metal2",), "metal2",
         "minimum_notch of Metal2 and min_spacing with the pad's excess over the wire"),
    Rule("V1_c1", "M2.c1", "enclosure", ("Metal2", "Via1"), "metal2",
         "minimum_enclosure of Via1 by Metal2; the kit's rule file has no key for M2.c1, so the Metal1 endcap V1_c1 stands in"),
    Rule("Mn_d", "M2.d", "area", ("Metal2",), "metal2", "min_area of Metal2"),
)

# Kit rules that lclayout has no setting for, with the way each cell meets them
NOT_EXPRESSED = (
    ("M1.c", "M1_c", "lclayout has one enclosure per layer pair, so Metal1 takes the endcap M1_c1 (or the pad that "
                     "meets M1_d) on every side, which is never under M1_c"),
    ("M1.e", "M1_e", "lclayout has no width-dependent spacing; the tracks are centred in the row so that no wire runs "
                     "beside the 0.44 um rails"),
    ("M1.d", "M1_d", "lclayout's minimum-area cleaner holds Metal1 fixed and returns UNSAT, so pads over a lone cut are "
                     "drawn square at the minimum area instead"),
    ("Act.c", "Act_c", "lclayout sizes the diffusion from its contact rules and has no drain/source extension setting; "
                       "the kit's DRC run on the finished cell judges it"),
    ("Act.d", "Act_d", "lclayout has no minimum-area setting for diffusion; the kit's DRC run on the finished cell "
                       "judges it"),
    ("Gat.e", "Gat_e", "lclayout's minimum-area cleaner cannot move poly; the kit's DRC run on the finished cell "
                       "judges it"),
    ("NW.c", "NW_c", "lclayout draws NWell over half the cell; the finishing step draws the row template's NWell "
                     "instead"),
    ("pSD.c", "pSD_c", "lclayout draws no pSD; the finishing step draws the row template's pSD, and "
                       "transistor_offset_y keeps gates inside it"),
    ("pSD.d", "pSD_d", "lclayout draws no pSD and widens a narrow diffusion around its contact; transistor_offset_y "
                       "keeps that contact Act_b plus its enclosure above the tap strip, which in this row also clears "
                       "the tap's pSD by pSD_d, and the kit's DRC run on the finished cell judges it"),
    ("M2.c1", None, "the kit's rule file has no key for the Metal2 endcap over Via1; the Metal1 endcap V1_c1 stands "
                    "in, and the confirmation run tests the deck's M2.c1 at that value"),
)

# lclayout settings, not kit rules
SETTINGS = {
    "unit_cell_width": 600,
    "routing_grid_pitch_x": 300,
    "grid_offset_x": 0,
    "tap_enclosure": 100,
    "orientation_change_penalty": 100,
    "weight_poly": 2,
    "weight_metal1": 1,
    "weight_metal2": 2,
    "weight_contact": 500,
    "weight_via1": 400,
}


def nm(value):
    return int(round(value * 1000 / DB_UNIT_NM))


def grid():
    """The kit's drawing grid in nm."""
    return nm(rule("grid"))


def values():
    """Every rule value of RULES in nm (areas in nm^2), read from the kit's rule file."""
    result = {}
    for entry in RULES:
        value = rule(entry.key)
        result[entry.key] = int(round(value * 1e6)) if entry.kind == "area" else nm(value)
    return result


def row():
    """Row template numbers in nm."""
    template = row_rules(ROW_RULES)
    return {
        "height": nm(template["site"]["height"]),
        "site": nm(template["site"]["width"]),
        "rail_width": nm(template["rails"]["vss"][1] - template["rails"]["vss"][0]),
        "x_pitch": nm(template["tracks"]["x_pitch"]),
        "y_pitch": nm(template["tracks"]["y_pitch"]),
        "substrate_psd_top": nm(template["substrate_tap"]["psd"][1]),
        "substrate_activ_top": nm(template["substrate_tap"]["activ"][1]),
        "well_activ_bottom": nm(template["well_tap"]["activ"][0]),
        "pmos_psd_top": nm(template["pmos_implant"]["y"][1]),
    }


__all__ = ["NOT_EXPRESSED", "RULES", "SETTINGS", "Rule", "RuleFileError", "grid", "nm", "row", "rule_path", "values"]
