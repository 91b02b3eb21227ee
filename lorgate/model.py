"""The model bench: block runs give the real-number model's parameters at one corner, Icarus runs the model
through the read bench's accesses, and one transistor read of the macro at the same corner is the reference."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lorgate import read, stimulus, waves

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "cells/lorgate.spice"
READ_DECK = ROOT / "benches/read.sp"
READ_PLAN = ROOT / "build/stim/read.json"
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "model/lorgate.sv", ROOT / "benches/model_tb.sv"]

BITS = 16
PHASE_NS = stimulus.PHASE * 1e9
# the model's bitline split is sampled this often through the timed read
PROBE_STEP_NS = 0.005
# The splits are compared where the transistors' first reaches this share of VDD, or reaches its
# largest value before SAE if that is lower, but at least SPLIT_FLOOR. Lower down the cells are still
# turning on, which a constant read current does not describe.
SPLIT_LEVEL = 0.3
SPLIT_FLOOR = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    """A block run, the model run or the transistor read failed, or its output can't be read."""


# ngspice

def spice_values(text, names):
    """{name: value} of 'name = number' lines that ngspice printed. Every name must be there once, finite."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        raise ModelError(f"the measure {''.join(failed[0])} failed")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if len(found) != 1:
            raise ModelError(f"{name} was printed {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value):
            raise ModelError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|^\s*warning\s*:\s*ic on non-existent node|no such vector|"
                    r"undefined parameter|too (few|many) parameters for subcircuit")


def ngspice(deck, folder, names):
    """Run one deck in batch mode in its own folder and return the named printed values."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    log = folder / "run.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise ModelError(f"ngspice stopped with exit code {done.returncode}; see {log}")
    if found := ERRORS.search(text):
        raise ModelError(f"ngspice: {found.group(0).strip()}; see {log}")
    try:
        return spice_values(text, names)
    except ModelError as error:
        raise ModelError(f"{error}; see {log}") from None


def corner_files():
    """The corner's header and the cells, as signoff gives them to a command bench."""
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    return header, netlist


def macro_controls():
    """The cells of the macro's three column buffers and the control wire of one column."""
    text = MACRO.read_text()
    buffers = {name: re.search(rf"(?im)^xb{name}\s+{name}\s+\S+\s+vdd\s+vss\s+(sg13g2_buf_\d+)\s*$", text)
               for name in ("pre_n", "wen", "sae")}
    wire = re.search(rf"(?im)^csae0\s+sae\s+vss\s+({NUMBER}f)\s*$", text)
    missing = [f"xb{name}" for name, match in buffers.items() if not match] + ["csae0"] * (not wire)
    if missing:
        raise ModelError(f"{MACRO} has no {', '.join(missing)} in the form that the model's decks copy")
    return {name: match[1] for name, match in buffers.items()}, wire[1]


def check_inner_nets(lines, netlist):
    """A source on an instance's inner net (xrep.rbl) must name a net of that instance's cell, since
    ngspice would otherwise make a new net of that name and drive nothing."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    cells = {words[0].lower(): words[-1].lower() for words in (line.split() for line in lines)
             if words and words[0].lower().startswith("x")}
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("v"):
            continue
        for net in words[1:3]:
            instance, _, inner = net.lower().partition(".")
            if not inner:
                continue
            cell = cells.get(instance)
            body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text) if cell else None
            if not body or not re.search(rf"(?i)(?<![\w.]){re.escape(inner)}(?![\w.])", body[1]):
                raise ModelError(f"{words[0]} drives {net}, but {cell or instance} has no net {inner} in {netlist}")


def deck(name, parameters=None):
    """benches/model_NAME.sp as it runs: the corner's header and cells after its title, its own includes by
    whole path, the macro's column buffers and wire, and the parameters that earlier block runs measured."""
    path = ROOT / "benches" / f"model_{name}.sp"
    if not path.is_file():
        raise ModelError(f"{path}: no such deck")
    title, *body = path.read_text().split("\n")
    header, netlist = corner_files()
    buffers, wire = macro_controls()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f".param wire_column={wire}"]
    lines += [f".param {key}={value:.6g}" for key, value in (parameters or {}).items()]
    for line in body:
        include = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$', line)
        if include:
            line = f'.include "{ROOT / include[1]}"'
        buffer = re.match(r"(?i)^(xb(pre_n|wen|sae)\s+.*\s)sg13g2_buf_\d+\s*$", line)
        if buffer:
            line = buffer[1] + buffers[buffer[2].lower()]
        lines.append(line)
    check_inner_nets(lines, netlist)
    return "\n".join(lines)


