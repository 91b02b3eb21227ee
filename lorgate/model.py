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
SEQUENCER = ROOT / "build/seq/sequencer.spice"
MACRO = ROOT / "cells/lorgate.spice"
READ_DECK = ROOT / "benches/read.sp"
READ_PLAN = ROOT / "build/stim/read.json"
SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "model/lorgate.sv", ROOT / "benches/model_tb.sv"]

BITS = 16
PHASE_NS = stimulus.PHASE * 1e9
# the latch run's splits, as fractions of VDD; Q rises in columns 0 to 7 and falls in 8 to 15
SPLITS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 0.95]
# the cell's read current is averaged while BL falls from VDD to VDD/2, the span of a read's split
BITLINE_RAMP_NS = 1.0

# Decks that hold the whole core run with KLU at reltol 1e-3, as the read bench does. At slow the
# write deck then took 82 s of CPU against about 3.5 minutes, and its write time moved by 0.2 %.
FAST_OPTIONS = ".options reltol=1e-3 klu"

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
                    r"unable to open|^\s*warning\s*:\s*ic on non-existent node|no such vector")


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


def preamble(title):
    """The deck's title, the corner's models and parameters, and the cells as signoff gives them."""
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    return f"* lorgate model: {title}\n.include \"{header}\"\n.include \"{netlist}\"\n"


def macro_controls():
    """The column control buffers and one column's control wire, as the macro netlist has them."""
    text = MACRO.read_text()
    found = {name: re.search(rf"(?im)^xb{name}\s+{name}\s+{name}_seq\s+vdd\s+vss\s+(sg13g2_buf_\d+)\s*$", text)
             for name in ("pre_n", "wen", "sae")}
    wire = re.search(rf"(?im)^csae0\s+sae\s+vss\s+({NUMBER}f)\s*$", text)
    missing = [f"xb{name}" if name != "wire" else "csae0" for name, match in (*found.items(), ("wire", wire)) if not match]
    if missing:
        raise ModelError(f"{MACRO} has no {', '.join(missing)} in the form that the model's decks copy")
    return {name: match[1] for name, match in found.items()}, wire[1]


def checkerboard_ic(instance, skip_row=None):
    """.ic lines that start every cell of the core, row r holding 0x5555 or 0xAAAA."""
    lines = []
    for row in range(16):
        if row == skip_row:
            continue
        word = stimulus.checkerboard(row)
        for column in range(BITS):
            bit = word >> column & 1
            lines.append(f".ic v({instance}.xr{row}c{column}_q)={{{bit}*vdd}} v({instance}.xr{row}c{column}_qb)={{{1 - bit}*vdd}}")
    return "\n".join(lines)


def core_ports(instance="xcore"):
    nets = [f"bl{k}" for k in range(BITS)] + [f"blb{k}" for k in range(BITS)]
    nets += [f"wl{k}" for k in range(16)] + [f"wa{k}" for k in range(16)]
    return f"{instance} " + " ".join(nets) + " vdd 0 core"


# block runs

def deck_cell():
    return preamble("read current of one cell") + f"""
vsup vdd 0 {{vdd}}
vwl wl 0 {{vdd}}
vblb blb 0 {{vdd}}
vbl bl 0 pwl(0 {{vdd}} 0.2n {{vdd}} {0.2 + BITLINE_RAMP_NS}n {{vdd/2}})
xcell bl blb wl vdd vdd 0 q qb bitcell
.ic v(q)=0 v(qb)={{vdd}}

.control
tran 2p {0.2 + BITLINE_RAMP_NS}n
meas tran i_bl avg i(vbl) from=0.2n to={0.2 + BITLINE_RAMP_NS}n
meas tran q_end find v(q) at={0.2 + BITLINE_RAMP_NS}n
let i_read_ua = -1e6*i_bl
let q_end_v = q_end
print i_read_ua q_end_v
.endc
.end
"""


