"""Read access, bitline split and control timing of the timed read (W after its complement)."""

from pathlib import Path

import numpy as np

from lorgate import waves

STIMULUS = Path("build/stim/read.json")
BITS = 16
ROWS = 16

# Precharge off and access device on are taken 0.15 VDD from the rail that each device's source sits
# on. That is below the constant-current threshold (100 nA W/L) of the precharge PMOS and of the
# access NMOS at every corner, the lowest being at fast (0.28 V and 0.24 V, 0.21 and 0.18 VDD).
PRECHARGE_OFF = 0.85
ACCESS_ON = 0.15
# wordline off and sense enable on
CONTROL = 0.10


def load_plan(path):
    """(phase-1 edge, address, word, phase, every row's word) of the timed read."""
    def fields(plan):
        array = [int(word) for word in plan["timed"]["array"]]
        if len(array) != ROWS:
            raise waves.WaveError(f"the plan's array holds {len(array)} rows, not {ROWS}")
        return (float(plan["timed"]["phase1"]), int(plan["timed"]["address"]), int(plan["timed"]["word"]),
                float(plan["phase"]), array)
    return waves.plan(path, "read", fields)


def first_after(time, signal, level, start, stop, rising):
    found = [t for t in waves.crossings(time, signal, level, rising) if start <= t <= stop]
    return found[0] if found else None


def measure(folder, stimulus=STIMULUS):
    table = waves.read(Path(folder) / "read.txt")
    phase1, address, word, phase, array = load_plan(stimulus)
    if array[address] != word:
        raise waves.WaveError(f"the plan's array holds {array[address]:#06x} in row {address}, not the read's word")
    time = table["time"]
    vdd = waves.supply(table)
    half = vdd / 2
    clock, precharge, wordline, sense = waves.need(table, "v(clk)", "v(xmem.pre_n)", f"v(xmem.wl{address})",
                                                   "v(xmem.sae)")

    # the timed read's phase-1 edge at the macro's CLK pin
    edge = first_after(time, clock, half, phase1 - phase / 2, phase1 + phase / 2, True)
    if edge is None:
        raise waves.WaveError(f"no rising CLK edge near {phase1 * 1e9:.2f} ns")
    # Q must settle within the access, by the next phase-0 edge
    stop = edge + 3 * phase

    wl = first_after(time, wordline, half, edge, stop, True)
    sae = first_after(time, sense, half, edge, stop, True)
    if wl is None or sae is None:
        raise waves.WaveError(f"{'WL' if wl is None else 'SAE'} never rises after the phase-1 edge")

    # precharge released before the wordline turns the access devices on
    released = first_after(time, precharge, PRECHARGE_OFF * vdd, edge - phase, stop, True)
    if released is None:
        raise waves.WaveError("PRE_N is not released in the timed read")
    opened = first_after(time, wordline, ACCESS_ON * vdd, edge - phase, stop, True)
    if opened is None or opened > wl:
        raise waves.WaveError(f"WL{address} is already on as the timed read starts")

    # wordline off before the latch fires
    closed = first_after(time, wordline, CONTROL * vdd, wl, edge + 3 * phase, False)
    if closed is None:
        raise waves.WaveError(f"WL{address} does not fall within the timed read")
    fired = first_after(time, sense, CONTROL * vdd, edge, stop, True)
    if fired is None or fired > sae:
        raise waves.WaveError("SAE is already on as the timed read's phase 1 starts")

    # every Q bit toggles to the word's value
    times = []
    for bit in range(BITS):
        (q,) = waves.need(table, f"v(q{bit})")
        value = word >> bit & 1
        crossing = first_after(time, q, half, edge, stop, bool(value))
        if crossing is None:
            raise waves.WaveError(f"Q{bit} has no {'rising' if value else 'falling'} crossing")
        final = np.interp(stop, time, q)
        if (final > half) != bool(value):
            raise waves.WaveError(f"Q{bit} ends at {final:.3f} V, not {value}")
        times.append(crossing)

    # split at SAE 50 %, in the direction of the stored bit
    splits = []
    for bit in range(BITS):
        bl, blb = waves.need(table, f"v(xmem.bl{bit})", f"v(xmem.blb{bit})")
        difference = np.interp(sae, time, bl) - np.interp(sae, time, blb)
        splits.append(difference if word >> bit & 1 else -difference)

    # every cell of the read columns still holds its word as the next access starts
    end = edge + 3 * phase
    if end > time[-1]:
        raise waves.WaveError(f"the run stops at {time[-1] * 1e9:.2f} ns, before the timed read ends")
    held = []
    for row in range(ROWS):
        for bit in range(BITS):
            q, qb = waves.need(table, *(f"v(xmem.xcore.xr{row}c{bit}_{node})" for node in ("q", "qb")))
            difference = np.interp(end, time, q) - np.interp(end, time, qb)
            held.append(difference if array[row] >> bit & 1 else -difference)

    # replica column: RDONE_N closing the wordline and FIRE for the latches
    done, fire = waves.need(table, "v(xmem.rdone_n)", "v(xmem.fire)")
    closing = first_after(time, done, half, wl, stop, False)
    firing = first_after(time, fire, half, wl, stop, True)
    if closing is None or firing is None:
        raise waves.WaveError(f"{'RDONE_N' if closing is None else 'FIRE'} does not move after WL{address} rises")

    return {"split_mv": min(splits) * 1e3, "t_access_ns": (max(times) - edge) * 1e9,
            "wl_ns": (wl - edge) * 1e9, "sae_ns": (sae - edge) * 1e9, "q_ns": (min(times) - edge) * 1e9,
            "wl_sae_margin_ps": (fired - closed) * 1e12, "precharge_wl_gap_ps": (opened - released) * 1e12,
            "rdone_ns": (closing - edge) * 1e9, "fire_ns": (firing - edge) * 1e9,
            "column_hold_pct": min(held) / vdd * 100}


if __name__ == "__main__":
    waves.main(measure)
