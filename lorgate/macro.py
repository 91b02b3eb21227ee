"""Bits read back correctly over the checkerboard and its inverse."""

from pathlib import Path

import numpy as np

from lorgate import waves

STIMULUS = Path("build/stim/macro.json")
BITS = 16


def load_plan(path):
    """(first phase-0 edge, phase, [(sample time, word)]) of the checkerboard run."""
    first, phase, reads = waves.plan(path, "macro", lambda plan: (
        float(plan["first_edge"]), float(plan["phase"]),
        [(float(read["sample"]), int(read["word"])) for read in plan["reads"]]))
    if not reads:
        raise waves.WaveError(f"{path}: no read in the plan")
    return first, phase, reads


def check_alignment(time, clock, wordline, first, phase, vdd):
    """The first access (row 0) must start at the first CLK edge after reset: WL0 rises in its phase 1."""
    edges = [t for t in waves.crossings(time, clock, vdd / 2, True) if abs(t - first - phase) < phase / 2]
    if not edges:
        raise waves.WaveError(f"no rising CLK edge near {(first + phase) * 1e9:.2f} ns")
    rises = waves.crossings(time, wordline, vdd / 2, True)
    if not len(rises) or not edges[0] < rises[0] < edges[0] + phase:
        found = f"at {rises[0] * 1e9:.2f} ns" if len(rises) else "never"
        raise waves.WaveError(f"WL0 rises {found}, not in the first access's phase 1 from {edges[0] * 1e9:.2f} ns")


def measure(folder, stimulus=STIMULUS):
    table = waves.read(Path(folder) / "macro.txt")
    first, phase, reads = load_plan(stimulus)
    time = table["time"]
    vdd = waves.supply(table)
    clock, wordline = waves.need(table, "v(clk)", "v(xmem.wl0)")
    outputs = waves.need(table, *(f"v(q{bit})" for bit in range(BITS)))
    check_alignment(time, clock, wordline, first, phase, vdd)
    if reads[-1][0] > time[-1]:
        raise waves.WaveError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the last read is sampled")

    # A bit counts only when Q sits within 20 % of the right rail.
    correct = 0
    for sample, word in reads:
        for bit, q in enumerate(outputs):
            value = np.interp(sample, time, q)
            correct += bool(value > 0.8 * vdd if word >> bit & 1 else value < 0.2 * vdd)
    return {"bits_ok": correct}


if __name__ == "__main__":
    waves.main(measure)
