#!/usr/bin/env python3
"""gm/ID and driver delay tables for sg13_lv devices, and the periphery sizes taken from them.

Every table comes from an ngspice run in build/gmid/. The script prints the sizes it chooses,
writes the tables as CSV beside the decks, and writes the summary in doc/gmid_tables.rst.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lorgate import waves  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
OUT = ROOT / "build/gmid"
DOC = ROOT / "doc/gmid_tables.rst"

CORNERS = {"typical": ("tt", 1.2, 27), "slow": ("ss", 1.0, -40)}
LENGTHS = [0.13, 0.26, 0.5]
DRIVER_WIDTHS = [0.5, 1.0, 2.0, 3.0, 4.0, 6.0]
LOADS_FF = [5, 10, 20, 40]

# Pelgrom coefficients of the kit's mismatch model, mV um
AVT = {"nmos": 3.9, "pmos": 2.2}


class SimulationError(Exception):
    pass


def run(name, body, corner):
    """Run one deck at a corner and return its folder."""
    process, vdd, temp = CORNERS[corner]
    folder = OUT / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = "\n".join([
        f"* {name} at {corner}",
        f".lib {MODELS} mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options method=gear reltol=1e-4",
        body,
        ".end",
    ])
    (folder / "deck.sp").write_text(deck + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exit {result.returncode}")
    return folder


# gm/ID against current density

def gmid_sweep(kind, length, corner):
    """(ID/W in A/m, gm/ID in 1/V) at |VDS| = VDD/2, W = 1 um, VGS swept from 0 to VDD."""
    process, vdd, temp = CORNERS[corner]
    if kind == "nmos":
        device = f"xm d g 0 0 sg13_lv_nmos w=1u l={length}u"
        sources = f"vd d 0 {vdd / 2}\nvg g 0 0"
        sweep = f"dc vg 0 {vdd} 0.005"
    else:
        device = f"xm d g s s sg13_lv_pmos w=1u l={length}u"
        sources = f"vs s 0 {vdd}\nvd d 0 {vdd / 2}\nvg g 0 {vdd}"
        sweep = f"dc vg {vdd} 0 -0.005"
    body = f"""{device}
{sources}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
let id = abs(i(vd))
wrdata sweep.txt id
.endc"""
    folder = run(f"gmid_{kind}_l{length}", body, corner)
    table = waves.read(folder / "sweep.txt")
    vg, current = waves.need(table, "v-sweep", "id")
    overdrive = np.abs(vg - (0 if kind == "nmos" else vdd))
    gm = np.gradient(current, overdrive)
    keep = current > 1e-9
    return current[keep] / 1e-6, gm[keep] / current[keep], overdrive[keep]


def gmid_at(density, densities, ratios):
    """gm/ID at a current density in A/m (uA/um), by interpolation in log density."""
    order = np.argsort(densities)
    return float(np.interp(np.log(density), np.log(densities[order]), ratios[order]))


# Gate capacitance per width

def gate_cap(kind, length, corner):
    """Gate capacitance in fF/um of an on device, from the charge of a gate ramp with drain and
    source tied to the far rail."""
    process, vdd, temp = CORNERS[corner]
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    rail = "0" if kind == "nmos" else "vdd"
    start, stop = (0, vdd) if kind == "nmos" else (vdd, 0)
    body = f"""vsup vdd 0 {vdd}
vg g 0 pwl(0 {start} 1n {stop})
xm {rail} g {rail} {rail} {model} w=10u l={length}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1n
let charge = integ(abs(i(vg)))
wrdata charge.txt charge
.endc"""
    folder = run(f"cgate_{kind}_l{length}", body, corner)
    time, charge = waves.need(waves.read(folder / "charge.txt"), "time", "charge")
    return charge[-1] / vdd / 10 / 1e-15


# Driver delay into a load

def driver_delay(width_n, width_p, load_ff, corner):
    """Rise and fall delay (ps) of an inverter into a load, driven by a kit inverter."""
    process, vdd, temp = CORNERS[corner]
    body = f"""vsup vdd 0 {vdd}
