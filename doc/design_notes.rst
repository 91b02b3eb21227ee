Design notes
============

Each entry is a failure met while building lorgate, with its cause and the fix. Figures are from
the schematic unless an entry says otherwise.

Row supply
----------

Clamp with the switch on top did not lower VDDR at slow
   The first row supply had the switch on top (drain on VDDR, gate WA) and the diode below it.
   At slow (ss, 1.0 V, -40 C), with the row's 16 cells and wire on VDDR, VDDR was still 1.014 V
   2.0 ns after WA rose. The switch's source rides on the diode's drain, so its gate drive is
   VDD less that node, and both devices stay in subthreshold. Fix: the diode sits on top (gate
   and drain on VDDR) and the switch below it with its source on VSS. VDDR is then 0.621 V at
   2.0 ns at slow and 0.437 V at fast (``python3 sizing/rowsupply.py``).

A wide clamp diode let VDDR fall below 0.30 V
   With a 1.0 um diode, VDDR fell to 0.266 V by 5 ns into a write at fast, 1.32 V, 85 C, because
   the diode's subthreshold tail keeps discharging the row once it is near its threshold. Fix: a
   0.3 um diode, whose lowest level over a 6 ns pulse is 0.319 V at fast.

Row decoder and sense latch
---------------------------

Wordline enable too slow
   A three-inverter buffer on WLEN gave 0.62 ns from WLEN to WL at 50 % at slow, against a
   0.45 ns budget, because six stages of about 100 ps each stood between the flop and the
   wordline. Fix: one skewed buffer stage, the NOR3's enable device at the output end of its
   stack, and drivers skewed to the rising edge. WLEN to WL is now 0.37 ns at slow.

SR latch too slow
   The first SR latch had three gates after the latch node, so SAE to Q was 0.53 ns at slow
   (budget 0.50 ns). Fix: a faster output stage, 0.40 ns.

Latch offset followed the stored Q
   A NAND SR latch hung on the StrongARM nodes loaded them differently for each held state,
   which gave about 6 mV of offset that changed sign with Q at typical. Moving the set and reset
   devices to the bottom of their stacks was not enough. Fix: a small isolation inverter on each
   latch node, then ratioed NMOS set and reset into cross-coupled inverters. The offset without
   mismatch is now within 0.1 mV for both held states.

Latch offset sigma 17.9 mV
   Switching off mismatch one device group at a time showed the cross-coupled NMOS pair alone
   giving 16.3 mV of the 17.9 mV sigma over 20 samples at slow (input pair 4.9 mV). Fix: the
   input and cross-coupled NMOS pairs get the same area (4 x 0.26 um). Sigma is 9.34 mV over 100
   samples at slow.

Read path
---------

Sense latches fired with the wordline on
   One phase-2 edge used to end the wordline and start SAE, so at slow (ss, 1.0 V, -40 C) SAE
   crossed 50 % 3.29 ns after the phase-1 edge while WL5 fell only at 3.53 ns. The latch's
   kickback pulled the high bitline from 1.06 V to 0.70 V with the wordline still on (design
   review of the first landing, E1), and the
   cell's high node fed it through the access device against a weak pull-up. The nominal cell
   held, but nothing checked it, and the static SNM does not cover this disturb. Fix: on a read
   the WLEN flop is cleared at the falling CLK edge in the middle of phase 1. A falling-edge flop,
   read_off_n, drives the flop's asynchronous clear, so WLEN is still the Q of a flop and can't
   glitch. Writes keep the wordline for the whole of phase 1, and SAE still rises at the phase-2
   edge, so the read access is unchanged at 3.77 ns at slow against 4.0 ns.

   We kept SAE where it was because a later SAE costs read access, of which only 0.23 ns is left
   at slow. Isolating the latch inputs at SAE would put more devices in the sense path.

   The first version cleared WLEN through RST_N AND read_off_n, and the AND gate's 0.2 ns left
   68 ps between the wordline off and SAE at slow. read_off_n now resets low by itself, which
   holds WLEN cleared in reset, and drives the clear alone. The rest of the path at slow is the
   flop's clear to Q (0.59 ns) and the row decoder's falling edge (0.57 ns). The wordline falls
   1.67 ns after the falling CLK edge while it rises 0.94 ns after the phase-1 edge, so it is high
   for about 2.0 ns of a read rather than half a phase.

   The read bench times the margin from WL falling through 10 % of VDD to SAE rising through
   10 %, and checks that every cell of the read row still holds its word as the next access
   starts. The column bench (cellrw) reads with the same placement of WL and SAE as the macro at
   slow, and checks its cell after each read.

