# Hardening deck tests, layout part

import importlib.util

import klayout.db as db
import pytest

from decks import spacing
from decks.extraction import Extracted
from test_hardening_deck import CANNOT_RUN, CASES, KIT, ROOT, deck, hardening_cases


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "cases" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = load("hardening_layouts")


def measure(tmp_path, case, netlist=None, tag="run", extra=(), controls="CLK", **drawing):
    """Draw a case, run the deck on it and return the exit, the cell's entry and the drawing."""
    netlist = netlist or CASES / f"{case}.cdl"
    gds = tmp_path / f"{tag}.gds"
    drawn = layouts.draw(netlist, case, gds, **drawing)
    result, report = deck("--netlist", netlist, "--controls", controls, "--gds", gds, *extra, out=tmp_path / tag)
    entry = report["cells"][case] if report else None
    return result, entry, drawn


def facing(first, second, gap):
    """Drawing options that put the drain of `first` gap um from the drain of `second`."""
    return {"order": [first, second], "flips": (first,), "gaps": {second: gap}}


def findings(entry, check):
    return entry["checks"][check]["findings"]


def pair(entry, nodes, kind):
    found = [item for item in entry["layout"]["pairs"] if set(item["nodes"]) == set(nodes) and item["kind"] == kind]
    assert found, f"no {kind} pair of {nodes}"
    return min(found, key=lambda item: item["distance_um"])


# Distances

def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def test_distance_of_diagonal_boxes_is_the_corner_distance():
    # corners 3000 and 4000 dbu apart in x and y, so 5000 dbu by Pythagoras
    value, _, _ = spacing.distance(box(0, 0, 1000, 1000), box(4000, 5000, 5000, 6000))
    assert value == pytest.approx(5000.0)


@pytest.mark.parametrize("second", [
    (500, 500, 1500, 1500),
    (200, 200, 400, 400),
    (1000, 0, 2000, 1000),
    (1000, 1000, 2000, 2000),
], ids=["overlap", "inside", "edge", "corner"])
def test_touching_or_overlapping_sets_are_zero_apart(second):
    value, _, _ = spacing.distance(box(0, 0, 1000, 1000), box(*second))
    assert value == 0.0


def test_least_polygon_pair_in_both_orders():
    near = db.Box(3000, 0, 4000, 1000)
    far = db.Box(9000, 0, 9500, 1000)
    for boxes in ((near, far), (far, near)):
        second = db.Region()
        for item in boxes:
            second.insert(item)
        value, _, other = spacing.distance(box(0, 0, 1000, 1000), second)
        assert value == pytest.approx(2000.0)
        assert other.bbox() == near


def test_empty_set_has_no_distance():
    assert spacing.distance(box(0, 0, 1000, 1000), db.Region()) is None


# Control spacing of a path

def chains_at(*lefts):
    """A stand-in extraction with one 1 um square chain diffusion per left edge (um)."""
    extracted = Extracted("paths", 0.001)
    for index, left in enumerate(lefts):
        extracted.n_diffusion[f"C{index}"] = box(int(left * 1000), 0, int(left * 1000) + 1000, 1000)
        extracted.p_diffusion[f"C{index}"] = db.Region()
    return extracted


def path_of(*nets, finding=None):
    return {"finding": finding, "switches": [{"chain_nets": [net]} for net in nets]}


class Named:
    name = "paths"


def test_path_spacing_is_the_greatest_chain_distance_in_both_orders():
    # chains at 0, 2 and 6 um: pairs 1, 5 and 3 um apart
    extracted = chains_at(0, 2, 6)
    for nets in (("C0", "C1", "C2"), ("C2", "C1", "C0"), ("C1", "C0", "C2")):
        value, shapes = spacing.control_spacing(Named, extracted, path_of(*nets))
        assert value == pytest.approx(5.0)
        assert len(shapes) == 2


def test_path_at_fault_is_zero_and_chain_without_diffusion_gives_none():
    extracted = chains_at(0, 5)
    assert spacing.control_spacing(Named, extracted, path_of("C0", "C1", finding="one switch on the path"))[0] == 0
    extracted.n_diffusion["CLK"] = db.Region()
    extracted.p_diffusion["CLK"] = db.Region()
    assert spacing.control_spacing(Named, extracted, path_of("C0", "CLK"))[0] is None


