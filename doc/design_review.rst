Design review
=============

Two reviews of the plan found the cases below. The first worked ordinary operation, the limits
and the budgets. The second worked the access timing after reset and the row supply's headroom,
and its fix for the row supply changed the architecture (the clamp diode now sits on top). Each
case is listed with its severity, the fix, and the test or run that covers it. A third review read
the first landing and the layout plan, and a fourth read the new read timing before it was built.
Figures in the first two tables are from the schematic. Later figures say whether the core was the
schematic or its extraction.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Hold leakage at fast (ff, 1.32 V, 85 C) has no working lever: a minimum cell with a
       precharged bitline leaks 1.4 to 2.7 nA, and longer NMOS channels leak more in this
       process.
     - serious
     - The leakage table (``make leakage``, recorded in the leakage table page) sized the cell:
       NMOS at minimum length, pull-ups at L = 0.30 um. Bitlines float in retention, the clamp
       path and each write-driver stack are two devices with one off at idle, and every column
       PMOS is at L = 0.2 um.
     - Row hold_leakage (bench ``hold``, bitlines floating, window opened once they settle).
       1.245 nA a bit at fast in ``signoff sim signoff/lorgate.toml hold --corner fast``.
   * - R2
     - With assist the N-curve rises to its maximum at q = VDD, so "the minimum after the peak"
       is undefined.
     - serious
     - I_W is the minimum of the current into q from the trip point (v(q) = v(qb)) to VDD, and
       the measurement fails when q never crosses qb.
     - Unit tests in ``tests/test_ncurve.py``: a curve that rises only after the trip, one that
       dips below zero, one with no crossing (fails), and unequal minima in both orders. Rows
       write_trip and write_trip_mean.
   * - R3
     - The operating point leaves symmetric cells and latches at q = qb, so the hold and energy
       benches measure metastable through-current.
     - serious
     - Every bench sets each q, qb and latch node with ``.ic``. The hold and energy benches fail
       when any ``|q - qb|`` is below 0.8 VDD as their window opens, and the hold bench also fails
       when a cell does not hold its checkerboard value.
     - Unit tests in ``tests/test_hold.py`` and ``tests/test_energy.py``. A hold run at fast
       with the ``.ic`` lines removed (``signoff sim ... hold --corner fast --samples 0`` on a
       copy) fails with "xr0c1 holds 1, not the checkerboard's 0". See the design notes for the
       run before the pattern check.
   * - R4
     - The planned latch fault and a constant model can both pass read_access, because 2.5 ns
       of the access is clock phase.
     - serious
     - The sense-path fault is chosen by a recorded run at slow that pushes read_access above
       4.3 ns, and the model bench prints its error on the circuit's own part of the access.
     - The planted fault ``tests/faults/sae_buffer.patch`` (a buf_1 for the SAE buffer) reads in
       4.77 ns at slow and fails read_access in sign-off; the model follows it to 4.89 ns. The
       model bench prints ``circuit_error_pct``. See the section on the sense-path fault.
   * - R5
     - A read that toggles no Q bit has no edge to time.
     - minor
     - The read bench writes W and its complement, reads the complement and then W, and times
       only the second read. The measurement fails when any bit has no crossing.
     - ``tests/test_read.py``. Row read_access.
   * - R6
     - The N-curve bench lowered VDDR on one cell, 70 mV lower than on a row.
     - minor
     - The ncurve bench loads VDDR with the other 15 cells of the row and the row's wire.
     - Bench ``ncurve``, which prints the lowered level of each sample (``vddr_lowered_v``).
   * - R7
     - Address hold to the end of phase 3 and set-up 0.5 ns before phase 0 are the same instant.
     - minor
     - A, D, CE and WE are stable from 1.5 ns before the phase-0 edge to 1.0 ns after the
       phase-3 edge, and the stimulus changes them between the two. 0.5 ns fails at slow.
     - ``tests/test_stimulus.py`` checks the window for every access. The same tests on a copy
       with every change moved one phase late failed.
   * - R8
     - Control distribution is 0.1 to 0.2 ns over budget at slow.
     - minor
     - PRE_N and WLEN come from flops of their own, SAE has its own buffer, and WLEN and WAEN
       are buffered inside the row decoder.
     - The read bench prints wl_ns, sae_ns and q_ns at slow. They are recorded against the
       budget below.
   * - R9
     - Eleven whole-macro transients may not fit the sign-off time.
     - minor
     - One typical macro transient was timed. Each bench's ``minutes`` sits above its measured
       time.
     - Recorded below.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the switch on top of the clamp diode, the switch's source rides on the diode's
       drain. At slow (ss, 1.0 V, -40 C) both devices stay in subthreshold and VDDR does not
       drop. The case held: VDDR was 1.014 V 2.0 ns after WA rose.
     - serious
     - The diode sits on top (gate and drain on VDDR) and the switch below it, source on VSS.
       VDDR is 0.621 V at 2.0 ns at slow and stays between 0.30 V and 0.7 VDD at every corner.
       Idle leakage is 0.82 nA a row at fast, with only the switch off.
     - ``python3 sizing/rowsupply.py`` (every corner), and the project's own row assist_level:
       the ncurve bench's VDDR 2.5 ns after WA rises must lie between 0.30 V and 0.70 V at every
       corner. It reads 0.602 V at slow and 0.410 V at fast (``signoff sim ... ncurve
       --samples 0`` at each corner).
   * - S2
     - Nothing defined which CLK edge after reset starts phase 0. A counter reset to 0 makes the
       first edge enter phase 1, so a write set up for the first edge lands on another row once
       A moves. The case held: in a short Icarus run of the sequencer with CE and WE high from
       reset, a counter reset to phase 0 raised WLEN after the fifth CLK edge, so the write was
       sampled at the fourth.
     - serious
     - The first rising CLK edge after RST_N rises is the phase-0 edge, so the counter resets to
       phase 3. RST_N must rise at least 0.5 ns before that edge. The same Icarus run then
       raises WLEN after the second edge, at the start of phase 1.
     - The macro bench sets up its first write for the first edge after reset, and fails
       unless WL0 rises in that access's phase 1. seq_check will check it too (open item).

