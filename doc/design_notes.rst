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

The lowered level had no DC point
   With WA held high the clamp kept discharging VDDR, to 0.206 V after 100 ns at fast on the
   extracted core, so a clock that stopped or stretched in a write would take the row below
   0.30 V (design review, D3). Fix: a leg, a PMOS diode from VDD to VDDR, which conducts only
   once VDDR is lowered and sets the level where its current meets the clamp's. With the first clamp (0.3 um diode) a
   1.0 um long leg held 0.379 V at fs_hot, the weakest PMOS against the strongest clamp, and
   0.453 V at fast (``signoff sim`` of rowhold, WA0 high for 100 ns, extracted core). Since the
   retention bias below, the legs also hold the rows while the macro is idle.

VDDR was still falling when the wordline rose
   WAEN rose in the middle of phase 0, 1.25 ns before the wordline. In the model's whole-row
   write on the extracted core (row 0 through rowdec and colio) VDDR was 0.72 V at slow as WL
   rose, and then climbed to 0.815 V: as WL opens, each written cell's old high node is pulled
   up from its precharged bitline before the write driver has pulled that bitline down, and
   its pull-up feeds VDDR. The greatest VDDR from WL on to WA off was 0.815 VDD at slow and
   0.801 VDD at sf_cold against 0.7 VDD. WAEN from the phase-0 edge alone gave 0.761 VDD at
   slow, and a clamp twice as strong alone 0.736 VDD. Fix: both. WAEN is now the OR
   of a rising-edge flop (the phase-0 edge to the phase-1 edge) and the falling-edge flop (the
   middle of phase 0 to the middle of phase 2), and the clamp is a 0.9 um diode over a 1.5 um
   switch with a 0.35 um leg, which keeps the leg's DC level. On the old layout with these sizes
   edited into the extraction, the greatest VDDR was 0.66 VDD at slow and 0.65 VDD at sf_cold,
   and the least 0.336 V (fs_hot). On the redrawn core in CI on commit 43b70fb they are 0.663 VDD,
   0.651 VDD and 0.336 V.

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
   review of the first landing, E1). The first fix cleared WLEN from a falling-edge flop in the
   middle of phase 1 and kept SAE at the phase-2 edge. That left 170 ps from WL off to SAE at
   slow on the extracted core, and the review of the delivered macro (D1) found that it rested
   on a half-cycle path: the flop's input settled 1.0 ns after the phase-1 edge, so at 0.95 V,
   0.9 V or with CLK high for 60 % of the period the clear came a cycle late and SAE fired into
   an open wordline.

Read timed by a replica column
   The fix orders the read's end in the circuit. The sequencer only opens a read window, RDEN,
   from the phase-1 edge to the phase-3 edge, and WLEN now spans phase 1 on reads and writes
   alike. The row decoder gates its wordline enable with RDONE_N from a replica column
   (``cells/replica.spice``). Its replica row driver, always selected, raises RWL with the
   selected wordline. Four replica cells, each the bitcell with qb tied to VDD, discharge RBL,
   a bitline with a real column's 16 cells, precharge, write-driver junctions and sense-latch
   gates. Once RBL passes a trip inverter, RDONE_N falls and closes the wordline. FIRE, which
   drives the column SAE buffer, needs RDEN, the trip and the far end of RWL low, so SAE can't
   rise while a read wordline is still high, whatever the supply, the temperature or the
   clock's duty cycle. Nothing in a read is timed by the falling CLK edge any more.

   We chose this over gating the phase-2 SAE with a replica wordline's far end. That gate would
   have put a detector and a gate in the SAE path after the phase-2 edge and taken the access to
   about 4.1 ns at slow (design review, P1), while the replica column times the read from the
   rising phase-1 edge and follows the cell's own read current. The kit's macros time their
   sense enable from the clock with a chain of delay cells, which follows process and supply
   but not the cell's read current.

   With two replica cells the read access was 3.65 ns at slow and the trip came 0.64 ns after the
   wordline rose. Four cells take the access to 3.38 ns. The path at slow, 1.0 V, from the read
   bench on the extracted core in CI on a clean clone of commit d9d4259:

   ==============================================  ===========  =======
   Step                                            Budget, ns   Run, ns
   ==============================================  ===========  =======
   phase-1 edge to WL at 50 %                      0.85         0.96
   WL at 50 % to RDONE_N at 50 % (RBL trip)        0.70         0.54
   RDONE_N to WL off at 50 %                       0.70         0.69
   WL off (10 %) to SAE on (10 %)                  0.60         0.52
   SAE at 50 % to the last Q at 50 %               0.50         0.49
   phase-1 edge to the last Q (read_access)        4.00         3.38
   ==============================================  ===========  =======

   The first line's budget is the sequencer's 0.40 ns and the row decoder's 0.45 ns, and the
   three replica lines are new. The steps leave out the wordline's fall from 50 % to 10 % and
   SAE's rise from 10 % to 50 %, 0.17 ns together. The wordline's fall through the row decoder
   is the slowest replica step, because the decoder's stages are skewed towards the rising
   edge. At 0.9 V at slow the last Q comes 5.05 ns after the phase-1 edge, after the phase-2 edge and before RDEN closes at the phase-3 edge.

   A replica column that held a whole sense latch, with SAE and Q tied off, left the macro's
   operating point singular ("singular matrix" in the core and "timestep too small" at the
   first step) at slow. The latch is replaced by two devices with the latch's input gates, which
   load RBL and RBLB as the latch would. A weak keeper (PMOS, 0.15 um by 1 um, gate on the trip
   node) holds RBL high while PRE_N floats it, so the trip inverter never rests at a mid level
   in idle accesses or in retention.

   The read bench times the margin from WL falling through 10 % of VDD to SAE rising through
   10 %, and checks every cell of the 16 read columns after the timed read (row
   read_column_holds), at every corner and at fs_hot, where the access devices leak most. The
   column bench (cellrw) reads with a wordline on for longer than the macro's longest (1.23 ns
   at 50 %, at slow) and with less time from WL off to SAE than the macro's least (0.16 ns at
   fast).

