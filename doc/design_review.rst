Design review
=============

Two reviews of the plan found the cases below. The first worked ordinary operation, the limits
and the budgets. The second worked the access timing after reset and the row supply's headroom,
and its fix for the row supply changed the architecture (the clamp diode now sits on top). Each
case is listed with its severity, the fix, and the test or run that covers it. Figures are from
the schematic.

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
       when any |q - qb| is below 0.8 VDD as their window opens, and the hold bench also fails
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
     - Not built yet. The model and the fault stand in the open items.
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
     - A, D, CE and WE are stable from 0.5 ns before the phase-0 edge to 1.0 ns after the
       phase-3 edge. The stimulus changes them 1.5 ns before each access.
     - ``tests/test_stimulus.py`` checks the window for every access. The same tests on a copy
       with every change moved one phase late failed.
   * - R8
     - Control distribution is 0.1 to 0.2 ns over budget at slow.
     - minor
     - Every sequencer output comes from a flop, SAE has its own buffer, and WLEN and WAEN are
       buffered inside the row decoder.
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

Read timing against the budget (R8)
-----------------------------------

The read bench times the second read from its phase-1 CLK edge at slow (ss, 1.0 V, -40 C). The
budget adds 0.40 ns from CLK to a sequencer output, 0.45 ns from WLEN to WL, 0.20 ns for the SAE
buffer and 0.50 ns from SAE to Q.

========================  ==========  =============
Event after phase-1 edge  Budget, ns  Schematic, ns
========================  ==========  =============
WL at 50 %                0.85        0.93
SAE at 50 %               3.10        3.29
First Q at 50 %           3.60        3.68
Last Q at 50 %            3.60        3.76
========================  ==========  =============

Figures from the read bench at slow in the sign-off run of 2026-12-25 on commit 0c5f260. Every event is 0.08 to 0.19 ns
over its budget, most of it in the SAE path, and the read access of 3.76 ns still meets the
specification's 4 ns. The extracted core will add bitline and wordline resistance, so the SAE
path is the first place to recover time.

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
--corner typical --at vdd=1.2 -j 1``. In the sign-off run of 2026-12-25 on commit 0c5f260, eight macro transients ran at once on
eight cores and each took 1,087 s to 1,434 s. The eleven transients ran in two waves, and the spec
check took 2,743 s in all, so CI takes about 50 minutes against the aim of 30. The read bench
took 118 s and the energy bench 126 s. Each bench's ``minutes`` in the sign-off
configuration sits above its longest measured run (macro 60, read and energy 30, hold 20).