Review of the first landing and the layout plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - One phase-2 edge ended the read wordline and started SAE, so at slow SAE crossed 50 % at
       3.29 ns while WL5 fell at 3.53 ns, and the latch's kickback pulled the high bitline down
       through a cell that was still connected.
     - serious
     - On a read the WLEN flop is cleared at the falling CLK edge in phase 1 by a falling-edge
       flop (read_off_n), so WLEN is still the Q of a flop. SAE is unchanged. The read timing
       review below read the change before it was built.
     - Project row read_wl_before_sae at every corner (WL at 10 % falling to SAE at 10 %
       rising, at least 0 ps). The read measurement fails when a cell of the read row has lost
       its word as the next access starts. cellrw reads with the macro's WL and SAE placement,
       and its 200 samples run at fs_hot as the project row cell_read_fs_hot (200 of 200 in
       CI). On the extracted core the margin is 170 ps at slow and 865 ps at fast, and read
       access 3.78 ns at slow (read bench in CI on a clean clone of commit f6a85a6).
   * - E2
     - Q holds between reads, and the checkerboard pass ended and the inverse pass began with
       the same word, so a read that never fired passed. No word was read twice.
     - serious
     - Each pass writes the 16 words and reads them all twice, in an order where every read
       expects the complement of the read before it in every bit. The measurement also fails
       a read whose Q does not move.
     - ``tests/test_stimulus.py`` (every read the complement of the last, each word twice a
       pass) and ``tests/test_macro.py`` (a stuck Q fails). Rows function_typical and
       function_corners.
   * - E3
     - The assist did not move the locked write figure at slow, so a clamp-diode fault could
       not fail write_trip, and the assisted sweep held VDDR with an ideal source.
     - serious
     - The clamp-diode fault (diode gate tied to VSS) is planted against the project's row
       assist_level. The assisted N-curve has no source on VDDR: the row supply has no DC point
       at its lowered level, so each point is a transient with q held by its source and WA and
       the wordline rising as in a write, read 2.5 ns after WA rises. The bench prints the level
       of a real write of the cell 2.5 ns after WA (``vddr_lowered_v``) and the level that the
       sweep met at its trip point (``vddr_at_trip_v``). The README gives I_W with and without
       assist, corner by corner.
     - ``[[fault]]`` with ``tests/faults/clamp_diode_gate.patch``: VDDR stays at 0.981 V at
       slow and 1.299 V at fast 2.5 ns into a write, so assist_level fails at every corner
       (``signoff run signoff/lorgate.toml --only faults``).
       ``tests/test_ncurve.py`` reads the assisted table. At slow, ``signoff sim
       signoff/lorgate.toml ncurve --corner slow --samples 200`` gives write_trip 0.107 (sigma
       over mean), mean 32.33 uA, on the schematic cell. With the cell sized for read stability
       the assisted curve became a DC sweep with VDDR held at the level that the sample's own
       row supply reaches 2.5 ns into its write, which reads I_W 1.6 % lower than the transients
       at slow (design notes, the assisted N-curve's transients read charging current).
   * - E4
     - The hold figure counts the core and the column circuits only. The macro in retention
       draws about four times more.
     - medium
     - hold_leakage keeps its definition. A retention bench of the whole macro gives each
       block its own supply and prints the sum per bit as the project's stretch row
       retention_leakage.
     - Bench ``retention`` at fast, ``tests/test_retention.py``. In CI on commit f6a85a6 the
       macro draws 5.86 nA a bit on the extracted core (the row is missed, and reported); the
       core alone 258 nA of the 1,501 nA.
   * - E5
     - Precharge off and wordline on are both launched by the phase-1 edge, 37 ps apart at fast,
       and the gap was not measured.
     - minor
     - The read bench measures PRE_N at the columns through 0.85 VDD to WL through 0.15 VDD,
       both below the threshold of their device. The gap is positive at every corner, so no
       change was needed.
     - Project row read_precharge_before_wl at every corner (at least 0 ps): 48.6 ps at fast
       to 195 ps at slow on the extracted core (read bench in CI on commit f6a85a6).
   * - E6
     - The cell's comment claimed a beta ratio of 2, and the bitline estimates were 35 to 40 fF
       against 10 to 15 fF in the schematic.
     - minor
     - The pull-down carries 1.29 times the access device's current at VGS = VDS = 1.0 V at
       fast, 85 C (1.19 at VDS = 0.1 V), and the comment says so. The offset bench loads each
       input with 13 fF (8.9 fF of extracted wire with the cells and column circuits), ncurve
       and cellrw carry the extracted VDDR, WL and bitline wire.
     - ``cells/bitcell.spice``; extracted figures in the table below.
   * - L1
     - A swapped bitline pair maps onto the schematic by the cell's symmetry, so LVS passes it.
     - serious
     - The layout fault puts one cell's pull-up source (row 0, column 2) on VDD instead of its
       row's VDDR.
     - ``[[fault]]`` in ``signoff/core.toml`` with ``tests/faults/pullup_on_vdd.patch``: LVS
       fails ("port VDD also has 1 sg13_lv_pmos source/drain").
   * - L2
     - Once the core is extracted, probes such as xmem.xcore.xr0c0.q name a net that no longer
       exists.
     - serious
     - The bitcell's storage nets are ports, and the core names them xr<row>c<column>_q and _qb,
       which the flat extracted core keeps. Post scripts read both forms.
     - ``tests/test_probes.py`` checks every probe of hold, corehold, energy and retention, and
       the row-0 probes of rowhold and the model's write run, against the schematic and a
       hand-made flat core (``tests/flat_core.py``). hold gave
       1.2453 nA a bit and energy 6.7081 pJ on the flat core, as on the schematic.
   * - L3
     - The cell does not fit 2.6 by 1.8 um under the logic rules.
     - medium
     - The drawn cell is 3.19 by 1.91 um (see the design notes on the layout). Junction areas in
       the bitcell and row supply are the drawing's. The cell sized for read stability is drawn
       3.39 by 1.91 um, 0.1 um wider each side for its 0.40 um pull-down.
     - ``signoff run signoff/core.toml``: DRC clean, LVS match, 1,780 um2 for the core, and
       1,898 um2 for the redrawn core.
   * - L4
     - Once drawn, the extracted core replaces the schematic core in every macro bench.
     - low
     - The core is listed with its layout in ``signoff/lorgate.toml``, and every figure in the
       README says whether the core was extracted or schematic.
     - The README's results table.

Extracted wire capacitance a cell against the schematic estimates that it replaced
(``signoff extract signoff/core.toml core``):

=======  =====================  ========
Net      Extracted, fF a cell   Estimate
=======  =====================  ========
BL, BLB  0.55 (inner columns)   0.36
WL       1.13                   0.52
VDDR     1.41                   0.45
=======  =====================  ========

Read timing review
------------------

The change for E1 was read against the specification and the access table before it was built,
with an Icarus run of a patched copy of the sequencer and its synthesized netlist. It worked every
corner, reset released 0.5 ns before the first phase-0 edge and reset asserted mid-read,
back-to-back reads, a read after a write to the same row, a write after a read, and CE low. Every
output stays the Q of a flop, and SAE never rose with WLEN high.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The clear path holds the whole set path plus the falling-edge flop and its AND gate, so
       at slow the wordline is high for about 1.4 ns, not 0.8 ns, and the margin to SAE is 0.5
       to 0.8 ns rather than 1.0 ns by arithmetic.
     - minor
     - The margin is measured, not assumed. Built, the AND gate's 0.2 ns left 68 ps at slow, so
       read_off_n now resets low by itself and drives the clear alone (design notes, read path).
     - Row read_wl_before_sae.


Read timing against the budget (R8)
-----------------------------------

The read bench times the second read from its phase-1 CLK edge at slow (ss, 1.0 V, -40 C). The
budget adds 0.40 ns from CLK to a sequencer output, 0.45 ns from WLEN to WL, 0.20 ns for the SAE
buffer and 0.50 ns from SAE to Q.

========================  ==========  =============  ==============
Event after phase-1 edge  Budget, ns  Schematic, ns  Extracted, ns
========================  ==========  =============  ==============
WL at 50 %                0.85        0.93           0.96
SAE at 50 %               3.10        3.29           3.30
First Q at 50 %           3.60        3.68           3.69
Last Q at 50 %            3.60        3.76           3.78
========================  ==========  =============  ==============

The schematic figures are from the read bench at slow in the sign-off run of 2026-12-25 on commit
0c5f260, the extracted ones from the read bench at slow in CI on a clean clone of commit f6a85a6
(the drawn core extracted by Magic, wire capacitance only; the periphery is its schematic). The
E1 change lies between the two commits, so the difference between the columns is not the wire's
alone. On the extracted core every event is 0.09 to 0.20 ns over its budget, most of it in the SAE
path, and the read access of 3.78 ns still meets the specification's 4 ns. Wire resistance is not
extracted. The SAE path is the first place to recover time.

Sense-path fault (R4)
---------------------

Six slips in the sense path were each run once at slow with ``signoff sim signoff/lorgate.toml
read --corner slow`` on a copy of commit ce3b795 with the slip applied, against 3.78 ns without
it (CI on f6a85a6). A slip in the latch tail barely moves the access, because at slow the
bitlines split by 0.97 V and the latch decides fast whatever its tail. A narrower SAE buffer
moves it most, because the buffer drives 16 latch tails and their reset devices.

=====================================================  =================  ============
Slip                                                   read_access, ns    Above 4.3 ns
=====================================================  =================  ============
latch tail 1.0 um wide in place of 4.0 um               3.87               no
latch tail 0.4 um wide                                  4.07               no
latch tail 1.3 um long in place of 0.13 um              4.07               no
SAE buffer sg13g2_buf_4 in place of sg13g2_buf_16       3.96               no
SAE buffer sg13g2_buf_2                                 4.20               no
SAE buffer sg13g2_buf_1                                 4.77               yes
=====================================================  =================  ============

The buf_1 slip is the planted fault, ``tests/faults/sae_buffer.patch``, which changes both the
macro's generator and the netlist that it types out. The model bench at slow on a copy with the
patch (``signoff sim signoff/lorgate.toml model --corner slow``) gave a model access of 4.89 ns
against 4.77 ns on transistors (2.5 % error), where the same bench without the patch gave 3.73 ns
against 3.78 ns. The model follows the slip because its SAE delay and latch runs use the column
buffer that the macro netlist names.

Review of the delivered macro
-----------------------------

The delivered macro, with both configurations at SIGNOFF PASS, was read as a design review reads
it, with read runs at slow at 1.0 V, 0.95 V and 0.9 V, at fast and at sf_cold, two small
row-supply decks, and copies of the model and the sequencer with slips planted. The review of the
plan's new sections that followed added P1 to P5. P3 was built with the cell sized for read
stability. P4 belongs to retention with the periphery gated, which is not built yet, and stands
in ``signoff/pending`` until it is. The figures for
D2 to D4 are from ``signoff sim`` runs of the working tree that became commit 06fec3c, with the
same cells and benches (extracted core for rowhold and the model's write run, schematic column for
cellrw), and CI on a clean clone of commit 43b70fb repeated every one of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The read wordline's early end rested on a half-cycle path. WL off to SAE was 170 ps at
       slow, 1.0 V, -531 ps at 0.95 V, -659 ps at 0.9 V and -61 ps with CLK high for 60 % of the
       period.
     - serious
     - A replica column closes the read wordline and fires SAE once the replica wordline is low,
       timed from the phase-1 edge alone (design notes, read timed by a replica column).
     - Rows read_wl_before_sae at every corner, read_wl_before_sae_0v9 (slow, 0.9 V) and
       read_wl_before_sae_duty (slow, 40 % and 60 %): 158 ps (fast) to 805 ps (slow, 0.9 V)
       in CI on commit d9d4259.
   * - D2
     - assist_level is judged on a bench unlike the macro. In a whole-row write on the
       extracted core VDDR reaches 0.746 V at fast, and 0.367 V at sf_cold after WL falls. With
       the window from WL on to WA off, VDDR reached 0.815 VDD at slow and 0.801 VDD at
       sf_cold: it was still falling when WL rose, and the written cells fed it from their
       precharged bitlines.
     - serious
     - WAEN rises with the phase-0 edge, 2.5 ns before WL, and the clamp is three times as
       strong (0.9 um diode over a 1.5 um switch), with the leg of D3 sized against it (design
       notes, VDDR was still falling when the wordline rose).
     - Rows write_vddr_min (0.30 V) and write_vddr_max (0.7 VDD) at every corner, read from the
       model's whole-row write on the extracted core: least 0.336 V (fs_hot) to 0.437 V (fast),
       greatest 0.480 VDD (fast) to 0.663 VDD (slow).
   * - D3
     - The row supply has no DC point at its lowered level: with WA held high VDDR reaches
       0.205 V after 100 ns at fast.
     - medium
     - A leg, a PMOS diode from VDD to VDDR (W 0.15 um, L 0.35 um), which conducts only once VDDR
       is lowered.
     - Row row_supply_dc_point at every corner (rowhold: row 0 of the extracted core, WA0 high
       for 100 ns): least VDDR 0.368 V at fs_hot to 0.483 V at sf_cold, against 0.206 V at fast
       without the leg.
   * - D4
     - The write drivers leave the high-side bitline floating, and a written cell's new high
       node reaches only about 0.52 V at slow and sf_cold.
     - medium
     - No holder (P2). The write is judged by mismatch samples with the macro's timing at
       sf_cold, where the cell finishes the flip once VDDR returns. cellrw now raises WA at the
       phase-0 edge and drops it in the middle of phase 2, as WAEN does.
     - Row write_mismatch_sf_cold (cellrw, 200 samples at sf_cold, every sample writes and
       reads back).
   * - D5
     - The model's agreement row passed a model of constants: every read's split saturated, and
       VDDR was written but never read.
     - serious
     - The model follows the replica read with every parameter from block runs, now plain decks
       under ``benches/``, and uses VDDR: a write takes the assisted write time while its row
       supply is lowered. Two project rows compare the circuit's own part of the access and the
       bitline split while it is still falling.
     - Rows model_circuit_access (10 %) and model_bitline_split (15 %) at every corner. A model of
       typical constants missed both at fast (37.1 % and 100 %, and 39.4 % on model_read_access;
       ``tests/cases/model_constant.patch`` on a copy).
   * - D6
     - The reset test counted unknown outputs only after RST_N rose, with CLK running through
       reset, so a WAEN flop without its reset passed.
     - medium
     - seq_check samples the five outputs every quarter phase while RST_N is low, from a
       stretch before CLK starts and through a reset inside a write, and counts any output off
       the retention state in the figure that logic_reset reads.
     - The planted fault ``tests/faults/waen_reset.patch`` against logic_reset, caught in CI on
       commit d9d4259 (19 outputs off the retention state).
   * - D7
     - The flow changed the platform's track pitches, its global-routing reserve and its fill
       cells with no reason.
     - low
     - The flow takes the platform's own track pitches, reserve and fill cells (decaps
       included). The core now has a fixed size, because the smaller sequencer left the 18 %
       utilisation too narrow for the power grid again (design notes).
     - seq_flow: 0 DRC violations, 0.077 ns slack at slow and 0.184 ns at fast in CI on commit
       d9d4259.
   * - D8
     - The bitlines split by 0.97 V at slow, so split_over_offset is no margin, and the latch's
       kickback takes the low bitline to -0.12 V.
     - low
     - None for the row. The design notes say the read's margin lies in its timing, and the read
       bench checks every cell of the read columns after the timed read.
     - Row read_column_holds at every corner, fs_hot included (99.996 % to 100 % in CI on commit
       d9d4259).
   * - P1
     - Gating the phase-2 SAE with a replica wordline's far end takes the read access to about
       4.1 ns at slow.
     - serious
     - The read is timed from the rising phase-1 edge by the replica column, with a budget line
       for each replica step (design notes).
     - read_access at slow: 3.38 ns in CI on commit d9d4259.
   * - P2
     - Holding the unwritten bitline at VDD fixes neither half of D4.
     - serious
     - No holder. The write is judged as D4 says.
     - Row write_mismatch_sf_cold, as D4.
   * - P3
     - The retention bias has no state in which it acts, because WA drives both the header and
       the clamp switch.
     - serious
     - The headers take their source from one rail, VDDH, and an array header connects it to
       VDD while an access runs. The sequencer's output BIAS turns the array header off for each
       count that starts with CE low, so the row supply's three states have their own controls:
       idle (array header off, the legs of D3 hold every row a diode drop below VDD), a write of
       its row (WA: header off, clamp on) and an access to another row (header and array header
       on). BIAS falls with the phase-0 edge, a phase before the wordline rises (design notes, a
       pull-up at minimum length took the hold figure over its limit).
     - Rows bias_keeps_data and bias_hold_snm (bench biashold, 200 samples at every corner),
       row_supply_wake (rowhold, extracted core, every corner), hold_leakage with the array header
       off, and seq_check's phase table, which expects BIAS high exactly in the counts that start
       with CE low and in reset.
   * - P4
     - PRE_N is not held high in gated retention.
     - medium
     - Open, with retention gating: PRE_N held high from the always-on side.
     - ``signoff/pending`` (retention_pre_n_hold).
   * - P5
     - The CI levers reach about 45 minutes, not the specification's 30.
     - medium
     - The macro stimulus reads each word once, and the README records the aim of 30 minutes
       as missed while the eleven locked function transients run on the kit's PSP models.
     - CI's time in the README and in the run-time section below.

