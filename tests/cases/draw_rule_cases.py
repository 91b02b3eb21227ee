#!/usr/bin/env python3
"""Draws the small layouts that tests/test_rules.py checks layout/rules.py on (GDS written to a folder)."""

import sys
from pathlib import Path

import klayout.db as kdb

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def draw(path, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def tie(x):
    """A contacted p+ substrate tie at x um."""
    return [(ACTIV, (x, 0, x + 0.5, 0.5)), (PSD, (x - 0.1, -0.1, x + 0.6, 0.6)), (CONT, (x + 0.17, 0.17, x + 0.33, 0.33))]


def n_plus(left, right):
    return [(ACTIV, (left, 2.0, right, 2.3))]


def cases():
    """{name: shapes}. The N+ strip runs from 5 um to 26 um beside a tie at 0 to 0.5 um, so its
    part beyond 20.5 um lies farther than 20 um from the tie (LU.b)."""
    return {
        "latchup_far": tie(0.0) + n_plus(5.0, 26.0),
        "latchup_mended": tie(0.0) + tie(15.0) + n_plus(5.0, 26.0),
        # the far part sits in an n-well (an n-well tie), which LU.b leaves out
        "latchup_in_well": tie(0.0) + n_plus(5.0, 26.0) + [(NWELL, (19.0, 1.0, 27.0, 3.0))],
        # Metal1: a 0.5 um line and a 0.2 um neighbour 0.20 um apart over 5 um (M1.e wants 0.22)
        "metal1_wide": tie(0.0) + [(METAL1, (0, 5, 5, 5.5)), (METAL1, (0, 5.7, 5, 5.9))],
        "metal1_mended": tie(0.0) + [(METAL1, (0, 5, 5, 5.5)), (METAL1, (0, 5.73, 5, 5.93))],
        # two narrow lines at 0.20 um, and a wide one beside a neighbour over only 0.8 um: both legal
        "metal1_narrow_or_short": tie(0.0) + [(METAL1, (0, 5, 5, 5.25)), (METAL1, (0, 5.45, 5, 5.7)),
                                              (METAL1, (0, 8, 5, 8.5)), (METAL1, (1, 8.7, 1.8, 8.9))],
        # Metal2: a 0.5 um line and a neighbour 0.22 um apart over 3 um (M2.e wants 0.24)
        "metal2_wide": tie(0.0) + [(METAL2, (0, 5, 3, 5.5)), (METAL2, (0, 5.72, 3, 5.92))],
        "metal2_mended": tie(0.0) + [(METAL2, (0, 5, 3, 5.5)), (METAL2, (0, 5.74, 3, 5.94))],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in cases().items():
        draw(folder / f"{name}.gds", shapes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