def test_chain_net_missing_from_the_layout_fails():
    with pytest.raises(spacing.DeckError, match="chain net C7 is not found"):
        spacing.control_spacing(Named, chains_at(0, 5), path_of("C0", "C7"))


# Sensitive pairs one grid step either side of the minimum

KINDS = [
    ("same-value-n", "dice_latch", "MN14", "MN16", "pair_same_value", ("X1", "X3"), "same value", ["n+", "n+"]),
    ("same-value-p", "dice_latch", "MP14", "MP16", "pair_same_value", ("X1", "X3"), "same value", ["p+", "p+"]),
    ("adjacent", "dice_latch", "MN14", "MP17", "pair_adjacent", ("X1", "X4"), "adjacent", ["n+", "p+"]),
    ("adjacent-x3", "dice_latch", "MN16", "MP15", "pair_adjacent", ("X3", "X2"), "adjacent", ["n+", "p+"]),
    ("across", "dice_dff_clkinv", "MN14", "MP32", "pair_across_latches", ("M1", "S3"), "across latches",
     ["n+", "p+"]),
]


@pytest.mark.parametrize("gap, caught", [(2.995, True), (3.005, False)], ids=["inside", "outside"])
@pytest.mark.parametrize("name, case, first, second, check, nodes, kind, types", KINDS, ids=[k[0] for k in KINDS])
def test_pair_one_grid_step_from_the_minimum(tmp_path, gap, caught, name, case, first, second, check, nodes, kind,
                                             types):
    result, entry, _ = measure(tmp_path, case, **facing(first, second, gap))
    assert result.returncode == (1 if caught else 0)
    found = pair(entry, nodes, kind)
    assert found["distance_um"] == pytest.approx(gap)
    assert sorted(found["types"]) == sorted(types)
    assert entry["figures"]["min_pair_spacing_um"] == pytest.approx(gap)
    assert len(findings(entry, check)) == (1 if caught else 0)
    if caught:
        marker = findings(entry, check)[0]
        assert marker["measured"] == pytest.approx(gap)
        assert len(marker["shapes"]) == 2


def test_measured_spacing_against_the_drawn_coordinates(tmp_path):
    result, entry, drawn = measure(tmp_path, "dice_latch", **facing("MN14", "MP17", 2.995))
    drain = dict((net, region) for region, net in drawn["devices"]["MN14"]["regions"])["X1"]
    other = dict((net, region) for region, net in drawn["devices"]["MP17"]["regions"])["X4"]
    by_hand = (other.left - drain.right) * 0.001
    assert by_hand == pytest.approx(2.995)
    assert pair(entry, ("X1", "X4"), "adjacent")["distance_um"] == pytest.approx(by_hand)


def test_butted_diffusions_of_an_adjacent_pair_are_zero_apart(tmp_path):
    result, entry, _ = measure(tmp_path, "dice_latch", **facing("MN14", "MP17", 0.0))
    assert result.returncode == 1
    assert pair(entry, ("X1", "X4"), "adjacent")["distance_um"] == 0.0
    assert entry["figures"]["min_pair_spacing_um"] == 0.0


def test_other_adjacent_combination_is_printed_without_a_limit(tmp_path):
    # p+ of X1 beside n+ of X4, the rotated PMOS row
    result, entry, _ = measure(tmp_path, "dice_latch", **facing("MP14", "MN17", 2.0))
    assert result.returncode == 0
    assert pair(entry, ("X1", "X4"), "other adjacent")["distance_um"] == pytest.approx(2.0)
    assert entry["figures"]["min_pair_spacing_um"] > 3.0


def test_complement_slave_pairs_by_value_not_by_type(tmp_path):
    # S3 holds the complement of M3, so n+ of M1 beside n+ of S3 is never sensitive together
    result, entry, _ = measure(tmp_path, "dice_dff_clkinv", **facing("MN14", "MN32", 2.0))
    assert result.returncode == 0
    assert not [item for item in entry["layout"]["pairs"]
                if set(item["nodes"]) == {"M1", "S3"} and item["distance_um"] < 3.0]
    assert entry["figures"]["min_pair_spacing_um"] > 3.0


