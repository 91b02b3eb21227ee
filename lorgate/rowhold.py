"""The lowest VDDR of row 0 while its WA is held high, the row supply's DC point."""

import numpy as np

from lorgate import waves

# WA0 must stay high at least this long, and VDDR is judged from its rise to the end of the run
HELD = 90e-9


def measure_table(table):
    time, supply, wa, vddr = waves.need(table, "time", "v(vdd)", "v(wa0)", "v(xcore.vddr0)")
    supply = float(np.median(supply))
    rises = waves.crossings(time, wa, supply / 2, rising=True)
    falls = waves.crossings(time, wa, supply / 2, rising=False)
    if rises.size != 1 or falls.size:
        raise waves.WaveError(f"WA0 rises {rises.size} times and falls {falls.size} times, not once and never")
    if time[-1] - rises[0] < HELD:
        raise waves.WaveError(f"WA0 is high for {1e9 * (time[-1] - rises[0]):.1f} ns, not {1e9 * HELD:.0f} ns")
    high = time >= rises[0]
    return {"vddr_min_v": float(np.min(vddr[high])), "vddr_end_v": float(vddr[-1]),
            "wa_high_ns": 1e9 * (time[-1] - rises[0])}


def measure(folder):
    return measure_table(waves.read(folder / "rowhold.txt"))


if __name__ == "__main__":
    waves.main(measure)
