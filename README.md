# lorgate

lorgate is a 16-word by 16-bit retention SRAM macro in IHP SG13G2, built from sg13_lv devices
alone, for the sequencer of a power-management chip. It writes and reads from 1.0 V to 1.32 V and
-40 C to 85 C, one access every 10 ns (four phases of a 400 MHz clock), and holds its data with the
clock stopped. The 6T cell is sized for read stability alone. Writes succeed because each row's
pull-up sources sit on a row supply VDDR, which a driver lowers to a clamp level while that row is
written (pull-up write gating). The main figure is the write margin of the worst cell under
mismatch.

```
  CLK RST_N CE WE          A0..A3
        |                    |
  +-----v-----+  WLEN   +----v---+  WL0..15   +-------------------------+
  | sequencer |  WAEN   | rowdec |----------->| core                    |
  | kit cells |-------->|        |  WA0..15   | 16 x 16 bitcells        |
  +-----------+         +--------+----------->| 16 rowsupply, VDDR0..15 |
     | PRE_N, WEN, SAE                        +-------------------------+
     |                                             | BL0..15, BLB0..15
     |      D0..D15 --->+--------------------------v-------+
     +----------------->| 16 colio: precharge, equalize,   |
     |                  | write drivers                    |
     |                  +----------------------------------+
     +----------------->| 16 sa: StrongARM and SR latch    |---> Q0..Q15
                        +----------------------------------+
```

An access takes four phases of 2.5 ns. CE and WE are sampled on the phase-0 edge. In phase 0 the
bitlines are precharged and the address decoded, and a write lowers the selected row's VDDR. In
phase 1 the wordline rises, and a write turns on the column write drivers. A read's wordline falls
again from the falling CLK edge in the middle of phase 1, so that it is off before SAE fires the
sense latches at the phase-2 edge. A write's wordline falls at the phase-2 edge, and VDDR returns
to VDD in the middle of phase 2. Phase 3 precharges. The first rising CLK edge after RST_N rises starts phase 0, and RST_N must rise at
least 0.5 ns before it. A, D, CE and WE must be stable from 0.5 ns before the phase-0 edge to
1.0 ns after the phase-3 edge. With CE low the macro sits in retention: bitlines float, every WL
and WA is low and every VDDR is at VDD.

The row supply differs from the first plan. The clamp diode sits on top, with its gate and drain
on VDDR, and the switch (gate WA) below it with its source on VSS. With the switch on top, VDDR
did not drop at slow, 1.0 V, -40 C (see the design review).

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 400 MHz phase clock |
| RST_N | in | reset, low active; the first rising CLK edge after it rises is phase 0 |
| CE | in | access enable, sampled at phase 0; low keeps the macro in retention |
| WE | in | write (high) or read (low), sampled at phase 0 |
| A0..A3 | in | word address |
| D0..D15 | in | write data |
| Q0..Q15 | out | read data, held between reads |
| VDD, VSS | supply | 1.0 V to 1.32 V |

## Results

Every figure below is from the schematic, as no layout is drawn yet. "Sign-off" names the
`signoff run signoff/lorgate.toml` in `bash .ci/run` of 2026-12-25 on a clean clone of commit
a7ae5dd, and `sim`
stands for `signoff sim signoff/lorgate.toml` with the bench and corner that follow. The limits
are the specification's, in `signoff/lorgate.limits.toml`. Corners: typical (tt, 1.2 V, 27 C),
slow (ss, 1.0 V, -40 C), fast (ff, 1.32 V, 85 C), sf_cold (sf, 1.0 V, -40 C) and fs_hot
(fs, 1.0 V, 85 C).

| Row | Corner | Limit | Figure | Run |
|---|---|---|---|---|
| write_trip, I_W with assist, 200 samples | slow | sigma/mean 0.2 at most | 0.107 (mean over sigma 9.38), mean 31.76 uA | sign-off |
| I_W without assist, 200 samples (reported) | slow | none | mean 32.15 uA, sigma 3.44 uA (9.35) | sign-off |
| read_snm, 200 samples | fast, 1.0 V | sigma/mean 0.2 at most | 0.106 (mean over sigma 9.44), mean 118.5 mV | sign-off |
| read_snm_sigma_typical (stretch) | typical | 20 mV at most | 12.4 mV | sign-off |
| bitline_split over latch_offset_sigma | slow | 6 at least | 1053 mV over 9.34 mV (100 samples), 112.7 | sign-off |
| read_access | slow | 4.0 ns at most | 3.76 ns | sign-off |
| hold_leakage | fast | 1.5 nA a bit at most | 1.245 nA | sign-off; `sim hold --corner fast --samples 0` |
| energy, one write and one read | typical | 8 pJ at most | 6.71 pJ | sign-off |
| function_typical | typical | 512 bits | 512 | sign-off |
| function_corners | every corner at 1.0 V and 1.32 V | 512 bits | 512 at all ten points | sign-off |
| cell_vmin (stretch), 200 samples | slow, 0.9 V | every sample | 200 of 200 | sign-off |
| assist_level, VDDR 2.5 ns into a write | every corner | 0.30 V to 0.70 V | 0.410 V (fast) to 0.602 V (slow) | `sim ncurve --samples 0` at each corner |