def test_slave_ring_own_adjacent_pair_is_limited(tmp_path):
    # n+ of S2 beside p+ of S1: the slave ring's own weak combination, which the logical nodes would miss
    result, entry, _ = measure(tmp_path, "dice_dff_clkinv", **facing("MN31", "MP30", 2.995))
    assert result.returncode == 1
    assert pair(entry, ("S2", "S1"), "adjacent")["distance_um"] == pytest.approx(2.995)
    assert len(findings(entry, "pair_adjacent")) == 1


def test_master_pair_acts_through_the_slave_node_it_writes(tmp_path):
    # M1 at 1 writes S1 to 0; its n+ with the n+ of S2 at 1 is the slave ring's weak pair
    result, entry, _ = measure(tmp_path, "dice_dff_clkinv", tag="weak", **facing("MN14", "MN31", 2.995))
    assert result.returncode == 1
    assert pair(entry, ("M1", "S2"), "across latches")["distance_um"] == pytest.approx(2.995)
    assert len(findings(entry, "pair_across_latches")) == 1

    # through S1 the n+ of S4 is the strong combination, printed without a limit
    result, entry, _ = measure(tmp_path, "dice_dff_clkinv", tag="strong", **facing("MN14", "MN33", 2.0))
    assert result.returncode == 0
    assert pair(entry, ("M1", "S4"), "across latches, other adjacent")["distance_um"] == pytest.approx(2.0)


def reversed_slave(tmp_path):
    netlist = tmp_path / "reversed_slave.cdl"
    netlist.write_text(hardening_cases.reversed_slave())
    return netlist


def test_reversed_slave_ring_keeps_its_own_weak_pair(tmp_path):
    # the deck lists the slave ring as S1 S4 S3 S2, so S1 precedes S4
    netlist = reversed_slave(tmp_path)
    result, entry, _ = measure(tmp_path, "reversed_slave", netlist=netlist, **facing("MN29", "MP26", 2.995))
    assert result.returncode == 1
    assert entry["rings"][1] == ["S1", "S4", "S3", "S2"]
    assert pair(entry, ("S4", "S1"), "adjacent")["distance_um"] == pytest.approx(2.995)


def test_master_pair_limited_by_the_joined_slave_ring(tmp_path):
    # n+ of M2 at 1 with p+ of M3 at 0 is the master ring's strong combination, but the transfer gates
    # join M2 and M3 to S2 and S3, which the reversed slave ring holds as its weak pair
    netlist = reversed_slave(tmp_path)
    result, entry, _ = measure(tmp_path, "reversed_slave", netlist=netlist, **facing("MN15", "MP16", 2.995))
    assert result.returncode == 1
    assert pair(entry, ("M2", "M3"), "across latches")["distance_um"] == pytest.approx(2.995)
    assert len(findings(entry, "pair_across_latches")) == 1


def test_write_path_inner_node_is_in_no_group(tmp_path):
    # W1 lies between the two write switches of X1, both off while X1 holds
    result, entry, _ = measure(tmp_path, "dice_latch", **facing("MN6", "MN16", 1.0))
    assert result.returncode == 0
    assert entry["layout"]["groups"]["X1"] == ["X1"]
    assert entry["figures"]["min_pair_spacing_um"] > 3.0


def test_reset_path_inner_node_is_in_no_group(tmp_path):
    # R1 lies between the two reset switches of X1; the ring does not hold while RESET_B is asserted
    result, entry, _ = deck_with_reset(tmp_path, **facing("MP18", "MP24", 1.0))
    assert result.returncode == 0
    assert entry["layout"]["groups"]["X1"] == ["X1"]
    assert entry["figures"]["min_pair_spacing_um"] > 3.0


def deck_with_reset(tmp_path, **drawing):
    return measure(tmp_path, "dice_latch_reset", controls="CLK,RESET_B", **drawing)