def deck_capacitance(buffers):
    """The bitline's charge from VDD to VDD/2 and the wordline's from 0 to VDD, each driven by a ramp."""
    columns = "\n".join(f"xcol{k} bl{k} blb{k} pre_n low low vdd 0 colio\nxsa{k} bl{k} blb{k} low q{k} vdd 0 sa\n"
                        f"xq{k} ql{k} q{k} vdd 0 sg13g2_inv_1\n.ic v(q{k})=0 v(xsa{k}.qbint)={{vdd}}" for k in range(BITS))
    idle = "\n".join([f"vwl{k} wl{k} 0 0" for k in range(1, 16)] + [f"vwa{k} wa{k} 0 0" for k in range(16)])
    return preamble("bitline and wordline capacitance of the core with its column circuits") + f"""
vsup vdd 0 {{vdd}}
vlow low 0 0
{core_ports()}
{idle}

* precharge until 2 ns and again from 9 ns
vpre pre_src 0 pwl(0 0 2n 0 2.05n {{vdd}} 9n {{vdd}} 9.05n 0)
xbpre pre_n pre_src vdd 0 {buffers["pre_n"]}
{columns}

* bitline 8 from VDD to VDD/2 with the precharge off, then wordline 0 from 0 to VDD
vbl8 bl8 0 pwl(0 {{vdd}} 3n {{vdd}} 5n {{vdd/2}})
vwl0 wl0 0 pwl(0 0 10n 0 12n {{vdd}})
{checkerboard_ic("xcore")}

{FAST_OPTIONS}
.control
tran 20p 15n
meas tran q_bl integ i(vbl8) from=2.8n to=7n
meas tran q_wl integ i(vwl0) from=9.8n to=15n
let c_bl_ff = 1e15*q_bl/(0.5*v(vdd)[0])
let c_wl_ff = -1e15*q_wl/v(vdd)[0]
print c_bl_ff c_wl_ff
.endc
.end
"""


def deck_control(buffers, wire, c_wl_ff):
    """The sequencer with its real loads: rowdec on lumped wordlines, control buffers, colio and sa.
    A write of row 0 at 5 ns, then a read of row 0 at 15 ns."""
    columns = "\n".join(f"xcol{k} bh bx pre_n wen low vdd 0 colio\nxsa{k} bh bx sae q{k} vdd 0 sa\n"
                        f"xq{k} ql{k} q{k} vdd 0 sg13g2_inv_1\n"
                        f"cpre_n{k} pre_n 0 {wire}\ncwen{k} wen 0 {wire}\ncsae{k} sae 0 {wire}\n"
                        f".ic v(q{k})=0 v(xsa{k}.qbint)={{vdd}}" for k in range(BITS))
    rows = "\n".join(f"cwl{k} wl{k} 0 {c_wl_ff:.4g}f\nxrs{k} wa{k} vddr{k} vdd 0 rowsupply" for k in range(16))
    wordlines = " ".join(f"wl{k}" for k in range(16)) + " " + " ".join(f"wa{k}" for k in range(16))
    # the bench's clock and reset timing: rising CLK edges every 2.5 ns from 2.5 ns, reset released at 3.75 ns
    return preamble("control timing from the CLK pin to the array") + f"""
.include "{SEQUENCER}"
vsup vdd 0 {{vdd}}
vlow low 0 0
vbh bh 0 {{vdd}}
vbx bx 0 {{vdd-0.1}}

vclk s_clk 0 pulse(0 {{vdd}} 2.475n 0.05n 0.05n 1.2n 2.5n)
vrst s_rst 0 pwl(0 0 3.725n 0 3.775n {{vdd}})
vce s_ce 0 pwl(0 0 3.475n 0 3.525n {{vdd}})
vwe s_we 0 pwl(0 0 3.475n 0 3.525n {{vdd}} 13.475n {{vdd}} 13.525n 0)
xbclk clk s_clk vdd 0 sg13g2_buf_2
xbrst rst_n s_rst vdd 0 sg13g2_buf_1
xbce ce s_ce vdd 0 sg13g2_buf_1
xbwe we s_we vdd 0 sg13g2_buf_1
xba a low vdd 0 sg13g2_buf_1

xseq clk rst_n ce we pre_n_seq wlen waen wen_seq sae_seq vdd 0 sequencer
xdec a a a a wlen waen {wordlines} vdd 0 rowdec
{rows}
xbpre_n pre_n pre_n_seq vdd 0 {buffers["pre_n"]}
xbwen wen wen_seq vdd 0 {buffers["wen"]}
xbsae sae sae_seq vdd 0 {buffers["sae"]}
{columns}

{FAST_OPTIONS}
.control
tran 20p 22n
let half = 0.5*v(vdd)[0]
meas tran t_wa_on trig v(clk) val=$&half fall=1 td=6n targ v(wa0) val=$&half rise=1 td=6n
meas tran t_wen_on trig v(clk) val=$&half rise=1 td=7n targ v(wen) val=$&half rise=1 td=7n
meas tran t_wen_off trig v(clk) val=$&half rise=1 td=9.5n targ v(wen) val=$&half fall=1 td=9.5n
meas tran t_wa_off trig v(clk) val=$&half fall=1 td=11n targ v(wa0) val=$&half fall=1 td=11n
meas tran t_wl_on trig v(clk) val=$&half rise=1 td=17n targ v(wl0) val=$&half rise=1 td=17n
meas tran t_wl_off trig v(clk) val=$&half fall=1 td=18.5n targ v(wl0) val=$&half fall=1 td=18.5n
meas tran t_sae trig v(clk) val=$&half rise=1 td=19.5n targ v(sae) val=$&half rise=1 td=19.5n
let t_wa_on_ns = 1e9*t_wa_on
let t_wa_off_ns = 1e9*t_wa_off
let t_wl_on_ns = 1e9*t_wl_on
let t_wl_off_ns = 1e9*t_wl_off
let t_wen_on_ns = 1e9*t_wen_on
let t_wen_off_ns = 1e9*t_wen_off
let t_sae_ns = 1e9*t_sae
print t_wa_on_ns t_wa_off_ns t_wl_on_ns t_wl_off_ns t_wen_on_ns t_wen_off_ns t_sae_ns
.endc
.end
"""