Review of the replica read timing
---------------------------------

The replica read was read against the specification and the access table before the model,
the benches and the documents followed it, by one reviewer who had no part in it, with seven
copies of the read bench (slow at 1.0 V and 0.9 V, slow with CLK high for 40 % and 60 %, fast,
fs_hot and sf_cold, with the replica's nodes saved) and two small decks of the replica alone. The
version read had two replica cells and two load devices on RBL. Cases 1 to 6 of the list below
are reset, back-to-back reads, a read after a write to the same row, CE low, 0.9 V at slow, and
CLK high for 40 % and 60 %. In no case did SAE rise while a read wordline was high, and nothing
glitched.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The read access at slow, 1.0 V, was 3.65 ns, only 0.13 ns under the landed read. The
       wordline took 0.98 ns to close after the trip, 0.47 ns of it in the row decoder's
       falling edge, so the access was set more by the decoder than by the cell current.
     - medium
     - Four replica cells, and no load devices on RBL: 3.38 ns. Two sizings of the wordline's
       falling edge were run at slow and kept out. A 1.6 um predriver PMOS gave 3.34 ns but a
       wordline 40 ps later to rise, and that with a 0.6 um select NMOS and a 2 um RDONE_N gate
       gave 3.38 ns. Each step has a budget line (design notes).
     - Row read_access at slow.
   * - T2
     - At 0.9 V at slow the last Q came 5.55 ns after the phase-1 edge, 0.17 ns before RDEN
       closed the read window at the phase-3 edge.
     - medium (below the supply range)
     - Four replica cells: 5.05 ns in CI. The read bench now fails a read whose Q has not settled by
       the next phase-0 edge.
     - Row read_wl_before_sae_0v9, whose run fails if the read does not complete.
   * - T3
     - The bitlines split fully at every corner, because the wordline's closing delay times
       the bitline's slope exceeds VDD.
     - low
     - None for the rows. The design notes say the read's margin lies in its timing, and the
       model's split is compared with the transistors' while the bitline is still falling.
     - Rows read_column_holds and the model's split row.
   * - T4
     - The two devices meant as the sense latch's input gates on RBL and RBLB were wired as off
       NMOS drains. In a deck of the replica alone at fast, with RBL high, the replica drew 97 nA
       as wired against 54 nA with the devices wired as gates.
     - medium
     - Both removed. The latch's input devices sit near cut-off while SAE is low, so RBL carries
       the column's cells, precharge, write-driver junctions and wire.
     - Read runs at every corner (design notes).
   * - T5
     - The model still connected the sequencer's SAE port, and the SAE-buffer fault no longer
       applied.
     - medium
     - The model follows the replica read, and the fault was typed again against FIRE. At slow
       the faulty read took 4.37 ns against 3.38 ns.
     - The fault against read_access in CI; the model rows.
   * - T6
     - The retention bench started RBL low, where the keeper and the trip inverter also rest,
       while every access leaves it high.
     - low
     - An ``.ic`` on RBL at VDD in the retention bench and in the macro stimulus.
     - Bench retention.
   * - T7
     - Reset, with and without CLK running: RDEN and WLEN low hold RDONE_N high, FIRE low and
       RWL low, and the first phase 0 precharges RBL long before the wordline rises.
     - none
     - None.
     - seq_check's reset test.
   * - T8
     - Back-to-back reads: RBL is back at VDD and the trip low before the next read's RWL
       rises, at every corner run.
     - none
     - None.
     - Read bench (its reads follow each other).
   * - T9
     - A read after a write to the same row: the write's RWL discharges RBL fully, and phase 3
       restores it.
     - none
     - None; the extra RBL discharge in a write costs a little energy.
     - Read bench (row 10 written, then read); energy.
   * - T10
     - CE low: the keeper holds RBL at VDD and FIRE low in idle accesses, and with the clock
       stopped no replica node rests at a mid level.
     - none
     - None.
     - Bench retention.
   * - T11
     - CLK high for 40 % and 60 %: the read timing moved by under 10 ps, since only rising edges
       time it.
     - none
     - The datasheet states the range.
     - Row read_wl_before_sae_duty.
   * - T12
     - WL off to SAE at every corner: 158 ps (fast) to 802 ps (slow, 0.9 V), and RWL reaches
       10 % 16 to 48 ps after WL5.
     - none
     - RWL must stay the slowest wordline, with its detector at the far end, once drawn.
     - Rows read_wl_before_sae.
   * - T13
     - The access table still put SAE at the phase-2 edge, and the budget still counted 2.5 ns
       of phase.
     - low
     - The datasheet's access table and waveforms show the replica read, and the design notes
       give its budget.
     - Datasheet, access timing.

Review of the drawn-macro plan
------------------------------

The plan for the drawn periphery, the assembled macro and its views was read against the
specification, the landed netlists, the flow's settings and the kit's typical Liberty, with no
simulation. None of it is built yet, so no case has a test.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The assembled macro's LVS reference holds 48 estimated wire capacitors of no leaf block
       and the project's own sequencer netlist, not the routed block with its clock tree.
     - serious
     - The top-level wire estimates go once the column slices are drawn, and the routed block's
       final netlist is the sequencer in LVS and in every macro bench, with a budget line for
       clock insertion.
     - not built yet
   * - V2
     - The stock flow's power grid on the top metals gives no control block that a LEF blocking
       Metal1 to Metal4 can describe.
     - medium
     - The sequencer's flow gets its own grid on Metal1 rails and low straps and routes up to
       Metal4, each setting with its reason.
     - not built yet
   * - V3
     - A column slice that merges colio and sa brings the latches' leakage into the hold row and
       leaves no gated supply for sa.
     - medium
     - colio and sa are two leaf cells that abut, each with its own supply rail, both listed.
     - not built yet
   * - V4
     - Registering A and D on the 400 MHz clock adds 3.4 to 5 pJ to a write and a read, past the
       energy row.
     - serious
     - Input capture goes into the energy budget and bench first. Without a form that keeps the
       energy row, A and D stay unregistered and the datasheet gives their window.
     - not built yet
   * - V5
     - A Liberty check of the whole macro needs about 150 macro simulations a corner, hours
       beside CI.
     - serious
     - One arc simulation is timed first, Liberty is delivered only at corners whose check fits
       CI, and each corner left out is a pending row.
     - not built yet

Review of the resized cell, the write path and the retention bias
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W4
     - Energy 0.9 % under its limit, and 8.28 pJ against 8 pJ with the kit cells' layout
       capacitance.
     - serious
     - Gray-code counter, decoded outputs, eight flops of eleven.
     - Row energy, kit cells extracted: 7.51 pJ in CI.

Run time (R9)
-------------

One typical macro transient of the checkerboard stimulus before its reads were doubled (655 ns,
65 accesses) was profiled with ``rusage all`` on one core, from the deck that ``signoff sim
signoff/lorgate.toml macro --corner typical`` writes, on the schematic core at commit 9f7215b. It
took 1,204 s: 16,914 time points of which 2,843 were rejected, 76,378 Newton iterations (4.5 a
point), 10,745 circuit equations, and 1.80 s of CPU per simulated ns. Device evaluation took 1,078 s
of the 1,178 s of transient analysis, and factoring and solving the matrix only 60 s, so a faster
solver would not help. Q read back 512 bits (``python3 -m lorgate.macro`` on the run folder).

A typical macro transient took 1,778 s on one core with ``signoff sim signoff/lorgate.toml macro
--corner typical --at vdd=1.2 -j 1``, on the schematic core of commit 0c5f260.

The typical macro transient of CI on commit f6a85a6 (extracted core, 975 ns, 97 accesses) was run
again on one core from the deck and cell netlist that CI wrote, with ``rusage all`` added after
its ``wrdata`` and the kit's device models loaded as signoff loads them. For its first 25 minutes
it shared the eight cores with the end of CI (three macro transients and the cellrw samples). It
took 2,347 s: 25,654 time points of which 4,054 were rejected, 116,446 Newton iterations (4.5 a
point), 10,913 circuit equations, and 2.38 s of transient analysis per simulated ns. Device
evaluation took 1,976 s of the 2,323 s of transient analysis, factoring 251 s and solving 26 s.
Q read back 512 bits (``python3 -m lorgate.macro`` on the run folder, from the clone's
stimulus plan).

In CI on a clean clone of commit f6a85a6 (2026-12-25), with the extracted core and each word read
twice (975 ns, 97 accesses), the eleven macro transients ran in two waves, eight at once on eight
cores, and each took 2,144 s to 2,563 s. The spec check of ``signoff/lorgate.toml`` took 5,125 s,
and CI took 5,155 s (86 minutes) against the aim of 30. The read bench took 148 s to 165 s a
corner, energy 151 s, retention 177 s and hold 28 s. Each bench's ``minutes`` in the sign-off
configuration sits above its longest measured run (macro 60, read and energy 30, hold and
retention 20).

In CI on a clean clone of commit 7b51e62 (2026-12-26), which adds the model, seq_check and seq_flow
benches and two faults, the spec check of ``signoff/lorgate.toml`` took 4,367 s, the three faults
172 s, and CI 4,552 s (76 minutes). The model bench took 289 s to 298 s a corner (block runs,
model and one transistor read), seq_check 174 s and seq_flow 56 s, each from its run folder's
file times, so each sits well inside its ``minutes`` (30, 30 and 10). The read bench took 123 s
to 138 s a corner. CI took less time than on f6a85a6 although it holds more benches; no bench
was profiled again to tell why.

For the review of the delivered macro (P5) two levers were tried. A typical macro transient with
``method=trap`` in place of gear, on a copy of the replica design with each word read twice
(``signoff sim signoff/lorgate.toml macro --corner typical``), stopped at 65.6 ns with "timestep
too small" at the bench's CLK buffer (node ``xbclk.net1``), so the macro decks keep gear. The
macro stimulus now reads each word once a pass (65 accesses, 650 ns), which keeps both properties
of the stimulus: every read expects the complement of the read before it in every bit, and a read
that upsets its own word fails the read bench's row read_column_holds at every corner. ``make macro`` on the replica design with reads once (the
typical transient alone, on one core, beside up to six other simulations) took 1,595 s and read
back 512 bits; the same transient with each word read twice had taken 2,347 s on commit f6a85a6.

