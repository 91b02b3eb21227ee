lorgate datasheet
=================

lorgate is a 16-word by 16-bit static RAM for IHP SG13G2, built from sg13_lv devices alone. It
writes and reads one word every 10 ns from a 400 MHz phase clock, from 1.0 V to 1.32 V and from
-40 C to 85 C, and keeps its data with the clock stopped. The 6T cell is sized for read stability.
Each row's pull-up sources sit on a row supply VDDR, which a driver lowers to a clamp level while
that row is written (pull-up write gating), and a weak PMOS diode from VDD gives that level a DC
point. The cell's pull-ups are at minimum length, so they raise the read SNM and fight the write
at sf_cold, where the assist restores the write margin that they take (see `Write assist`_). While
the macro is idle every row rests a diode drop below VDD (the retention bias), which buys back the
leakage of the strong pull-ups.

The figures below name their run and their source. "CI" is ``bash .ci/run`` of 2026-12-28 on a
clean clone of commit d045b8a, which ran ``signoff run`` on ``signoff/lorgate.toml`` and
``signoff/core.toml`` and ended with SIGNOFF PASS on both. "Sim" is ``signoff sim`` of the bench
at the corners it names, outside CI, with the cells and benches of that commit unless it says
otherwise.
"Extracted core" means the drawn core, extracted by Magic with its wire
capacitance (no wire resistance), inside a macro whose periphery is still its schematic, but for
its kit cells (the sequencer and the column buffers), which are the kit's layouts, extracted.
"Schematic" is a bench of schematic cells, and "model" the real-number model
(``model/lorgate.sv``) with its parameters from block runs at the same corner.

Summary
-------

.. list-table::
   :widths: 30 50

   * - Name
     - lorgate
   * - Size
     - 16 words x 16 bits, one port, no column multiplexing
   * - Process and devices
     - IHP SG13G2, sg13_lv MOS only
   * - Area
     - 1,898 um2 for the drawn core (16 x 16 cells and 16 row supplies); the periphery is not drawn
   * - Access
     - one read or write in four phases of a 400 MHz clock (10 ns)
   * - Supply and temperature
     - 1.0 V to 1.32 V, -40 C to 85 C
   * - Read access
     - 3.39 ns at slow from the phase-1 CLK edge (specification: 4.0 ns)

::

                 +---------------------+
        CLK ---->|                     |
      RST_N ---->|                     |
         CE ---->|       lorgate       |
         WE ---->|                     |----> Q0..Q15
     A0..A3 ---->|                     |
    D0..D15 ---->|                     |
                 +---------------------+
                        |        |
                       VDD      VSS

Function
--------

An access fills four phases of 2.5 ns, counted from the rising CLK edges. CE and WE are sampled at
the phase-0 edge. A write stores D0..D15 at address A0..A3. A read drives Q0..Q15 from the word at
A0..A3 within the read, once a replica column has turned the wordline off and fired the sense
latches, and Q holds its value until the next read. With CE low at the
phase-0 edge nothing fires, the bitlines float, and the array header turns off, so every row
supply rests at the retention bias (retention). The phase-0 edge of the next access turns it on,
and the rows are back at VDD a phase later, when the wordline rises. CLK may stop in retention.

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 400 MHz phase clock, rising edges count the phases
   * - RST_N
     - in
     - asynchronous reset, low active
   * - CE
     - in
     - access enable, sampled at the phase-0 edge
   * - WE
     - in
     - write (1) or read (0), sampled at the phase-0 edge
   * - A0..A3
     - in
     - word address
   * - D0..D15
     - in
     - write data
   * - Q0..Q15
     - out
     - read data, held between reads
   * - VDD, VSS
     - supply
     - core supply, 1.0 V to 1.32 V

Every figure in this datasheet assumes each Q loaded by one sg13g2_inv_1, as in every bench.

The first rising CLK edge after RST_N rises is a phase-0 edge. Reset leaves the sequencer in
retention; it does not define Q, which keeps the state of its output latches until the first
read.