def deck_latch(buffers, wire, c_bl_ff):
    """Sixteen latches on one SAE buffer, each on bitlines that start split by one of SPLITS."""
    lines = []
    for k in range(BITS):
        fraction = SPLITS[k % len(SPLITS)]
        rising = k < len(SPLITS)
        high, low = ("bl", "blb") if rising else ("blb", "bl")
        lines += [f"xsa{k} bl{k} blb{k} sae q{k} vdd 0 sa", f"xq{k} ql{k} q{k} vdd 0 sg13g2_inv_1",
                  f"csae{k} sae 0 {wire}", f"cbl{k} bl{k} 0 {c_bl_ff:.4g}f", f"cblb{k} blb{k} 0 {c_bl_ff:.4g}f",
                  f".ic v({high}{k})={{vdd}} v({low}{k})={{vdd*{1 - fraction:.4f}}}",
                  f".ic v(q{k})={{{0 if rising else 1}*vdd}} v(xsa{k}.qbint)={{{1 if rising else 0}*vdd}}"]
    measures = "\n".join(f"meas tran t_q{k} trig v(sae) val=$&half rise=1 targ v(q{k}) val=$&half {'rise' if k < len(SPLITS) else 'fall'}=1"
                         for k in range(BITS))
    delays = " ".join(f"t_q{k}_ns" for k in range(BITS))
    lets = "\n".join(f"let t_q{k}_ns = 1e9*t_q{k}" for k in range(BITS))
    body = "\n".join(lines)
    return preamble("sense latch delay against the bitline split") + f"""
vsup vdd 0 {{vdd}}
* The sequencer's SAE flop drives the column buffer; a kit buf_1 stands in for its output stage.
vsae s_sae 0 pwl(0 0 1n 0 1.05n {{vdd}})
xbs sae_seq s_sae vdd 0 sg13g2_buf_1
xbsae sae sae_seq vdd 0 {buffers["sae"]}
{body}

.control
tran 10p 4n
let half = 0.5*v(vdd)[0]
{measures}
{lets}
print {delays}
.endc
.end
"""