In CI on a clean clone of commit d9d4259 (2026-12-26), with the replica read, each word read once
and the model's new block runs, CI took 4,455 s (74 minutes) against the aim of 50, and the spec
check of ``signoff/lorgate.toml`` 4,077 s. The eleven macro transients took 1,529 s to 1,929 s
each and ran in two waves, eight and then three, so they alone hold CI above 50 minutes on eight
cores. The read bench took 152 s to 195 s a point at its eight points, the model bench 496 s to
519 s a corner (it now runs the replica in its control deck and writes row 0 twice), seq_check
358 s, seq_flow 93 s, energy 162 s, retention 169 s and hold 30 s, each from its run folder's file
times, and the four faults 336 s. Each bench's ``minutes`` sits above its longest run.

In CI on a clean clone of commit 1d4e62c (2026-12-27), with the cell sized for read stability,
the retention bias and the assisted N-curve as one DC sweep, CI took 6,165 s (103 minutes) and the
spec check of ``signoff/lorgate.toml`` 5,862 s, against 6,664 s and 6,355 s on commit 43b70fb. The
eleven macro transients took 2,650 s to 3,090 s each in two waves. The ncurve bench took 31
CPU-minutes for 405 runs against 63 for 205, cellrw 101, the model bench 42, read 34 and the new
biashold bench 7 for its 200 samples at typical; 765 CPU-minutes in all but the faults, which took
230 s after the spec check.

