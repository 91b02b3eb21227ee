#!/usr/bin/env python3
"""Types out a flat core and a configuration that simulates it, to try the benches' probes on the
net names of an extracted core before the layout exists."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "flatcore"


def subcircuits(path):
    """{name: (ports, [device lines])} of a SPICE file, continuation lines joined."""
    found = {}
    current = None
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def flatten(line, library, prefix, nets):
    """The device lines of one instance line, as the extractor names them: an inner net n of
    instance x1 becomes x1_n, and a device d becomes x1_d."""
    words = line.split()
    name = words[0]
    if name[0].lower() != "x" or words[-1] not in library:
        return [" ".join([prefix + name] + [nets.get(word, word) for word in words[1:]])]
    ports, body = library[words[-1]]
    actual = words[1:1 + len(ports)]
    inner = {port: nets.get(net, net) for port, net in zip(ports, actual)}
    flat = []
    for device in body:
        device_words = device.split()
        terminals = []
        for word in device_words[1:]:
            if "=" in word or not re.fullmatch(r"[\w.]+", word) or word.startswith("sg13_"):
                terminals.append(word)
            else:
                terminals.append(inner.get(word, f"{prefix}{name}_{word}"))
        flat.append(" ".join([f"{prefix}{name}_{device_words[0]}"] + terminals))
    return flat


def flat_core():
    library = {}
    for cell in ("bitcell", "rowsupply"):
        library.update(subcircuits(ROOT / "cells" / f"{cell}.spice"))
    ports, body = subcircuits(ROOT / "cells" / "core.spice")["core"]
    lines = ["* core, flattened as an extractor names its nets: typed out by tests/flat_core.py",
             ".subckt core " + " ".join(ports)]
    for line in body:
        lines += flatten(line, library, "", {})
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


def configuration(netlist):
    """The project's configuration with the core listed as a cell of the given netlist, and the
    core's own hold bench of signoff/core.toml."""
    text = (ROOT / "signoff" / "lorgate.toml").read_text()
    text += ('\n[[bench]]\nname = "corehold"\ndeck = "benches/corehold.sp"\n'
             'post = "python3 -m lorgate.corehold"\nminutes = 20\n')
    return text + f'\n[[cell]]\nname = "core"\nnetlist = "{netlist}"\n'


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "core.spice").write_text(flat_core())
    (OUT / "lorgate_flat.toml").write_text(configuration("build/flatcore/core.spice"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
