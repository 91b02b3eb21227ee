"""Write-trip current I_W from the N-curves of one bitcell, plain and with the row supply lowered.

Both curves are DC sweeps (columns v(xcut_q), v(xcut_qb), i(vq), v(vddr)): the plain one with the row
supply holding VDDR at VDD, the assisted one with VDDR held at the level that the row supply reached
2.5 ns after WA rose in a write transient of the same sample (columns time, v(wa), v(vddr)). The
assisted table's VDDR must be that level, so a sweep held at another level fails."""

import numpy as np

from lorgate import waves

Q = "v(xcut_q)"
QB = "v(xcut_qb)"
CURRENT = "i(vq)"
VDDR = "v(vddr)"
LEVEL_DELAY = 2.5e-9


def write_trip(q, qb, current_into_q):
    """Least current into q from the trip point (q = qb) up to the end of the sweep, in amperes."""
    if np.any(np.diff(q) <= 0):
        raise waves.WaveError("q does not rise through the sweep")
    trips = waves.crossings(q, q - qb, 0.0, rising=True)
    if trips.size == 0:
        raise waves.WaveError("q never crosses qb, so the curve has no trip point")
    trip = trips[0]
    after = q > trip
    at_trip = np.interp(trip, q, current_into_q)
    return float(min(at_trip, current_into_q[after].min()))


def curve(table, names=(Q, QB, CURRENT)):
    """(q, qb, current into q). The sweep source sinks current when it is positive, so negate it."""
    q, qb, current = waves.need(table, *names)
    return q, qb, -current


LEVEL_TOLERANCE = 1e-3


def level_at_trip(table):
    """VDDR of the assisted curve where q crosses qb: the level that the sweep itself met."""
    q, qb, vddr = waves.need(table, Q, QB, VDDR)
    trips = waves.crossings(q, q - qb, 0.0, rising=True)
    if trips.size == 0:
        raise waves.WaveError("q never crosses qb in the assisted curve")
    return float(np.interp(trips[0], q, vddr))


def lowered_level(table, supply):
    """VDDR at LEVEL_DELAY after WA rises through half the supply."""
    time, wa, vddr = waves.need(table, "time", "v(wa)", VDDR)
    rises = waves.crossings(time, wa, supply / 2, rising=True)
    if rises.size == 0:
        raise waves.WaveError("WA never rises")
    when = rises[0] + LEVEL_DELAY
    if when > time[-1]:
        raise waves.WaveError("the transient ends before the level is taken")
    return float(np.interp(when, time, vddr))


def measure(folder):
    plain = waves.read(folder / "ncurve_plain.txt")
    assist = waves.read(folder / "ncurve_assist.txt")
    supply = float(plain[Q.lower()][-1])
    reach = float(waves.need(assist, Q)[0][-1])
    if abs(reach - supply) > 1e-3:
        raise waves.WaveError(f"the assisted curve ends at q = {reach:.3f} V, not at the supply {supply:.3f} V")
    lowered = lowered_level(waves.read(folder / "ncurve_tran.txt"), supply)
    held = level_at_trip(assist)
    if abs(held - lowered) > LEVEL_TOLERANCE:
        raise waves.WaveError(f"the assisted curve holds VDDR at {held:.4f} V, not at the write's level {lowered:.4f} V")
    assisted = write_trip(*curve(assist))
    plain_trip = write_trip(*curve(plain))
    figures = {
        "iw_assist_ua": 1e6 * assisted,
        "iw_plain_ua": 1e6 * plain_trip,
        "vddr_lowered_v": lowered,
        "vddr_at_trip_v": held,
    }
    # What the assist adds, as a share of the plain I_W. Where the plain curve does not write the share
    # has no base, so the figure is left out and a row that reads it fails as unmeasured.
    if plain_trip > 0:
        figures["assist_gain_pct"] = 100.0 * (assisted / plain_trip - 1.0)
    return figures


if __name__ == "__main__":
    waves.main(measure)