Precharge released late against the wordline
   PRE_N and WLEN are both launched by the phase-1 edge, and an overlap lets the precharge hold
   the bitline at VDD through the cell. That costs power, not data. The read bench measures the
   gap from PRE_N at the columns passing 0.85 VDD (precharge PMOS off) to the wordline passing
   0.15 VDD (access device starting to conduct). Both levels lie below the constant-current
   threshold (100 nA W/L) of their device at every corner, the lowest being 0.28 V for the
   precharge PMOS and 0.24 V for the access device at fast. The gap is positive at every corner,
   so no change was needed.

The read timing at the five corners, from ``signoff sim signoff/lorgate.toml read --corner
typical,slow,fast,sf_cold,fs_hot --samples 0`` on the schematic:

=========  ===============  ================  ===========  =========
Corner     WL off to SAE    PRE_N off to WL   Read access  Split
=========  ===============  ================  ===========  =========
typical    754 ps           76 ps             3.08 ns      1263 mV
slow       211 ps           187 ps            3.77 ns      1049 mV
fast       876 ps           44 ps             2.91 ns      1351 mV
sf_cold    412 ps           122 ps            3.42 ns      1052 mV
fs_hot     529 ps           118 ps            3.43 ns      1043 mV
=========  ===============  ================  ===========  =========

The same figures with the drawn core extracted (wire capacitance only), from the read bench in CI
on a clean clone of commit f6a85a6:

=========  ===============  ================  ===========  =========
Corner     WL off to SAE    PRE_N off to WL   Read access  Split
=========  ===============  ================  ===========  =========
typical    721 ps           84 ps             3.09 ns      1160 mV
slow       170 ps           195 ps            3.78 ns      968 mV
fast       865 ps           49 ps             2.91 ns      1253 mV
sf_cold    382 ps           129 ps            3.42 ns      971 mV
fs_hot     487 ps           130 ps            3.43 ns      964 mV
=========  ===============  ================  ===========  =========

