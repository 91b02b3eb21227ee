"""One column writes 0 then 1 into the cell under test and reads each back through the latch."""

import numpy as np

from lorgate import waves

WRITES = (0, 1)
READS = (0, 1)
SETTLE = 1.5e-9
SPLIT = 0.8


def edges(time, signal, supply, rising, count, name):
    found = waves.crossings(time, signal, supply / 2, rising=rising)
    if found.size != count:
        raise waves.WaveError(f"{name} has {found.size} {'rising' if rising else 'falling'} edges, not {count}")
    return found


def measure_table(table):
    time, supply, q, qb, bl, blb, wa, sae, dout = waves.need(
        table, "time", "v(vdd)", "v(xcut_q)", "v(xcut_qb)", "v(bl)", "v(blb)", "v(wa)", "v(sae)", "v(dout)")
    supply = float(np.median(supply))
    at = lambda signal, when: float(np.interp(when, time, signal))
    ok = True

    # each write ends with VDDR restored, then the cell must hold the new value
    for value, end in zip(WRITES, edges(time, wa, supply, False, len(WRITES), "WA")):
        when = end + SETTLE
        if when > time[-1]:
            raise waves.WaveError("the run ends before a write settles")
        held = at(q, when) - at(qb, when)
        ok &= (held if value else -held) >= SPLIT * supply

    # each read: bitline split as the latch fires, Q just before SAE falls, and the cell still
    # holding its value then, so that a read which disturbs the cell is not ok
    splits = []
    fires = edges(time, sae, supply, True, len(READS), "SAE")
    releases = edges(time, sae, supply, False, len(READS), "SAE")
    for value, fire, release in zip(READS, fires, releases):
        split = at(bl, fire) - at(blb, fire)
        splits.append(split if value else -split)
        out = at(dout, release - 0.1e-9)
        ok &= (out > 0.9 * supply) if value else (out < 0.1 * supply)
        held = at(q, release) - at(qb, release)
        ok &= (held if value else -held) >= SPLIT * supply
    return {"ok": int(ok), "split_mv": 1e3 * min(splits)}


def measure(folder):
    return measure_table(waves.read(folder / "cellrw.txt"))


if __name__ == "__main__":
    waves.main(measure)