Step ceilings and tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI on a clean clone of commit c88eb23, alone on eight cores, took 5,299 s. Summed over each
bench's runs from the run folders' file times, the macro transients took 378 CPU-minutes, cellrw
116, the model bench 51, ncurve 49, read 26, corehold 15, offset 8 and the four faults 16, and
every other bench under 7, 679 in all. Each setting below was tried on the deck and seed of one
run that ``signoff sim`` wrote on that commit. The run was copied, the one setting changed, and
both copies were run side by side with ngspice and judged by the bench's own post script (for the
model bench, the whole bench ran in two work trees at slow and at fast). The times are wall
seconds of one ngspice on a machine shared with four to nine other simulations, so they compare a
pair rather than give a figure for CI. A setting was kept only where every figure moved by less
than a tenth of its margin to the limit.

.. list-table::
   :header-rows: 1
   :widths: 12 20 18 20 22 8

   * - Bench
     - Setting tried
     - Runs
     - Time, before and after
     - Figures, before and after
     - Kept
   * - cellrw
     - step ceiling 10 ps to 100 ps
     - seeds 1 to 8 at fs_hot and at slow, 0.9 V
     - 135.8 s to 68.4 s (fs_hot), 147.6 s to 68.7 s (slow, 0.9 V), for eight samples
     - ok = 1 in all 16 both ways. The margins inside ok (q - qb 1.5 ns after each write and
       after each read against 0.8 VDD, Q against 0.9 and 0.1 VDD) moved by 0.80 mV at most,
       0.42 % of the least of them (160.7 mV). split_mv moved by 1.6 mV at most.
     - yes
   * - cellrw
     - step ceiling 200 ps
     - seeds 1 to 4 at both corners
     - 35.7 s (fs_hot) and 24.7 s (slow, 0.9 V) for four samples, against 35.7 s and 30.1 s
       at 100 ps
     - The same margins moved by up to 1.8 % of the least, four times the error at 100 ps.
     - no
   * - offset
     - step ceiling 5 ps to 20 ps
     - seeds 1 and 2 at slow
     - 6.4 s to 3.6 s (620 to 185 time points a transient)
     - offset_mv -7.0703 and -5.9766 both ways, to the bisection's last step of 0.08 mV
     - yes
   * - butterfly
     - DC step 2 mV to 4 mV
     - seed 1 at fast, 1.0 V
     - 0.5 s to 0.4 s
     - snm_mv 133.489 to 133.462
     - no
   * - ncurve
     - step ceiling of the assisted curve's transients 50 ps to 200 ps
     - seed 1 at slow
     - 10.6 s and 16.4 s to 10.0 s and 12.7 s, within the spread of repeated runs
     - iw_assist_ua and iw_plain_ua the same to six digits, vddr_at_trip_v 36 uV lower
     - no
   * - ncurve
     - reltol 1e-3 in the assisted curve; DC step 2 mV to 5 mV
     - seed 1 at slow
     - no gain outside the spread
     - iw_plain_ua 36.0769 to 36.0803 (DC step)
     - no
   * - model
     - capacitance run's step ceiling 20 ps to 100 ps
     - whole bench at slow and at fast
     - 54 s to 19 s (slow), 49 s to 21 s (fast)
     - c_bl_ff 19.325 to 19.326, c_wl_ff 23.823 to 23.812 (slow). access_error_pct and
       circuit_error_pct unchanged, split_error_pct 2.744 to 2.750 (slow) and 4.857 to 4.852
       (fast)
     - yes
   * - model
     - control run's step ceiling 20 ps to 100 ps
     - whole bench at slow
     - 104 s to 69 s
     - every control delay 17 to 80 ps later (t_wl_on_ns 0.948 to 0.965), and access, circuit
       and split errors 3.51, 4.26 and 2.74 % to 1.11, 1.61 and 8.60 %
     - no
   * - model
     - write run's step ceiling 20 ps to 100 ps
     - whole bench at slow
     - 268 s to 234 s
     - t_write_ns 0.3147 to 0.3355, vddr_plain_v 0.8127 to 0.8028
     - no
   * - read
     - step ceiling 0.1 ns to 0.2 ns
     - slow, 1.0 V
     - 236 s to 245 s
     - t_access_ns 3.378 to 3.356, precharge_wl_gap_ps 231.1 to 226.5, split_mv 903.8 to 896.6
     - no
   * - macro
     - trtol 7 to 14
     - typical, 1.2 V, first 150 ns; slow, 1.0 V, whole run
     - 536 s to 453 s (typical, 150 ns)
     - At typical CLK differed by 0.28 V at one edge (about 10 ps) and WL0 by 0.15 V. At slow,
       1.0 V, the run stopped at 301.9 ns with "timestep too small" at node clk.
     - no
   * - macro
     - reltol 1e-3 to 2e-3
     - typical, 1.2 V, first 150 ns
     - 536 s to 453 s
     - the same time points and waveforms as trtol 14; not run at slow
     - no
   * - hold, corehold, retention
     - the KLU solver
     - corehold at typical, slow and fast; hold and retention at fast
     - corehold: 1,733 s to 32 s (typical), 124 s to 40 s (slow), 43 s to 23 s (fast); hold
       52 s to 27 s; retention 725 s to 61 s
     - leak_per_bit_na the same to five digits (hold 1.23897, corehold 1.01088 at fast,
       0.0164144 at typical, 0.000548 at slow), and retention's seven block currents the same to
       six digits (6.00986 nA a bit)
     - yes
   * - cellrw, ncurve, offset
     - the KLU solver
     - one sample each
     - no gain outside the spread
     - unchanged
     - no

