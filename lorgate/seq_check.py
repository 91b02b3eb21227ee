"""seq_check: the sequencer's own testbench in Icarus, around the macro model at one corner."""

import os
import re
import sys
from pathlib import Path

from lorgate import model, waves

SOURCES = [model.ROOT / "rtl/sequencer.sv", model.ROOT / "model/lorgate.sv", model.ROOT / "benches/seq_check_tb.sv"]
TOP = "seq_check_tb"
PACKAGE = "lorgate_corner.sv"
FINISHED = "seq_check finished"
FIGURES = ("failures", "unknown_outputs")
DETAIL = re.compile(r"(FAIL|UNKNOWN|RESET|accesses:|reset:|\(\d+ more)")


class BenchError(Exception):
    """The bench could not run, or its log can't be read."""


def parse(text):
    """{figure: count} from the testbench's log. Both figures must come before the finish line."""
    lines = [line.strip() for line in text.splitlines()]
    if FINISHED not in lines:
        raise BenchError(f"the simulation did not finish (no line '{FINISHED}')")
    lines = lines[:lines.index(FINISHED)]

    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+)\s*=\s*(.*)", line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: '{value}'")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no line '{missing[0]} = N' before the finish line")
    if found["failures"] == 0 and any(line.startswith("FAIL") for line in lines):
        raise BenchError("the log lists a failure but counts none")
    if found["unknown_outputs"] == 0 and any(line.startswith(("UNKNOWN", "RESET")) for line in lines):
        raise BenchError("the log lists an unknown output or a reset miss but counts none")
    return found


def simulate(folder, package, sources=SOURCES):
    """Compile and run the testbench in folder. Returns the simulation log's text."""
    try:
        return model.icarus(folder, [package, *sources], "seq_check.vvp", top=TOP)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


def measure(folder, corner):
    """Block runs at this corner give the model's package, then the testbench runs on it."""
    folder = Path(folder)
    package = folder / PACKAGE
    parameters, _ = model.block_parameters(folder)
    model.write_package(parameters, package, corner)
    text = simulate(folder, package)
    figures = parse(text)
    for line in text.splitlines():
        if DETAIL.match(line):
            print(line)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = waves.run_folder(argv)
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER must name the corner of the block runs")
        figures = measure(folder, corner)
    except (BenchError, model.ModelError, waves.WaveError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    waves.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