The write assist adds little to I_W at slow. The N-curve's minimum after the trip point sits at
the trip point itself, where the lowered VDDR changes the current little (31.4 uA with assist,
31.8 uA without, in `sim ncurve --corner slow --samples 0`). At q = VDD the assist raises the
current from 37.3 uA to 42.9 uA. The long pull-ups (L = 0.30 um, chosen for hold leakage) already
let the cell write at slow. The assist's level is the project's own row assist_level.

The specification measures read_access and bitline_split on the extracted core. Until the core is
drawn they are measured on the schematic core, with estimated wire loads. Every row with a
transistor bench is met. The rows whose bench is not built yet, and the parts not built yet, are
listed in `signoff/pending`, which CI prints: the layout of the core and the extracted read path,
our own rule checks, the real-number model, the sequencer's own bench and reset test, its
OpenROAD flow, the datasheet and the planted faults.

## Set-up and use

The tools come with the machine: ngspice, Yosys (with read_slang), Magic, netgen and KLayout
(which signoff runs for DRC, LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that this project needs. The Python packages (numpy, pytest, gdstk
and klayout) are in `requirements.txt`. Set up with:

```
python3 -m pip install -r requirements.txt
make build
```

`make build` types out the core netlist, synthesizes the sequencer to sg13g2_stdcell and turns
it into a SPICE subcircuit of the kit's cells, writes the stimulus, and draws the core's layout
into `build/gds/core.gds`. It stops at once with a message when `PDK_ROOT` does not hold
`ihp-sg13g2`.

The main job runs the whole macro in transistors at typical (tt, 1.2 V, 27 C), with the extracted
core, writing a checkerboard and its inverse and reading each word back twice (512 bits):

```
make macro
```

It runs for about 35 minutes on one core and prints where its result goes: each run is kept in
its own folder `build/runs/macro-DATE-TIME/` (deck, log, `sim.log` and the table `macro.txt`), so a
second run does not erase the first. The run is at the typical corner alone, so it says nothing
about the row function_corners, which only `signoff run` judges. A post script measures any kept
run again, for example `python3 -m lorgate.macro build/runs/macro-20261225-181500`.

The tests, as CI runs them (unit tests, our own check of the kit's rules LU.b and wide-metal
spacing on the core's GDS, `signoff run` on every configuration in `signoff/` side by side, then
the open items):

```
make check
```

`bash .ci/run` installs what it needs and then runs `make check` from a clean build. Only a run
whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict
is SIGNOFF OPEN.

Two longer jobs run outside CI. `make crossings` runs each block's shortest bench at the 16
crossings of the specification's ranges and writes `doc/crossings.rst`. `make layout-png` draws
the pictures of the core and the bitcell in `doc/`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file: bitcell, rowsupply, core (typed out by `gen_core.py`), rowdec, colio, sa, and the macro (typed out by `gen_lorgate.py`) |
| rtl/ | the sequencer in SystemVerilog and its Yosys script |
| benches/ | ngspice decks, one a bench; hold, corehold, energy and retention are typed out by `gen_benches.py`, the crossings configuration by `gen_crossings.py` |
| layout/ | the core's layout, drawn by `core.py` with gdstk (`make layout` writes build/gds/core.gds), `plot.py` for the pictures in doc/, and `rules.py`, our own check of LU.b and the wide-metal spacing |
| lorgate/ | measurements, stimulus generator, and the sequencer netlist converter |
| sizing/ | sizing sweeps; `make leakage` and `make gmid` write the tables in doc/ |
| doc/ | design review, design notes, range crossings, leakage and gm/ID tables, layout pictures |
| signoff/ | sign-off configuration, the locked limits, and the open items |
| tests/ | unit tests of the measurements and generators, with their inputs in tests/cases/ |