The kept ceilings leave the step to the truncation error wherever something moves. ngspice lands
a time point on every corner of the PWL sources, so the 50 ps edges of WL, WA, WEN and SAE in
cellrw are still taken in steps of a few picoseconds, and the 100 ps ceiling binds only while
the column sits still. What cellrw must resolve is the bitline split at SAE's 50 % crossing and
the cell's new levels 1.5 ns after each write. In the offset bench the 5 ps ceiling bound every
step of a 3 ns run, and 20 ps still resolves the latch's regeneration, whose decision is read at
the end of the run. The capacitance run integrates the charge of linear 2 ns ramps, which has no
edge to resolve. The control run's delays are read at the 50 % crossing of a 400 MHz CLK edge
from a kit buffer, and a 100 ps step moved that crossing by tens of picoseconds, so it keeps
20 ps. The read bench's 0.1 ns ceiling was set against "timestep too small" at slow, and 0.2 ns
made no run faster.

The assisted N-curve is 51 short transients, each from its own operating point, and their ceiling
does not bind (83 and 78 time points a transient at 50 ps and 200 ps). A sample takes about 11 s
beside other simulations, 2 s for the plain sweep and the level run and about 0.17 s for each
assisted point, so neither the ceiling nor reltol is a lever there.

The hold, corehold and retention decks ran on ngspice's default sparse solver at reltol 1e-4. With
it the operating point of the extracted core went into dynamic gmin stepping. At typical corehold
had not finished after 20 minutes, when signoff stopped it (``signoff sim signoff/core.toml
corehold`` beside other simulations), and the same deck run again without a time-out took 1,733 s.
In CI on c88eb23 the three corehold runs took 15 minutes together, so typical took about 12 of them,
within its time-out by little. Retention at fast took 725 s here, against 169 s in CI on d9d4259.
The KLU solver changes no device or tolerance, and gave the same currents to five digits.