# sense latch fit

def fit_latch(splits, delays):
    """(T_SAT, TAU, S_REF, worst residual) of t = T_SAT + TAU ln(1 + S_REF / split), by least squares on a
    grid of S_REF. The delay must fall as the split grows."""
    splits, delays = np.asarray(splits, float), np.asarray(delays, float)
    if splits.shape != delays.shape or len(splits) < 3:
        raise ModelError(f"the latch fit needs three or more (split, delay) pairs, not {len(splits)} and {len(delays)}")
    if not (np.all(np.isfinite(splits)) and np.all(np.isfinite(delays))) or np.any(splits <= 0) or np.any(delays <= 0):
        raise ModelError("the latch fit needs positive, finite splits and delays")
    best = None
    for reference in np.geomspace(splits.min() / 100, splits.max() * 100, 600):
        basis = np.column_stack([np.ones_like(splits), np.log1p(reference / splits)])
        (saturated, tau), *_ = np.linalg.lstsq(basis, delays, rcond=None)
        residual = float(np.max(np.abs(basis @ (saturated, tau) - delays)))
        if tau > 0 and (best is None or residual < best[3]):
            best = (float(saturated), float(tau), float(reference), residual)
    if best is None:
        raise ModelError("the latch delay does not fall as the split grows")
    return best


def latch_directions(latch):
    """((splits, delays) where Q rises, (splits, delays) where it falls) of the latch run's 16 columns. A
    column whose BL starts above BLB must read a 1."""
    rising, falling = ([], []), ([], [])
    for column in range(BITS):
        split, delay = latch[f"split{column}_v"], latch[f"t_q{column}_ns"]
        side = rising if split > 0 else falling
        side[0].append(abs(split))
        side[1].append(delay)
    return rising, falling


# write run

# VDDR is read this long after WA rises, where the write with the assist begins in the macro
ASSIST_AFTER = 2.5e-9
# and at this time in the second write, without the assist, 1.2 ns after the deck raises its WLEN
PLAIN_AT = 14.5e-9
# A flip of a row-0 cell is looked for from this long before its write's WL rises
FLIP_LEAD = 0.5e-9


def first_crossing(time, signal, level, after, before=None, name="signal"):
    found = waves.crossings(time, signal, level)
    found = found[(found >= after) & (found < (time[-1] if before is None else before))]
    if not found.size:
        raise ModelError(f"{name} does not cross {level:.3f} V between {1e9 * after:.3f} ns and "
                         f"{1e9 * (time[-1] if before is None else before):.3f} ns")
    return float(found[0])


