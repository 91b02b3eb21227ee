"""Every kit cell that the macro instantiates must be simulated from its extracted layout, and be
given to each command bench that holds the macro."""

import argparse
import sys
import tomllib
from pathlib import Path

KIT_PREFIX = "sg13g2_"


class ListError(Exception):
    """A netlist or the configuration can't be read."""


def instantiated(path):
    """Kit cells named by the subcircuit instances (x lines) of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise ListError(f"{path}: no such netlist")
    cells = set()
    lines = path.read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise ListError(f"{path}: instance line without a cell: {line}")
        if names[-1].startswith(KIT_PREFIX):
            cells.add(names[-1])
    return cells


def load(config):
    config = Path(config)
    if not config.is_file():
        raise ListError(f"{config}: no such configuration")
    try:
        return tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ListError(f"{config}: {error}") from None


def extracted(table):
    """Kit cells that the configuration simulates from the kit's layout (parasitics = "c")."""
    return {cell["name"] for cell in table.get("cell", [])
            if cell.get("parasitics") == "c" and cell.get("name", "").startswith(KIT_PREFIX)}


def bench_cells(table, name):
    """The cells that a command bench is given."""
    for bench in table.get("bench", []):
        if bench.get("name") == name:
            cells = bench.get("cell", [])
            return {cells} if isinstance(cells, str) else set(cells)
    raise ListError(f"no bench {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--bench", action="append", default=[], help="a command bench that holds the macro")
    args = parser.parse_args(argv)
    try:
        used = set().union(*(instantiated(path) for path in args.netlists))
        table = load(args.config)
        unlisted = {"not simulated from their layout (parasitics = \"c\")": used - extracted(table)}
        for bench in args.bench:
            unlisted[f"not given to the bench {bench}"] = used - bench_cells(table, bench)
    except ListError as error:
        print(f"kitcells: {error}", file=sys.stderr)
        return 1
    if not used:
        print(f"kitcells: no kit cell in {' '.join(args.netlists)}", file=sys.stderr)
        return 1
    missing = [f"{args.config}: kit cells {where}: {' '.join(sorted(cells))}"
               for where, cells in unlisted.items() if cells]
    for line in missing:
        print(f"kitcells: {line}", file=sys.stderr)
    if missing:
        return 1
    print(f"kitcells: all {len(used)} kit cells of the macro are extracted from the kit's layout")
    return 0


if __name__ == "__main__":
    sys.exit(main())
