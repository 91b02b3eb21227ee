"""Retention leakage per bit of the core and its column circuits, bitlines floating."""

import re

import numpy as np

from lorgate import waves

BITS = 256
WINDOW = 200e-9
SETTLED = 1e-3

# At idle every row rests at the retention bias, so a set cell's nodes are its row supply apart, and a
# row supply must still be at least half of VDD
SPLIT = 0.8
RAIL_FLOOR = 0.5


def window(time):
    start = time[-1] - WINDOW
    if start <= time[0]:
        raise waves.WaveError("the run is shorter than the window")
    return start


def check_bitlines(table, start):
    time = table["time"]
    lines = [name for name in table if re.fullmatch(r"v\(blb?\d+\)", name)]
    if not lines:
        raise waves.WaveError("no bitline in the table")
    inside = time >= start
    for name in lines:
        change = np.ptp(table[name][inside])
        if change >= SETTLED:
            raise waves.WaveError(f"{name} moves {1e3 * change:.2f} mV across the window")


def storage_nets(table, prefix="xcore."):
    """{cell: (q column, qb column)} of the cells under prefix. A cell's storage net is xcore.xr0c0_q
    in the core's own net names, and xcore.xr0c0.q where a probe reaches inside a bitcell instance;
    both are read."""
    found = {}
    for name in table:
        match = re.fullmatch(r"v\(" + re.escape(prefix) + r"(xr\d+c\d+)([._])q\)", name)
        if match:
            cell, joint = match.groups()
            found[cell] = (name, f"v({prefix}{cell}{joint}qb)")
    return found


def check_cells(table, start, supply, prefix="xcore."):
    """Every cell holds the bench's checkerboard (q high where row + column is even) with |q - qb| of
    at least SPLIT times its row supply as the window opens, and every row supply is at least
    RAIL_FLOOR * VDD."""
    time = table["time"]
    cells = storage_nets(table, prefix)
    if not cells:
        raise waves.WaveError("no cell in the table")
    rails = {}
    for cell, names in sorted(cells.items()):
        place = re.fullmatch(r"xr(\d+)c(\d+)", cell)
        row = int(place.group(1))
        if row not in rails:
            (rail,) = waves.need(table, f"v({prefix}vddr{row})")
            rails[row] = float(np.interp(start, time, rail))
            if rails[row] < RAIL_FLOOR * supply:
                raise waves.WaveError(f"the supply of row {row} is at {rails[row]:.3f} V")
        q, qb = (np.interp(start, time, values) for values in waves.need(table, *names))
        if abs(q - qb) < SPLIT * rails[row]:
            raise waves.WaveError(f"{cell} holds only {abs(q - qb):.3f} V between q and qb on a "
                                  f"{rails[row]:.3f} V row supply")
        if (q > qb) != (sum(map(int, place.groups())) % 2 == 0):
            raise waves.WaveError(f"{cell} holds {int(q > qb)}, not the checkerboard's {int(q <= qb)}")
    return len(cells)


def leakage(table, start, sources=("i(vcore)", "i(vcol)")):
    """Mean current drawn from the named supply sources over the window, in amperes."""
    time, *currents = waves.need(table, "time", *sources)
    inside = time >= start
    drawn = -np.sum(currents, axis=0)
    return float(np.trapezoid(drawn[inside], time[inside]) / (time[-1] - time[inside][0]))


def settled(folder, bench, prefix="xcore."):
    """(supply table, start of the window) of a retention run whose bitlines have settled and whose
    256 cells hold the checkerboard. The run wrote BENCH_supply.txt and BENCH_cells.txt."""
    supply_table = waves.read(folder / f"{bench}_supply.txt")
    time = waves.need(supply_table, "time")[0]
    supply = waves.supply(supply_table, "v(vddcore)")
    start = window(time)
    check_bitlines(supply_table, start)
    cells = check_cells(waves.read(folder / f"{bench}_cells.txt"), start, supply, prefix)
    if cells != BITS:
        raise waves.WaveError(f"{cells} cells in the table, not {BITS}")
    return supply_table, start


def measure(folder, bench="hold", sources=("i(vcore)", "i(vcol)")):
    table, start = settled(folder, bench)
    return {"leak_per_bit_na": 1e9 * leakage(table, start, sources) / BITS}


if __name__ == "__main__":
    waves.main(measure)
