#!/usr/bin/env python3
"""Draws the lorgate core in IHP SG13G2: 16 x 16 bitcells, a row supply on each row, tap rows."""

import sys
from math import pi
from pathlib import Path

import gdstk

ROWS = COLUMNS = 16

# GDS layers
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4 = (49, 0), (50, 0)
TEXT = 25

# Bitcell pitch along WL (x) and BL (y), tap row height, row supply width. Each half of W holds
# the 0.40 um pull-down, NW.d and NW.c (0.31 um each) and the pull-up's contacted diffusion.
W, H = 3.39, 1.91
TAP = 1.05
SUPPLY = 3.2


def shape(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(layer, x, y):
    """A contact or via, as a rectangle around its centre."""
    half = 0.08 if layer == CONT else 0.095
    return layer, x - half, y - half, x + half, y + half


def bitcell():
    """Pull-down, access and pull-up of the q side. The qb side is the same shapes turned by 180
    degrees about the cell centre, so both halves match in every contact and neighbour."""
    half = [
        # NMOS column: VSS contact (shared with the row below), pull-down, q, access, BL contact
        (ACTIV, 0.27, -0.15, 0.67, 1.295),
        (ACTIV, 0.27, 1.295, 0.47, 1.565),
        (ACTIV, 0.27, 1.565, 0.57, H + 0.15),
        # pull-up: VDDR source, channel 0.15 wide, drain on q
        (ACTIV, 1.29, 0.19, 1.59, 0.49),
        (ACTIV, 1.365, 0.49, 1.515, 0.76),
        (ACTIV, 1.29, 0.76, 1.59, 1.06),
        # gate of the q-side inverter (driven by qb), ending in a pad beside the qb-side pull-up
        (GATPOLY, 0.09, 0.56, W - 1.21, 0.69),
        (GATPOLY, W - 1.21, 0.475, W - 0.91, 0.775),
        # access gate, contacted on the cell edge together with the neighbour's
        (GATPOLY, -0.15, 1.28, 0.15, 1.58),
        (GATPOLY, 0.15, 1.365, 0.65, 1.495),
        cut(CONT, 0.42, 0),
        cut(CONT, 0.42, 0.91),
        cut(CONT, 0.42, H),
        cut(CONT, 0, 1.43),
        cut(CONT, 1.44, 0.34),
        cut(CONT, 1.44, 0.91),
        cut(CONT, W - 1.06, 0.625),
        # Metal1: VSS bar, BL pad, WL pad, q, VDDR pad
        (METAL1, -0.55, -0.105, 0.55, 0.105),
        (METAL1, 0.205, H - 0.105, 0.635, H + 0.105),
        (METAL1, -0.215, 1.325, 0.215, 1.535),
        (METAL1, 0.29, 0.83, 1.57, 0.99),
        (METAL1, 0.98, 0.99, 1.14, 1.415),
        (METAL1, 1.225, 0.235, 1.655, 0.445),
        cut(VIA1, 0, 0),
        cut(VIA1, 0.42, H),
        cut(VIA1, 0, 1.43),
        cut(VIA1, 1.44, 0.34),
        # Metal2: BL, pads for VSS, WL and VDDR
        (METAL2, 0.32, -0.2, 0.52, H + 0.2),
        (METAL2, -0.11, -0.33, 0.11, 0.33),
        (METAL2, -0.11, 0.81, 0.11, 1.575),
        (METAL2, 1.29, 0.11, 1.59, 0.60),
        cut(VIA2, 0, 0),
        cut(VIA2, 0, H / 2),
        cut(VIA2, 1.44, 0.455),
        # Metal3 pads for VSS and VDDR on their way to Metal4
        (METAL3, -0.3, -0.12, 0.3, 0.12),
        (METAL3, 1.25, 0.265, 1.63, 0.645),
        cut(VIA3, 0, 0),
        cut(VIA3, 1.44, 0.455),
        (METAL4, -0.15, -0.1, W + 0.15, 0.1),
        (METAL4, 1.34, 0.31, 1.54, H / 2 + 0.1),
    ]
    whole = [
        # WL on Metal3 and VDDR on Metal4, each one wire along the row's centre line
        (METAL3, -0.15, H / 2 - 0.1, W + 0.15, H / 2 + 0.1),
        (METAL4, -0.15, H / 2 - 0.1, W + 0.15, H / 2 + 0.1),
        (NWELL, 0.98, -0.31, W - 0.98, H + 0.31),
        (PSD, 1.02, -0.075, W - 1.02, H + 0.075),
    ]
    cell = gdstk.Cell("bitcell")
    for layer, x0, y0, x1, y1 in half:
        shape(cell, layer, x0, y0, x1, y1)
        shape(cell, layer, W - x1, H - y1, W - x0, H - y0)
    for entry in whole:
        shape(cell, *entry)
    return cell


def rowsupply():
    """Header, clamp diode, switch and leg for one row, drawn left of the array (x < 0) to the row
    pitch. Its VSS contacts land on the array's VSS bar at the cell edge."""
    cell = gdstk.Cell("rowsupply")
    for entry in [
        # switch (W 1.5) under the diode (W 0.9), one strip from VSS up to VDDR
        (ACTIV, -1.50, -0.15, 0, 0.555),
        (ACTIV, -1.17, 0.555, -0.27, 1.105),
        # header (W 0.6), VDDH contact shared with the row below. The leg (W 0.15, L 0.35) climbs
        # out of the header's drain to its own VDD contact.
        (ACTIV, -2.72, -0.15, -2.12, 0.66),
        (ACTIV, -2.495, 0.66, -2.345, 1.21),
        (ACTIV, -2.57, 1.21, -2.27, 1.51),
        # WA gate across header and switch, diode gate with its contact pad
        (GATPOLY, -3.09, 0.105, -2.79, 0.405),
        (GATPOLY, -2.79, 0.19, 0.18, 0.32),
        (GATPOLY, -1.54, 0.63, -1.24, 0.93),
        (GATPOLY, -1.24, 0.63, -0.09, 0.76),
        # leg gate, contacted beside the leg
        (GATPOLY, -2.675, 0.73, -1.975, 1.08),
        *[cut(CONT, x, 0) for x in (-1.26, -0.92, -0.58, -0.24)],
        cut(CONT, -1.02, 0.955),
        cut(CONT, -0.47, 0.955),
        cut(CONT, -1.39, 0.78),
        cut(CONT, -2.94, 0.255),
        cut(CONT, -2.42, 0),
        cut(CONT, -2.42, 0.51),
        cut(CONT, -2.125, 0.905),
        cut(CONT, -2.42, 1.36),
        (METAL1, -1.39, -0.105, 0, 0.105),
        # header source over to the VDDH strap
        (METAL1, -2.55, -0.105, -1.65, 0.105),
        (METAL1, -SUPPLY, 0.135, -2.81, 0.375),
        # VDDR: header drain, leg gate, diode gate and drain
        (METAL1, -2.55, 0.43, -1.31, 0.59),
        (METAL1, -2.205, 0.43, -2.045, 1.035),
        (METAL1, -1.47, 0.43, -1.31, 1.06),
        (METAL1, -1.47, 0.85, -0.325, 1.06),
        # leg source onto the VDD strap
        (METAL1, -2.525, 1.215, -2.315, 1.65),
        cut(VIA1, -1.80, 0),
        cut(VIA1, -2.42, 1.36),
        cut(VIA1, -0.47, 0.955),
        # Metal2: VDD, VDDH and VSS straps along the column, VDDR up past the WL wire
        (METAL2, -2.52, -0.2, -2.32, H + 0.2),
        (METAL2, -1.90, -0.2, -1.70, H + 0.2),
        (METAL2, -1.28, -0.2, -1.08, H + 0.2),
        (METAL2, -0.57, 0.81, -0.37, 1.585),
        cut(VIA2, -1.18, 0),
        cut(VIA2, -1.18, H),
        cut(VIA2, -0.47, 1.44),
        (METAL3, -1.4, -0.1, 0, 0.1),
        (METAL3, -1.4, H - 0.1, 0, H + 0.1),
        cut(VIA3, -1.18, 0),
        cut(VIA3, -1.18, H),
        (METAL4, -1.4, -0.1, 0, 0.1),
        (METAL4, -1.4, H - 0.1, 0, H + 0.1),
        (METAL3, -SUPPLY, H / 2 - 0.1, 0, H / 2 + 0.1),
        (METAL3, -0.77, 1.32, -0.17, 1.56),
        cut(VIA3, -0.47, 1.44),
        (METAL4, -0.57, H / 2 - 0.1, -0.37, 1.585),
        (METAL4, -0.57, H / 2 - 0.1, 0, H / 2 + 0.1),
        (NWELL, -3.03, -0.46, -1.81, H + 0.46),
        (PSD, -3.02, -0.33, -1.82, H + 0.33),
    ]:
        shape(cell, *entry)
    return cell


def tap():
    """One column of the tap row under the array: substrate ties on both column edges (VSS) and an
    n-well tie (VDD) on the VDD wire."""
    cell = gdstk.Cell("tap")
    for x in (0, W):
        for entry in [
            (ACTIV, x - 0.64, -0.70, x + 0.64, -0.40),
            (PSD, x - 0.67, -0.73, x + 0.67, -0.37),
            cut(CONT, x - 0.42, -0.55),
            cut(CONT, x, -0.55),
            cut(CONT, x + 0.42, -0.55),
            (METAL1, x - 0.55, -0.66, x + 0.55, -0.44),
            cut(VIA1, x, -0.55),
        ]:
            shape(cell, *entry)
    # The far tie reaches VSS through the substrate alone. Its Metal2 stub gives BLB the
    # neighbour that BL has at the near edge, where the stub climbs to the VSS pad.
    for entry in [
        (METAL2, -0.11, -0.70, 0.11, 0),
        (METAL2, W - 0.11, -0.70, W + 0.11, -0.04),
        (NWELL, 0.98, -0.94, W - 0.98, 0),
        (ACTIV, 1.22, -0.70, W - 1.22, -0.40),
        cut(CONT, 1.44, -0.55),
        cut(CONT, W - 1.44, -0.55),
        (METAL1, 1.31, -0.66, W - 1.31, -0.44),
        cut(VIA1, W / 2, -0.55),
        (METAL2, W / 2 - 0.19, -0.74, W / 2 + 0.19, -0.36),
        cut(VIA2, W / 2, -0.55),
        (METAL3, -0.15, -0.65, W + 0.15, -0.45),
        # bitlines run on to the column-circuit edge
        (METAL2, 0.32, -TAP, 0.52, 0),
        (METAL2, W - 0.52, -TAP, W - 0.32, 0),
    ]:
        shape(cell, *entry)
    return cell


def tap_supply():
    """The tap row under the row supplies: the n-well tie, the VDD strap onto the VDD wire, and the
    VDDH strap on to the column-circuit edge."""
    cell = gdstk.Cell("tap_supply")
    for entry in [
        (NWELL, -3.03, -0.94, -1.81, 0),
        (ACTIV, -2.79, -0.70, -2.05, -0.40),
        cut(CONT, -2.61, -0.55),
        cut(CONT, -2.23, -0.55),
        (METAL1, -2.74, -0.66, -2.10, -0.44),
        cut(VIA1, -2.42, -0.55),
        (METAL2, -2.52, -0.74, -2.32, 0),
        cut(VIA2, -2.42, -0.55),
        (METAL2, -1.90, -TAP, -1.70, 0),
        (METAL3, -SUPPLY, -0.65, 0, -0.45),
    ]:
        shape(cell, *entry)
    return cell


def place(top, cell, x, y, mirror_x=False, mirror_y=False):
    """Place cell with its own origin at (x, y), mirrored about that point's vertical or horizontal line."""
    rotation = pi if mirror_x else 0
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror_x != mirror_y))