def deck_write(buffers, wire):
    """Row 0 of the core written through rowdec and colio: the row supply's level and the cells' write time."""
    word = stimulus.checkerboard(0, inverse=True)
    columns = "\n".join(f"xcol{k} bl{k} blb{k} pre_n wen d{k} vdd 0 colio\ncpre_n{k} pre_n 0 {wire}\ncwen{k} wen 0 {wire}\n"
                        f"xbd{k} d{k} {'one' if word >> k & 1 else 'zero'} vdd 0 sg13g2_buf_1" for k in range(BITS))
    first = "\n".join(f".ic v(xcore.xr0c{k}_q)={{{1 - (word >> k & 1)}*vdd}} v(xcore.xr0c{k}_qb)={{{word >> k & 1}*vdd}}"
                      for k in range(BITS))
    crossings = "\n".join(f"meas tran t_flip{k} when v(xcore.xr0c{k}_q)=v(xcore.xr0c{k}_qb) cross=1 td=3n" for k in range(BITS))
    latest = "t_flip0"
    for k in range(1, BITS):
        latest = f"max({latest}, t_flip{k})"
    wordlines = " ".join(f"wl{k}" for k in range(16)) + " " + " ".join(f"wa{k}" for k in range(16))
    # phase 0 from 0.75 ns: precharge, and WA at its middle; phase 1 from 3.25 ns: WL and WEN
    return preamble("write of one row with its row supply lowered") + f"""
vsup vdd 0 {{vdd}}
vzero zero_src 0 0
vone one_src 0 {{vdd}}
xbzero zero zero_src vdd 0 sg13g2_buf_1
xbone one one_src vdd 0 sg13g2_buf_1
vpre s_pre 0 pwl(0 0 3.25n 0 3.3n {{vdd}})
vwaen s_waen 0 pwl(0 0 2n 0 2.05n {{vdd}} 7n {{vdd}} 7.05n 0)
vwlen s_wlen 0 pwl(0 0 3.25n 0 3.3n {{vdd}} 5.75n {{vdd}} 5.8n 0)
vwen s_wen 0 pwl(0 0 3.25n 0 3.3n {{vdd}} 5.75n {{vdd}} 5.8n 0)
xbpre pre_n_seq s_pre vdd 0 sg13g2_buf_1
xbwaen waen s_waen vdd 0 sg13g2_buf_1
xbwlen wlen s_wlen vdd 0 sg13g2_buf_1
xbwen wen_seq s_wen vdd 0 sg13g2_buf_1
xbpre_n pre_n pre_n_seq vdd 0 {buffers["pre_n"]}
xbwen_col wen wen_seq vdd 0 {buffers["wen"]}

xdec zero zero zero zero wlen waen {wordlines} vdd 0 rowdec
{core_ports()}
{columns}
{checkerboard_ic("xcore", skip_row=0)}
{first}

{FAST_OPTIONS}
.control
tran 20p 9n
let half = 0.5*v(vdd)[0]
meas tran wa_rise when v(wa0)=$&half rise=1
meas tran wl_rise when v(wl0)=$&half rise=1
meas tran wen_rise when v(wen)=$&half rise=1
let t_assist = wa_rise + 2.5e-9
meas tran vddr_assist find v(xcore.vddr0) at=$&t_assist
{crossings}
let start = max(wl_rise, wen_rise)
let flipped = {latest}
let t_write_ns = 1e9*(flipped - start)
let vddr_assist_v = vddr_assist
print t_write_ns vddr_assist_v
.endc
.end
"""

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


# parameters

def block_parameters(folder):
    """The model's parameters at this corner, from the block runs in folder."""
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise ModelError("SIGNOFF_VDD must give the corner's supply")
    buffers, wire = macro_controls()

    cell = ngspice(deck_cell(), folder / "cell", ["i_read_ua", "q_end_v"])
    if cell["i_read_ua"] <= 0 or cell["q_end_v"] > vdd / 2:
        raise ModelError(f"the cell read run gave {cell['i_read_ua']} uA with q at {cell['q_end_v']} V")
    capacitance = ngspice(deck_capacitance(buffers), folder / "capacitance", ["c_bl_ff", "c_wl_ff"])
    if min(capacitance.values()) <= 0:
        raise ModelError(f"the capacitance run gave {capacitance}")
    names = ["t_wa_on_ns", "t_wa_off_ns", "t_wl_on_ns", "t_wl_off_ns", "t_wen_on_ns", "t_wen_off_ns", "t_sae_ns"]
    control = ngspice(deck_control(buffers, wire, capacitance["c_wl_ff"]), folder / "control", names)
    latch = ngspice(deck_latch(buffers, wire, capacitance["c_bl_ff"]), folder / "latch", [f"t_q{k}_ns" for k in range(BITS)])
    write = ngspice(deck_write(buffers, wire), folder / "write", ["t_write_ns", "vddr_assist_v"])

    splits = [fraction * vdd for fraction in SPLITS]
    rise = fit_latch(splits, [latch[f"t_q{k}_ns"] for k in range(len(SPLITS))])
    fall = fit_latch(splits, [latch[f"t_q{k}_ns"] for k in range(len(SPLITS), BITS)])
    parameters = {
        "VDD_V": vdd,
        "I_READ_UA": cell["i_read_ua"], "C_BL_FF": capacitance["c_bl_ff"], "C_WL_FF": capacitance["c_wl_ff"],
        **{name.upper(): value for name, value in control.items()},
        "T_SAT_RISE_NS": rise[0], "TAU_RISE_NS": rise[1], "S_REF_RISE_V": rise[2],
        "T_SAT_FALL_NS": fall[0], "TAU_FALL_NS": fall[1], "S_REF_FALL_V": fall[2],
        "SPLIT_MIN_V": min(splits),
        "T_WRITE_NS": write["t_write_ns"], "VDDR_ASSIST_V": write["vddr_assist_v"],
    }
    fit = {"latch_fit_rise_ps": 1e3 * rise[3], "latch_fit_fall_ps": 1e3 * fall[3]}
    return parameters, fit


