"""Read access and bitline split of the timed read (W after its complement)."""

from pathlib import Path

import numpy as np

from lorgate import waves

STIMULUS = Path("build/stim/read.json")
BITS = 16


def load_plan(path):
    """(phase-1 edge, address, word, phase) of the timed read."""
    return waves.plan(path, "read", lambda plan: (
        float(plan["timed"]["phase1"]), int(plan["timed"]["address"]), int(plan["timed"]["word"]),
        float(plan["phase"])))


def first_after(time, signal, level, start, stop, rising):
    found = [t for t in waves.crossings(time, signal, level, rising) if start <= t <= stop]
    return found[0] if found else None


def measure(folder, stimulus=STIMULUS):
    table = waves.read(Path(folder) / "read.txt")
    phase1, address, word, phase = load_plan(stimulus)
    time = table["time"]
    vdd = waves.supply(table)
    half = vdd / 2
    clock, wordline, sense = waves.need(table, "v(clk)", f"v(xmem.wl{address})", "v(xmem.sae)")

    # the timed read's phase-1 edge at the macro's CLK pin
    edge = first_after(time, clock, half, phase1 - phase / 2, phase1 + phase / 2, True)
    if edge is None:
        raise waves.WaveError(f"no rising CLK edge near {phase1 * 1e9:.2f} ns")
    stop = edge + 2 * phase

    wl = first_after(time, wordline, half, edge, stop, True)
    sae = first_after(time, sense, half, edge, stop, True)
    if wl is None or sae is None:
        raise waves.WaveError(f"{'WL' if wl is None else 'SAE'} never rises after the phase-1 edge")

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

    return {"split_mv": min(splits) * 1e3, "t_access_ns": (max(times) - edge) * 1e9,
            "wl_ns": (wl - edge) * 1e9, "sae_ns": (sae - edge) * 1e9, "q_ns": (min(times) - edge) * 1e9}


if __name__ == "__main__":
    waves.main(measure)
