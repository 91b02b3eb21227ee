"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import json
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A table is missing, garbled or lacks a signal that a measurement needs."""


def read(path):
    """{name: array} of one wrdata table. The first column is the scale (time or the swept source)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0]
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(names):
            raise WaveError(f"{path}: line {number} has {len(line)} values, not {len(names)} (cut short or garbled)")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: a row is not numbers ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def need(table, *names):
    """The named columns, or WaveError naming the first that is absent."""
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise WaveError(f"no column {', '.join(missing)} (there are {', '.join(table)})")
    return [table[name.lower()] for name in names]


def supply(table, name="v(vddm)"):
    """The supply level of a run: the median of its supply node, which must be positive."""
    (level,) = need(table, name)
    vdd = float(np.median(level))
    if vdd <= 0:
        raise WaveError(f"{name} reads {vdd} V")
    return vdd


def plan(path, kind, read):
    """read(the JSON of a stimulus plan), with a missing or garbled plan raising WaveError."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such stimulus plan")
    try:
        return read(json.loads(path.read_text()))
    except (ValueError, KeyError, TypeError) as error:
        raise WaveError(f"{path}: not a {kind} plan ({error})") from None


def run_folder(argv):
    """The folder of the run that a post script measures: its one argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        raise WaveError("give one run folder at most")
    if argv:
        folder = Path(argv[0])
        if not folder.is_dir():
            raise WaveError(f"{folder}: not a folder (give the run folder that holds the bench's tables)")
        return folder
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def crossings(time, signal, level, rising=None):
    """Times at which signal crosses level, by linear interpolation. rising=True or False keeps one direction."""
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        up = bool(above[index + 1])
        if rising is not None and up != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def report(figures, stream=None):
    """Print each figure as 'name = number', the form that sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def main(measure, argv=None):
    """Run a post script's measure(folder) -> {name: value}; any WaveError exits non-zero with its reason.
    The folder is the one argument (python3 -m lorgate.macro FOLDER), or $SIGNOFF_DIR under sign-off."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = measure(run_folder(argv))
    except WaveError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