def test_transfer_inner_nodes_join_the_slave_group(tmp_path):
    result, entry, _ = measure(tmp_path, "dice_dff_clkinv")
    assert result.returncode == 0
    assert entry["layout"]["groups"]["S1"] == ["S1", "S1_PD1", "S1_PD2", "S1_PU1", "S1_PU2"]
    assert entry["layout"]["groups"]["M1"] == ["M1"]


@pytest.mark.parametrize("order", ["near-first", "far-first"])
def test_least_pair_is_picked_whichever_comes_first(tmp_path, order):
    near, far = ("MN14", "MN16"), ("MN15", "MN17")
    rows = [*near, *far] if order == "near-first" else [*far, *near]
    drawing = {"order": rows, "flips": (near[0], far[0]), "gaps": {near[1]: 2.8, far[1]: 3.2}}
    result, entry, _ = measure(tmp_path, "dice_latch", **drawing)
    assert entry["figures"]["min_pair_spacing_um"] == pytest.approx(2.8)
    caught = findings(entry, "pair_same_value")
    assert len(caught) == 1
    assert "X1" in caught[0]["text"] and "X3" in caught[0]["text"]


# Control chains

@pytest.mark.parametrize("gap, caught", [(2.995, True), (3.005, False)], ids=["inside", "outside"])
def test_chains_one_grid_step_from_the_minimum(tmp_path, gap, caught):
    result, entry, _ = measure(tmp_path, "dice_latch", **facing("MN1", "MN3", gap))
    assert result.returncode == (1 if caught else 0)
    assert entry["figures"]["min_control_spacing_um"] == pytest.approx(gap)
    assert len(findings(entry, "control_spacing")) == (4 if caught else 0)


@pytest.mark.parametrize("order", ["near-first", "far-first"])
def test_least_chain_spacing_is_picked_whichever_comes_first(tmp_path, order):
    near, far = ("MN1", "MN3"), ("MP0", "MP2")
    rows = [*near, *far] if order == "near-first" else [*far, *near]
    drawing = {"order": rows, "flips": (near[0], far[0]), "gaps": {near[1]: 3.2, far[1]: 3.6}}
    result, entry, _ = measure(tmp_path, "dice_latch", **drawing)
    assert result.returncode == 0
    assert entry["figures"]["min_control_spacing_um"] == pytest.approx(3.2)


def test_path_on_one_chain_has_zero_spacing(tmp_path):
    result, entry, _ = measure(tmp_path, "dice_latch_one_chain")
    assert result.returncode == 1
    assert entry["figures"]["min_control_spacing_um"] == 0.0
    assert findings(entry, "control_spacing")


def test_switch_on_the_port_gives_no_chain_spacing(tmp_path):
    text = hardening_cases.edited("dice_latch", "port_switch", ["MN7 X1 CLK W1 VSS sg13_lv_nmos m=1 w=800.00n "
                                                                "l=130.00n ng=1"], drop=("MN7", "MP7"))
    netlist = tmp_path / "port_switch.cdl"
    netlist.write_text(text)
    result, entry, _ = measure(tmp_path, "port_switch", netlist=netlist)
    spacings = {path["node"]: path["spacing_um"] for path in entry["layout"]["control_paths"]}
    assert spacings["X1"] is None
    assert any("X1" in note and "no chain diffusion" in note for note in entry["notes"])
    assert entry["figures"]["min_control_spacing_um"] == pytest.approx(4.63)


def test_no_path_with_chains_on_every_switch_prints_no_figure(tmp_path):
    netlist = tmp_path / "port_gated.cdl"
    netlist.write_text(hardening_cases.port_gated_writes())
    result, entry, _ = measure(tmp_path, "port_gated", netlist=netlist, extra=("--bench", "1"))
    assert result.returncode == 0
    assert "min_control_spacing_um" not in entry["figures"]
    assert "min_control_spacing_um" not in result.stdout
    assert len([note for note in entry["notes"] if "no chain diffusion" in note]) == 4


# Net naming

def summary(entry):
    return sorted((item["kind"], item["state"].count("=1"), item["distance_um"]) for item in entry["layout"]["pairs"])