Access timing
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 40

   * - Phase
     - Read
     - Write
   * - 0
     - bitlines precharged, address decoded, every row back from the retention bias
     - the same, and VDDR of the row lowered
   * - 1
     - wordline on until the replica bitline trips, then SAE once the replica wordline is low;
       Q updates (1.1 ns at fast to 3.4 ns at slow after the edge)
     - wordline and write drivers on
   * - 2
     - SAE held; at 0.9 V at slow Q updates here (5.1 ns)
     - wordline and drivers off, VDDR back at VDD
   * - 3
     - precharge, SAE off at the edge
     - precharge

::

    phase                    |     0     |     1     |     2     |     3     |     0
    CLK          ~~~~~~\_____/~~~~~\_____/~~~~~\_____/~~~~~\_____/~~~~~\_____/~~~~~\_____
    CE WE A D    =====X===============================================X==================
    PRE_N        ~~~~~~~~~~~~~\___________/~~~~~~~~~~~~~~~~~~~~~~~\___________/~~~~~~~~~~
    WL, read     _____________________________/~~~~~\____________________________________
    SAE, read    ______________________________________/~~~~~~~~~~~\_____________________
    Q, read      ========================================X===============================
    WL, write    ___________________________/~~~~~~~~~~~\________________________________
    WEN, write   ___________________________/~~~~~~~~~~~\________________________________
    VDDR, write  ~~~~~~~~~~~~~~~~~~~~~~~\_______________________/~~~~~~~~~~~~~~~~~~~~~~~~

PRE_N is drawn for an idle access next. The read's WL, SAE and Q are drawn at slow
(ss, 1.0 V, -40 C) and move with the corner, because the replica column times them from the
phase-1 edge alone. The diagram is not to scale.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30

   * - Parameter
     - Value
     - Note
   * - Phase (CLK period)
     - 2.5 ns
     - one access in four phases, 100 MHz
   * - A, D, CE, WE setup to the phase-0 edge
     - 1.5 ns
     - minimum
   * - A, D, CE, WE hold after the phase-3 edge
     - 1.0 ns
     - minimum
   * - RST_N rise to the first rising CLK edge
     - 0.5 ns
     - minimum; that edge is phase 0
   * - Read access, phase-1 edge to Q
     - 4.0 ns
     - maximum, at slow

Setup and hold leave the inputs one time in each access to change, 1.0 ns after the phase-3 edge,
which is 1.5 ns before the next phase-0 edge. Every bench changes them there, and the function and
read rows hold with that timing. A setup of 0.5 ns is not enough at slow (ss, 1.0 V, -40 C), where
a write whose WE rises that late is taken as a read. The sequencer's flow times its inputs with
0.5 ns of setup at the kit's slow Liberty (1.08 V, 125 C), which is not the macro's input timing.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 30

   * - Quantity
     - Range
   * - VDD
     - 1.0 V to 1.32 V
   * - Temperature
     - -40 C to 85 C
   * - CLK
     - 400 MHz (2.5 ns phases)
   * - CLK high time
     - 40 % to 60 % of the period
   * - Lowest CLK frequency
     - 400 MHz while a write runs; none for reads, idle accesses and retention

Only WAEN, the row supply's control, is clocked on the falling CLK edge, so the duty cycle moves
nothing in a read; the read bench holds its timing rows at 40 % and 60 % at slow. A write lowers
VDDR from the phase-0 edge to the middle of phase 2. With WA held high, VDDR rests at 0.368 V or
more (row_supply_dc_point), so a stretched write no longer takes the row supply out of its window.
A write stopped in phase 2 would keep its row's new data at that level, which has not been
simulated under mismatch, so the lowest frequency while a write runs stays at 400 MHz. A read is timed from its phase-1 edge, and CLK may stop with CE low.

Every row is simulated at five corners unless it names fewer: typical (tt, 1.2 V, 27 C), slow
(ss, 1.0 V, -40 C), fast (ff, 1.32 V, 85 C), sf_cold (sf, 1.0 V, -40 C) and fs_hot (fs, 1.0 V,
85 C).

