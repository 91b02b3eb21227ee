#!/usr/bin/env python3
"""Our own check of two SG13G2 layout rules: LU.b and the spacing beside wide metal."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_REACH = 20.0
CIRCLE_POINTS = 64


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    wider_than: float
    run_above: float
    space: float


# The kit's wide-metal rules: name, layer, line width, parallel run and least space, in um
WIDE_RULES = [
    WideRule("M1.e", (8, 0), 0.30, 1.0, 0.22),
    WideRule("M1.f", (8, 0), 10.0, 10.0, 0.60),
    *[WideRule(f"M{level}.e", layer, 0.39, 1.0, 0.24)
      for level, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[WideRule(f"M{level}.f", layer, 10.0, 10.0, 0.60)
      for level, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    WideRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The layout can't be read or checked."""


def load(path):
    """(layout, flattened top cell) of a GDS file with exactly one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    found = kdb.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def to_um(layout, box):
    return tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


def latchup(layout, cell):
    """Boxes (um) of N+ active outside an n-well that lies farther than LATCHUP_REACH from every
    contacted p+ substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    contacts = region(layout, cell, CONT)
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)

    # A polygon inscribed in the 20 um circle keeps the reach on the safe side (0.1 % short).
    radius = LATCHUP_REACH / layout.dbu
    circle = kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                    round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                          for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else kdb.Region()
    uncovered = n_plus - reach
    return [to_um(layout, polygon.bbox()) for polygon in uncovered.each()]


def wide_spacing(layout, cell, rule):
    """Places (um) where a line wider than the rule's width lies closer than its space to other
    metal on the same layer over a parallel run above the rule's run."""
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return []
    grain = 1
    half = round(rule.wider_than / 2 / layout.dbu) + grain
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    near = wide.sized(grain)

    pairs = metal.space_check(round(rule.space / layout.dbu), False, kdb.Metrics.Projection, None,
                              round(rule.run_above / layout.dbu) + grain, None)
    places = []
    for pair in pairs.each():
        edges = (pair.first, pair.second)
        if any(near.interacting(kdb.Region(kdb.Box(edge.p1, edge.p2).enlarged(grain))).count()
               for edge in edges):
            places.append(to_um(layout, pair.bbox()))
    return places


def check(path):
    """{rule: [places]} for every rule, empty lists where the layout passes."""
    layout, cell = load(path)
    if region(layout, cell, ACTIV).is_empty():
        raise RuleError(f"{path}: no active area in {cell.name}")
    found = {"LU.b": latchup(layout, cell)}
    for rule in WIDE_RULES:
        found.setdefault(rule.name, []).extend(wide_spacing(layout, cell, rule))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 layout/rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = check(argv[0])
    except RuleError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    total = 0
    for rule, places in found.items():
        total += len(places)
        print(f"{rule}: {len(places)} violation{'s' * (len(places) != 1)}")
        for place in places[:20]:
            print(f"  at {place[0]} {place[1]} to {place[2]} {place[3]} um")
    print(f"own rule checks: {'pass' if total == 0 else f'{total} violations'}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
