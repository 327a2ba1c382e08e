# dice_latch_1 pair spacing, measured apart from the hardening deck

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import layers
from layout.builder import DBU
from layout.make import load

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
CELL = "dice_latch_1"
RING = ("X1", "X2", "X3", "X4")
STATES = ({"X1": 1, "X2": 0, "X3": 1, "X4": 0}, {"X1": 0, "X2": 1, "X3": 0, "X4": 1})


def diffusions(cell):
    """Each ring node's n+ and p+ regions, from the layout script's own storage list and its drawn Activ."""
    drawn = load(cell).build()
    pieces = drawn.region(layers.ACTIV) - drawn.region(layers.GATPOLY)
    found = {(node, kind): db.Region() for node in RING for kind in ("n", "p")}
    for net, device, x, y in drawn.storage:
        point = db.Point(round(x / DBU), round(y / DBU))
        holding = [polygon for polygon in pieces.each() if polygon.inside(point)]
        assert len(holding) == 1, f"{net} at ({x}, {y}) lies in {len(holding)} diffusions"
        found[(net, "n" if device == "nmos" else "p")].insert(holding[0])
    assert all(not region.is_empty() for region in found.values()), "a ring node lacks an n+ or a p+ diffusion"
    return found


def least(first, second):
    """Least edge-to-edge distance in um by region operations; 0 where the regions touch or overlap."""
    if not (first & second).is_empty() or not first.interacting(second).is_empty():
        return 0.0
    pairs = first.separation_check(second, round(1000 / DBU), False, db.Metrics.Euclidian)
    return min(pair.distance() for pair in pairs.each()) * DBU


def sensitive_pairs(found):
    """Every pair of the three kinds in a latch: same value and adjacent, in each stored state."""
    pairs = []
    for state in STATES:
        def kind(node):
            return "n" if state[node] else "p"
        for index, node in enumerate(RING):
            same = RING[(index + 2) % 4]
            if index < 2:
                pairs.append(("same value", (node, kind(node)), (same, kind(same))))
            before = RING[index - 1]
            if state[node] == 1 and state[before] == 0:
                pairs.append(("adjacent", (node, "n"), (before, "p")))
    return [(name, first, second, least(found[first], found[second])) for name, first, second in pairs]


def deck_pairs(tmp_path):
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is missing; run make gds"
    command = [sys.executable, "-m", "decks.hardening", "--netlist", str(ROOT / "cells" / CELL / f"{CELL}.cdl"),
               "--controls", "CLK", "--gds", str(gds), "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-400:], result.stderr[-400:])
    assert result.returncode in (0, 1)
    entry = json.loads((tmp_path / "hardening.json").read_text())["cells"][CELL]
    return entry, [pair for pair in entry["layout"]["pairs"] if pair["limited"]]


def key(first, second):
    return frozenset({first, second})


def least_pairs(own, limited, figure):
    """The least pairs of the own measurement and of the deck, as sets of (node, type) pairs."""
    smallest = min(distance for *_, distance in own)
    mine = {key(first, second) for _, first, second, distance in own if distance <= smallest + 0.0005}
    deck = {key((pair["nodes"][0], pair["types"][0][0]), (pair["nodes"][1], pair["types"][1][0]))
            for pair in limited if pair["distance_um"] <= figure + 0.0005}
    return smallest, mine, deck


def test_least_pair_against_the_deck(tmp_path):
    own = sensitive_pairs(diffusions(CELL))
    entry, limited = deck_pairs(tmp_path)
    figure = entry["figures"]["min_pair_spacing_um"]
    smallest, mine, deck = least_pairs(own, limited, figure)
    print(f"own measurement: least {smallest:.3f} um, pairs {sorted(map(sorted, mine))}")
    print(f"deck: least {figure:.3f} um, pairs {sorted(map(sorted, deck))}")
    assert figure == pytest.approx(smallest, abs=0.001)
    assert deck == mine


def test_comparison_catches_a_wrong_pair_and_a_wrong_distance():
    own = [("same value", ("X1", "n"), ("X3", "n"), 3.2), ("adjacent", ("X2", "n"), ("X1", "p"), 3.5)]
    right = [{"nodes": ["X1", "X3"], "types": ["n+", "n+"], "distance_um": 3.2}]
    wrong_pair = [{"nodes": ["X1", "X4"], "types": ["p+", "n+"], "distance_um": 3.2}]
    assert least_pairs(own, right, 3.2)[1] == least_pairs(own, right, 3.2)[2]
    assert least_pairs(own, wrong_pair, 3.2)[1] != least_pairs(own, wrong_pair, 3.2)[2]
    assert least_pairs(own, right, 3.1)[0] != pytest.approx(3.1, abs=0.001)