Figures
-------

The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 12 16 6

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - write_trip, I_W with assist, 200 samples
     - sigma/mean at most 0.2
     - 0.103 (mean over sigma 9.70), mean 29.98 uA
     - slow
     - schematic cell
     - CI
   * - I_W without assist, 200 samples (reported)
     - none
     - mean 29.59 uA, sigma 3.39 uA (8.72)
     - slow
     - schematic cell
     - CI
   * - cell_write_slow, I_W with assist (project)
     - mean over sigma at least 9
     - 9.70
     - slow
     - schematic cell
     - CI
   * - cell_write_sf_cold, I_W with assist (project)
     - mean over sigma at least 9
     - 10.48 (sigma over mean 0.0954)
     - sf_cold
     - schematic cell
     - CI
   * - assist_gain_sf_cold, what the assist adds to I_W (project)
     - at least 10 %
     - 14.7 %
     - sf_cold
     - schematic cell
     - CI
   * - read_snm, 200 samples
     - sigma/mean at most 0.2
     - 0.0543 (mean over sigma 18.4), mean 178.4 mV
     - fast, 1.0 V
     - schematic cell
     - CI
   * - cell_read_snm (project)
     - mean over sigma at least 12
     - 18.4
     - fast, 1.0 V
     - schematic cell
     - CI
   * - read_snm_sigma_typical (stretch)
     - at most 20 mV
     - 9.73 mV
     - typical
     - schematic cell
     - CI
   * - split_over_offset
     - at least 6
     - 120.0 (914.7 mV over 7.62 mV)
     - slow
     - split: extracted core; offset: schematic latch, 100 samples
     - CI
   * - read_access
     - at most 4.0 ns
     - 3.39 ns
     - slow
     - extracted core
     - CI
   * - model_read_access, model against transistors
     - at most 15 %
     - 2.19 % to 4.07 %
     - every corner
     - model and extracted core
     - CI
   * - model_circuit_access, WL rising to the last Q
     - at most 10 %
     - 2.77 % to 4.55 %
     - every corner
     - model and extracted core
     - CI
   * - model_bitline_split, slowest column at 30 % of VDD
     - at most 15 %
     - 2.61 % to 6.76 %
     - every corner
     - model and extracted core
     - CI
   * - hold_leakage, idle with the retention bias
     - at most 1.5 nA a bit
     - 1.329 nA
     - fast
     - extracted core
     - CI
   * - core_hold_leakage, core alone
     - at most 1.5 nA a bit
     - 1.101 nA
     - fast
     - extracted core
     - CI
   * - energy, one write and one read, each Q loaded by one sg13g2_inv_1, as in every bench
     - at most 8 pJ
     - 7.51 pJ
     - typical
     - extracted core
     - CI
   * - function_typical
     - 512 bits
     - 512
     - typical
     - extracted core
     - CI
   * - function_corners
     - 512 bits
     - 512 at all ten points
     - every corner at 1.0 V and 1.32 V
     - extracted core
     - CI
   * - cell_vmin (stretch), 200 samples
     - every sample
     - 200 of 200
     - slow, 0.9 V
     - schematic column
     - CI
   * - assist_level, VDDR 2.5 ns into a write
     - 0.30 V to 0.70 V
     - 0.400 V to 0.534 V
     - every corner
     - schematic cell
     - CI
   * - write_vddr_min, least VDDR from WL on to WA off in a whole-row write
     - at least 0.30 V
     - 0.329 V to 0.433 V
     - every corner
     - model's write run, extracted core
     - CI
   * - write_vddr_max, greatest VDDR from WL on to WA off, share of VDD
     - at most 0.70
     - 0.511 to 0.656
     - every corner
     - model's write run, extracted core
     - CI
   * - row_supply_dc_point, least VDDR with WA held high for 100 ns
     - at least 0.30 V
     - 0.368 V to 0.483 V
     - every corner
     - extracted core
     - CI
   * - row_supply_wake, least VDDR of the unwritten rows a phase after BIAS falls, share of VDD (project)
     - at least 0.95
     - 0.989 (slow) to 1.000
     - every corner
     - extracted core
     - CI
   * - bias_keeps_data, cells of a row that keep their data at the retention bias, 200 samples (project)
     - 16 in every sample
     - 16 in all 200
     - typical in CI; every corner in sim (below)
     - schematic row
     - CI
   * - bias_hold_snm, hold SNM at the retention bias, 200 samples (project)
     - mean over sigma at least 6
     - 56.2 (sigma over mean 0.0178)
     - typical in CI; every corner in sim (below)
     - schematic row
     - CI
   * - write_mismatch_sf_cold, 200 samples
     - every sample
     - 200 of 200
     - sf_cold
     - schematic column
     - CI
   * - read_wl_before_sae
     - at least 0 ps
     - 143 ps to 516 ps
     - every corner
     - extracted core
     - CI
   * - read_wl_before_sae_0v9
     - at least 0 ps
     - 801 ps
     - slow, 0.9 V
     - extracted core
     - CI
   * - read_wl_before_sae_duty, CLK high 40 % and 60 %
     - at least 0 ps
     - 518 ps and 520 ps
     - slow
     - extracted core
     - CI
   * - read_column_holds, least q - qb of the read columns after a read
     - at least 80 % of VDD
     - 99.99 % to 100.2 %
     - every corner
     - extracted core
     - CI
   * - read_precharge_before_wl
     - at least 0 ps
     - 41.6 ps to 171 ps
     - every corner
     - extracted core
     - CI
   * - cell_read_fs_hot, 200 samples
     - every sample
     - 200 of 200
     - fs_hot
     - schematic column
     - CI
   * - retention_leakage (stretch), whole macro
     - at most 1.5 nA a bit
     - 6.04 nA, missed
     - fast
     - extracted core
     - CI
   * - logic_bench, failed checks
     - 0
     - 0
     - typical
     - model with the sequencer's RTL
     - CI
   * - logic_reset, unknown outputs
     - 0
     - 0
     - typical
     - model with the sequencer's RTL
     - CI
   * - flow_route, DRC violations
     - 0
     - 0
     - flow
     - routed sequencer
     - CI
   * - flow_slack_slow
     - at least 0 ns
     - 0.052 ns
     - kit slow Liberty
     - extracted layout of the routed sequencer
     - CI
   * - flow_slack_fast
     - at least 0 ns
     - 0.163 ns
     - kit fast Liberty
     - extracted layout of the routed sequencer
     - CI
   * - flow_derate
     - at least 5 %
     - 5 %
     - flow
     - extracted layout of the routed sequencer
     - CI

