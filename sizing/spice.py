"""Small helpers to run ngspice decks for the sizing scripts."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
ROOT = Path(__file__).resolve().parent.parent


class SpiceError(Exception):
    pass


def run(deck, keep=None):
    """Run one deck in batch mode with the kit's .spiceinit beside it; return stdout."""
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="lorgate_sizing_"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise SpiceError(text[-3000:])
    return text


def printed(text):
    """{name: value} of every 'name = value' line that ngspice printed."""
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def header(corner="mos_ff", temp=85, mismatch=False):
    lib = corner + ("_mismatch" if mismatch else "")
    return f".lib {MODELS} {lib}\n.temp {temp}\n"