The extracted bitlines carry more capacitance than their estimates (0.55 against 0.36 fF a cell,
in the design review's table of extracted wire), and the split at SAE is 79 to 103 mV smaller.

Sequencer and macro
-------------------

Yosys did not expand $PDK_ROOT in the Liberty path
   ``read_liberty`` and ``abc -liberty`` in the synthesis script took ``$PDK_ROOT`` literally and
   found no file. Fix: the Makefile links the kit's typical Liberty to ``build/seq/stdcell.lib``
   and the script reads that link.

An inverter after the precharge flop
   The flop mapping gave PRE_N a reset flop with only a Q output, followed by an inverter, so
   PRE_N did not come straight from a flop. Fix: the synthesis script forbids the Q-only reset flops
   (``-dont_use sg13g2_dfrbpq*``), and PRE_N comes from the Q_N pin of ``sg13g2_dfrbp_1``.

Sense latches without a defined start
   The operating point leaves a symmetric latch with both held nodes at the same voltage (the
   case of review finding R3), so each sense latch's Q started undefined before the first read.
   Fix: ``.ic`` on every Q and on each latch's inner node ``xsaN.qbint``, as on every cell's q and
   qb.

Whole-macro transients stopped
   The first typical macro runs were stopped unfinished (see "Whole-macro transients at reltol
   1e-4" above). Each clock edge costs about 40 time points across the 2,700 devices. With
   reltol 1e-3 and KLU, 30 ns of macro take about 110 s at typical and 125 s at slow, and a whole
   typical macro run took 1,778 s on one core (``signoff sim signoff/lorgate.toml macro --corner
   typical --at vdd=1.2 -j 1``).

Hold leakage
------------

Column precharge leaked onto floating bitlines
   The hold bench at fast (ff, 1.32 V, 85 C) gave 1.584 nA a bit against 1.5 nA. The cells took
   0.885 nA a bit, and the column circuits 0.700 nA a bit, mostly through 1.0 um precharge PMOS at
   L = 0.13 um with the floating bitline near 0.39 V, and through the column's local data gates.
   PMOS off-current at fast falls from 4.3 nA/um at L = 0.13 um to 1.0 nA/um at L = 0.2 um (NMOS
   off-current rises with L in this process, so the NMOS stay at minimum length). Fix: every
   column PMOS at L = 0.2 um, and the precharge at 0.6 um, which still restores a bitline to
   0.95 VDD in 1.14 ns at slow. The hold bench gives 1.245 nA a bit at fast.

Benches
-------

The hold bench passed without its ``.ic`` lines
   With the ``.ic`` lines removed, the operating point did not leave the cells at q = qb. It
   put every cell at q = VDD, every cell passed the 0.8 VDD split check, and the hold bench
   reported 1.110 nA a bit at fast against 1.245 nA for the checkerboard, so a bench that lost
   its start state would still have passed. Fix: the measurement also checks that each cell
   holds the checkerboard that the bench sets (q high where row plus column is even). The same
   run now fails with "xr0c1 holds 1, not the checkerboard's 0".

A read that never fired passed the function rows
   Q holds between reads, and the checkerboard was read once, so a read whose SAE never fired
   passed whenever the word before it was the same (row 15 of the checkerboard, then row 0 of its
   inverse, both 0xAAAA). Fix: the checkerboard is written, read upwards twice, and its inverse
   written and read downwards twice, so that every read expects the complement of the read
   before it in every bit. The measurement counts a bit only when Q crossed towards its value
   after the read's own phase-2 edge, and a written bit only when both its reads are right, so
   bits_ok is still at most 512. The macro transient is half as long again (97 accesses).

The assisted N-curve had no operating point on the row supply
   The assisted sweep held VDDR with a source at the row supply's level 2.5 ns into a write,
   because the row supply has no DC point there: with WA held high its clamp takes VDDR to
   0.03 V at slow and the row's other cells lose their data. One transient with q ramped read
   I_W 2.0 uA high with a 2 ns ramp and still 0.3 uA high over 128 ns, by an amount that
   depended on VDDR. Fix: each point of the assisted curve is its own transient from the idle
   operating point, q held still by its source, WA and the wordline rising as in a write, and
   qb, the current and VDDR read 2.5 ns after WA. q steps by 20 mV, which gives the same I_W at
   slow as 10 mV steps (31.89 uA); each sample takes 9 s at slow. The cell under test is held
   by a ``.nodeset`` for the write, since an ``.ic`` on q overrode its source at every point.

The clamp-diode fault no longer applied
   The patch of the planted clamp-diode fault carried the row supply's estimated junction areas
   as its context, so once the drawn areas replaced them it no longer applied to the copy.
   Fix: the patch is made again from the row supply as drawn.

Read bench stopped on a small time step
   After the change to the sequencer the read bench at slow stopped with "timestep too small" in
   the idle access after the timed read. A ceiling of 0.1 ns on the time step cured it without
   costing run time.

ngspice control-language traps
   In a ``.control`` block, ``<`` and ``>`` are taken as file redirection, ``destroy all``
   deletes vectors that a later step needs, ``reset`` clears every vector so ``$&name`` fails
   after it, and a ``.param`` named ``level`` breaks ``alterparam`` ("level equals what?"). The
   decks compare with ``lt`` and ``gt``, carry values across ``reset`` in ``set`` variables, and
   name the lowered supply level ``lowered``.

Saving a few nodes dropped the supply
   ``save`` of a list of nodes dropped ``v(vdd)``, which the N-curve controls read. The deck now
   saves it too.

Whole-macro transients at reltol 1e-4
   The read bench at slow took 15 minutes for 55 ns of the whole macro, and a typical macro run
   had not finished after 55 minutes. At reltol 1e-4 the roughly 2,700 PSP devices took ten
   times the steps of the default. The macro, read and energy decks set ``reltol=1e-3`` (the
   default) and the KLU solver, which halves the time again (20 ns in 66 s where 6 ns had taken
   599 s). The small benches keep ``reltol=1e-4``, which they need against "timestep too small".

Layout
------

The core is drawn by ``layout/core.py`` (``make layout``) and checked by ``signoff run
signoff/core.toml``. Figures in this section are from the kit's KLayout deck and from Magic's
extraction of the whole core (``signoff extract signoff/core.toml core``).

The bitcell came out 3.19 um wide, not 2.9 um
   Mirrored columns put the pull-down gates of two neighbours end to end across the column edge.
   Each needs 0.18 um of poly past its diffusion (Gat.c) and the two ends need 0.18 um between
   them (Gat.b), so the NMOS diffusion starts 0.27 um from the edge instead of the 0.105 um that
   Act.b alone asks. With NW.d and NW.c (0.31 um each) between the NMOS and PMOS diffusions and
   0.21 um between the two pull-ups, the cell is 3.19 um along WL. The wordline poly of the two
   neighbours is joined instead and shares one contact on the edge.

A narrowed diffusion costs 0.03 um on each side of the gate
   The 0.15 um access and pull-up devices have 0.30 um wide diffusion where it is contacted. The
   step from 0.30 to 0.15 um must stay 0.07 um from the gate (Gat.d), and the contact 0.07 um
   inside the wide part (Cnt.c), so contact to gate is 0.14 um rather than Cnt.f's 0.11 um. With
   the cross-coupling gate contacted above the pull-up drain the cell would be 1.99 um tall. Fix:
   the gate pad sits beside the pull-up drain, which keeps the cell at 1.91 um along BL.

Switch diffusion too short before it narrows (Act.c)
   In the row supply the switch (W 0.5 um) and the diode (W 0.3 um) share one strip. The strip
   narrowed 0.135 um above the switch gate, and Act.c asks for 0.23 um of diffusion beyond a gate
   across its whole width. Fix: the step sits 0.235 um above the switch gate, and the diode's gate
   contact moved left so its pad stays 0.07 um clear of the wider part.

Via1 not enclosed in the tap rows (V1.c), and small Metal2 pieces (M2.d)
   The tie rails in the tap rows were 0.20 um of Metal1 over a 0.19 um via, 0.005 um a side
   against 0.01 um. The VDDR stub in the cell (0.098 um2) and a tie stub in the tap row
   (0.141 um2) were under the 0.144 um2 minimum area. Fix: 0.22 um rails, a 0.30 um wide VDDR
   stub and a longer tie stub.

Wordline and VDDR wires coupled to each other over the whole row
   The first drawing had two WL wires a row on Metal3 with VDDR between them and VSS on the row
   edges, all at 0.275 um spacing. Extraction gave WL 2.8 fF and VDDR 1.65 fF a cell, 17 fF of it
   between WL and VDDR in each row. Fix: one WL wire on Metal3 along the row's centre line,
   reached from the access gates' contacts through Metal2 pads, and VDDR and VSS on Metal4. WL is
   now 1.13 fF and VDDR 1.41 fF a cell.

VSS rows left open in LVS
   With VSS moved to Metal4, the rows of VSS contacts whose pads sit on the far column edge were
   no longer joined to the VSS strap in the row supply column, which still ended on Metal3, and
   LVS found eight unmatched nets of 32 pull-down sources each. Fix: Via3 on the strap at every
   row edge.

BL and BLB differed by 2 % in the tap rows
   The substrate tie and its Metal2 stub sat only on the column edges next to BL, so BL extracted
   8.83 fF against 8.65 fF for BLB. Fix: a tie and stub on both edges. The pair is now 8.83 and
   8.91 fF in every inner column. BL0 (8.41 fF) and BL15 (8.17 fF) have no bitline beside them
   at the ends of the array.

Model and logic
---------------

The model bench refused its own cell run
   ngspice prints a measure's value under its own name, and the deck printed the same name
   again, so the bench found ``q_end`` twice and stopped, as it must when a figure is ambiguous.
   Fix: every figure that a block deck prints for the model carries a unit suffix (``q_end_v``,
   ``t_sae_ns``) and never shares a name with a measure.

Block runs of the model too slow for sign-off
   At slow the control deck with a 5 ps print step ran for over two and a half minutes, because
   ngspice caps its time step at the print step, and the write deck, which holds the whole
   extracted core, took about 3.5 minutes of CPU at reltol 1e-4. Fix: 20 ps print steps where the
   edges are 50 ps or longer, and KLU at reltol 1e-3 for the decks that hold the core, as the read
   bench has it. The write deck then took 82 s of CPU, and its write time moved by 0.2 %. The whole model bench took
   5 minutes 16 s for the five corners side by side (``signoff sim signoff/lorgate.toml model -j 5``).

The sequencer's floorplan too narrow for the flow's power grid
   At 30 % core utilisation the stock flow made the sequencer's core 46.6 um wide, and the
   platform's power grid could not place its TopMetal straps (PDN-0185). Fix: 18 % utilisation,
   a core about 60 um square (``flow/config.mk``).