Precharge released late against the wordline
   PRE_N and WLEN are both launched by the phase-1 edge, and an overlap lets the precharge hold
   the bitline at VDD through the cell. That costs power, not data. The read bench measures the
   gap from PRE_N at the columns passing 0.85 VDD (precharge PMOS off) to the wordline passing
   0.15 VDD (access device starting to conduct). Both levels lie below the constant-current
   threshold (100 nA W/L) of their device at every corner, the lowest being 0.28 V for the
   precharge PMOS and 0.24 V for the access device at fast. The gap is positive at every corner,
   so no change was needed.

The read timing with the replica column, from the read bench in CI on a clean clone of commit
d9d4259 (the drawn core extracted, wire capacitance only; the periphery is its schematic). Column
hold is the least q - qb of the read columns' 256 cells after the timed read, as a share of VDD.

==========================  =============  ================  ===========  =======  ===========
Corner                      WL off to SAE  PRE_N off to WL   Read access  Split    Column hold
==========================  =============  ================  ===========  =======  ===========
typical                     235 ps         97 ps             1.59 ns      1070 mV  100 %
slow                        525 ps         231 ps            3.38 ns      904 mV   100 %
fast                        158 ps         56 ps             1.13 ns      1098 mV  100 %
sf_cold                     385 ps         150 ps            2.52 ns      860 mV   100 %
fs_hot                      383 ps         154 ps            2.45 ns      916 mV   100 %
slow, 0.9 V                 805 ps         351 ps            5.05 ns      800 mV   100 %
slow, CLK high 40 %         521 ps         233 ps            3.34 ns      902 mV   100 %
slow, CLK high 60 %         519 ps         231 ps            3.35 ns      897 mV   100 %
==========================  =============  ================  ===========  =======  ===========

The read access fell by 0.40 ns at slow against the landed read (3.78 ns in CI on commit f6a85a6)
and by 1.5 ns at typical (3.09 ns), because the read no longer waits for the phase-2 edge. The split is
still close to full swing, so the read's margin lies in its timing, not in the split over the
latch offset (design review, D8). The sense latches' kickback still drives the low bitline below
VSS once the wordline is off (-0.08 V at slow, -0.11 V at fs_hot and typical, -0.07 V at fast and
-0.05 V at sf_cold, in the same runs), and no cell of the read columns moves.