The drawn core is clean in the kit's DRC and matches its schematic in LVS (1,600 devices, 67
ports), and takes 1,898 um2 (``signoff run signoff/core.toml`` in CI). Project rows are the
project's own, in ``signoff/lorgate.toml``. The two bias rows name no corner, so the sign-off ran
their 200 samples at typical alone. ``signoff sim signoff/lorgate.toml biashold --corner
typical,slow,fast,sf_cold,fs_hot --samples 200`` on commit 1d4e62c ran them at every corner: every
cell of all 1,000 samples keeps its data, the rows rest at 0.699 V (fs_hot) to 1.139 V (fast),
and the hold SNM there is 229 mV or more, mean over sigma 26.2 at fs_hot, 34.5 at slow and 52 to
56 elsewhere.

Read access by corner
---------------------

The model bench runs the model through the read bench's accesses and compares it with one
transistor read of the macro with the extracted core at the same corner, in CI on commit d045b8a.
The access is timed from the phase-1 CLK edge to the last Q bit, the circuit part from the
wordline's rise through 50 % to the last Q, and the split where the slowest column's split
reaches 30 % of VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 10 12 10

   * - Corner
     - Transistors, ns
     - Model, ns
     - Error
     - Circuit part
     - Split
   * - typical
     - 1.58
     - 1.54
     - 2.21 %
     - 2.96 %
     - 3.12 %
   * - slow
     - 3.39
     - 3.25
     - 4.07 %
     - 4.16 %
     - 6.76 %
   * - fast
     - 1.11
     - 1.09
     - 2.19 %
     - 2.77 %
     - 3.15 %
   * - sf_cold
     - 2.53
     - 2.43
     - 3.97 %
     - 4.55 %
     - 2.61 %
   * - fs_hot
     - 2.46
     - 2.38
     - 3.34 %
     - 3.60 %
     - 5.91 %

