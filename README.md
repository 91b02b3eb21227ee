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
     |  |  |  RDEN        ^    | RWL     +--->|                         |
     |  |  |      RDONE_N |    v         |    +-------------------------+
     |  |  +------------>+---------+     |         | BL0..15, BLB0..15
     |  |                | replica |--- SAE ---+   |
     |  |                +---------+     |     |   |
     |  |  BIAS   +-----------+  VDDH    |     |   |
     |  +-------->| arrayhead |----------+     |   |
     |            +-----------+                |   |
     | PRE_N, WEN   D0..D15 --->+--------------|---v-------------+
     +------------------------->| 16 colio: precharge, equalize, |
     |                          | write drivers                  |
     |                          +--------------|-----------------+
     +------------------------->| 16 sa: StrongARM and SR latch  |---> Q0..Q15
                                +--------------------------------+
```

An access takes four phases of 2.5 ns. CE and WE are sampled on the phase-0 edge. In phase 0 the
bitlines are precharged and the address decoded, and a write lowers the selected row's VDDR from
the phase-0 edge on. In
phase 1 the wordline rises, and a write turns on the column write drivers. A read ends by itself:
a replica column, whose replica wordline rises with the selected one, discharges a replica bitline
through four replica cells, turns the wordline off once that bitline trips, and fires the sense
latches once the replica wordline is low. So SAE can't rise while a read wordline is on, whatever
the supply, the temperature or the CLK duty cycle, and Q updates 1.1 ns (fast) to 3.4 ns (slow)
after the phase-1 edge. A write's wordline falls at the phase-2 edge, and VDDR returns to VDD in
the middle of phase 2. Phase 3 precharges. The first rising CLK edge after RST_N rises starts
phase 0, and RST_N must rise at least 0.5 ns before it. A, D, CE and WE must be stable from 1.5 ns
before the phase-0 edge to 1.0 ns after the phase-3 edge, so at 400 MHz they change once an
access, 1.0 ns after its phase-3 edge, as every bench changes them. A setup of 0.5 ns is not
enough at slow (ss, 1.0 V, -40 C), where a write whose WE rises that late is taken as a read.
With CE low the macro sits in retention:
bitlines float, every WL and WA is low, and the sequencer's BIAS turns the array header off, so
every row rests at the retention bias, a leg's drop below VDD. The phase-0 edge of the next access
turns the array header on, and every row is back at VDD a phase later, when the wordline rises.
CLK is high for 40 % to 60 % of its period.

The row supply differs from the first plan. The clamp diode sits on top, with its gate and drain
on VDDR, and the switch (gate WA) below it with its source on VSS. With the switch on top, VDDR
did not drop at slow, 1.0 V, -40 C (see the design review). A weak PMOS diode from VDD, the leg,
gives the lowered level a DC point, so VDDR stays above 0.30 V however long WA is held high. The
clamp (a 0.9 um diode over a 1.5 um switch) and WA from the phase-0 edge take VDDR below 0.7 VDD
before the wordline rises, where a write's floating bitlines feed VDDR through the written cells.
The headers of the row supplies take their source from one rail, VDDH, which the array header
connects to VDD while an access runs.

The cell is sized for read stability: pull-down 0.40/0.13 um, access 0.20/0.13 um and pull-up
0.15/0.13 um (W/L), drawn 3.39 um by 1.91 um. The strong pull-up raises the read SNM and fights the
write at sf_cold, where the NMOS is weak against the PMOS, and there the assist restores what it
takes from I_W. It also leaks three times what a pull-up at L = 0.30 um leaks, and the retention
bias buys that back. `doc/cell_sizing.rst` records every sizing tried, with its figures.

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

Every figure below assumes each Q loaded by one sg13g2_inv_1, as in every bench.

## Results

Every figure below names its run. "CI" is `bash .ci/run` of 2026-12-28 on a clean clone of commit
d045b8a, which ran `signoff run signoff/lorgate.toml` and `signoff run signoff/core.toml`; `sim`
stands for `signoff sim signoff/lorgate.toml` with the bench and corner that follow. The limits are
the specification's, in `signoff/lorgate.limits.toml` and `signoff/core.limits.toml`; rows marked
"project" are the project's own, in `signoff/lorgate.toml`. Corners: typical (tt, 1.2 V, 27 C),
slow (ss, 1.0 V, -40 C), fast (ff, 1.32 V, 85 C), sf_cold (sf, 1.0 V, -40 C) and fs_hot (fs, 1.0 V,
85 C). The datasheet, `doc/datasheet.rst`, carries the figures of the same CI run.

The macro's kit cells are now simulated from the kit's own layouts, extracted, and the sequencer has
eight flops where it had eleven. Against CI on 1d4e62c, which simulated the kit's plain SPICE, these
figures moved. Energy went from 7.93 to 7.51 pJ: with the extracted kit cells and eleven flops it
had been 8.28 pJ, over its limit (design notes). read_access went from 3.40 to 3.39 ns at slow, WL
off to SAE at fast from 158 to 143 ps, and precharge off to WL at fast from 58.5 to 41.6 ps.
retention_leakage fell from 6.40 to 6.04 nA a bit, the sequencer's share from 353 to 263 nA. The
model's errors rose a little, read access to 2.19 % to 4.07 % and the split to 6.76 % at most.
flow_slack_slow went from 0.050 to 0.052 ns and flow_slack_fast from 0.181 to 0.163 ns.
core_hold_leakage read 1.101 nA against 1.099 nA, though neither the core nor its bench changed. The
cell, row and column benches do not hold the sequencer, and their figures did not move.

The column "Source" says what was simulated. "Extracted core" is the drawn core (`layout/core.py`),
extracted by Magic with its wire capacitance (840 fF, no wire resistance), inside a macro whose row
decoder, array header, column circuits and sense latches are still their schematics; signoff's own
table calls these rows "met on the schematic" for that reason. The macro's kit cells, the
sequencer's synthesized cells and the three column buffers, are the kit's own layouts, extracted
with their wire capacitance (`parasitics = "c"` in `signoff/lorgate.toml`), in every bench; the wire
between the sequencer's cells is not included, since the synthesized netlist has none. "Schematic
cell" is a bench of one schematic cell (ncurve, butterfly), "schematic row" one row of schematic
cells with its row supply (biashold), and "schematic column" one column of schematic cells with its
column circuits and sense latch (cellrw); ncurve, biashold and cellrw add the extracted wire of the
bitlines, wordline and row supply as capacitors. "Model" is the real-number model,
`model/lorgate.sv`, with its parameters from block runs at the same corner, which now take the new
cell's read current and capacitances (21.7 uA and 19.6 fF of bitline at slow). The logic rows run
the sequencer's RTL inside the model in Icarus, and the flow rows read the routed sequencer with its
extracted parasitics.

| Row | Corner | Limit | Figure | Source | Run |
|---|---|---|---|---|---|
| write_trip, I_W with assist, 200 samples | slow | sigma/mean 0.2 at most | 0.103 (mean over sigma 9.70), mean 29.98 uA | schematic cell | CI |
| I_W without assist, 200 samples (reported) | slow | none | mean 29.59 uA, sigma 3.39 uA (8.72) | schematic cell | CI |
| cell_write_slow (project), I_W with assist | slow | mean over sigma 9 at least | 9.70 | schematic cell | CI |
| cell_write_sf_cold (project), I_W with assist | sf_cold | mean over sigma 9 at least | 10.48 | schematic cell | CI |
| assist_gain_sf_cold (project), what the assist adds to the nominal I_W | sf_cold | 10 % at least | 14.7 % | schematic cell | CI |
| read_snm, 200 samples | fast, 1.0 V | sigma/mean 0.2 at most | 0.0543 (mean over sigma 18.4), mean 178.4 mV | schematic cell | CI |
| cell_read_snm (project) | fast, 1.0 V | mean over sigma 12 at least | 18.4 | schematic cell | CI |
| read_snm_sigma_typical (stretch) | typical | 20 mV at most | 9.73 mV | schematic cell | CI |
| split_over_offset: bitline_split over latch_offset_sigma | slow | 6 at least | 914.7 mV over 7.62 mV (100 samples), 120.0 | split: extracted core; offset: schematic latch | CI |
| read_access | slow | 4.0 ns at most | 3.39 ns | extracted core | CI |
| hold_leakage, idle with the retention bias | fast | 1.5 nA a bit at most | 1.329 nA | extracted core | CI |
| core_hold_leakage (`signoff/core.toml`) | typical, slow, fast | 1.5 nA a bit at most | 1.101 nA at fast | extracted core | CI |
| energy, one write and one read, each Q loaded by one sg13g2_inv_1, as in every bench | typical | 8 pJ at most | 7.51 pJ | extracted core | CI |
| function_typical | typical | 512 bits | 512 | extracted core | CI |
| function_corners | every corner at 1.0 V and 1.32 V | 512 bits | 512 at all ten points | extracted core | CI |
| cell_vmin (stretch), 200 samples | slow, 0.9 V | every sample | 200 of 200 | schematic column | CI |
| assist_level, VDDR 2.5 ns into a write | every corner | 0.30 V to 0.70 V | 0.400 V (fs_hot) to 0.534 V (slow) | schematic cell | CI |
| write_vddr_min, least VDDR from WL on to WA off in a whole-row write | every corner | 0.30 V at least | 0.329 V (fs_hot) to 0.433 V (typical) | model's write run, extracted core | CI |
| write_vddr_max, greatest VDDR from WL on to WA off, share of VDD | every corner | 0.70 at most | 0.511 (fast) to 0.656 (slow) | model's write run, extracted core | CI |
| row_supply_dc_point, least VDDR with WA held high for 100 ns | every corner | 0.30 V at least | 0.368 V (fs_hot) to 0.483 V (sf_cold) | extracted core | CI |
| row_supply_wake (project), least VDDR of the unwritten rows a phase after BIAS falls, share of VDD | every corner | 0.95 at least | 0.989 (slow) to 1.000 (fast) | extracted core | CI |
| bias_keeps_data (project), cells of a row that keep their data at the retention bias, 200 samples | typical (see below) | 16 in every sample | 16 in all 200 | schematic row | CI |
| bias_hold_snm (project), hold SNM at the retention bias, 200 samples | typical (see below) | mean over sigma 6 at least | 56.2 | schematic row | CI |
| write_mismatch_sf_cold, 200 samples | sf_cold | every sample | 200 of 200 | schematic column | CI |
| read_wl_before_sae, WL off to SAE | every corner | 0 ps at least | 143 ps (fast) to 516 ps (slow) | extracted core | CI |
| read_wl_before_sae_0v9 | slow, 0.9 V | 0 ps at least | 801 ps | extracted core | CI |
| read_wl_before_sae_duty, CLK high 40 % and 60 % | slow | 0 ps at least | 518 ps and 520 ps | extracted core | CI |
| read_column_holds, least q - qb of the read columns' 256 cells after a read | every corner | 80 % of VDD at least | 99.99 % (fast) to 100.2 % | extracted core | CI |
| read_precharge_before_wl, precharge off to WL | every corner | 0 ps at least | 41.6 ps (fast) to 171 ps (slow) | extracted core | CI |
| cell_read_fs_hot, 200 samples | fs_hot | every sample | 200 of 200 | schematic column | CI |
| retention_leakage (stretch), whole macro | fast | 1.5 nA a bit at most | 6.04 nA, **missed** | extracted core | CI |
| model_read_access, model against transistors | every corner | 15 % at most | 2.19 % (fast) to 4.07 % (slow) | model and extracted core | CI |
| model_circuit_access, WL rising to the last Q | every corner | 10 % at most | 2.77 % (fast) to 4.55 % (sf_cold) | model and extracted core | CI |
| model_bitline_split, slowest column at 30 % of VDD | every corner | 15 % at most | 2.61 % (sf_cold) to 6.76 % (slow) | model and extracted core | CI |
| logic_bench, failed checks | typical | 0 | 0 | model with the sequencer's RTL | CI |
| logic_reset, unknown outputs after reset | typical | 0 | 0 | model with the sequencer's RTL | CI |
| flow_route, DRC violations | flow | 0 | 0 | routed sequencer | CI |
| flow_slack_slow, worst setup or hold slack | kit slow Liberty (1.08 V, 125 C) | 0 ns at least | 0.052 ns | routed sequencer, extracted | CI |
| flow_slack_fast | kit fast Liberty (1.32 V, -40 C) | 0 ns at least | 0.163 ns | routed sequencer, extracted | CI |
| flow_derate | flow | 5 % at least | 5 % | routed sequencer | CI |

The two bias rows name no corner, and the sign-off runs a sampled row without corners at typical
alone, so CI judged them there only. `sim biashold --corner typical,slow,fast,sf_cold,fs_hot
--samples 200` on commit 1d4e62c ran them at every corner: every cell of all 1,000 samples keeps its
data, the rows rest at 0.699 V (fs_hot) to 1.139 V (fast), and the hold SNM there is 229 mV or
more, with mean over sigma 26.2 at fs_hot, 34.5 at slow and 52 to 56 elsewhere. The rows' corners
are listed in `signoff/pending` until the configuration names them.

The core itself (`signoff run signoff/core.toml` in CI) is clean in the kit's DRC, matches its
schematic in LVS (1,600 devices, 67 ports with VDDH), takes 1,898 um2, and its planted layout fault
(one pull-up on VDD) fails LVS. The cell sized for read stability is drawn 3.39 um along WL, 0.2 um
wider than before for its 0.40 um pull-down, and the row supplies' headers meet on a VDDH strap
along the column. Extraction of the redrawn core (`signoff run signoff/core.toml --only
drc,lvs,pex` on commit 1d4e62c's layout) against the core before it:

| Net | Redrawn core | Before |
|---|---|---|
| BL0 | 8.25 fF | 8.38 fF |
| WL0 | 18.80 fF | 18.50 fF |
| VDDR of row 0 | 21.59 fF | 21.28 fF |
| VDDH | 10.31 fF | none |
| all wiring | 839.5 fF | 825.5 fF |

In CI the clamp-diode fault of the row supply fails assist_level (1.28 V at fast), a buf_1 in
place of the SAE column buffer fails read_access (4.40 ns at slow), RDEN decoded from phase 1 alone
fails logic_bench (502 failed checks), and the falling-edge WAEN flop without its reset fails
logic_reset (19 outputs off the retention state in reset).

The model's read access is within 4.1 % of the transistors' at every corner, the circuit's own
part from the wordline's rise to the last Q within 4.6 %, and its bitline split within 6.8 %. A
model of typical constants missed all three at fast (design review, D5). The sequencer's flow
slack comes from the kit's slow and fast Liberty, since the kit has none at 1.0 V, -40 C. Its DRC
count adds the detailed router's violations and the kit's KLayout deck on the final GDS without
its density rules, which bind a whole chip after fill (the bare block fails all 15 of them). The
flow's own `make lvs` fails as installed and is not run.

retention_leakage is the project's own stretch row, and it is missed. The specification's
hold_leakage counts the core and its column circuits only, and is met. With CE low the whole macro
draws 1,547 nA at fast, 85 C, 1.32 V: the core 281 nA with every row at the retention bias, column
circuits 58 nA, sense latches 308 nA, row decoder 417 nA, replica column 65 nA, column buffers
155 nA and the sequencer 263 nA (bench `retention` in CI). The periphery is built of the kit's
standard devices and cells with no power gating.

The assist carries the write where the cell's strong pull-up fights it. I_W from the nominal
N-curve, on the schematic cell with the row's extracted VDDR wire, from `sim ncurve --corner C
--samples 0` with the cells and benches of commit 1d4e62c (slow at 0.9 V with `--at vdd=0.9`). With
assist the curve is taken with VDDR held at the level that the row supply reaches 2.5 ns into a
write of the same cell:

| Corner | VDDR 2.5 ns into a write | I_W without assist | I_W with assist | Assist adds |
|---|---|---|---|---|
| sf_cold (sf, 1.0 V, -40 C) | 0.517 V | 30.84 uA | 35.38 uA | 14.7 % |
| slow (ss, 1.0 V, -40 C) | 0.534 V | 29.71 uA | 29.94 uA | 0.8 % |
| slow at 0.9 V | 0.534 V | 17.91 uA | 17.76 uA | -0.8 % |
| fast (ff, 1.32 V, 85 C) | 0.490 V | 94.03 uA | 113.90 uA | 21.1 % |
| typical (tt, 1.2 V, 27 C) | 0.497 V | 67.98 uA | 76.26 uA | 12.2 % |
| fs_hot (fs, 1.0 V, 85 C) | 0.400 V | 47.19 uA | 48.22 uA | 2.2 % |

At sf_cold, fast and typical the pull-up conducts at the trip point, and lowering its supply adds
12 % to 21 % to I_W. At slow and fs_hot the weak PMOS barely conducts there, and the assist adds
2 % or less; at slow, 0.9 V it takes 0.8 % away, because the lower supply also lowers the trip
point (0.414 V against 0.427 V), where the access device carries less current. The cell still
writes without the assist at every corner: the plain I_W is 30.84 uA at sf_cold against 37.38 uA
for the cell landed before.

A whole-row write through rowdec and colio on the extracted core is judged by the model's write
run, from WL on to WA off. With WA from the middle of phase 0 and the first clamp, VDDR was still
0.72 V at slow as the wordline rose, and then climbed to 0.815 V, because each written cell's old
high node is pulled up from its precharged bitline before the write driver has pulled that bitline
down, and its pull-up feeds VDDR. WA now rises with the phase-0 edge and the clamp is three times
as strong, and the greatest VDDR is 0.656 VDD, at slow (rows write_vddr_min and write_vddr_max). The row supply's leg holds VDDR at 0.368 V or more (fs_hot)
with WA held high for 100 ns, where it reached 0.206 V without the leg at fast (row
row_supply_dc_point).

Each block's shortest bench also ran once outside CI at the 16 crossings of the specification's
ranges (ss, ff, sf and fs; 1.0 V and 1.32 V; -40 C and 85 C), on the schematic blocks of commit
d045b8a, with the schematic core and the kit's plain SPICE for its cells, by `make crossings
CROSSING_JOBS=8`: all 272 figures pass (`doc/crossings.rst`). The tightest are a read access of
3.43 ns at ss, 1.0 V, -40 C (budget 4.0 ns) and a gap of 54.3 ps from precharge off to wordline on
at ff, 1.32 V, 85 C. At the retention bias every cell of the row keeps
its data at every crossing, with a hold SNM of 269 mV or more.

`signoff/pending`, which CI prints, holds what is not built yet: PRE_N held high in gated
retention (design review P4), and the five corners of the two bias rows (above). Neither is a row
that fails today. Every binding row is met, and the
project's rows for the cell sized for read stability are met (above). The stretch row
retention_leakage is missed, as above.

CI on d045b8a took 6,436 s (107 minutes) on eight cores, against 6,165 s on 1d4e62c, which misses
the aim of 70 minutes and sits inside the limit of 120. The spec check of `signoff/lorgate.toml`
took 6,059 s and its four faults 269 s after it, and `signoff/core.toml` ran beside it for about 3
minutes. The eleven macro transients took 2,573 s to 3,148 s each and ran in two waves, eight and
then three, which alone hold CI near 100 minutes on this machine. The extracted kit cells add no
bench. The assisted N-curve as one DC sweep at the held level, in place of a transient a point,
halved the ncurve bench although it now also runs 200 samples at sf_cold, and that paid for the
biashold bench. The specification's aim of 30 minutes is out of reach while the eleven locked
function transients run on the kit's PSP models, whose device evaluation is nine tenths of a
transient (design review, P5). Each bench's minutes, summed over its runs from the run folders' file
times:

| Bench | Runs | Minutes | In CI on 1d4e62c |
|---|---|---|---|
| macro | 11 | 521 | 518 |
| cellrw | 600 | 123 | 101 |
| model | 5 | 49 | 42 |
| read | 8 | 37 | 34 |
| ncurve | 405 | 32 | 31 |
| biashold | 200 | 9 | 7 |
| butterfly | 400 | 7 | 6 |
| offset | 100 | 6 | 6 |
| rowhold | 5 | 5 | 5 |
| energy | 1 | 5 | 5 |
| seq_check | 1 | 5 | 4 |
| corehold (`signoff/core.toml`) | 3 | 3 | 2 |
| seq_flow, retention, hold | 1 each | 5 together | 4 together |
| all but the faults | | 807 | 765 |

The bias rows at every corner will add about 24 CPU-minutes of biashold samples (four more
corners at about 6 CPU-minutes each, from the sim run above).

## Set-up and use

The tools come with the machine: ngspice, Yosys (with read_slang), Magic, netgen and KLayout
(which signoff runs for DRC, LVS and extraction), Icarus Verilog (the model and the sequencer's
testbench), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that this project needs. The
Python packages (numpy, pytest, gdstk, klayout and matplotlib) are in `requirements.txt`. Set up
with:

```
python3 -m pip install -r requirements.txt
make build
```

`make build` types out the core netlist, synthesizes the sequencer to sg13g2_stdcell and turns
it into a SPICE subcircuit of the kit's cells, writes the stimulus, and draws the core's layout
into `build/gds/core.gds`. It stops at once with a message when `PDK_ROOT` does not hold
`ihp-sg13g2`, and when the sequencer or the macro uses a kit cell that `signoff/lorgate.toml`
does not simulate from its layout or does not give to the model and seq_check benches
(`lorgate/kitcells.py`), as happens when synthesis picks a new cell.

A new user starts with the unit tests of the measurements, the generators and the model's
parsers. They take about a minute and run no transistor simulation:

```
make test
```

The main job runs the whole macro in transistors at typical (tt, 1.2 V, 27 C), with the extracted
core, writing a checkerboard and its inverse and reading each word back once (512 bits):

```
make macro
```

It ran for 1,595 s (27 minutes) on one core on 2026-12-26, beside up to six other simulations on the
machine's eight cores, and read back all 512 bits; that misses the aim of 25 minutes. It prints
where its result goes: each run is
kept in its own folder `build/runs/macro-DATE-TIME/` (deck, log, `sim.log` and the table
`macro.txt`), so a second run does not erase the first. The run is at the typical corner alone, so
it says nothing about the row function_corners, which only `signoff run` judges. A post script
measures any kept run again, for example `python3 -m lorgate.macro
build/runs/macro-20261225-181500`.

One bench runs alone with `signoff sim signoff/lorgate.toml BENCH --corner C -j 1`, one ngspice at a
time. A bench runs at every `at` point of the rows that read it, so `--at vdd=1.0 --at clk_high=0.5`
keeps the read bench at one point. On one core, each on a quiet machine or beside a few other
simulations: read about 4 minutes a point, energy about 3 minutes, retention about 1 minute,
hold under a minute, cellrw about 10 seconds a sample, ncurve about 6 seconds a sample, biashold
about 2 seconds a sample, the model
bench about 10 minutes a corner (block runs, the model in Icarus and one transistor read),
seq_check about 7 minutes and seq_flow about 2 minutes.

The tests, as CI runs them (unit tests, our own check of the kit's rules LU.b and wide-metal
spacing on the core's GDS, `signoff run` on every configuration in `signoff/` side by side, then
the open items):

```
make check
```

`bash .ci/run` installs what it needs and then runs `make check` from a clean build. Only a run
whose last line is SIGNOFF PASS is signed off. A row or part listed in `signoff/pending` turns a
failure there into SIGNOFF OPEN.

Longer jobs run outside CI. `make crossings` runs each block's shortest bench at the 16
crossings of the specification's ranges and writes `doc/crossings.rst`. `make layout-png` draws
the pictures of the core and the bitcell in `doc/`, and `make plots` runs the benches behind the
datasheet's curves and draws them (`doc/plots.py`).

The model bench alone, at one corner, prints the model's parameters and its errors:

```
signoff sim signoff/lorgate.toml model --corner slow
```

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file: bitcell, rowsupply, arrayhead, core (typed out by `gen_core.py`), rowdec, replica, colio, sa, and the macro (typed out by `gen_lorgate.py`) |
| rtl/ | the sequencer in SystemVerilog and its Yosys script |
| model/ | the real-number model of the macro in SystemVerilog |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench, and the testbenches of the model and the sequencer; hold, corehold, rowhold, energy and retention are typed out by `gen_benches.py`, the crossings configuration by `gen_crossings.py` |
| layout/ | the core's layout, drawn by `core.py` with gdstk (`make layout` writes build/gds/core.gds), `plot.py` for the pictures in doc/, and `rules.py`, our own check of LU.b and the wide-metal spacing |
| lorgate/ | measurements, stimulus generator, the sequencer netlist converter, the check of the kit-cell list, and the model, seq_check and seq_flow benches |
| sizing/ | sizing sweeps; `make leakage` and `make gmid` write the tables in doc/ |
| doc/ | datasheet and its plots, cell sizing, design review, design notes, range crossings, leakage and gm/ID tables, layout pictures |
| signoff/ | sign-off configuration, the locked limits, and the open items |
| tests/ | unit tests of the measurements and generators, with their inputs in tests/cases/ |