def write_figures(table):
    """The write run's figures from its table: the time from WL and WEN on to the last of row 0's 16 cells
    flipping, first with the assist (WA high) and then without, VDDR 2.5 ns after WA rises and at 14.5 ns
    in the second write, and the least and greatest VDDR from WL rising to WA falling in the first write."""
    time, supply, wa, wl, wen, vddr = waves.need(table, "time", "v(vdd)", "v(wa0)", "v(wl0)", "v(wen)",
                                                 "v(xcore.vddr0)")
    cells = [waves.need(table, f"v(xcore.xr0c{column}_q)", f"v(xcore.xr0c{column}_qb)") for column in range(BITS)]
    vdd = float(supply[0])
    if vdd <= 0:
        raise ModelError(f"the write run's supply reads {vdd} V")
    half = vdd / 2
    edges = {name: (waves.crossings(time, signal, half, True), waves.crossings(time, signal, half, False))
             for name, signal in (("WA0", wa), ("WL0", wl), ("WEN", wen))}
    counts = {"WA0": (1, 1), "WL0": (2, 1), "WEN": (2, 1)}
    for name, (rises, falls) in edges.items():
        if (rises.size, falls.size) != counts[name]:
            raise ModelError(f"{name} rises {rises.size} and falls {falls.size} times in the write run, "
                             f"not {counts[name][0]} and {counts[name][1]}")
    (wa_on,), (wa_off,) = edges["WA0"]
    wl_on, wl_off = edges["WL0"]
    wen_on = edges["WEN"][0]
    if not wa_on < wl_on[0] < wl_off[0] < wa_off < wl_on[1]:
        raise ModelError(f"the first write's WA0 pulse ({1e9 * wa_on:.3f} to {1e9 * wa_off:.3f} ns) does not "
                         f"span its WL0 pulse ({1e9 * wl_on[0]:.3f} to {1e9 * wl_off[0]:.3f} ns) alone")

    def last_flip(start, end):
        return max(first_crossing(time, q - qb, 0.0, start - FLIP_LEAD, end, name=f"q - qb of row 0, column {column}")
                   for column, (q, qb) in enumerate(cells))

    assisted = last_flip(wl_on[0], wl_on[1])
    plain = last_flip(wl_on[1], None)
    window = (time > wl_on[0]) & (time < wa_off)
    lowered = np.concatenate([vddr[window], np.interp([wl_on[0], wa_off], time, vddr)])
    return {"t_write_assist_ns": 1e9 * (assisted - max(wl_on[0], wen_on[0])),
            "t_write_ns": 1e9 * (plain - max(wl_on[1], wen_on[1])),
            "vddr_assist_v": float(np.interp(wa_on + ASSIST_AFTER, time, vddr)),
            "vddr_plain_v": float(np.interp(PLAIN_AT, time, vddr)),
            "vddr_write_min_v": float(lowered.min()), "vddr_write_max_v": float(lowered.max()),
            "vddr_write_max_share": float(lowered.max()) / vdd}


# parameters

def block_parameters(folder):
    """The model's parameters at this corner, from the block runs in folder, and figures for the report:
    the latch fit's residuals, RBL's fall in the control run, and VDDR in the write with and without the assist."""
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise ModelError("SIGNOFF_VDD must give the corner's supply")

    cell = ngspice(deck("cell"), folder / "cell", ["i_read_ua", "i_replica_ua", "q_end_v", "v_trip_v"])
    if cell["i_read_ua"] <= 0 or cell["i_replica_ua"] <= 0 or cell["q_end_v"] > vdd / 2:
        raise ModelError(f"the cell run gave {cell['i_read_ua']} uA for the cell and {cell['i_replica_ua']} uA "
                         f"for the replica, with q at {cell['q_end_v']} V")
    if not 0 < cell["v_trip_v"] < vdd:
        raise ModelError(f"the replica trips at {cell['v_trip_v']} V, outside 0 to {vdd} V")

    capacitance = ngspice(deck("capacitance"), folder / "capacitance", ["c_bl_ff", "c_rbl_ff", "c_wl_ff"])
    if min(capacitance.values()) <= 0:
        raise ModelError(f"the capacitance run gave {capacitance}")

    names = ["t_wa_on_ns", "t_wa_off_ns", "t_wen_on_ns", "t_wen_off_ns", "t_wl_on_ns", "t_wl_off_ns",
             "t_rwl_on_ns", "t_rwl_off_ns", "t_rbl_fall_ns", "t_trip_wl_off_ns", "t_trip_rwl_off_ns",
             "t_rwl_sae_ns", "t_sae_off_ns"]
    control = ngspice(deck("control", {"c_wl_ff": capacitance["c_wl_ff"], "v_trip": cell["v_trip_v"]}),
                      folder / "control", names)
    latch = ngspice(deck("latch", {"c_bl_ff": capacitance["c_bl_ff"]}), folder / "latch",
                    [f"split{k}_v" for k in range(BITS)] + [f"t_q{k}_ns" for k in range(BITS)])
    ngspice(deck("write"), folder / "write", [])
    write = write_figures(waves.read(folder / "write" / "write.txt"))

    rising, falling = latch_directions(latch)
    rise, fall = fit_latch(*rising), fit_latch(*falling)
    # The cells draw their full read current only some time after their wordline passes VDD/2. RBL's
    # fall in the control run, less the fall at the replica's current, gives that time.
    replica_fall = capacitance["c_rbl_ff"] * (vdd - cell["v_trip_v"]) / cell["i_replica_ua"]
    cell_on = control["t_rbl_fall_ns"] - replica_fall
    parameters = {
        "VDD_V": vdd,
        "I_READ_UA": cell["i_read_ua"], "C_BL_FF": capacitance["c_bl_ff"], "C_WL_FF": capacitance["c_wl_ff"],
        "REPLICA_CELLS": cell["i_replica_ua"] / cell["i_read_ua"], "C_RBL_FF": capacitance["c_rbl_ff"],
        "V_TRIP_V": cell["v_trip_v"], "T_CELL_ON_NS": cell_on,
        **{name.upper(): value for name, value in control.items() if name != "t_rbl_fall_ns"},
        "T_SAT_RISE_NS": rise[0], "TAU_RISE_NS": rise[1], "S_REF_RISE_V": rise[2],
        "T_SAT_FALL_NS": fall[0], "TAU_FALL_NS": fall[1], "S_REF_FALL_V": fall[2],
        "SPLIT_MIN_V": min(rising[0] + falling[0]),
        "T_WRITE_NS": write["t_write_ns"], "T_WRITE_ASSIST_NS": write["t_write_assist_ns"],
        "VDDR_ASSIST_V": write["vddr_assist_v"],
    }
    checks = {"latch_fit_rise_ps": 1e3 * rise[3], "latch_fit_fall_ps": 1e3 * fall[3],
              "rbl_fall_ns": control["t_rbl_fall_ns"],
              **{name: write[name] for name in ("vddr_plain_v", "vddr_write_min_v", "vddr_write_max_v",
                                                "vddr_write_max_share")}}
    return parameters, checks


