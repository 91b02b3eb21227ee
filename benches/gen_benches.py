#!/usr/bin/env python3
"""Types out the hold, corehold, rowhold, energy and retention decks, whose per-cell lines are regular and whose
retention macro comes from the same block list as cells/lorgate.spice."""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "cells"))

import gen_lorgate  # noqa: E402


def cells(prefix, row):
    return [f"{prefix}xcore.xr{row}c{column}" for column in range(COLUMNS)]


def nodes(prefix, row):
    return " ".join(f"v({cell}_q) v({cell}_qb)" for cell in cells(prefix, row))


def checkerboard(prefix, high="{vdd}"):
    """.ic lines that start every cell in a checkerboard, q high where row + column is even, each high
    node at high."""
    lines = []
    for row in range(ROWS):
        for first in range(0, COLUMNS, 4):
            words = []
            for column in range(first, first + 4):
                up = (row + column) % 2 == 0
                cell = f"{prefix}xcore.xr{row}c{column}"
                words.append(f"v({cell}_q)={high if up else '0'} v({cell}_qb)={'0' if up else high}")
            lines.append(".ic " + " ".join(words))
    return lines


# An .ic holds each high node while the operating point is found, and 128 high nodes held above the
# retention bias would hold the rows above it. The idle benches start them at VDD less 0.2 V, the
# bias of the biashold bench at fast (1.118 V), where the hold rows bind. rowhold starts them at VDD
# less 0.3 V, below the bias at every corner (0.736 V at fs_hot is 0.264 V under VDD), so its rows
# wake from no higher than their real bias.
IDLE_HIGH = "{vdd-0.2}"
WAKE_HIGH = "{vdd-0.3}"
RAILS = " ".join(f"v(xcore.vddr{row})" for row in range(ROWS))


def core_line(controls, supply, rail="vddh"):
    """The core's instance with its bitlines, then the 16 WL and 16 WA nets given, its header rail, on
    supply."""
    return (f"xcore {' '.join(f'bl{c}' for c in range(COLUMNS))} {' '.join(f'blb{c}' for c in range(COLUMNS))} "
            f"{' '.join(controls)} {rail} {supply} 0 core")


CORE_AND_COLUMNS = [".include ../cells/core.spice", ".include ../cells/colio.spice",
                    ".include ../cells/arrayhead.spice"]


def retention_run(bench, currents):
    """Saves, the transient and the tables of a retention bench."""
    bitlines = " ".join(f"v(bl{column}) v(blb{column})" for column in range(COLUMNS))
    supply = f"{' '.join(currents)} v(vddcore) {bitlines}"
    every_cell = " ".join(nodes("", row) for row in range(ROWS)) + " " + RAILS
    lines = ["",
             "* The KLU solver: with the default one the operating point of the extracted core at typical",
             "* spent over 20 minutes in gmin stepping, and 32 s with KLU (design review, run time).",
             ".options klu",
             "", "* saved nets", f".save {supply}"]
    lines += [f".save {nodes('', row)}" for row in range(ROWS)] + [f".save {RAILS}"]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran 1n 400n",
              f"wrdata {bench}_supply.txt {supply}",
              f"wrdata {bench}_cells.txt {every_cell}",
              ".endc",
              ".end"]
    return lines


def core_in_retention(bench, title):
    """The core in retention with its 16 column circuits, each on a supply of its own."""
    lines = [f"* {bench}: {title}",
             "* typed out by benches/gen_benches.py, do not edit",
             "",
             "* core and column circuits each on their own source, so their current can be told from the drivers'",
             "vcore vddcore 0 {vdd}",
             "vcol vddcol 0 {vdd}",
             "vdrv vdddrv 0 {vdd}",
             "",
             *CORE_AND_COLUMNS,
             "",
             "* retention, the state that the datasheet calls idle: every WL and WA low, PRE_N released,",
             "* WEN low, and BIAS high, so the array header is off and the legs hold the rows at the bias",
             "xlow low 0 vdddrv 0 sg13g2_buf_4",
             "xhigh high vdddrv vdddrv 0 sg13g2_buf_4",
             "",
             "xah high vddh vddcore arrayhead",
             core_line(["low"] * 2 * ROWS, "vddcore"),
             ""]
    lines += [f"xcol{c} bl{c} blb{c} high low low vddcol 0 colio" for c in range(COLUMNS)]
    lines += ["", "* checkerboard, each high node at the retention bias"] + checkerboard("", IDLE_HIGH)
    lines += retention_run(bench, ["i(vcore)", "i(vcol)"])
    return "\n".join(lines) + "\n"


def hold():
    return core_in_retention("hold", "retention leakage of the core and its column circuits, bitlines floating")