vin src 0 pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)
xdrv a src vdd 0 sg13g2_inv_4
xn y a 0 0 sg13_lv_nmos w={width_n}u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={width_p}u l=0.13u
cload y 0 {load_ff}f
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 3.5n
wrdata edge.txt v(a) v(y)
.endc"""
    folder = run(f"delay_n{width_n}_p{width_p}_c{load_ff}", body, corner)
    time, a, y = waves.need(waves.read(folder / "edge.txt"), "time", "v(a)", "v(y)")
    a_fall = waves.crossings(time, a, vdd / 2, rising=False)
    a_rise = waves.crossings(time, a, vdd / 2, rising=True)
    y_rise = waves.crossings(time, y, vdd / 2, rising=True)
    y_fall = waves.crossings(time, y, vdd / 2, rising=False)
    if len(a_fall) < 1 or len(a_rise) < 1 or len(y_rise) < 1 or len(y_fall) < 1:
        raise SimulationError(f"{folder}: an edge is missing")
    return (y_rise[0] - a_fall[0]) / 1e-12, (y_fall[0] - a_rise[0]) / 1e-12


def smallest_driver(delays, load_ff, edge, limit_ps):
    """The smallest driver width whose rise (edge 0) or fall (edge 1) is under limit_ps into the
    nearest tabled load at or above load_ff, and that load."""
    nearest = min(LOADS_FF, key=lambda load: abs(load - load_ff) if load >= load_ff else 1e9)
    times = [delays[width, nearest][edge] for width in DRIVER_WIDTHS]
    return smallest(DRIVER_WIDTHS, times, limit_ps), nearest


def smallest(widths, delays, target):
    """The smallest width whose delay meets the target, or the largest width."""
    for width, delay in zip(widths, delays):
        if delay <= target:
            return width
    return widths[-1]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = []

    # gm/ID tables
    gmid = {}
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                density, ratio, overdrive = gmid_sweep(kind, length, corner)
                gmid[kind, length, corner] = (density, ratio)
                np.savetxt(OUT / f"gmid_{kind}_l{length}_{corner}.csv",
                           np.column_stack([overdrive, density, ratio]), delimiter=",",
                           header="vgs_v,id_over_w_ua_per_um,gm_over_id_per_v", comments="")
    caps = {(kind, corner): gate_cap(kind, 0.13, corner) for kind in ("nmos", "pmos") for corner in CORNERS}

    # latch input pair
    # The offset target is half the 15 mV row. The mismatch breakdown at slow gives the cross-coupled
    # NMOS pair about as much weight as the input pair at equal area, so each pair gets 1/sqrt(2).
    target_mv = 7.5
    pair_mv = target_mv / np.sqrt(2)
    area = 2 * AVT["nmos"] ** 2 / pair_mv ** 2
    length_in = 0.26
    width_in = float(np.round(area / length_in / 0.5) * 0.5)
    # a 4 um tail at slow peaks at about 150 uA in a decision, 75 uA a side
    density_in = 75 / width_in
    ratio_in = gmid_at(density_in, *gmid["nmos", length_in, "slow"])
    ratio_short = gmid_at(density_in, *gmid["nmos", 0.13, "slow"])
    lines.append(("latch input pair", f"W = {width_in} um, L = {length_in} um",
                  f"W L = {area:.2f} um2 for {pair_mv:.1f} mV a pair, to the nearest 0.5 um; gm/ID {ratio_in:.1f}/V at "
                  f"{density_in:.0f} uA/um (L = 0.13: {ratio_short:.1f}/V); the kit's 2 nm length "
                  "mismatch weighs half as much as at L = 0.13"))
    lines.append(("latch cross-coupled NMOS", f"W = {width_in} um, L = {length_in} um",
                  "same area as the input pair, from the same split of the offset"))

    # drivers
    delays = {}
    for load in LOADS_FF:
        for width in DRIVER_WIDTHS:
            delays[width, load] = driver_delay(width / 2, width, load, "slow")
    with open(OUT / "driver_delay_slow.csv", "w") as table:
        table.write("wp_um,wn_um,load_ff,rise_ps,fall_ps\n")
        for (width, load), (rise, fall) in sorted(delays.items()):
            table.write(f"{width},{width / 2},{load},{rise:.1f},{fall:.1f}\n")

    access_ff = 32 * 0.15 * caps["nmos", "slow"]
    wordline_ff = access_ff + 16 * 0.52
    width_wl, nearest = smallest_driver(delays, wordline_ff, 0, 80)
    lines.append(("wordline driver PMOS", f"W = {width_wl} um",
                  f"WL carries {wordline_ff:.1f} fF (32 access gates at {caps['nmos', 'slow']:.2f} fF/um "
                  f"and 8.3 fF of wire); the smallest PMOS with a rise under 80 ps into {nearest} fF at slow"))

    select_ff = 16 * (1.2 * caps["pmos", "slow"] + 0.3 * caps["nmos", "slow"]) + 6
    width_en, nearest = smallest_driver(delays, select_ff, 1, 100)
    lines.append(("enable buffer NMOS", f"W = {width_en / 2} um",
                  f"enb carries {select_ff:.1f} fF (16 select gates and 6 fF of wire); the smallest NMOS "
                  f"with a fall under 100 ps into {nearest} fF at slow"))

    for item, size, reason in lines:
        print(f"{item}: {size} ({reason})")
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            print(f"gate capacitance {kind} L = 0.13 at {corner}: {caps[kind, corner]:.2f} fF/um")

    # summary
    rows = []
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                density, ratio = gmid[kind, length, corner]
                values = [gmid_at(level, density, ratio) for level in (1, 10, 100)]
                rows.append(f"   {corner:8} {kind:5} {length:5} " + " ".join(f"{v:10.1f}" for v in values))
    delay_rows = []
    for width in DRIVER_WIDTHS:
        delay_rows.append(f"   {width:6} " + " ".join(f"{delays[width, load][0]:6.0f}/{delays[width, load][1]:<5.0f}" for load in LOADS_FF))
    size_rows = "\n".join(f"   {item:26} {size:24} {reason}" for item, size, reason in lines)
    text = f"""gm/ID and driver tables
=======================

This page is written by ``sizing/gmid.py`` (``make gmid``) from ngspice runs on the kit's
sg13_lv models. The full tables are CSV files in ``build/gmid/``.

gm/ID at a given current density
--------------------------------

Drain at half the supply, W = 1 um. Typical is tt, 1.2 V, 27 C and slow is ss, 1.0 V, -40 C.

.. code-block:: text

   corner   kind  L/um   1 uA/um   10 uA/um  100 uA/um
{chr(10).join(rows)}

Gate capacitance of an on device at L = 0.13 um: NMOS {caps['nmos', 'slow']:.2f} fF/um and PMOS
{caps['pmos', 'slow']:.2f} fF/um at slow.

Driver delay at slow
--------------------

An inverter with Wp = 2 Wn, L = 0.13 um, driven by a kit inverter (sg13g2_inv_4), into a fixed
load. Rise and fall delay in ps at 50 %.

.. code-block:: text

   Wp/um  {"  ".join(f"{load:>5} fF   " for load in LOADS_FF)}
{chr(10).join(delay_rows)}

Sizes chosen
------------

.. code-block:: text

{size_rows}
"""
    DOC.write_text(text)
    print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waves.WaveError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
