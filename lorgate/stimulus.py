"""Bench stimulus for the whole macro: drivers, PWL sources, clock, Q loads and starting states."""

import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

WORDS = 16
BITS = 16
PHASE = 2.5e-9
ACCESS = 4 * PHASE
EDGE = 50e-12
FIRST_EDGE = 2 * PHASE
SETUP = 1.5e-9
RESET_RELEASE = FIRST_EDGE - PHASE / 2
MACRO = "xmem"

INPUTS = ["CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]


class StimulusError(Exception):
    """A request that the macro can't take."""


@dataclass
class Access:
    op: str
    address: int = 0
    data: int = 0

    def check(self):
        if self.op not in ("write", "read", "idle"):
            raise StimulusError(f"unknown access {self.op!r}")
        if not isinstance(self.address, int) or not 0 <= self.address < WORDS:
            raise StimulusError(f"address {self.address} is outside the {WORDS} words")
        if not isinstance(self.data, int) or not 0 <= self.data < 1 << BITS:
            raise StimulusError(f"data {self.data:#x} is wider than {BITS} bits")


def phase0(index):
    """Time of the phase-0 CLK edge of access index, at 50 % of the source."""
    return FIRST_EDGE + index * ACCESS


def levels(access, previous):
    """The inputs' logic levels during an access. An idle access keeps the last address and data."""
    address, data = (previous.address, previous.data) if access.op == "idle" else (access.address, access.data)
    values = {"CE": int(access.op != "idle"), "WE": int(access.op == "write")}
    values |= {f"A{bit}": address >> bit & 1 for bit in range(4)}
    values |= {f"D{bit}": data >> bit & 1 for bit in range(BITS)}
    return values


def transitions(accesses):
    """{input: [(time, level)]}, the 50 % times of every change, starting at level 0 at time 0."""
    for access in accesses:
        access.check()
    changes = {name: [(0.0, 0)] for name in INPUTS}
    previous = Access("idle")
    for index, access in enumerate(accesses):
        for name, level in levels(access, previous).items():
            if level != changes[name][-1][1]:
                changes[name].append((phase0(index) - SETUP, level))
        if access.op != "idle":
            previous = access
    return changes


def pwl(changes):
    """PWL points with EDGE-long ramps centred on the change times; the high level is {vdd}."""
    text = lambda level: "{vdd}" if level else "0"
    points = [f"0 {text(changes[0][1])}"]
    for time, level in changes[1:]:
        points.append(f"{(time - EDGE / 2) * 1e9:.4f}n {text(1 - level)}")
        points.append(f"{(time + EDGE / 2) * 1e9:.4f}n {text(level)}")
    return " ".join(points)


def reset_points():
    return f"0 0 {(RESET_RELEASE - EDGE / 2) * 1e9:.4f}n 0 {(RESET_RELEASE + EDGE / 2) * 1e9:.4f}n {{vdd}}"


def initial_array(accesses):
    """Each row starts opposite to its first write, so that every write toggles every bit; other rows hold 0."""
    rows = [0] * WORDS
    seen = set()
    for access in accesses:
        if access.op == "write" and access.address not in seen:
            rows[access.address] = ~access.data & (1 << BITS) - 1
            seen.add(access.address)
    return rows


def first_read(accesses):
    reads = [access.data for access in accesses if access.op == "read"]
    return reads[0] if reads else 0


def deck_text(name, accesses, stop, duty=False):
    changes = transitions(accesses)
    lines = [f"* stimulus of bench {name}, written by lorgate.stimulus", ""]

    lines += ["* driver supply", "vdrv vdrv 0 {vdd}", ""]

    lines += ["* clock and reset"]
    delay = (PHASE - EDGE / 2) * 1e9
    width = f"{(PHASE / 2 - EDGE) * 1e9:.4f}n"
    if duty:
        # the deck's clk_high sets the high time as a fraction of the period, at 50 % of the swing
        width = f"{{(clk_high*{PHASE * 1e9:.4f}-{EDGE * 1e9:.4f})*1e-9}}"
    lines.append(f"vclk s_clk 0 pulse(0 {{vdd}} {delay:.4f}n {EDGE * 1e9:.4f}n {EDGE * 1e9:.4f}n {width} {PHASE * 1e9:.4f}n)")
    lines.append(f"vrst s_rst_n 0 pwl({reset_points()})")
    lines.append("xbclk clk s_clk vdrv 0 sg13g2_buf_2")
    lines.append("xbrst rst_n s_rst_n vdrv 0 sg13g2_buf_1")
    lines.append("")

    lines += ["* requests, address and data"]
    for signal in INPUTS:
        node = signal.lower()
        lines.append(f"v{node} s_{node} 0 pwl({pwl(changes[signal])})")
        lines.append(f"xb{node} {node} s_{node} vdrv 0 sg13g2_buf_1")
    lines.append("")

    lines += ["* Q loads"]
    lines += [f"xlq{bit} ql{bit} q{bit} vdrv 0 sg13g2_inv_1" for bit in range(BITS)]
    lines.append("")

    # every cell opposite to its first write, every SR latch opposite to the first read
    lines += ["* starting states"]
    for row, word in enumerate(initial_array(accesses)):
        for column in range(BITS):
            bit = word >> column & 1
            cell = f"{MACRO}.xcore.xr{row}c{column}"
            lines.append(f".ic v({cell}_q)={{{bit}*vdd}} v({cell}_qb)={{{1 - bit}*vdd}}")
    word = ~first_read(accesses) & (1 << BITS) - 1
    for column in range(BITS):
        bit = word >> column & 1
        lines.append(f".ic v(q{column})={{{bit}*vdd}} v({MACRO}.xsa{column}.qbint)={{{1 - bit}*vdd}}")
    # the replica bitline's keeper and trip inverter hold either level; every access leaves it high
    lines.append(f".ic v({MACRO}.xrep.rbl)={{vdd}}")
    lines.append("")

    lines.append(f".param tstop={stop * 1e9:.4f}n")
    return "\n".join(lines) + "\n"


def plan(name, accesses, window=None, timed=None, duty=False):
    """The stimulus deck and what the measurement needs to know about it."""
    reads = []
    written = {}
    for index, access in enumerate(accesses):
        if access.op == "write":
            written[access.address] = index
        if access.op == "read":
            # The replica column fires the latches inside the read's RDEN window, which opens at its
            # phase-1 edge, so Q moves after that edge and holds until the next access's phase-1 edge.
            reads.append({"access": index, "address": access.address, "word": access.data,
                          "written": written.get(access.address), "fire": phase0(index) + PHASE,
                          "sample": phase0(index + 1) + PHASE})
    stop = max([phase0(len(accesses))] + [read["sample"] + PHASE / 2 for read in reads])
    meta = {"bench": name, "phase": PHASE, "first_edge": FIRST_EDGE, "reset_release": RESET_RELEASE,
            "stop": stop, "accesses": [asdict(access) | {"phase0": phase0(index)} for index, access in enumerate(accesses)],
            "reads": reads}
    if window is not None:
        meta["window"] = [phase0(window[0]), phase0(window[1])]
    if timed is not None:
        # every row's word as the timed read runs, for the check of the read columns' cells
        array = initial_array(accesses)
        for access in accesses[:timed]:
            if access.op == "write":
                array[access.address] = access.data
        meta["timed"] = {"access": timed, "address": accesses[timed].address, "word": accesses[timed].data,
                         "phase1": phase0(timed) + PHASE, "array": array}
    return deck_text(name, accesses, stop, duty), meta


def checkerboard(row, inverse=False):
    word = 0x5555 if row % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def complementary(accesses):
    """True when every read expects the complement of the read before it in every bit."""
    words = [access.data for access in accesses if access.op == "read"]
    return all(word ^ before == (1 << BITS) - 1 for before, word in zip(words, words[1:]))


def benches():
    """{bench: (accesses, options)} for every bench that runs the whole macro."""
    # Each pass reads every word once. Reading the checkerboard upwards ends on 0xAAAA (row 15), so
    # the inverse is read downwards from row 15 (0x5555), and every read then moves every Q bit.
    # A read that upsets its own word is not read again here; the read bench's check of every cell
    # of the read columns (row read_column_holds) catches it at every corner.
    upwards = range(WORDS)
    downwards = range(WORDS - 1, -1, -1)
    macro = ([Access("write", row, checkerboard(row)) for row in upwards]
             + [Access("read", row, checkerboard(row)) for row in upwards]
             + [Access("write", row, checkerboard(row, True)) for row in downwards]
             + [Access("read", row, checkerboard(row, True)) for row in downwards]
             + [Access("idle")])

    # W and its complement in rows 5 and 10; the second read makes every Q bit toggle
    word = 0xA5C3
    read = [Access("write", 5, word), Access("write", 10, word ^ 0xFFFF),
            Access("read", 10, word ^ 0xFFFF), Access("read", 5, word), Access("idle")]

    # a write and a read that toggle every cell and every Q bit, after one of each to settle
    energy = [Access("write", 2, 0x5555), Access("read", 2, 0x5555),
              Access("write", 9, 0xAAAA), Access("read", 9, 0xAAAA), Access("idle")]

    return {"macro": (macro, {}), "read": (read, {"timed": 3, "duty": True}), "energy": (energy, {"window": (2, 4)})}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lorgate.stimulus FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for name, (accesses, options) in benches().items():
            text, meta = plan(name, accesses, **options)
            (folder / f"{name}.spice").write_text(text)
            (folder / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    except StimulusError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
