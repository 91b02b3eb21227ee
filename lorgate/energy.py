"""Energy of one write and one read, from the macro's own supply."""

from pathlib import Path

import numpy as np

from lorgate import hold, waves

STIMULUS = Path("build/stim/energy.json")
ROWS = 16
COLUMNS = 16
HELD = 0.8


def load_window(path):
    """(start, stop) of the energy window in the stimulus plan."""
    start, stop = waves.plan(path, "energy", lambda plan: tuple(float(value) for value in plan["window"]))
    if not start < stop:
        raise waves.WaveError(f"{path}: window {start} to {stop} is empty")
    return start, stop


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with both ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise waves.WaveError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(points, time, values), points)


def weakest_cell(folder, start, vdd):
    """The smallest |q - qb| over the array when the window opens, as a share of VDD."""
    weakest = None
    for row in range(ROWS):
        table = waves.read(Path(folder) / f"energy_row{row}.txt")
        cells = hold.storage_nets(table, "xmem.xcore.")
        if len(cells) != COLUMNS:
            raise waves.WaveError(f"energy_row{row}.txt holds {len(cells)} cells, not {COLUMNS}")
        for cell, names in cells.items():
            q, qb = waves.need(table, *names)
            held = abs(np.interp(start, table["time"], q) - np.interp(start, table["time"], qb)) / vdd
            if weakest is None or held < weakest[0]:
                weakest = (held, f"xmem.xcore.{cell}")
    return weakest


def measure(folder, stimulus=STIMULUS):
    table = waves.read(Path(folder) / "energy.txt")
    start, stop = load_window(stimulus)
    time = table["time"]
    vdd = waves.supply(table)
    voltage, current = waves.need(table, "v(vddm)", "i(vmem)")

    held, cell = weakest_cell(folder, start, vdd)
    if held < HELD:
        raise waves.WaveError(f"{cell} holds only {held:.2f} VDD between q and qb as the window opens")

    # the source's current flows into its + node, so the macro draws -i
    energy = -integral(time, voltage * current, start, stop)
    if energy <= 0:
        raise waves.WaveError(f"the macro returns {energy:.3g} J to its supply")
    return {"e_write_read_pj": energy * 1e12}


if __name__ == "__main__":
    waves.main(measure)
