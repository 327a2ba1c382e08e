# lclayout rules against the kit's DRC

Written by `make lclayout-rules` (`.venv/bin/python -m lctech.confirm_rules --out build/lclayout_rules --report build/lclayout_rules/lclayout_rules.md`) and copied here by `make reports`. Do not edit it by hand.

Each rule value that lclayout takes from the kit's sg13g2_tech_default.json is drawn in one GDS, once exactly at the value and once one 0.005 um grid step past it on the failing side. Exact-size cuts get two failing structures, one step under and one step over, and an enclosure holds its value on three sides of the inner shape. The structures sit on an 8 um pitch, each with a substrate tie and the shapes that keep it clean in the full deck. The kit's DRC ran once over the GDS with the main and the extra rule sets. The main deck read its values from the kit's sg13g2_tech_mod.json rather than sg13g2_tech_default.json, and the two agree on every rule below. The extra rule set, sg13g2_maximal.drc, has its values typed into the deck. A rule is confirmed when its check fires on the structure past the value and nowhere else, and nothing at all fires on the structure at the value. 25 of 25 rules are confirmed.

| Rule | Key in the kit's file | Value (um) | lclayout uses it for | At the value | Past the value | Verdict |
|---|---|---|---|---|---|---|
| Act.a | Act_a | 0.15 | minimum_gate_width_nfet, minimum_gate_width_pfet | clean | Act.a | CONFIRMED |
| Act.b | Act_b | 0.21 | min_spacing and minimum_notch of the diffusions, transistor_offset_y clear of the tap strips | clean | Act.b | CONFIRMED |
| Gat.a | Gat_a | 0.13 | gate_length, minimum_width of poly | clean | Gat.a | CONFIRMED |
| Gat.b | Gat_b | 0.18 | min_spacing and minimum_notch of poly | clean | Gat.b | CONFIRMED |
| Gat.c | Gat_c | 0.18 | gate_extension | clean | Gat.c | CONFIRMED |
| Gat.d | Gat_d | 0.07 | min_spacing of poly to the diffusions | clean | Gat.d | CONFIRMED |
| pSD.i | pSD_i | 0.3 | transistor_offset_y, PMOS gates inside the row's pSD | clean | pSD.i | CONFIRMED |
| pSD.j | pSD_j | 0.3 | transistor_offset_y, NMOS gates clear of the tap's pSD | clean | pSD.j | CONFIRMED |
| Cnt.a | Cnt_a | 0.16 | via_size of the contacts, transistor_offset_y | clean | one step under: Cnt.a; one step over: Cnt.a (also CntB.a, CntB.a1) | CONFIRMED |
| Cnt.b | Cnt_b | 0.18 | min_spacing between contacts | clean | Cnt.b | CONFIRMED |
| Cnt.c | Cnt_c | 0.07 | minimum_enclosure of diffusion contacts, transistor_offset_y | clean | Cnt.c | CONFIRMED |
| Cnt.d | Cnt_d | 0.07 | minimum_enclosure of poly contacts | clean | Cnt.d | CONFIRMED |
| Cnt.e | Cnt_e | 0.14 | min_spacing of poly contacts to the diffusions | clean | Cnt.e | CONFIRMED |
| Cnt.f | Cnt_f | 0.11 | min_spacing of diffusion contacts to poly | clean | Cnt.f | CONFIRMED |
| M1.a | M1_a | 0.16 | minimum_width and wire_width of Metal1, transistor_offset_y | clean | M1.a | CONFIRMED |
| M1.b | M1_b | 0.18 | minimum_notch of Metal1, half of it to the side edges, and min_spacing with the pad's excess over the wire | clean | M1.b | CONFIRMED |
| M1.c1 | M1_c1 | 0.05 | minimum_enclosure of contacts by Metal1 | clean | M1.c1 | CONFIRMED |
| M1.d | M1_d | 0.09 um² | min_area of Metal1 | clean | M1.d | CONFIRMED |
| V1.a | V1_a | 0.19 | via_size of Via1 | clean | one step under: V1.a; one step over: V1.a | CONFIRMED |
| V1.b | V1_b | 0.22 | min_spacing between Via1 cuts | clean | V1.b | CONFIRMED |
| V1.c1 | V1_c1 | 0.05 | minimum_enclosure of Via1 by Metal1 | clean | V1.c1 | CONFIRMED |
| M2.a | Mn_a | 0.2 | minimum_width and wire_width of Metal2 | clean | M2.a | CONFIRMED |
| M2.b | Mn_b | 0.21 | minimum_notch of Metal2 and min_spacing with the pad's excess over the wire | clean | M2.b | CONFIRMED |
| M2.c1 | V1_c1 | 0.05 | minimum_enclosure of Via1 by Metal2; the kit's rule file has no key for M2.c1, so the Metal1 endcap V1_c1 stands in | clean | M2.c1 | CONFIRMED |
| M2.d | Mn_d | 0.144 um² | min_area of Metal2 | clean | M2.d | CONFIRMED |

Every rule is confirmed.

## Rules lclayout cannot express

These kit rules have no setting in lclayout's technology format. The table gives how each cell meets them. The kit's DRC on the finished cells (`make lclayout`, reports/lclayout.md) judges every one, and the klayout.db builder draws any cell where lclayout's result breaks them.

| Rule | Key in the kit's file | How it is met |
|---|---|---|
| M1.c | M1_c | lclayout has one enclosure per layer pair, so Metal1 takes the endcap M1_c1 (or the pad that meets M1_d) on every side, which is never under M1_c |
| M1.e | M1_e | lclayout has no width-dependent spacing; the tracks are centred in the row so that no wire runs beside the 0.44 um rails |
| M1.d | M1_d | lclayout's minimum-area cleaner holds Metal1 fixed and returns UNSAT, so pads over a lone cut are drawn square at the minimum area instead |
| Act.c | Act_c | lclayout sizes the diffusion from its contact rules and has no drain/source extension setting; the kit's DRC run on the finished cell judges it |
| Act.d | Act_d | lclayout has no minimum-area setting for diffusion; the kit's DRC run on the finished cell judges it |
| Gat.e | Gat_e | lclayout's minimum-area cleaner cannot move poly; the kit's DRC run on the finished cell judges it |
| NW.c | NW_c | lclayout draws NWell over half the cell; the finishing step draws the row template's NWell instead |
| pSD.c | pSD_c | lclayout draws no pSD; the finishing step draws the row template's pSD, and transistor_offset_y keeps gates inside it |
| pSD.d | pSD_d | lclayout draws no pSD and widens a narrow diffusion around its contact; transistor_offset_y keeps that contact Act_b plus its enclosure above the tap strip, which in this row also clears the tap's pSD by pSD_d, and the kit's DRC run on the finished cell judges it |
| M2.c1 | none | the kit's rule file has no key for the Metal2 endcap over Via1; the Metal1 endcap V1_c1 stands in, and the confirmation run tests the deck's M2.c1 at that value |