Two findings were not acted on. The model's write run spends about 190 s of its 265 s after its
transient, in its 36 ``meas`` statements on the flat extracted core. A save list of the 37
vectors that they read, and measuring a difference vector instead of two nodes, each left that
time unchanged. The same run writing those 37 vectors with ``wrdata`` in place of the measures took
81 s in all. The seq_check bench and its two faults repeat that write run at typical, and in CI
on ade3eaa seq_check took 414 s, of which its write run took 282 s. Measuring the write in Python
from the written table would free about 27 CPU-minutes in CI and about 3 minutes of the faults
at its end. It belongs with the whole-row write bench that the write path adds, which reads the
same run. In
the macro transients no setting was found (above), and device evaluation of the PSP models is
still nine tenths of their time.

CI on a clean clone of commit ade3eaa (2026-12-26), with the settings kept above, took 6,657 s
(111 minutes) and ended with SIGNOFF PASS for both configurations. Every figure was as in CI on
d9d4259 except latch_offset_sigma (7.60 to 7.62 mV), split_over_offset (118.9 to 118.6) and
model_bitline_split in its third digit. Summed over its runs, cellrw took 71 CPU-minutes
(116 before), offset 6 (8), corehold 2 (15) and retention 1. The eleven macro transients, with
their deck unchanged, took 2,520 s to 3,211 s each against 1,529 s to 1,929 s on d9d4259, 530
CPU-minutes against 378, so CI took longer than before in spite of the savings. Their longest
run sits 6.5 minutes inside the bench's ``minutes`` of 60. The spec check took 6,170 s and the
four faults 423 s after it. For the last 8 minutes of the spec check only the three macro
transients of the second wave ran. The README gives each bench's minutes.

