"""Every kit cell that the macro instantiates must be simulated from its extracted layout."""

import argparse
import re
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


def extracted(config):
    """Cells that the configuration simulates from the kit's layout (parasitics = "c")."""
    config = Path(config)
    if not config.is_file():
        raise ListError(f"{config}: no such configuration")
    try:
        table = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ListError(f"{config}: {error}") from None
    return {cell["name"] for cell in table.get("cell", [])
            if cell.get("parasitics") == "c" and re.match(KIT_PREFIX, cell.get("name", ""))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        used = set().union(*(instantiated(path) for path in args.netlists))
        listed = extracted(args.config)
    except ListError as error:
        print(f"kitcells: {error}", file=sys.stderr)
        return 1
    if not used:
        print(f"kitcells: no kit cell in {' '.join(args.netlists)}", file=sys.stderr)
        return 1
    missing = sorted(used - listed)
    if missing:
        print(f"kitcells: {args.config} does not simulate these kit cells from their layout "
              f"(parasitics = \"c\"): {' '.join(missing)}", file=sys.stderr)
        return 1
    print(f"kitcells: all {len(used)} kit cells of the macro are extracted from the kit's layout")
    return 0


if __name__ == "__main__":
    sys.exit(main())