def label(top, layer, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


def core():
    cells = {"bitcell": bitcell(), "rowsupply": rowsupply(), "tap": tap(), "tap_supply": tap_supply()}
    top = gdstk.Cell("core")

    # Rows mirror in y and columns in x, so that neighbours share their edge contacts
    for row in range(ROWS):
        odd_row = row % 2 == 1
        y = (row + odd_row) * H
        place(top, cells["rowsupply"], 0, y, mirror_y=odd_row)
        for column in range(COLUMNS):
            odd_column = column % 2 == 1
            place(top, cells["bitcell"], (column + odd_column) * W, y, odd_column, odd_row)

    # Tap rows below and above the array
    for y, flip in ((0, False), (ROWS * H, True)):
        place(top, cells["tap_supply"], 0, y, mirror_y=flip)
        for column in range(COLUMNS):
            odd_column = column % 2 == 1
            place(top, cells["tap"], (column + odd_column) * W, y, odd_column, flip)

    # Ports: bitlines and VDDH at the column-circuit edge, WL and WA at the row-decoder edge
    for column in range(COLUMNS):
        left, right = column * W + 0.42, (column + 1) * W - 0.42
        bl, blb = (right, left) if column % 2 else (left, right)
        label(top, METAL2, f"BL{column}", bl, -TAP + 0.1)
        label(top, METAL2, f"BLB{column}", blb, -TAP + 0.1)
    for row in range(ROWS):
        base, sign = (row + 1) * H, -1 if row % 2 else 1
        base = row * H if sign > 0 else base
        label(top, METAL3, f"WL{row}", -SUPPLY + 0.1, base + sign * H / 2)
        label(top, METAL1, f"WA{row}", -SUPPLY + 0.1, base + sign * 0.255)
    label(top, METAL3, "VDD", -SUPPLY + 0.1, -0.55)
    label(top, METAL2, "VDDH", -1.80, -TAP + 0.1)
    label(top, METAL3, "VSS", -1.3, 0)
    return top, cells


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    top, cells = core()
    write(top, folder / "core.gds")
    for name in ("bitcell", "rowsupply"):
        write(cells[name], folder / f"{name}.gds")


if __name__ == "__main__":
    main()
