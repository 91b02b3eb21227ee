#!/usr/bin/env python3
"""Row supply levels: VDDR lowered by the clamp and restored by the header, at every corner.

The row carries 16 bitcells (WL low) and the row wire, and WA comes from a kit buffer. The
clamp order given in the architecture (switch on top) is run at slow beside the netlist's own.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from lorgate import waves  # noqa: E402

CORNERS = [("typical", "mos_tt", 1.2, 27), ("slow", "mos_ss", 1.0, -40), ("fast", "mos_ff", 1.32, 85),
           ("sf_cold", "mos_sf", 1.0, -40), ("fs_hot", "mos_fs", 1.0, 85)]
STDCELLS = spice.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROWSUPPLY = (spice.ROOT / "cells" / "rowsupply.spice").read_text()
SWITCH_ON_TOP = ROWSUPPLY.replace("xdiode VDDR VDDR x VSS", "xdiode x x VSS VSS").replace(
    "xswitch x WA VSS VSS", "xswitch VDDR WA x VSS")
WIRE = "7.2f"
PULSE = (1.0e-9, 7.0e-9)


def run(model, vdd, temp, rowsupply):
    rise, fall = PULSE
    lines = ["row supply", spice.header(model, temp), (spice.ROOT / "cells" / "bitcell.spice").read_text(),
             rowsupply, f".include {STDCELLS}", f"vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 {rise} 0 {rise + 50e-12} {vdd} {fall} {vdd} {fall + 50e-12} 0)",
             "xbuf wa in vdd 0 sg13g2_buf_4", "xsupply wa vddr vdd 0 rowsupply", f"cwire vddr 0 {WIRE}"]
    for cell in range(16):
        one = cell % 2
        lines.append(f"xc{cell} vdd vdd 0 vddr vdd 0 xc{cell}_q xc{cell}_qb bitcell")
        lines.append(f".ic v(xc{cell}_q)={vdd if one else 0} v(xc{cell}_qb)={0 if one else vdd}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(wa) v(vddr)", "tran 10p 12n", "wrdata supply.txt v(wa) v(vddr)", ".endc", ".end"]
    folder = Path(spice.tempfile.mkdtemp(prefix="lorgate_rowsupply_"))
    spice.run("\n".join(lines) + "\n", keep=folder)
    time, wa, vddr = waves.need(waves.read(folder / "supply.txt"), "time", "v(wa)", "v(vddr)")
    spice.shutil.rmtree(folder, ignore_errors=True)
    up = waves.crossings(time, wa, vdd / 2, rising=True)[0]
    down = waves.crossings(time, wa, vdd / 2, rising=False)[0]
    at = lambda when: float(np.interp(when, time, vddr))
    return at(up + 2.0e-9), at(up + 2.5e-9), float(vddr[(time > up) & (time < down)].min()), at(down + 2.0e-9)


def main():
    print(f"{'corner':8} {'clamp':14} {'+2.0 ns':>8} {'+2.5 ns':>8} {'lowest':>8} {'/VDD':>5} {'restored/VDD':>12}")
    rows = [(CORNERS[1], "switch on top", SWITCH_ON_TOP)] + [(corner, "diode on top", ROWSUPPLY)
                                                             for corner in CORNERS]
    for (name, model, vdd, temp), clamp, netlist in rows:
        early, level, lowest, restored = run(model, vdd, temp, netlist)
        print(f"{name:8} {clamp:14} {early:8.3f} {level:8.3f} {lowest:8.3f} {lowest / vdd:5.2f} "
              f"{restored / vdd:12.3f}")


if __name__ == "__main__":
    main()
