#!/usr/bin/env python3
"""Off-current of single sg13_lv devices and of the bare 6T cell at fast, 1.32 V, 85 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

VDD = 1.32
LENGTHS = [0.13, 0.15, 0.18, 0.20, 0.25, 0.30, 0.40, 0.50]
WIDTHS = [0.15, 0.20, 0.25, 0.30, 0.40, 0.50]
TABLE = spice.ROOT / "doc" / "leakage_table.rst"

# candidate cells: (pull-down W/L, access W/L, pull-up W/L) in um
CELLS = [
    ((0.30, 0.13), (0.15, 0.13), (0.15, 0.13)),
    ((0.20, 0.13), (0.15, 0.13), (0.15, 0.13)),
    ((0.15, 0.13), (0.15, 0.13), (0.15, 0.13)),
    ((0.20, 0.13), (0.15, 0.13), (0.15, 0.20)),
    ((0.20, 0.13), (0.15, 0.13), (0.15, 0.30)),
    ((0.20, 0.13), (0.15, 0.18), (0.15, 0.30)),
    ((0.30, 0.13), (0.15, 0.18), (0.15, 0.30)),
    ((0.30, 0.13), (0.15, 0.13), (0.15, 0.30)),
    ((0.40, 0.13), (0.15, 0.13), (0.15, 0.30)),
]


def device_deck():
    lines = ["off-current of single devices", spice.header()]
    for kind in ("nmos", "pmos"):
        for length in LENGTHS:
            for width in WIDTHS:
                name = f"{kind[0]}_{width:.2f}_{length:.2f}".replace(".", "p")
                rail = VDD if kind == "nmos" else -VDD
                lines.append(f"v{name} d{name} 0 {rail}")
                # gate, source and bulk at 0 V, so only the drain has a bias
                lines.append(f"x{name} d{name} 0 0 0 sg13_lv_{kind} w={width}u l={length}u")
    lines += [".control", "set num_threads=1", "op"]
    names = [line.split()[0][1:] for line in lines if line.startswith("v")]
    lines += [f"let i_{name} = abs(i(v{name}))" for name in names]
    lines += [f"print i_{name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_lines(prefix, pull_down, access, pull_up, bitlines):
    wd, ld = pull_down
    wa, la = access
    wu, lu = pull_up
    q, qb, bl, blb = (f"{prefix}{net}" for net in ("q", "qb", "bl", "blb"))
    supply = f"vdd{prefix}"
    lines = [
        f"v{supply} {supply} 0 {VDD}",
        f"x{prefix}pd1 {q} {qb} 0 0 sg13_lv_nmos w={wd}u l={ld}u",
        f"x{prefix}pd2 {qb} {q} 0 0 sg13_lv_nmos w={wd}u l={ld}u",
        f"x{prefix}pu1 {q} {qb} {supply} {supply} sg13_lv_pmos w={wu}u l={lu}u",
        f"x{prefix}pu2 {qb} {q} {supply} {supply} sg13_lv_pmos w={wu}u l={lu}u",
        f"x{prefix}pa1 {bl} 0 {q} 0 sg13_lv_nmos w={wa}u l={la}u",
        f"x{prefix}pa2 {blb} 0 {qb} 0 sg13_lv_nmos w={wa}u l={la}u",
        f".nodeset v({q})={VDD} v({qb})=0",
    ]
    if bitlines == "high":
        lines += [f"v{prefix}bl {bl} {supply} 0", f"v{prefix}blb {blb} {supply} 0"]
    else:
        # floating bitlines: a lone cell's line settles where its two pass gates balance
        lines += [f"c{prefix}bl {bl} 0 10f", f"c{prefix}blb {blb} 0 10f"]
    return lines, supply


def cell_deck():
    lines = ["off-current of the bare cell", spice.header()]
    supplies = []
    for index, (pull_down, access, pull_up) in enumerate(CELLS):
        for bitlines in ("high", "float"):
            body, supply = cell_lines(f"c{index}{bitlines[0]}", pull_down, access, pull_up, bitlines)
            lines += body
            supplies.append(supply)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let i_{name} = abs(i(v{name}))" for name in supplies]
    lines += [f"print i_{name}" for name in supplies]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    values = spice.printed(spice.run(device_deck()))
    cells = spice.printed(spice.run(cell_deck()))

    out = ["Leakage table", "=============", "",
           "Written by sizing/leakage.py (``make leakage``). Process ff, 1.32 V, 85 C.", "",
           "Single devices", "--------------", "",
           "Drain at 1.32 V, gate, source and bulk at 0 V (PMOS mirrored). Off-current in nA.", ""]
    header = ["Device", "L (um)"] + [f"W = {width:.2f} um" for width in WIDTHS]
    rows = []
    for kind in ("nmos", "pmos"):
        for length in LENGTHS:
            row = [f"sg13_lv_{kind}", f"{length:.2f}"]
            for width in WIDTHS:
                name = f"{kind[0]}_{width:.2f}_{length:.2f}".replace(".", "p")
                row.append(f"{values[f'i_{name}'] * 1e9:.3f}")
            rows.append(row)
    out += table(header, rows)

    out += ["", "Bare cell", "---------", "",
            "The cell stores q = 1 with WL at 0 V. Current drawn from VDD in nA, with both bitlines",
            "tied to VDD (precharged) and with both floating on 10 fF.", ""]
    header = ["Pull-down W/L", "Access W/L", "Pull-up W/L", "Bitlines at VDD", "Floating"]
    rows = []
    for index, (pull_down, access, pull_up) in enumerate(CELLS):
        high = cells[f"i_vddc{index}h"] * 1e9
        floating = cells[f"i_vddc{index}f"] * 1e9
        rows.append(["/".join(f"{x:.2f}" for x in pull_down), "/".join(f"{x:.2f}" for x in access),
                     "/".join(f"{x:.2f}" for x in pull_up), f"{high:.3f}", f"{floating:.3f}"])
    out += table(header, rows)
    TABLE.parent.mkdir(exist_ok=True)
    TABLE.write_text("\n".join(out) + "\n")
    print("\n".join(out))


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    fmt = lambda row: " ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, fmt(header), rule] + [fmt(row) for row in rows] + [rule]


if __name__ == "__main__":
    main()
