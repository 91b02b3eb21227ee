import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flat_core", Path(__file__).parent / "flat_core.py")
flat_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flat_core)


def core_nets(text):
    """Every net named inside .subckt core of a netlist."""
    body = text.split(".subckt core", 1)[1].split(".ends", 1)[0]
    nets = set()
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


SCHEMATIC = core_nets((ROOT / "cells" / "core.spice").read_text())
FLAT = core_nets(flat_core.flat_core())


def probes(deck, prefix):
    text = (ROOT / "benches" / deck).read_text().lower()
    return set(re.findall(r"v\(" + re.escape(prefix) + r"([\w.]+)\)", text))


# 512 storage nets, and the idle benches also read the 16 row supplies
@pytest.mark.parametrize("deck, prefix, count", [("hold.sp", "xcore.", 528), ("energy.sp", "xmem.xcore.", 512),
                                                 ("corehold.sp", "xcore.", 528), ("retention.sp", "xcore.", 528)])
def test_core_probes_exist_in_schematic_and_flat_core(deck, prefix, count):
    found = probes(deck, prefix)
    assert len(found) == count
    assert found <= SCHEMATIC
    assert found <= FLAT


def test_flat_core_has_no_cell_instances():
    text = flat_core.flat_core()
    assert not re.search(r"\b(bitcell|rowsupply)\s*$", text, re.M)
    assert {"xs0_x", "xr15c15_q", "xr0c0_qb"} <= FLAT


@pytest.mark.parametrize("deck", ["rowhold.sp", "model_write.sp"])
def test_row_supply_probes_exist_in_schematic_and_flat_core(deck):
    found = probes(deck, "xcore.")
    assert "vddr0" in found
    assert {f"xr0c{column}_{side}" for column in range(16) for side in ("q", "qb")} <= found
    assert found <= SCHEMATIC
    assert found <= FLAT
