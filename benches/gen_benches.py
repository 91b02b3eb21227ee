#!/usr/bin/env python3
"""Types out benches/hold.sp and benches/energy.sp, whose per-cell .ic and save lines are regular."""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
HERE = Path(__file__).parent


def cells(prefix, row):
    return [f"{prefix}xcore.xr{row}c{column}" for column in range(COLUMNS)]


def nodes(prefix, row):
    return " ".join(f"v({cell}_q) v({cell}_qb)" for cell in cells(prefix, row))


def hold():
    bitlines = " ".join(f"v(bl{column}) v(blb{column})" for column in range(COLUMNS))
    supply = f"i(vcore) i(vcol) v(vddcore) {bitlines}"
    every_cell = " ".join(nodes("", row) for row in range(ROWS))

    lines = ["* hold: retention leakage of the core and its column circuits, bitlines floating",
             "* typed out by benches/gen_benches.py, do not edit",
             "",
             "* core and column circuits each on their own source, so their current can be told from the drivers'",
             "vcore vddcore 0 {vdd}",
             "vcol vddcol 0 {vdd}",
             "vdrv vdddrv 0 {vdd}",
             "",
             ".include ../cells/core.spice",
             "",
             "* retention: every WL and WA low, PRE_N released, WEN low",
             "xlow low 0 vdddrv 0 sg13g2_buf_4",
             "xhigh high vdddrv vdddrv 0 sg13g2_buf_4",
             "",
             f"xcore {' '.join(f'bl{c}' for c in range(COLUMNS))} {' '.join(f'blb{c}' for c in range(COLUMNS))} "
             f"{' '.join(['low'] * 2 * ROWS)} vddcore 0 core",
             ""]
    lines += [f"xcol{c} bl{c} blb{c} high low low vddcol 0 colio" for c in range(COLUMNS)]
    lines += ["", "* checkerboard"]
    for row in range(ROWS):
        for first in range(0, COLUMNS, 4):
            words = []
            for column in range(first, first + 4):
                high = (row + column) % 2 == 0
                cell = f"xcore.xr{row}c{column}"
                words.append(f"v({cell}_q)={'{vdd}' if high else '0'} v({cell}_qb)={'0' if high else '{vdd}'}")
            lines.append(".ic " + " ".join(words))
    lines += ["", "* saved nets", f".save {supply}"]
    lines += [f".save {nodes('', row)}" for row in range(ROWS)]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran 1n 400n",
              f"wrdata hold_supply.txt {supply}",
              f"wrdata hold_cells.txt {every_cell}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def energy():
    macro = ("xmem clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15\n"
             "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 lorgate")
    lines = ["lorgate energy of one write and one read",
             "* typed out by benches/gen_benches.py, do not edit",
             "* The bench's drivers and Q loads sit on vdrv, so vmem feeds the macro alone.",
             "",
             ".include cells/core.spice",
             ".include cells/lorgate.spice",
             ".include build/seq/sequencer.spice",
             ".include build/stim/energy.spice",
             "",
             "* Default tolerances and the KLU solver: the whole macro at reltol 1e-4 runs about ten times",
             "* slower, and a typical transient would no longer fit the sign-off's time.",
             ".options reltol=1e-3 klu",
             "",
             "vmem vddm 0 {vdd}",
             macro,
             "",
             ".tran 0.25n {tstop}",
             "",
             ".control",
             "save v(vddm) i(vmem)"]
    lines += [f"save {nodes('xmem.', row)}" for row in range(ROWS)]
    lines += ["run", "set wr_singlescale", "set wr_vecnames", "wrdata energy.txt v(vddm) i(vmem)"]
    lines += [f"wrdata energy_row{row}.txt {nodes('xmem.', row)}" for row in range(ROWS)]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main():
    for name, text in (("hold.sp", hold()), ("energy.sp", energy())):
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