The read no longer waits for a clock edge before SAE, so the whole access is the circuit's, and
the circuit part leaves out only the CLK pin to the wordline, which the model takes from its
control run as one delay.

Model
-----

``model/lorgate.sv`` holds the sequencer's RTL and models what follows it with the parameters of
one corner, in a package ``lorgate_corner`` that the model bench writes from its block runs. The
equations are:

- WL and RWL rise ``T_WL_ON_NS`` and ``T_RWL_ON_NS`` after the phase-1 edge. The cells conduct from
  ``T_CELL_ON_NS`` after the wordline's rise.
- The replica bitline falls at ``REPLICA_CELLS * I_READ_UA / C_RBL_FF``. When it has fallen from
  VDD to ``V_TRIP_V``, WL and RWL close ``T_TRIP_WL_OFF_NS`` and ``T_TRIP_RWL_OFF_NS`` later, and
  SAE reaches the latches ``T_RWL_SAE_NS`` after RWL is low, while RDEN is high. SAE falls
  ``T_SAE_OFF_NS`` after RDEN, at the phase-3 edge. A write's wordline falls ``T_WL_OFF_NS`` after
  the phase-2 edge.
- A read bitline splits at ``I_READ_UA / C_BL_FF`` while its cell conducts, up to VDD, and keeps
  its split once the wordline is off.
- Q moves ``T_SAT + TAU * ln(1 + S_REF / split)`` after SAE, with separate fits for Q rising and
  falling. A split below ``SPLIT_MIN_V`` (the smallest split of the latch run), or SAE while WL is
  on, gives an unknown Q.
- A write lands when the wordline and the write drivers overlap for ``T_WRITE_ASSIST_NS`` while the
  row's VDDR is lowered to ``VDDR_ASSIST_V``, or for ``T_WRITE_NS`` without the assist, or leaves the
  word unknown.
- At any supply other than the corner's, Q is unknown.

Block runs at each corner, each a plain deck under ``benches/`` through the cells that signoff
gives (the extracted core included):

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Run
     - Parameters
   * - cell (``model_cell.sp``)
     - read current of one cell while its bitline falls from VDD to VDD/2, the replica column's
       current over one cell's (``REPLICA_CELLS``), and the replica's trip level
   * - capacitance (``model_capacitance.sp``)
     - bitline, wordline and replica bitline capacitance, from the charge of a ramp
   * - control (``model_control.sp``)
     - the synthesized sequencer driving rowdec, the replica column and the column circuits: CLK
       to WL, RWL, WA and WEN, the trip to WL and RWL off, RWL off to SAE, and SAE off
   * - latch (``model_latch.sp``)
     - 16 latches on the SAE buffer, at 8 splits each way (1 % to 95 % of VDD)
   * - write (``model_write.sp``)
     - row 0 of the extracted core written through rowdec and colio with VDDR lowered and without:
       both write times, and VDDR 2.5 ns after WA rises

The model bench compares the model with one transistor read at the same corner in three rows:
the whole read access (model_read_access, 15 %), the circuit's own part from WL rising through
50 % to the last Q (model_circuit_access, 10 %), and the bitline split of the slowest of the 16
columns where it reaches 30 % of VDD, while it is still falling (model_bitline_split, 15 %). A
model with every parameter but the supply held at its typical value missed all three at fast
(access 39.4 %, circuit part 37.1 %, split 100 %; ``tests/cases/model_constant.patch`` applied to a
copy, ``signoff sim signoff/lorgate.toml model --corner fast``).