def write_package(parameters, path, corner):
    """The package lorgate_corner that the model imports, one real per parameter."""
    lines = [f"// lorgate model parameters at corner {corner}, written by lorgate.model from its block runs",
             "package lorgate_corner;"]
    lines += [f"    localparam real {name} = {value:.6g};" for name, value in parameters.items()]
    lines.append("endpackage")
    Path(path).write_text("\n".join(lines) + "\n")


# model read

def plan_text(plan):
    """plan.txt for benches/model_tb.sv from a stimulus plan: timing in ns, then 'op address data'. The
    header's last three times are the start, end and step of the split's samples, the timed read's
    phase 1 and 2."""
    codes = {"idle": 0, "read": 1, "write": 2}
    accesses = plan["accesses"]
    phase1 = plan["timed"]["phase1"] * 1e9
    head = [plan["phase"] * 1e9, plan["first_edge"] * 1e9, stimulus.SETUP * 1e9, plan["reset_release"] * 1e9,
            plan["stop"] * 1e9, phase1, phase1 + 2 * PHASE_NS, PROBE_STEP_NS]
    lines = [" ".join(f"{value:.4f}" for value in head) + f" {len(accesses)}"]
    lines += [f"{codes[access['op']]} {access['address']} {access['data']}" for access in accesses]
    return "\n".join(lines) + "\n"