@pytest.mark.parametrize("labels", ["ports", "none"])
def test_layout_named_through_the_netlist_match(tmp_path, labels):
    drawing = facing("MN14", "MP17", 2.995)
    _, labelled, _ = measure(tmp_path, "dice_dff_clkinv", tag="all", **drawing)
    result, entry, _ = measure(tmp_path, "dice_dff_clkinv", tag=labels, labels=labels, **drawing)
    assert result.returncode == 1
    assert entry["layout"]["matched"]
    assert summary(entry) == summary(labelled)
    assert entry["figures"] == labelled["figures"]


def test_label_that_the_match_contradicts_is_noted(tmp_path):
    result, entry, _ = measure(tmp_path, "dice_latch", labels={"X1": "X2"})
    assert result.returncode == 0
    assert any("label X2 sits on the net that the netlist match names" in note for note in entry["notes"])


def test_layout_without_a_storage_device_cannot_be_named(tmp_path):
    result, _, _ = measure(tmp_path, "dice_latch", omit=("MP14",))
    assert result.returncode == 2
    assert "does not match the netlist" in result.stdout


def test_gds_without_the_cell_cannot_run(tmp_path):
    gds = tmp_path / "other.gds"
    layouts.draw(CASES / "dice_latch.cdl", "dice_latch", gds)
    result, _ = deck("--netlist", CASES / "dice_dff_tg.cdl", "--controls", "CLK", "--gds", gds, out=tmp_path)
    assert result.returncode == 2
    assert "has no cell dice_dff_tg" in result.stdout


@pytest.mark.parametrize("gds, words", [
    ("README.md", "cannot be read"),
    ("no_such.gds", "is missing"),
], ids=["garbled", "missing"])
def test_unreadable_gds_cannot_run(tmp_path, gds, words):
    result, _ = deck("--netlist", CASES / "dice_latch.cdl", "--controls", "CLK", "--gds", ROOT / gds, out=tmp_path)
    assert result.returncode == 2
    assert CANNOT_RUN in result.stdout and words in result.stdout


@pytest.mark.parametrize("change, words", [
    ('activ = [1, 0]', "lacks layers.activ"),
    ('activ = [1]', "is not a [layer, datatype] pair"),
], ids=["lacking", "garbled"])
def test_rule_file_layers_must_be_read(tmp_path, change, words):
    text = (ROOT / "decks" / "rules" / "hardening.toml").read_text()
    rules = tmp_path / "rules.toml"
    rules.write_text(text.replace("activ = [1, 0]\n", "" if words.startswith("lacks") else change + "\n"))
    gds = tmp_path / "latch.gds"
    layouts.draw(CASES / "dice_latch.cdl", "dice_latch", gds)
    result, _ = deck("--netlist", CASES / "dice_latch.cdl", "--controls", "CLK", "--gds", gds, "--rules", rules,
                     out=tmp_path)
    assert result.returncode == 2
    assert words in result.stdout


# Bench and kit

def test_bench_prints_the_layout_figures_and_exits_zero(tmp_path):
    result, entry, _ = measure(tmp_path, "dice_latch", extra=("--bench", "1"), **facing("MN14", "MP17", 2.995))
    assert result.returncode == 0
    assert "min_pair_spacing_um = 2.995" in result.stdout
    assert "min_control_spacing_um = " in result.stdout
    assert "unhardened_loops = 0" in result.stdout


def test_kit_flip_flops_have_no_dice_storage(tmp_path):
    result, report = deck("--netlist", KIT / "cdl" / "sg13g2_stdcell.cdl",
                          "--liberty", KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
                          "--gds", KIT / "gds" / "sg13g2_stdcell.gds",
                          "--cells", "sg13g2_dfrbpq_1,sg13g2_dlhq_1,sg13g2_nand3_1", out=tmp_path)
    assert result.returncode == 1
    for name in ("sg13g2_dfrbpq_1", "sg13g2_dlhq_1"):
        layout = report["cells"][name]["layout"]
        assert layout["matched"] and layout["storage"] == "no DICE storage"
        assert report["cells"][name]["checks"]["pair_adjacent"]["reason"] == "no DICE storage"
    assert report["cells"]["sg13g2_nand3_1"]["layout"]["matched"]
    text = (tmp_path / "hardening.md").read_text()
    assert "no DICE storage" in text