A pull-up at minimum length took the hold figure over its limit
   The cell sized for read stability (pull-down 0.40 um, access 0.20 um, pull-up 0.15/0.13 um)
   leaks 1.978 nA a bit at fast on the core's schematic against the limit of 1.5 nA, because a
   PMOS at L = 0.13 um leaks three times what it leaks at 0.30 um. Fix: a retention bias. The
   headers of the 16 row supplies now take their source from one rail, VDDH, which an array
   header (a PMOS in ``cells/arrayhead.spice``) connects to VDD while an access runs. The
   sequencer's new output BIAS turns it off for every count that starts with CE low, and the
   legs then hold every row a diode drop below VDD: 1.118 V at fast, 0.786 V at slow and
   0.736 V at fs_hot (biashold). The same cell then leaks 1.342 nA a bit on the schematic, and
   1.329 nA on the extracted core. BIAS falls with the phase-0 edge of an access, and the
   wordline rises a phase later. With a 3 um array header the rows were then at only 0.957 VDD
   at slow and 0.960 VDD at fs_hot, starting below their bias; a 6 um one takes them to 0.989
   VDD and 0.990 VDD (rowhold, extracted core) for 0.002 nA a bit more hold at fast. The leg's
   comment on its idle state changed with it: at idle it carries the row's leakage.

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

A new flop brought kit cells that the block runs did not list
   With the BIAS flop, synthesis mapped part of the sequencer to ``sg13g2_and3_1`` and
   ``sg13g2_nand3b_1``, and the model's control run stopped on an unknown subcircuit, because
   the model and seq_check benches list the kit cells that their decks may use. Fix: both cells
   are listed.

The sequencer's flops took the energy row over its limit
   The kit's plain SPICE of a standard cell has its junction areas but none of its wiring, and the
   synthesized sequencer carries no wire load. With the macro's kit cells simulated from the kit's
   own layout, extracted (``parasitics = "c"`` on each in the configuration), a write and a read
   took 8.276 pJ at typical against 8 pJ (``signoff sim signoff/lorgate.toml energy --corner
   typical`` on commit d997ed8), where CI had measured 7.93 pJ with the plain SPICE. Most of the
   sequencer's share went to its eleven flops, one for every phase output, each clocked on every
   400 MHz edge at about 0.03 pJ a cycle whether its data moved or not. Fix: a Gray-code phase
   counter, whose every edge moves one bit, so that outputs decoded from it and from the access
   flops can't glitch, and flops of their own only for PRE_N and WLEN, which order the precharge,
   the wordline and the read. Eight flops are left. ``make build`` now stops when a kit cell of
   the macro is not simulated from its layout, or is not given to the model and seq_check benches.
   In CI on commit d045b8a the write and the read take 7.51 pJ.

   Three forms ran with the same benches on the working tree (energy at typical, the read bench
   at its eight points, kit cells extracted), and the form before them with the energy bench and
   the read bench at slow:

   ===============================  =====  =========  ==================  ====================
   Form                             Flops  Energy     Read access, slow   PRE_N off to WL, least
   ===============================  =====  =========  ==================  ====================
   before, commit d997ed8           11     8.276 pJ   3.38 ns             not run
   every phase output decoded       6      6.448 pJ   3.74 ns             73 ps (fast)
   WLEN from its own flop           7      6.772 pJ   3.39 ns             -71 to -29 ps
   PRE_N and WLEN from flops        8      7.505 pJ   3.39 ns             42 ps (fast)
   ===============================  =====  =========  ==================  ====================

   Decoding WLEN put two gates into the read's path and added 0.36 ns to the access at slow.
   Decoding PRE_N as well released the precharge after the wordline had risen, at every point of
   the read bench. The built form draws 0.30 pJ more in the sense latches than the seven-flop one
   (a copy of the energy deck with each block on its own supply): at the read's phase-3 edge its
   PRE_N restarts the precharge about 380 ps before SAE falls at typical, against 140 ps with
   PRE_N decoded. The eleven-flop form drew about as much in that phase (1.73 pJ against
   1.79 pJ), so that overlap is the next lever for energy.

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

   The stimulus now reads each word once a pass again (65 accesses), to shorten the eleven
   macro transients of CI, and keeps the complement order: the checkerboard is read upwards and
   its inverse downwards from row 15, so every read still expects the complement of the read
   before it in every bit. Q may now move from the read's phase-1 edge, since the replica column
   fires the latches inside phase 1 at most corners, and is sampled at the next access's
   phase-1 edge. A read that upsets its own word is no longer read again in the macro run; the
   read bench's row read_column_holds catches it at every corner.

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

The model's write measures took most of its run
   The write run on the flat extracted core measured with 36 ``meas`` statements, which took
   about 190 s of a run of about 280 s at slow. The deck now writes its 37 vectors with
   ``wrdata`` and ``lorgate.model`` measures the table: 88 s for the whole run at fast, with
   the same write times to the picosecond.

