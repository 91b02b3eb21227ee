lorgate checkerboard and inverse, written and read back
* Every cell starts opposite to its first write. Q is sampled in the post script.
* The write to row 0 is set up for the first CLK edge after reset, which must be a phase-0 edge.

.include cells/core.spice
.include cells/lorgate.spice
.include build/seq/sequencer.spice
.include build/stim/macro.spice

* Default tolerances and the KLU solver: the whole macro at reltol 1e-4 runs about ten times
* slower, and a typical transient would no longer fit the sign-off's time.
.options reltol=1e-3 klu

vmem vddm 0 {vdd}
xmem clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 lorgate

.tran 0.5n {tstop}

.control
save v(vddm) v(clk) v(xmem.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(vddm) v(clk) v(xmem.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