Budget for the write path and retention
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches that the write path and retention with the periphery gated will add are costed below
from the times of CI on ade3eaa: a cellrw sample 10.6 s, an ncurve sample 16.4 s, the model's write
run about 280 s (80 s with its measures in Python), a retention run 64 s, and a whole macro
about 4.4 s a simulated ns, eight at once on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Bench
     - Runs
     - CPU-minutes
   * - cellrw with the macro's timing, sf_cold
     - 200
     - 35
   * - ncurve, write_trip at sf_cold
     - 200
     - 55
   * - row supply with WA held for 100 ns, fast and sf_cold
     - 2
     - under 1
   * - VDDR over a whole-row write on the extracted core, every corner
     - 5
     - 7 with Python measures, 23 without
   * - retention bias held by every sample, every corner
     - 1,000
     - 33 at 2 s a sample, 177 at cellrw's 10.6 s
   * - retention function, every corner (16 writes, 100 ns with CLK stopped, 16 reads)
     - 5
     - about 120
   * - short retention bench and its fault, every corner
     - 10
     - about 50
   * - retention current in both states, every corner
     - 10
     - about 11
   * - write measures of the model, seq_check and its faults in Python
     - 8
     - 27 less

The new work comes to about 280 CPU-minutes with the cheaper forms above, on top of the
793 of CI on ade3eaa. Packed perfectly on eight cores that is about 135 minutes, over the limit
of 120, and this machine's CI already ran 111. It fits only with these three:

- the retention bias check is a run of a few seconds a sample (one cell and its row supply at the
  bias level), never a column transient;
- the retention function bench is as short as its row allows, and the fault targets the short
  bench alone;
- the macro transients get faster, since every other bench together is about a third of CI's
  work. A step setting that keeps the slow transient running is where to look (a ``trtol`` of 14
  stopped it at 301.9 ns).

Until then CI's time is recorded with every landing that adds a bench.

The write path (commit 06fec3c) built three lines of that table (cellrw at sf_cold, the row supply
with WA held, run at every corner, and VDDR over a whole-row write) and the Python measures of the
write run. CI on a clean clone of commit 43b70fb took 6,664 s, against 6,657 s on ade3eaa. cellrw's
200 samples at sf_cold cost 38 CPU-minutes (10.9 s a sample), rowhold 5, and the Python measures
saved 18. The work ran beside the second wave of macro transients, so the spec check grew by only
185 s, while the fault tail fell from 423 s to 239 s. About 9 minutes are left under the limit.
