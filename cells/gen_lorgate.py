#!/usr/bin/env python3
"""Types out cells/lorgate.spice, the macro: sequencer, rowdec, array header, core, 16 colio, 16 sa and
column buffers."""

BITS = 16
ROWS = 16

# Estimated wire per column pitch (2.6 um) on each column control line: Metal3, 0.20 um wide, the
# same area and side-wall estimate as a wordline in cells/gen_core.py.
WIRE_COLUMN = "0.52f"

# Estimated wire from the sequencer to the array header's gate (20 um at 0.2 fF per um), and from the
# array header to the core's VDDH rail (5 um of Metal2, 0.2 um wide, about 1 fF)
WIRE_BIAS = "4f"
WIRE_VDDH = "1f"

# Column control buffers. SAE has its own, the largest, because the sense path budget gives it
# 0.20 ns at slow into 16 latch tails and reset devices (about 90 fF with wire). PRE_N into 48
# precharge gates and WEN into 32 write-driver gates have a whole phase, so buf_8 will do.
BUFFERS = [("pre_n", "pre_n_seq", "sg13g2_buf_8"),
           ("wen", "wen_seq", "sg13g2_buf_8"),
           ("sae", "fire", "sg13g2_buf_16")]


def names(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def blocks(supply=None):
    """Instance lines of the macro's blocks. supply maps a block (sequencer, rowdec, replica, core,
    buffers, colio, sa) to its supply net, VDD where it is not named."""
    supply = supply or {}
    vdd = {block: supply.get(block, "VDD")
           for block in ("sequencer", "rowdec", "replica", "core", "buffers", "colio", "sa")}
    lines = ["* sequencer: PRE_N, WLEN and BIAS straight from flops, WEN, RDEN and WAEN from gates",
             f"xseq CLK RST_N CE WE pre_n_seq wlen waen wen_seq rden bias {vdd['sequencer']} VSS sequencer", ""]

    lines += ["* array header: the rail of the row supplies' headers, off at idle (retention bias)",
              f"xah bias vddh {vdd['core']} arrayhead",
              f"cbias bias VSS {WIRE_BIAS}",
              f"cvddh vddh VSS {WIRE_VDDH}", ""]

    lines += ["* row decoder with its own enable buffers",
              f"xdec A0 A1 A2 A3 wlen rdone_n waen {names('wl', ROWS)} {names('wa', ROWS)} rwl {vdd['rowdec']} VSS rowdec", ""]

    lines += ["* read timing: the replica column closes the read wordline and fires the sense latches",
              f"xrep rwl rden pre_n rdone_n fire {vdd['replica']} VSS replica", ""]

    lines += ["* array",
              f"xcore {names('bl', BITS)} {names('blb', BITS)} {names('wl', ROWS)} {names('wa', ROWS)} vddh {vdd['core']} VSS core", ""]

    lines += ["* column control buffers"]
    lines += [f"xb{net} {net} {source} {vdd['buffers']} VSS {cell}" for net, source, cell in BUFFERS]
    lines.append("")

    for column in range(BITS):
        lines += [f"* column {column}",
                  f"xcol{column} bl{column} blb{column} pre_n wen D{column} {vdd['colio']} VSS colio",
                  f"xsa{column} bl{column} blb{column} sae Q{column} {vdd['sa']} VSS sa"]
        lines += [f"c{net}{column} {net} VSS {WIRE_COLUMN}" for net, _, _ in BUFFERS]
        lines.append("")
    return lines


def main():
    ports = f"CLK RST_N CE WE A0 A1 A2 A3 {names('D', BITS)} {names('Q', BITS)} VDD VSS"
    lines = ["* lorgate: typed out by cells/gen_lorgate.py, do not edit",
             f".subckt lorgate {ports}", ""]
    lines += blocks()
    lines.append(".ends lorgate")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