The assisted N-curve's transients read charging current
   Each point of the assisted curve was its own transient, read 2.5 ns after WA rose. VDDR is
   still falling then, and the current of the q source carried some of the charge that moved,
   so at slow the curve gave 31.89 uA where a DC sweep with VDDR held by a source at the same
   sample's level gives 31.38 uA (37.89 against 37.31 at sf_cold). The row supply's own VDDR at
   the trip point was within 1.5 mV of that level, so the difference was the reading, not the
   level. The 51 to 67 transients also took 17 s a sample at sf_cold. Fix: the write transient
   of each sample still gives the level 2.5 ns after WA (``vddr_lowered_v``, which assist_level
   judges), and the assisted curve is then a DC sweep with VDDR held at that level and the row
   supply cut off. A sample takes 5.5 s, and 200 samples of the cell then landed at slow give
   mean over sigma 9.04, against 9.07 from the transients in CI on commit 43b70fb. The
   clamp-diode fault still leaves VDDR at VDD 2.5 ns into the write, so the held level,
   assist_level and the assist's share at sf_cold all see it.

An operating point put a row's cells in the wrong state
   The first bias bench took the bias from an operating point of the row with VDDR floating and
   each cell's state from a ``.nodeset``. Nominal runs were right, but under mismatch at fs_hot
   one sample came back with all 16 cells inverted, and with the nodesets reversed every cell
   sat at its unstable midpoint (q and qb near 0.19 V, VDDR at 0.54 V). Fix: a source holds VDDR
   at VDD for the first point, where each cell is firmly set, and steps it down in a DC sweep,
   each point from the last. The bias is where that source carries no current, and a cell keeps
   its data when its nodes stay apart in the direction they started in, down to the bias.

High nodes held by ``.ic`` fed the row at its bias
   In the hold benches an ``.ic`` holds each cell's high node at VDD while the operating point is
   found. With the array header off that node sits above the row's bias and feeds VDDR through
   the pull-up, so the operating point left VDDR near VDD, and at 1 nA a row it would take
   hundreds of nanoseconds to reach its bias. ``.nodeset`` lines in place of the ``.ic`` gave
   the right state in the hold bench at fast, but the retention bench of the whole macro then
   started with its cells at their midpoints (the core drew 54.7 uA at the operating point) and
   stopped on a time step at 9 ns. Fix: the ``.ic`` lines stay, and the idle benches (hold,
   core-hold, retention) start each high node at VDD less 0.2 V, the bias that biashold finds at
   fast, where the hold rows bind. rowhold starts them at VDD less 0.3 V, below the bias at every
   corner, so that its rows wake from no higher than their real bias. The hold check now asks
   each cell for 0.8 of its own row supply between q and qb, and each row supply for at least half
   of VDD, since a set cell's nodes are the bias apart at idle (0.74 VDD at fs_hot).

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
   neighbours is joined instead and shares one contact on the edge. The same spacings took the
   cell sized for read stability to 3.39 um: its 0.40 um pull-down moves everything from the
   n-well inward by 0.1 um on each half.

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

A model of constants passed the agreement row
   With every parameter but the supply held at its typical value, the model would have passed
   model_read_access at four corners (design review, D5). Every read split its bitlines fully,
   so the model's split was clipped at VDD and neither the read current nor the bitline
   capacitance moved its access, and 2.5 ns of every access was clock phase. Fix: the model
   follows the replica read, whose trip comes from the replica cells' current over RBL's
   capacitance, and two rows judge the circuit's own part of the access and the split while the
   bitline still falls. The same constants now miss all three model rows at fast.

The reset test did not see a flop without reset
   seq_check counted unknown outputs only after RST_N rose, with CLK running through reset, so a
   copy with the WAEN flop's reset removed passed: the first falling edge set WAEN to 0 before
   the count began (design review, D6). Fix: the bench holds CLK still for the first 10 ns of
   reset, samples the five outputs a quarter phase apart whenever RST_N is low, and counts any
   output off the retention state in unknown_outputs. The slip is now a planted fault, caught
   with 19 outputs off the retention state in CI.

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
   A core sized by utilisation shrinks with the logic, and the platform's power grid cannot place
   its TopMetal straps in a core under 53.6 um on a side (PDN-0185). At 30 % the core was 46.6 um
   wide. At 18 % it held until the sequencer lost a flop, and then came out 57.6 x 52.92 um, too
   low for the TopMetal2 straps. Fix: a fixed core of 125 sites by 16 rows, 60.0 x 60.48 um
   (``DIE_AREA`` and ``CORE_AREA`` in ``flow/config.mk``), which the sequencer fills to 16.7 %
   after synthesis. With it the flow routed with no DRC violations and 0.077 ns of slack at slow
   (``signoff sim signoff/lorgate.toml seq_flow``).
