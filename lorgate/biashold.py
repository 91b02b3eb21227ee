"""Data held at the retention bias: the row stepped down to its bias, and the hold SNM of its cell under
test there."""

import numpy as np

from lorgate import butterfly, waves

OTHERS = 15

# Every cell must start fully set at VDD, and keeps its data while its nodes still differ by half of
# VDDR in the direction that they started
SET = 0.8
KEPT = 0.5

# The butterfly sweeps step by 4 mV up to the bias, so they end at most one step below it
STEP = 4e-3


def differences(table):
    """q - qb of every cell of the row along the sweep, the cell under test first."""
    names = [("v(xcell_q)", "v(xcell_qb)")] + [(f"v(xc{index}_q)", f"v(xc{index}_qb)") for index in range(1, OTHERS + 1)]
    return [np.subtract(*waves.need(table, q, qb)) for q, qb in names]


def bias_level(vddr, current):
    """VDDR where the source on it carries no current, the first such point from VDD down."""
    signs = np.sign(current)
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    if signs[0] == 0:
        return float(vddr[0])
    if changes.size == 0:
        raise waves.WaveError("the source on VDDR never stops feeding the row, so the row has no bias in the sweep")
    index = changes[0]
    share = current[index] / (current[index] - current[index + 1])
    return float(vddr[index] + share * (vddr[index + 1] - vddr[index]))


def measure(folder):
    sweep = waves.read(folder / "biashold_sweep.txt")
    vddr, current = waves.need(sweep, "v(vddr)", "i(vlevel)")
    if np.any(np.diff(vddr) >= 0):
        raise waves.WaveError("VDDR does not step down through the sweep")
    bias = bias_level(vddr, current)
    above = vddr >= bias
    kept = 0
    for difference in differences(sweep):
        if abs(difference[0]) < SET * vddr[0]:
            raise waves.WaveError(f"a cell starts at VDD with its nodes {difference[0]:.3f} V apart, not set")
        start = np.sign(difference[0])
        kept += bool(np.all(difference[above] * start >= KEPT * vddr[above]))

    q_forced = butterfly.forced(waves.read(folder / "butterfly_q.txt"), butterfly.Q, butterfly.QB)
    qb_forced = butterfly.forced(waves.read(folder / "butterfly_qb.txt"), butterfly.QB, butterfly.Q)
    reach = float(q_forced[0][-1])
    if not bias - 1.25 * STEP <= reach <= bias + 1e-4:
        raise waves.WaveError(f"the butterfly ends at {reach:.3f} V, not at the bias {bias:.3f} V")
    return {"vddr_bias_v": bias, "cells_kept": kept,
            "hold_snm_mv": 1e3 * butterfly.snm(q_forced, qb_forced)}


if __name__ == "__main__":
    waves.main(measure)
