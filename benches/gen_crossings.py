#!/usr/bin/env python3
"""Range crossings: writes their sign-off configuration, and from its run the table doc/crossings.rst."""

import csv
import sys
from pathlib import Path

PROCESSES = ["ss", "ff", "sf", "fs"]
SUPPLIES = [1.0, 1.32]
TEMPERATURES = [-40, 85]
# passives follow the process, as in the specification's slow and fast corners
PASSIVES = {"ss": "wcs", "ff": "bcs"}

BENCHES = [("butterfly", "lorgate.butterfly"), ("ncurve", "lorgate.ncurve"), ("biashold", "lorgate.biashold"),
           ("blocks", None), ("offset", None), ("read", "lorgate.read")]

# Each block's shortest bench and its bars. A bar given as a share of VDD is written "vdd * k".
# Budgets named at slow are held at every crossing.
ROWS = [
    ("bitcell", "bitcell_read_snm", "butterfly.snm_mv", "mV", 0, None, "read SNM of the nominal cell"),
    ("bitcell", "bitcell_write", "ncurve.iw_assist_ua", "uA", 0, None, "write-trip current with assist"),
    ("rowsupply", "rowsupply_lowered", "ncurve.vddr_lowered_v", "V", 0.30, "vdd * 0.7",
     "VDDR 2.5 ns into a write"),
    ("rowsupply", "rowsupply_bias_kept", "biashold.cells_kept", "cells", 16, None,
     "cells of a row that keep their data at the retention bias"),
    ("rowsupply", "rowsupply_bias_snm", "biashold.hold_snm_mv", "mV", 0, None, "hold SNM at the retention bias"),
    ("rowsupply", "rowsupply_settled", "blocks.vddr_settle_mv", "mV", None, 50,
     "VDDR change over the last 0.5 ns of a 3 ns write"),
    ("rowsupply", "rowsupply_restore", "blocks.t_vddr_restore_ns", "ns", None, 2.0,
     "WAEN falling to VDDR at 0.95 VDD"),
    ("rowdec", "rowdec_wordline", "blocks.t_wl_ns", "ns", None, 0.45, "WLEN to WL at 50 %"),
    # The bitline must be low well inside phase 1, which leaves the cell 1.5 ns to flip.
    ("colio", "colio_write", "blocks.t_write_ns", "ns", None, 1.0, "WEN to BL at 0.1 VDD"),
    ("colio", "colio_precharge", "blocks.t_restore_ns", "ns", None, 2.5,
     "PRE_N to a written BL at 0.95 VDD"),
    ("sa", "sa_offset", "offset.offset_mv", "mV", -5, 5, "latch offset, nominal"),
    ("sa", "sa_sense_1", "blocks.t_sae_q1_ns", "ns", None, 0.50, "SAE to Q rising at 50 %"),
    ("sa", "sa_sense_0", "blocks.t_sae_q0_ns", "ns", None, 0.50, "SAE to Q falling at 50 %"),
    ("sequencer", "macro_read_access", "read.t_access_ns", "ns", None, 4.0,
     "first accesses of the macro: read access"),
    ("sequencer", "macro_wl_before_sae", "read.wl_sae_margin_ps", "ps", 0, None,
     "WL off (10 %) to SAE on (10 %)"),
    ("sequencer", "macro_precharge_before_wl", "read.precharge_wl_gap_ps", "ps", 0, None,
     "PRE_N off (0.85 VDD) to WL on (0.15 VDD)"),
    # six sigma of the latch offset, 9.34 mV over 100 samples at slow
    ("sequencer", "macro_split", "read.split_mv", "mV", 56, None, "bitline split at SAE"),
]


def corners():
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                name = f"{process}_{f'{vdd:.2f}'.replace('.', 'v')}_{'m40' if temp < 0 else temp}"
                yield name, process, vdd, temp


def bar(value, vdd):
    if isinstance(value, str):
        return float(eval(value, {}, {"vdd": vdd}))
    return value


