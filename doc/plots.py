#!/usr/bin/env python3
"""The datasheet's plots, each drawn from the tables of one bench run.

    python3 doc/plots.py butterfly|ncurve|read|retention RUN_FOLDER OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lorgate import butterfly, ncurve, read, retention, waves  # noqa: E402

SIZE = (5.0, 3.6)


def plot_butterfly(folder, axes):
    q_forced = butterfly.forced(waves.read(folder / "butterfly_q.txt"), butterfly.Q, butterfly.QB)
    qb_forced = butterfly.forced(waves.read(folder / "butterfly_qb.txt"), butterfly.QB, butterfly.Q)
    axes.plot(*q_forced, label="q forced")
    axes.plot(qb_forced[1], qb_forced[0], label="qb forced")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Butterfly, WL and bitlines at VDD, SNM {1e3 * butterfly.snm(q_forced, qb_forced):.0f} mV")
    axes.legend()


def plot_ncurve(folder, axes):
    plain_q, plain_qb, plain_current = ncurve.curve(waves.read(folder / "ncurve_plain.txt"))
    assist = waves.read(folder / "ncurve_assist.txt")
    assist_q, assist_qb, assist_current = ncurve.curve(assist)
    level = ncurve.level_at_trip(assist)
    axes.plot(plain_q, 1e6 * plain_current,
              label=f"VDDR at VDD, I_W {1e6 * ncurve.write_trip(plain_q, plain_qb, plain_current):.1f} uA")
    axes.plot(assist_q, 1e6 * assist_current,
              label=f"VDDR lowered ({level:.2f} V), I_W {1e6 * ncurve.write_trip(assist_q, assist_qb, assist_current):.1f} uA")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("current into q (uA)")
    axes.set_title("N-curve, WL and BLB at VDD, BL at 0 V")
    axes.legend(fontsize=8)


def plot_read(folder, axes):
    figures = read.measure(folder)
    table = waves.read(folder / "read.txt")
    edge, address, _, phase, _ = read.load_plan(read.STIMULUS)
    time = table["time"]
    window = (time > edge - phase) & (time < edge + 2.5 * phase)
    shown = {"CLK": "v(clk)", f"WL{address}": f"v(xmem.wl{address})", "RDONE_N": "v(xmem.rdone_n)",
             "BL0": "v(xmem.bl0)", "BLB0": "v(xmem.blb0)", "SAE": "v(xmem.sae)", "Q0": "v(q0)"}
    for label, name in shown.items():
        (signal,) = waves.need(table, name)
        axes.plot(1e9 * (time[window] - edge), signal[window], label=label)
    axes.set_xlabel("time from the phase-1 CLK edge (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read, access {figures['t_access_ns']:.2f} ns, split {figures['split_mv']:.0f} mV")
    axes.legend(fontsize=8, ncol=2)


def plot_retention(folder, axes):
    figures = retention.measure(folder)
    blocks = list(retention.BLOCKS)
    axes.bar(blocks, [figures[f"{block}_na"] for block in blocks])
    axes.set_ylabel("nA")
    axes.set_title(f"Retention current by block, {figures['leak_per_bit_na']:.2f} nA a bit")
    axes.tick_params(axis="x", labelsize=8)


PLOTS = {"butterfly": plot_butterfly, "ncurve": plot_ncurve, "read": plot_read, "retention": plot_retention}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        sys.exit(__doc__)
    kind, folder, out = argv[0], Path(argv[1]), Path(argv[2])
    figure, axes = plt.subplots(figsize=SIZE, dpi=110)
    try:
        PLOTS[kind](folder, axes)
    except waves.WaveError as error:
        sys.exit(f"Error: {error}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1:])