def model_events(text):
    """Events of a model run: {bit: [(time_ns, value)]} of Q, [(time_ns, value)] of the wordline, the
    sense events [(time_ns, split_v)], the split's samples [(time_ns, split_v)] and the stop time."""
    events = {bit: [] for bit in range(BITS)}
    wordline, senses, samples, stop = [], [], [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("q", "wl", "sense", "split", "done"):
            continue
        try:
            if words[0] == "q" and len(words) == 4 and words[2] in ("0", "1", "x", "z"):
                events[int(words[1])].append((float(words[3]), words[2]))
            elif words[0] == "wl" and len(words) == 3 and words[1] in ("0", "1", "x", "z"):
                wordline.append((float(words[2]), words[1]))
            elif words[0] in ("sense", "split") and len(words) == 3:
                (senses if words[0] == "sense" else samples).append((float(words[1]), float(words[2])))
            elif words[0] == "done" and len(words) == 2:
                stop = float(words[1])
            else:
                raise ValueError(line)
        except (ValueError, KeyError):
            raise ModelError(f"the model run printed a garbled line: {line!r}") from None
    if stop is None:
        raise ModelError("the model run did not finish (no 'done' line)")
    return events, wordline, senses, samples, stop


def model_read(text, phase1_ns, word, phase_ns=PHASE_NS):
    """The timed read of a model run, in ns from its phase-1 edge: {access, wl, split at SAE in V} and
    the split's samples as (times, volts). The access ends at the last Q bit that takes its value of
    word, and every bit must move to it once and keep it until the next access."""
    events, wordline, senses, samples, stop = model_events(text)
    end = phase1_ns + 3 * phase_ns
    if stop < end:
        raise ModelError(f"the model run stops at {stop} ns, before the timed read ends at {end} ns")
    times = []
    for bit in range(BITS):
        value = str(word >> bit & 1)
        moves = [(time, level) for time, level in events[bit] if phase1_ns <= time <= end]
        if not moves or moves[-1][1] != value:
            raise ModelError(f"Q{bit} does not end the timed read at {value} (events {moves})")
        if moves[0][1] != value or len(moves) != 1:
            raise ModelError(f"Q{bit} moves more than once in the timed read (events {moves})")
        times.append(moves[0][0])
    fired = [split for time, split in senses if phase1_ns <= time <= end]
    if len(fired) != 1:
        raise ModelError(f"the timed read sensed {len(fired)} times, not once")
    rises = [time for time, level in wordline if level == "1" and phase1_ns <= time <= end]
    if len(rises) != 1:
        raise ModelError(f"the wordline rises {len(rises)} times in the timed read, not once")
    probe = np.array([(time, volts) for time, volts in samples if phase1_ns <= time <= phase1_ns + 2 * phase_ns])
    if len(probe) < 2 or np.any(np.diff(probe[:, 0]) <= 0):
        raise ModelError(f"the model run printed {len(probe)} split samples in the timed read, or not in time order")
    figures = {"access_ns": max(times) - phase1_ns, "wl_ns": rises[0] - phase1_ns, "split_v": fired[0]}
    return figures, (probe[:, 0] - phase1_ns, probe[:, 1])


def icarus(folder, sources, program, top=None):
    """Compile sources with Icarus into folder/program and run it there; returns what it printed."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise ModelError(f"{source}: no such file")
    sources = [str(Path(source).resolve()) for source in sources]
    command = ["iverilog", "-g2012", *(["-s", top] if top else []), "-o", program, *sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-600:]}")
    done = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True)
    log = folder / f"{Path(program).stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", done.stdout + done.stderr):
        raise ModelError(f"vvp exited with {done.returncode} or printed an error; see {log}")
    return done.stdout


def run_model(folder, package, plan):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plan.txt").write_text(plan_text(plan))
    return icarus(folder, [package, *SOURCES], "model.vvp")


# transistor read

def transistor_read(folder):
    """The read bench's deck on this corner's cells: the core comes from the netlist, the rest by path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = corner_files()
    title, *lines = READ_DECK.read_text().split("\n")
    body = [f"{title}", f'.include "{header}"', f'.include "{netlist}"']
    for line in lines:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and match[1] == "cells/core.spice":
            continue
        body.append(f'.include "{ROOT / match[1]}"' if match else line)
    ngspice("\n".join(body), folder, [])
    try:
        return read.measure(folder, READ_PLAN), waves.read(folder / "read.txt")
    except waves.WaveError as error:
        raise ModelError(f"transistor read: {error}") from None


def transistor_split(table, phase1_s, word):
    """(times in ns, volts) of the smallest bitline split over the 16 columns, each in the direction of
    its stored bit, from the timed read's rising CLK edge until SAE rises through CONTROL of VDD."""
    time, clock, sense = waves.need(table, "time", "v(clk)", "v(xmem.sae)")
    vdd = waves.supply(table)
    edges = [edge for edge in waves.crossings(time, clock, vdd / 2, rising=True) if abs(edge - phase1_s) < stimulus.PHASE / 2]
    if len(edges) != 1:
        raise ModelError(f"the transistor read has {len(edges)} rising CLK edges at the timed read's phase 1, not one")
    fired = [moment for moment in waves.crossings(time, sense, read.CONTROL * vdd, rising=True) if moment > edges[0]]
    if not fired:
        raise ModelError("SAE never rises in the transistors' timed read")
    columns = []
    for bit in range(BITS):
        bl, blb = waves.need(table, f"v(xmem.bl{bit})", f"v(xmem.blb{bit})")
        columns.append(bl - blb if word >> bit & 1 else blb - bl)
    window = (time >= edges[0]) & (time <= fired[0])
    if np.count_nonzero(window) < 2:
        raise ModelError("the transistor read has fewer than two samples from the phase-1 edge to SAE")
    return (time[window] - edges[0]) * 1e9, np.min(columns, axis=0)[window], vdd


def split_error(model_split, transistor, vdd, level=SPLIT_LEVEL, floor=SPLIT_FLOOR):
    """(error in percent, time in ns, volts) of the model's split against the transistors' at the first
    time that theirs reaches level times vdd, or its largest value if that is lower. Both splits are
    (times, volts) on one time base, and the transistors' must reach floor times vdd."""
    model_time, model_volts = (np.asarray(part, float) for part in model_split)
    time, volts = (np.asarray(part, float) for part in transistor)
    if len(model_time) < 2 or len(time) < 2 or len(model_time) != len(model_volts) or len(time) != len(volts):
        raise ModelError("a split waveform has fewer than two samples, or its times and volts differ in length")
    if not vdd > 0:
        raise ModelError(f"the supply {vdd} V is not positive")
    target = min(level * vdd, float(volts.max()))
    if target < floor * vdd:
        raise ModelError(f"the transistors' split reaches only {100 * target / vdd:.1f} % of VDD before SAE, "
                         f"not {100 * floor:.0f} %")
    index = int(np.argmax(volts >= target))
    at = time[index]
    if index > 0 and volts[index] > volts[index - 1]:
        at = np.interp(target, volts[index - 1:index + 1], time[index - 1:index + 1])
    if not model_time[0] <= at <= model_time[-1]:
        raise ModelError(f"the model's split has no sample at {at:.3f} ns")
    return 100 * abs(np.interp(at, model_time, model_volts) - target) / target, at, target


def errors(model, transistor):
    """Error of the model against the transistors, in percent, on the whole access and on the circuit's own
    part of it, from the wordline rising through VDD/2 to the last Q bit. Both are dicts of access_ns, wl_ns."""
    circuit = transistor["access_ns"] - transistor["wl_ns"]
    if transistor["access_ns"] <= 0 or circuit <= 0:
        raise ModelError(f"the transistor access {transistor['access_ns']} ns does not end after its wordline rises "
                         f"at {transistor['wl_ns']} ns")
    return {"access_error_pct": 100 * abs(model["access_ns"] - transistor["access_ns"]) / transistor["access_ns"],
            "circuit_error_pct": 100 * abs(model["access_ns"] - model["wl_ns"] - circuit) / circuit}


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner or not folder.is_dir():
            raise ModelError("SIGNOFF_DIR and SIGNOFF_CORNER must name the run folder and the corner")
        plan = waves.plan(READ_PLAN, "read", lambda plan: plan)
        timed = plan["timed"]

        parameters, checks = block_parameters(folder)
        package = folder / "lorgate_corner.sv"
        write_package(parameters, package, corner)
        phase1_ns = round(timed["phase1"] * 1e9, 4)
        model, model_split = model_read(run_model(folder / "model", package, plan), phase1_ns, timed["word"])

        measured, table = transistor_read(folder / "read")
        *split, vdd = transistor_split(table, timed["phase1"], timed["word"])
        split_pct, split_at, split_v = split_error(model_split, split, vdd)
        figures = errors(model, {"access_ns": measured["t_access_ns"], "wl_ns": measured["wl_ns"]})
    except (ModelError, waves.WaveError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    figures |= {"split_error_pct": split_pct, "split_at_ns": split_at, "split_at_mv": 1e3 * split_v,
                "t_access_model_ns": model["access_ns"], "t_access_ns": measured["t_access_ns"],
                "wl_model_ns": model["wl_ns"], "wl_ns": measured["wl_ns"],
                "split_model_mv": 1e3 * model["split_v"], "split_mv": measured["split_mv"], **checks}
    figures |= {name.lower(): value for name, value in parameters.items()}
    waves.report(figures)


if __name__ == "__main__":
    main()