def write_package(parameters, path, corner):
    """The package lorgate_corner that the model imports, one real per parameter."""
    lines = [f"// lorgate model parameters at corner {corner}, written by lorgate.model from its block runs",
             "package lorgate_corner;"]
    lines += [f"    localparam real {name} = {value:.6g};" for name, value in parameters.items()]
    lines.append("endpackage")
    Path(path).write_text("\n".join(lines) + "\n")


# model read

def plan_text(plan):
    """plan.txt for benches/model_tb.sv from a stimulus plan: timing in ns, then 'op address data'."""
    codes = {"idle": 0, "read": 1, "write": 2}
    accesses = plan["accesses"]
    head = [plan["phase"], plan["first_edge"], stimulus.SETUP, plan["reset_release"], plan["stop"]]
    lines = [" ".join(f"{value * 1e9:.4f}" for value in head) + f" {len(accesses)}"]
    lines += [f"{codes[access['op']]} {access['address']} {access['data']}" for access in accesses]
    return "\n".join(lines) + "\n"


def model_events(text):
    """Q events {bit: [(time_ns, value)]}, the sense events [(time_ns, split_v)] and the stop time of a model run."""
    events = {bit: [] for bit in range(BITS)}
    senses, stop = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("q", "sense", "done"):
            continue
        try:
            if words[0] == "q" and len(words) == 4 and words[2] in ("0", "1", "x", "z"):
                events[int(words[1])].append((float(words[3]), words[2]))
            elif words[0] == "sense" and len(words) == 3:
                senses.append((float(words[1]), float(words[2])))
            elif words[0] == "done" and len(words) == 2:
                stop = float(words[1])
            else:
                raise ValueError(line)
        except (ValueError, KeyError):
            raise ModelError(f"the model run printed a garbled line: {line!r}") from None
    if stop is None:
        raise ModelError("the model run did not finish (no 'done' line)")
    return events, senses, stop


def model_access(text, phase1_ns, word, phase_ns=PHASE_NS):
    """(access in ns, split in V) of the timed read: from its phase-1 edge to the last Q bit that takes its
    value of word, and the split at its SAE. Every bit must move to its value and keep it for two phases."""
    events, senses, stop = model_events(text)
    end = phase1_ns + 2 * phase_ns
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
    return max(times) - phase1_ns, fired[0]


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
    lines = READ_DECK.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and match[1] == "cells/core.spice":
            continue
        body.append(f'.include "{ROOT / match[1]}"' if match else line)
    ngspice(preamble("the read bench on transistors") + "\n".join(body), folder, [])
    try:
        return read.measure(folder, READ_PLAN)
    except waves.WaveError as error:
        raise ModelError(f"transistor read: {error}") from None


def errors(model_ns, transistor_ns, phase_ns=PHASE_NS):
    """Error of the model's access against the transistors', in percent, on the whole access and on the
    circuit's own part of it (the access less one phase of clock)."""
    if transistor_ns <= phase_ns:
        raise ModelError(f"the transistor access {transistor_ns} ns is not longer than the {phase_ns} ns phase")
    return {"access_error_pct": 100 * abs(model_ns - transistor_ns) / transistor_ns,
            "circuit_error_pct": 100 * abs(model_ns - transistor_ns) / (transistor_ns - phase_ns)}


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner or not folder.is_dir():
            raise ModelError("SIGNOFF_DIR and SIGNOFF_CORNER must name the run folder and the corner")
        plan = waves.plan(READ_PLAN, "read", lambda plan: plan)
        timed = plan["timed"]

        parameters, fit = block_parameters(folder)
        package = folder / "lorgate_corner.sv"
        write_package(parameters, package, corner)
        model_ns, split_v = model_access(run_model(folder / "model", package, plan), timed["phase1"] * 1e9, timed["word"])
        measured = transistor_read(folder / "read")
    except (ModelError, waves.WaveError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    figures = errors(model_ns, measured["t_access_ns"])
    figures |= {"t_access_model_ns": model_ns, "t_access_ns": measured["t_access_ns"],
                "split_model_mv": 1e3 * split_v, "split_mv": measured["split_mv"], **fit}
    figures |= {name.lower(): value for name, value in parameters.items()}
    waves.report(figures)


if __name__ == "__main__":
    main()
