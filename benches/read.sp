lorgate read access and bitline split
* W and its complement sit in rows 5 and 10; the second read (row 5) is timed.

.include cells/core.spice
.include cells/lorgate.spice
.include build/seq/sequencer.spice
.include build/stim/read.spice

* Default tolerances and the KLU solver: the whole macro at reltol 1e-4 runs about ten times
* slower, and a typical transient would no longer fit the sign-off's time.
* The 0.1 ns step ceiling: without it the run at slow stopped with "timestep too small" in the
* idle access after the timed read.
.options reltol=1e-3 klu

vmem vddm 0 {vdd}
xmem clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 lorgate

.tran 0.25n {tstop} 0 0.1n

.control
save v(vddm) v(clk) v(xmem.pre_n) v(xmem.wl5) v(xmem.sae)
+ v(xmem.xcore.xr5c0_q) v(xmem.xcore.xr5c0_qb) v(xmem.xcore.xr5c1_q) v(xmem.xcore.xr5c1_qb) v(xmem.xcore.xr5c2_q) v(xmem.xcore.xr5c2_qb) v(xmem.xcore.xr5c3_q) v(xmem.xcore.xr5c3_qb)
+ v(xmem.xcore.xr5c4_q) v(xmem.xcore.xr5c4_qb) v(xmem.xcore.xr5c5_q) v(xmem.xcore.xr5c5_qb) v(xmem.xcore.xr5c6_q) v(xmem.xcore.xr5c6_qb) v(xmem.xcore.xr5c7_q) v(xmem.xcore.xr5c7_qb)
+ v(xmem.xcore.xr5c8_q) v(xmem.xcore.xr5c8_qb) v(xmem.xcore.xr5c9_q) v(xmem.xcore.xr5c9_qb) v(xmem.xcore.xr5c10_q) v(xmem.xcore.xr5c10_qb) v(xmem.xcore.xr5c11_q) v(xmem.xcore.xr5c11_qb)
+ v(xmem.xcore.xr5c12_q) v(xmem.xcore.xr5c12_qb) v(xmem.xcore.xr5c13_q) v(xmem.xcore.xr5c13_qb) v(xmem.xcore.xr5c14_q) v(xmem.xcore.xr5c14_qb) v(xmem.xcore.xr5c15_q) v(xmem.xcore.xr5c15_qb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmem.bl0) v(xmem.bl1) v(xmem.bl2) v(xmem.bl3) v(xmem.bl4) v(xmem.bl5) v(xmem.bl6) v(xmem.bl7)
+ v(xmem.bl8) v(xmem.bl9) v(xmem.bl10) v(xmem.bl11) v(xmem.bl12) v(xmem.bl13) v(xmem.bl14) v(xmem.bl15)
+ v(xmem.blb0) v(xmem.blb1) v(xmem.blb2) v(xmem.blb3) v(xmem.blb4) v(xmem.blb5) v(xmem.blb6) v(xmem.blb7)
+ v(xmem.blb8) v(xmem.blb9) v(xmem.blb10) v(xmem.blb11) v(xmem.blb12) v(xmem.blb13) v(xmem.blb14) v(xmem.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(vddm) v(clk) v(xmem.pre_n) v(xmem.wl5) v(xmem.sae)
+ v(xmem.xcore.xr5c0_q) v(xmem.xcore.xr5c0_qb) v(xmem.xcore.xr5c1_q) v(xmem.xcore.xr5c1_qb) v(xmem.xcore.xr5c2_q) v(xmem.xcore.xr5c2_qb) v(xmem.xcore.xr5c3_q) v(xmem.xcore.xr5c3_qb)
+ v(xmem.xcore.xr5c4_q) v(xmem.xcore.xr5c4_qb) v(xmem.xcore.xr5c5_q) v(xmem.xcore.xr5c5_qb) v(xmem.xcore.xr5c6_q) v(xmem.xcore.xr5c6_qb) v(xmem.xcore.xr5c7_q) v(xmem.xcore.xr5c7_qb)
+ v(xmem.xcore.xr5c8_q) v(xmem.xcore.xr5c8_qb) v(xmem.xcore.xr5c9_q) v(xmem.xcore.xr5c9_qb) v(xmem.xcore.xr5c10_q) v(xmem.xcore.xr5c10_qb) v(xmem.xcore.xr5c11_q) v(xmem.xcore.xr5c11_qb)
+ v(xmem.xcore.xr5c12_q) v(xmem.xcore.xr5c12_qb) v(xmem.xcore.xr5c13_q) v(xmem.xcore.xr5c13_qb) v(xmem.xcore.xr5c14_q) v(xmem.xcore.xr5c14_qb) v(xmem.xcore.xr5c15_q) v(xmem.xcore.xr5c15_qb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmem.bl0) v(xmem.bl1) v(xmem.bl2) v(xmem.bl3) v(xmem.bl4) v(xmem.bl5) v(xmem.bl6) v(xmem.bl7)
+ v(xmem.bl8) v(xmem.bl9) v(xmem.bl10) v(xmem.bl11) v(xmem.bl12) v(xmem.bl13) v(xmem.bl14) v(xmem.bl15)
+ v(xmem.blb0) v(xmem.blb1) v(xmem.blb2) v(xmem.blb3) v(xmem.blb4) v(xmem.blb5) v(xmem.blb6) v(xmem.blb7)
+ v(xmem.blb8) v(xmem.blb9) v(xmem.blb10) v(xmem.blb11) v(xmem.blb12) v(xmem.blb13) v(xmem.blb14) v(xmem.blb15)
.endc

.end