def corehold():
    return core_in_retention("corehold", "retention leakage of the core alone, bitlines floating on the column circuits")


def retention():
    """The macro's blocks at the top level of the deck, each on a supply of its own, in retention:
    reset once, then CE low and the clock stopped."""
    supplies = {"core": "vddcore", "colio": "vddcol", "sa": "vddsa", "rowdec": "vdddec",
                "replica": "vddrep", "buffers": "vddbuf", "sequencer": "vddseq"}
    sources = [("vcore", "vddcore"), ("vcol", "vddcol"), ("vsa", "vddsa"), ("vdec", "vdddec"),
               ("vrep", "vddrep"), ("vbuf", "vddbuf"), ("vseq", "vddseq"), ("vdrv", "vdddrv")]
    inputs = ["CLK", "CE", "WE", "A0", "A1", "A2", "A3"] + [f"D{bit}" for bit in range(COLUMNS)]
    lines = ["* retention: current of each block of the macro with CE low and the clock stopped",
             "* typed out by benches/gen_benches.py, do not edit",
             "",
             "* each block on its own source; the bench's drivers and Q loads on vdrv",
             *[f"{name} {net} 0 {{vdd}}" for name, net in sources],
             "vgnd VSS 0 0",
             "",
             ".include ../cells/core.spice",
             ".include ../cells/arrayhead.spice",
             ".include ../build/seq/sequencer.spice",
             "",
             "* inputs through kit buffers: one reset pulse, every other input low",
             "vrst rstin 0 pwl(0 0 5n 0 5.1n {vdd})",
             "xrst RST_N rstin vdddrv 0 sg13g2_buf_4",
             ]
    lines += [f"xin{net.lower()} {net} 0 vdddrv 0 sg13g2_buf_1" for net in inputs]
    lines += ["", "* Q loads"]
    lines += [f"xload{bit} qload{bit} Q{bit} vdddrv 0 sg13g2_inv_1" for bit in range(COLUMNS)]
    lines.append("")
    lines += gen_lorgate.blocks(supplies)
    lines += ["* checkerboard with each high node at the retention bias, and every sense latch's SR latch",
              "* holding Q = 0"] + checkerboard("", IDLE_HIGH)
    for first in range(0, COLUMNS, 8):
        lines.append(".ic " + " ".join(f"v(Q{bit})=0 v(xsa{bit}.qbint)={{vdd}}" for bit in range(first, first + 8)))
    # The replica bitline's keeper and trip inverter hold either level. Every access leaves RBL
    # precharged high, so the bench starts it there.
    lines += ["* replica bitline as any access leaves it", ".ic v(xrep.rbl)={vdd}"]
    lines += retention_run("retention", [f"i({name})" for name, _ in sources[:-1]])
    return "\n".join(lines) + "\n"


def rowhold():
    """The rows from idle, below their retention bias, into a write of row 0 whose WA0 is then held
    high for 100 ns, every wordline low and the bitlines precharged as in phase 0. BIAS falls with WA0
    rising, as at the phase-0 edge of a write after an idle stretch. A clock that stops or stretches in
    a write leaves WA high like this."""
    rails = " ".join(f"v(xcore.vddr{row})" for row in range(ROWS))
    lines = ["* rowhold: the rows woken from the retention bias, and row 0's supply held lowered for 100 ns",
             "* with WA0 high and every wordline low",
             "* typed out by benches/gen_benches.py, do not edit",
             "",
             "vsup vdd 0 {vdd}",
             "",
             *CORE_AND_COLUMNS,
             "",
             "* BIAS and WA0 through drivers like the sequencer's and the row decoder's, both at 1 ns;",
             "* PRE_N low, WEN and D low",
             "vbias biasin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
             "xbias bias biasin vdd 0 sg13g2_buf_4",
             "vwa wain 0 pwl(0 0 1n 0 1.05n {vdd})",
             "xwa wa0 wain vdd 0 sg13g2_buf_4",
             "",
             "xah bias vddh vdd arrayhead",
             core_line(["0"] * ROWS + ["wa0"] + ["0"] * (ROWS - 1), "vdd"),
             ""]
    lines += [f"xcol{c} bl{c} blb{c} 0 0 0 vdd 0 colio" for c in range(COLUMNS)]
    lines += ["", "* checkerboard, each high node below the retention bias"] + checkerboard("", WAKE_HIGH)
    lines += ["",
              ".options klu",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran 0.1n 101.15n",
              f"wrdata rowhold.txt v(vdd) v(bias) v(wa0) {rails} {nodes('', 0)}",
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
    for name, text in (("hold.sp", hold()), ("corehold.sp", corehold()), ("rowhold.sp", rowhold()),
                       ("energy.sp", energy()),
                       ("retention.sp", retention())):
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