def config():
    lines = ["# range crossings: written by benches/gen_crossings.py, do not edit",
             'kind = "models"', 'kit = "ihp-sg13g2"', "",
             "[models]",
             'no_liberty = "block benches at the crossings of the supply, temperature and process ranges"', "",
             "[library]", 'cells = ["bitcell", "rowsupply", "arrayhead", "rowdec", "replica", "colio", "sa"]',
             'schematic = "cells/{cell}.spice"', "",
             "[spice]", 'options = "method=gear reltol=1e-4"', ""]
    for name, process, vdd, temp in corners():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if process in PASSIVES:
            lines += [f'{key} = "{PASSIVES[process]}"' for key in ("res", "cap", "hbt")]
        lines.append("")
    for bench, post in BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"']
        if post:
            lines.append(f'post = "python3 -m {post}"')
        lines += ["minutes = 30", ""]
    for block, name, figure, unit, low, high, about in ROWS:
        lines += ["[[spec]]", f'name = "{name}"', f'about = "{block}: {about}"', f'figure = "{figure}"']
        # bars that follow VDD are judged in the table alone
        if low is not None and not isinstance(low, str):
            lines.append(f"min = {low}")
        if high is not None and not isinstance(high, str):
            lines.append(f"max = {high}")
        if all(value is None or isinstance(value, str) for value in (low, high)):
            lines.append("stretch = true")
        lines += [f'unit = "{unit}"', ""]
    return "\n".join(lines)


def table(values, command):
    """The crossings table from the run's spec/values.csv; a figure missing from it fails."""
    found = {}
    with open(values) as stream:
        for row in csv.DictReader(stream):
            found[(row["row"], row["where"])] = (float(row["value"]), row["netlist"])

    header = ["Block", "Crossing", "Figure", "Bar", "Value", "Result"]
    body = []
    failures = 0
    for block, name, figure, unit, low, high, about in ROWS:
        for corner, process, vdd, temp in corners():
            low_bar, high_bar = bar(low, vdd), bar(high, vdd)
            limits = " and ".join(text for text in (
                f"at least {low_bar:g}" if low_bar is not None else "",
                f"at most {high_bar:g}" if high_bar is not None else "") if text)
            crossing = f"{process}, {vdd:.2f} V, {temp} C"
            if (name, corner) not in found:
                body.append([block, crossing, f"{about} ({unit})", limits, "none", "fail"])
                failures += 1
                continue
            value = found[(name, corner)][0]
            ok = (low_bar is None or value >= low_bar) and (high_bar is None or value <= high_bar)
            failures += not ok
            body.append([block, crossing, f"{about} ({unit})", limits, f"{value:.4g}", "pass" if ok else "fail"])

    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    text = [".. written by benches/gen_crossings.py from a run of the command below, do not edit", "",
            "Range crossings", "===============", "",
            "Each block's shortest bench was run once, on the schematic and without mismatch, at the 16",
            "crossings of the specification's ranges: process ss, ff, sf and fs, each at 1.0 V and 1.32 V,",
            "each at -40 C and 85 C. The sequencer's kit cells are run in the macro's first accesses, which",
            "are those of the read bench (two writes and two reads). Budgets that the architecture names",
            "at slow are held at every crossing. The table was made by::", "",
            f"   {command}", "",
            f"{failures} of {len(body)} figures fail." if failures else f"All {len(body)} figures pass.", "",
            rule, line(header), rule, *[line(row) for row in body], rule]
    return "\n".join(text) + "\n", failures


def main(argv):
    if len(argv) == 2 and argv[0] == "config":
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(config() + "\n")
        return 0
    if len(argv) == 3 and argv[0] == "table":
        text, _ = table(argv[1], argv[2])
        sys.stdout.write(text)
        return 0
    print("usage: gen_crossings.py config FILE | table VALUES.csv COMMAND", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