The bitlines still split fully before SAE (0.86 V to 1.10 V on transistors), because the wordline
takes about 0.5 ns at typical to close after the trip, so the access moves with the read current,
through the replica, more than with the bitline capacitance. In the model at typical, halving
``I_READ_UA`` adds 46 ps, halving the trip-to-WL-off delays saves 249 ps, and doubling ``C_BL_FF``
adds 1 ps.

Curves
------

.. figure:: butterfly_fast.png

   Butterfly of the nominal cell at fast, 1.0 V, 85 C, with WL and both bitlines at VDD.
   ``signoff sim signoff/lorgate.toml butterfly --corner fast --samples 0 --at vdd=1.0`` with the
   cells and benches of commit 1d4e62c (schematic cell). ``make plots`` runs this and the next
   three benches and draws their plots with ``doc/plots.py``.

.. figure:: ncurve_sf_cold.png

   N-curve of the nominal cell at sf_cold, with VDDR at VDD and held at the level that the row
   supply reaches 2.5 ns into a write. Without the assist the strong pull-up pulls the curve down
   to its minimum past the trip point. ``signoff sim signoff/lorgate.toml ncurve --corner sf_cold
   --samples 0`` with the cells and benches of commit 1d4e62c (schematic cell with the extracted
   row wire).

.. figure:: read_slow.png

   The timed read at slow: CLK, the wordline, RDONE_N from the replica column, one bitline pair,
   SAE and Q0, from the phase-1 edge. ``signoff sim signoff/lorgate.toml read --corner slow --at
   vdd=1.0 --at clk_high=0.5`` with the cells and benches of commit d045b8a (extracted core, kit
   cells extracted).

.. figure:: retention_fast.png

   Retention current of each block at fast, 1.32 V, 85 C, with CE low and CLK stopped, every row
   at its retention bias. ``signoff sim signoff/lorgate.toml retention --corner fast`` with the
   cells and benches of commit d045b8a (extracted core, kit cells extracted), the replica column
   included.

.. figure:: core_layout.png

   The drawn core, 16 x 16 cells and a row supply at the end of each row (``make layout-png``).

Write assist
------------

The cell is sized for read stability, and its pull-ups are at minimum length:

.. list-table::
   :header-rows: 1
   :widths: 14 14 40

   * - Device
     - W/L, um
     - Reason
   * - pull-down
     - 0.40/0.13
     - read SNM: with the 0.20 um access device, mean over sigma of 18 at fast, 1.0 V
   * - access
     - 0.20/0.13
     - the spread of I_W at slow comes from the access device, and 0.20 um takes mean over sigma there from 9.0 to 9.7
   * - pull-up
     - 0.15/0.13
     - raises the read SNM and fights the write at sf_cold, where the assist restores I_W; its leakage is bought back by the retention bias

The cell sizing page records every sizing tried. I_W from the nominal N-curve, ``signoff sim
signoff/lorgate.toml ncurve --corner C --samples 0`` with the cells and benches of commit 1d4e62c
(schematic cell with the extracted row wire). With assist, VDDR is held at the level that the row
supply reaches 2.5 ns into a write of the same cell:

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 10

   * - Corner
     - VDDR 2.5 ns into a write
     - I_W without assist
     - I_W with assist
     - Assist adds
   * - sf_cold
     - 0.517 V
     - 30.84 uA
     - 35.38 uA
     - 14.7 %
   * - slow
     - 0.534 V
     - 29.71 uA
     - 29.94 uA
     - 0.8 %
   * - slow at 0.9 V
     - 0.534 V
     - 17.91 uA
     - 17.76 uA
     - -0.8 %
   * - fast
     - 0.490 V
     - 94.03 uA
     - 113.90 uA
     - 21.1 %
   * - typical
     - 0.497 V
     - 67.98 uA
     - 76.26 uA
     - 12.2 %
   * - fs_hot
     - 0.400 V
     - 47.19 uA
     - 48.22 uA
     - 2.2 %

