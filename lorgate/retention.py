"""Retention current of each block of the macro, and their sum per bit."""

from lorgate import hold, waves

BLOCKS = {
    "core": "i(vcore)",
    "colio": "i(vcol)",
    "sa": "i(vsa)",
    "rowdec": "i(vdec)",
    "replica": "i(vrep)",
    "buffers": "i(vbuf)",
    "sequencer": "i(vseq)",
}
RETURNED = 1e-12


def measure(folder):
    table, start = hold.settled(folder, "retention")
    figures = {}
    for block, source in BLOCKS.items():
        current = hold.leakage(table, start, (source,))
        if current < -RETURNED:
            raise waves.WaveError(f"{block} returns {-1e9 * current:.3f} nA to its supply")
        figures[f"{block}_na"] = 1e9 * current
    figures["leak_per_bit_na"] = sum(figures.values()) / hold.BITS
    return figures


if __name__ == "__main__":
    waves.main(measure)
