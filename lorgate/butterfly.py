"""Read SNM from the two transfer curves of one bitcell (q forced, then qb forced)."""

import numpy as np

from lorgate import waves

Q = "v(xcell_q)"
QB = "v(xcell_qb)"


def forced(table, node, other):
    """(forced, response) of a sweep, checking that the forced node followed the sweep."""
    sweep, driven, response = waves.need(table, "v-sweep", node, other)
    if np.max(np.abs(driven - sweep)) > 1e-3:
        raise waves.WaveError(f"{node} does not follow the sweep, so it was not the forced node")
    if np.any(np.diff(sweep) <= 0) or sweep[0] > 1e-3:
        raise waves.WaveError("the sweep does not rise from 0 V")
    return driven, response


def snm(q_forced, qb_forced):
    """Side in volts of the largest square in the smaller lobe (negative when a lobe is missing).

    Both curves are brought to the coordinate c = q - qb. Along a line of constant c the largest
    square of a lobe has its two free corners, one on each curve, so its side is the q distance
    between the curves there.
    """
    q_a, qb_a = q_forced
    qb_b, q_b = qb_forced
    if abs(q_a[-1] - qb_b[-1]) > 1e-3:
        raise waves.WaveError("the two sweeps end at different supplies")
    c_a = q_a - qb_a
    c_b = (q_b - qb_b)[::-1]
    x_b = q_b[::-1]
    if np.any(np.diff(c_a) <= 0) or np.any(np.diff(c_b) <= 0):
        raise waves.WaveError("a transfer curve is not monotonic")
    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if high <= low:
        raise waves.WaveError("the transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    side = np.interp(grid, c_a, q_a) - np.interp(grid, c_b, x_b)
    return float(min(side.max(), (-side).max()))


def measure(folder):
    q_forced = forced(waves.read(folder / "butterfly_q.txt"), Q, QB)
    qb_forced = forced(waves.read(folder / "butterfly_qb.txt"), QB, Q)
    return {"snm_mv": 1e3 * snm(q_forced, qb_forced)}


if __name__ == "__main__":
    waves.main(measure)
