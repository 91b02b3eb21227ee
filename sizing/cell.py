#!/usr/bin/env python3
"""Bitcell sizing: leakage at fast, read current at slow and read SNM at fast, 1.0 V, 85 C.

Candidates differ from cells/bitcell.spice in the pull-down width only, since the access and
pull-up devices sit at the leakage table's minimum already.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from lorgate import butterfly, waves  # noqa: E402

NETLIST = spice.ROOT / "cells" / "bitcell.spice"
PULL_DOWN_WIDTHS = [0.20, 0.30, 0.40]
SAMPLES = 20


def bitcell(pull_down_width):
    text = NETLIST.read_text()
    width = f"{pull_down_width:.2f}"
    area = f"{pull_down_width * 0.24:.4f}p"
    return re.sub(r"^(xpd[12] .*?) w=\S+ (l=\S+) as=\S+ ad=\S+",
                  rf"\1 w={width}u \2 as={area} ad={area}", text, flags=re.M)


def sizes(text):
    found = {}
    for name, width, length in re.findall(r"^x(p[dau])1 .* w=(\S+)u l=(\S+)u", text, re.M):
        found[name] = (float(width), float(length))
    return found


def leakage(text):
    deck = "\n".join([
        "cell leakage", spice.header("mos_ff", 85), text,
        "vdd vdd 0 1.32", "vwl wl 0 0", "cbl bl 0 10f", "cblb blb 0 10f",
        "xcell bl blb wl vdd vdd 0 q qb bitcell", ".nodeset v(q)=1.32 v(qb)=0",
        ".control", "set num_threads=1", "op", "let leak = -i(vdd)", "print leak", ".endc", ".end"])
    return spice.printed(spice.run(deck))["leak"]


def read_current(text):
    deck = "\n".join([
        "read current", spice.header("mos_ss", -40), text,
        "vdd vdd 0 1.0", "vbl bl 0 1.0", "xcell bl vdd vdd vdd vdd 0 q qb bitcell", "vqb qb 0 1.0",
        ".control", "set num_threads=1", "op", "let read = -i(vbl)", "print read", ".endc", ".end"])
    return spice.printed(spice.run(deck))["read"]


def snm(text, seed=None):
    folder = Path(spice.tempfile.mkdtemp(prefix="lorgate_snm_"))
    bench = (spice.ROOT / "benches" / "butterfly.sp").read_text().replace("{vdd}", "1.0")
    deck = "\n".join([
        "read snm", spice.header("mos_ff", 85, mismatch=seed is not None),
        f".option seed={seed}" if seed is not None else "", text,
        (spice.ROOT / "cells" / "rowsupply.spice").read_text(), "\n".join(bench.splitlines()[1:])])
    spice.run(deck, keep=folder)
    result = butterfly.measure(folder)["snm_mv"]
    spice.shutil.rmtree(folder, ignore_errors=True)
    return result


def main():
    current = sizes(NETLIST.read_text())
    print("bitcell in cells/bitcell.spice (W/L um): "
          + ", ".join(f"{name} {w:.2f}/{l:.2f}" for name, (w, l) in current.items()))
    print(f"{'pull-down W':>12} {'leak nA':>8} {'read uA':>8} {'SNM mV':>7} {'mean/sigma':>10}")
    for width in PULL_DOWN_WIDTHS:
        text = bitcell(width)
        samples = np.array([snm(text, seed) for seed in range(1, SAMPLES + 1)])
        print(f"{width:12.2f} {1e9 * leakage(text):8.3f} {1e6 * read_current(text):8.2f} "
              f"{snm(text):7.1f} {samples.mean() / samples.std(ddof=1):10.2f}")
    print(f"chosen: pull-down {current['pd'][0]:.2f}/{current['pd'][1]:.2f}, "
          f"access {current['pa'][0]:.2f}/{current['pa'][1]:.2f}, "
          f"pull-up {current['pu'][0]:.2f}/{current['pu'][1]:.2f} um")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError) as error:
        sys.exit(f"Error: {error}")