Where the pull-up conducts at the trip point (sf_cold, fast, typical), lowering its supply adds 12 %
to 21 % to I_W. At slow and fs_hot the weak PMOS barely conducts there, and the assist adds 2 % or
less; at slow, 0.9 V it takes 0.8 % away, because the lower supply also lowers the trip point,
where the access device carries less current. The cell writes without the assist at every
corner.

A whole-row write through rowdec and colio on the extracted core is judged by the model's write
run, from WL on to WA off. As the wordline opens, each written cell's old high node is pulled up
from its precharged bitline before the write driver has pulled that bitline down, and its pull-up
feeds VDDR. With WA from the phase-0 edge and the clamp of a 0.9 um diode over a 1.5 um switch,
VDDR stays between 0.330 V (fs_hot) and 0.656 VDD (slow) over that window (rows write_vddr_min
and write_vddr_max, CI). With WA from the middle of phase 0 and the
first clamp it reached 0.815 VDD at slow.

Planted faults
--------------

Each is a patch that sign-off applies to a copy of the project, and each is caught in CI.

.. list-table::
   :header-rows: 1
   :widths: 26 40 14

   * - Patch (tests/faults/)
     - Slip
     - Fails
   * - ``clamp_diode_gate.patch``
     - the clamp diode's gate on VSS, so VDDR never drops
     - assist_level
   * - ``sae_buffer.patch``
     - the SAE column buffer a buf_1 in place of a buf_16
     - read_access
   * - ``rden_phase.patch``
     - RDEN decoded from phase 1 alone, so the read window closes at the phase-2 edge
     - logic_bench
   * - ``waen_reset.patch``
     - the falling-edge WAEN flop without its asynchronous reset
     - logic_reset
   * - ``pullup_on_vdd.patch`` (``signoff/core.toml``)
     - one cell's pull-up source on VDD in the layout
     - LVS

In CI the clamp-diode fault left VDDR at 1.28 V 2.5 ns into a write at fast, the SAE-buffer fault
read in 4.40 ns at slow, the RDEN-phase fault gave 502 failed checks and the
WAEN-reset fault 19 outputs off the retention state in reset. The layout fault is planted by
``signoff/core.toml`` and fails its LVS.

Estimates and what was not run
------------------------------

- No noise figure is quoted. The latch offset is from mismatch samples alone, and no ``.noise``
  run was made.
- The extraction has wire capacitance only. The row decoder, column circuits and sense latches
  are simulated as their schematics, with estimated control wires, since they have no layout. The
  sequencer's cells and the column buffers are the kit's own layouts, extracted with their wire
  capacitance, but the wire between the sequencer's cells is left out, since the synthesized
  netlist carries none.
- No Liberty view is characterised. The macro is judged by the rows above on transistors.
- The sequencer's slack comes from the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
  Liberty, as the kit has none at 1.0 V, -40 C, with one set of extracted parasitics for both.
  Its DRC count adds the detailed router's violations and the kit's KLayout deck on the final GDS
  without its density rules, which bind a whole chip after fill; the bare block fails all 15 of
  them. The flow's own LVS (``make lvs``) fails as installed and was not run.
- The stretch row retention_leakage is missed: the whole macro draws 6.04 nA a bit at fast, most
  of it in the periphery, which has no power gating. The core draws 281 nA of the 1,547 nA, with
  every row at the retention bias.
- The model holds at its corner's supply only. It does not model leakage, retention or
  mismatch.
- The range crossings (``doc/crossings.rst``) ran on the schematic blocks of commit d045b8a, with
  the schematic core and the kit's plain SPICE for its cells: all 272 figures pass.
- The two bias rows ran at typical alone in CI, and at every corner in the sim run given above.
- The replica column is not drawn. Its wordline and bitline wires are the drawn core's
  extracted row and column wire, entered as capacitors.
