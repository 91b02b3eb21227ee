"""The rows woken from idle, and the lowest VDDR of row 0 while its WA is held high (the row supply's DC
point). The bench starts the rows below their retention bias, so the wake is judged from no higher
than the real bias; biashold gives the bias itself."""

import numpy as np

from lorgate import waves

ROWS = 16

# WA0 must stay high at least this long, and VDDR is judged from its rise to the end of the run
HELD = 90e-9

# The wordline rises at the phase-1 edge, a phase after the phase-0 edge at which BIAS falls
WAKE = 2.5e-9


def rail(row):
    return f"v(xcore.vddr{row})"


def measure_table(table):
    time, supply, bias, wa, vddr = waves.need(table, "time", "v(vdd)", "v(bias)", "v(wa0)", rail(0))
    others = waves.need(table, *(rail(row) for row in range(1, ROWS)))
    supply = float(np.median(supply))
    rises = waves.crossings(time, wa, supply / 2, rising=True)
    falls = waves.crossings(time, wa, supply / 2, rising=False)
    if rises.size != 1 or falls.size:
        raise waves.WaveError(f"WA0 rises {rises.size} times and falls {falls.size} times, not once and never")
    if time[-1] - rises[0] < HELD:
        raise waves.WaveError(f"WA0 is high for {1e9 * (time[-1] - rises[0]):.1f} ns, not {1e9 * HELD:.0f} ns")

    # the other rows a phase after BIAS falls
    wakes = waves.crossings(time, bias, supply / 2, rising=False)
    lifts = waves.crossings(time, bias, supply / 2, rising=True)
    if wakes.size != 1 or lifts.size:
        raise waves.WaveError(f"BIAS falls {wakes.size} times and rises {lifts.size} times, not once and never")
    if bias[0] < supply / 2 or wakes[0] + WAKE > time[-1]:
        raise waves.WaveError("BIAS must be high from the start and fall a phase before the run ends")
    woken = min(float(np.interp(wakes[0] + WAKE, time, other)) for other in others)

    high = time >= rises[0]
    return {"vddr_min_v": float(np.min(vddr[high])), "vddr_end_v": float(vddr[-1]),
            "wa_high_ns": 1e9 * (time[-1] - rises[0]), "vddr_wake_share": woken / supply}


def measure(folder):
    return measure_table(waves.read(folder / "rowhold.txt"))


if __name__ == "__main__":
    waves.main(measure)
