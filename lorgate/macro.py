"""Bits read back correctly over the checkerboard and its inverse, each word read once a pass."""

from pathlib import Path

import numpy as np

from lorgate import waves

STIMULUS = Path("build/stim/macro.json")
BITS = 16
ALL = (1 << BITS) - 1


def load_plan(path):
    """(first phase-0 edge, phase, [(fire, sample, word, write)]) of the checkerboard run."""
    first, phase, reads = waves.plan(path, "macro", lambda plan: (
        float(plan["first_edge"]), float(plan["phase"]),
        [(float(read["fire"]), float(read["sample"]), int(read["word"]), int(read["written"]))
         for read in plan["reads"]]))
    if not reads:
        raise waves.WaveError(f"{path}: no read in the plan")

    # A read that never fires leaves Q as it was, so each read must expect the complement of the last.
    for index, (before, after) in enumerate(zip(reads, reads[1:]), 1):
        if before[2] ^ after[2] != ALL:
            raise waves.WaveError(f"{path}: read {index} ({after[2]:#06x}) is not the complement of the "
                                  f"read before it ({before[2]:#06x}), so a read that never fires could pass")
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


def read_right(time, q, fire, sample, value, vdd):
    """Q crossed towards value after the read's phase-1 edge and sits within 20 % of that rail at the sample."""
    moved = waves.crossings(time, q, vdd / 2, rising=bool(value))
    if not np.any((moved > fire) & (moved <= sample)):
        return False
    level = np.interp(sample, time, q)
    return bool(level > 0.8 * vdd if value else level < 0.2 * vdd)


def measure(folder, stimulus=STIMULUS):
    table = waves.read(Path(folder) / "macro.txt")
    first, phase, reads = load_plan(stimulus)
    time = table["time"]
    vdd = waves.supply(table)
    clock, wordline = waves.need(table, "v(clk)", "v(xmem.wl0)")
    outputs = waves.need(table, *(f"v(q{bit})" for bit in range(BITS)))
    check_alignment(time, clock, wordline, first, phase, vdd)
    if reads[-1][1] > time[-1]:
        raise waves.WaveError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the last read is sampled")

    # A written bit counts once, and only when every read of that write got it right.
    right = {}
    for fire, sample, word, write in reads:
        bits = right.setdefault(write, [True] * BITS)
        for bit, q in enumerate(outputs):
            bits[bit] &= read_right(time, q, fire, sample, word >> bit & 1, vdd)
    return {"bits_ok": sum(sum(bits) for bits in right.values())}


if __name__ == "__main__":
    waves.main(measure)
