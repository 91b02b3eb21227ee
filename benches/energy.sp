lorgate energy of one write and one read
* typed out by benches/gen_benches.py, do not edit
* The bench's drivers and Q loads sit on vdrv, so vmem feeds the macro alone.

.include cells/core.spice
.include cells/lorgate.spice
.include build/seq/sequencer.spice
.include build/stim/energy.spice

* Default tolerances and the KLU solver: the whole macro at reltol 1e-4 runs about ten times
* slower, and a typical transient would no longer fit the sign-off's time.
.options reltol=1e-3 klu

vmem vddm 0 {vdd}
xmem clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 lorgate

.tran 0.25n {tstop}

.control
save v(vddm) i(vmem)
save v(xmem.xcore.xr0c0_q) v(xmem.xcore.xr0c0_qb) v(xmem.xcore.xr0c1_q) v(xmem.xcore.xr0c1_qb) v(xmem.xcore.xr0c2_q) v(xmem.xcore.xr0c2_qb) v(xmem.xcore.xr0c3_q) v(xmem.xcore.xr0c3_qb) v(xmem.xcore.xr0c4_q) v(xmem.xcore.xr0c4_qb) v(xmem.xcore.xr0c5_q) v(xmem.xcore.xr0c5_qb) v(xmem.xcore.xr0c6_q) v(xmem.xcore.xr0c6_qb) v(xmem.xcore.xr0c7_q) v(xmem.xcore.xr0c7_qb) v(xmem.xcore.xr0c8_q) v(xmem.xcore.xr0c8_qb) v(xmem.xcore.xr0c9_q) v(xmem.xcore.xr0c9_qb) v(xmem.xcore.xr0c10_q) v(xmem.xcore.xr0c10_qb) v(xmem.xcore.xr0c11_q) v(xmem.xcore.xr0c11_qb) v(xmem.xcore.xr0c12_q) v(xmem.xcore.xr0c12_qb) v(xmem.xcore.xr0c13_q) v(xmem.xcore.xr0c13_qb) v(xmem.xcore.xr0c14_q) v(xmem.xcore.xr0c14_qb) v(xmem.xcore.xr0c15_q) v(xmem.xcore.xr0c15_qb)
save v(xmem.xcore.xr1c0_q) v(xmem.xcore.xr1c0_qb) v(xmem.xcore.xr1c1_q) v(xmem.xcore.xr1c1_qb) v(xmem.xcore.xr1c2_q) v(xmem.xcore.xr1c2_qb) v(xmem.xcore.xr1c3_q) v(xmem.xcore.xr1c3_qb) v(xmem.xcore.xr1c4_q) v(xmem.xcore.xr1c4_qb) v(xmem.xcore.xr1c5_q) v(xmem.xcore.xr1c5_qb) v(xmem.xcore.xr1c6_q) v(xmem.xcore.xr1c6_qb) v(xmem.xcore.xr1c7_q) v(xmem.xcore.xr1c7_qb) v(xmem.xcore.xr1c8_q) v(xmem.xcore.xr1c8_qb) v(xmem.xcore.xr1c9_q) v(xmem.xcore.xr1c9_qb) v(xmem.xcore.xr1c10_q) v(xmem.xcore.xr1c10_qb) v(xmem.xcore.xr1c11_q) v(xmem.xcore.xr1c11_qb) v(xmem.xcore.xr1c12_q) v(xmem.xcore.xr1c12_qb) v(xmem.xcore.xr1c13_q) v(xmem.xcore.xr1c13_qb) v(xmem.xcore.xr1c14_q) v(xmem.xcore.xr1c14_qb) v(xmem.xcore.xr1c15_q) v(xmem.xcore.xr1c15_qb)
save v(xmem.xcore.xr2c0_q) v(xmem.xcore.xr2c0_qb) v(xmem.xcore.xr2c1_q) v(xmem.xcore.xr2c1_qb) v(xmem.xcore.xr2c2_q) v(xmem.xcore.xr2c2_qb) v(xmem.xcore.xr2c3_q) v(xmem.xcore.xr2c3_qb) v(xmem.xcore.xr2c4_q) v(xmem.xcore.xr2c4_qb) v(xmem.xcore.xr2c5_q) v(xmem.xcore.xr2c5_qb) v(xmem.xcore.xr2c6_q) v(xmem.xcore.xr2c6_qb) v(xmem.xcore.xr2c7_q) v(xmem.xcore.xr2c7_qb) v(xmem.xcore.xr2c8_q) v(xmem.xcore.xr2c8_qb) v(xmem.xcore.xr2c9_q) v(xmem.xcore.xr2c9_qb) v(xmem.xcore.xr2c10_q) v(xmem.xcore.xr2c10_qb) v(xmem.xcore.xr2c11_q) v(xmem.xcore.xr2c11_qb) v(xmem.xcore.xr2c12_q) v(xmem.xcore.xr2c12_qb) v(xmem.xcore.xr2c13_q) v(xmem.xcore.xr2c13_qb) v(xmem.xcore.xr2c14_q) v(xmem.xcore.xr2c14_qb) v(xmem.xcore.xr2c15_q) v(xmem.xcore.xr2c15_qb)
save v(xmem.xcore.xr3c0_q) v(xmem.xcore.xr3c0_qb) v(xmem.xcore.xr3c1_q) v(xmem.xcore.xr3c1_qb) v(xmem.xcore.xr3c2_q) v(xmem.xcore.xr3c2_qb) v(xmem.xcore.xr3c3_q) v(xmem.xcore.xr3c3_qb) v(xmem.xcore.xr3c4_q) v(xmem.xcore.xr3c4_qb) v(xmem.xcore.xr3c5_q) v(xmem.xcore.xr3c5_qb) v(xmem.xcore.xr3c6_q) v(xmem.xcore.xr3c6_qb) v(xmem.xcore.xr3c7_q) v(xmem.xcore.xr3c7_qb) v(xmem.xcore.xr3c8_q) v(xmem.xcore.xr3c8_qb) v(xmem.xcore.xr3c9_q) v(xmem.xcore.xr3c9_qb) v(xmem.xcore.xr3c10_q) v(xmem.xcore.xr3c10_qb) v(xmem.xcore.xr3c11_q) v(xmem.xcore.xr3c11_qb) v(xmem.xcore.xr3c12_q) v(xmem.xcore.xr3c12_qb) v(xmem.xcore.xr3c13_q) v(xmem.xcore.xr3c13_qb) v(xmem.xcore.xr3c14_q) v(xmem.xcore.xr3c14_qb) v(xmem.xcore.xr3c15_q) v(xmem.xcore.xr3c15_qb)
save v(xmem.xcore.xr4c0_q) v(xmem.xcore.xr4c0_qb) v(xmem.xcore.xr4c1_q) v(xmem.xcore.xr4c1_qb) v(xmem.xcore.xr4c2_q) v(xmem.xcore.xr4c2_qb) v(xmem.xcore.xr4c3_q) v(xmem.xcore.xr4c3_qb) v(xmem.xcore.xr4c4_q) v(xmem.xcore.xr4c4_qb) v(xmem.xcore.xr4c5_q) v(xmem.xcore.xr4c5_qb) v(xmem.xcore.xr4c6_q) v(xmem.xcore.xr4c6_qb) v(xmem.xcore.xr4c7_q) v(xmem.xcore.xr4c7_qb) v(xmem.xcore.xr4c8_q) v(xmem.xcore.xr4c8_qb) v(xmem.xcore.xr4c9_q) v(xmem.xcore.xr4c9_qb) v(xmem.xcore.xr4c10_q) v(xmem.xcore.xr4c10_qb) v(xmem.xcore.xr4c11_q) v(xmem.xcore.xr4c11_qb) v(xmem.xcore.xr4c12_q) v(xmem.xcore.xr4c12_qb) v(xmem.xcore.xr4c13_q) v(xmem.xcore.xr4c13_qb) v(xmem.xcore.xr4c14_q) v(xmem.xcore.xr4c14_qb) v(xmem.xcore.xr4c15_q) v(xmem.xcore.xr4c15_qb)
save v(xmem.xcore.xr5c0_q) v(xmem.xcore.xr5c0_qb) v(xmem.xcore.xr5c1_q) v(xmem.xcore.xr5c1_qb) v(xmem.xcore.xr5c2_q) v(xmem.xcore.xr5c2_qb) v(xmem.xcore.xr5c3_q) v(xmem.xcore.xr5c3_qb) v(xmem.xcore.xr5c4_q) v(xmem.xcore.xr5c4_qb) v(xmem.xcore.xr5c5_q) v(xmem.xcore.xr5c5_qb) v(xmem.xcore.xr5c6_q) v(xmem.xcore.xr5c6_qb) v(xmem.xcore.xr5c7_q) v(xmem.xcore.xr5c7_qb) v(xmem.xcore.xr5c8_q) v(xmem.xcore.xr5c8_qb) v(xmem.xcore.xr5c9_q) v(xmem.xcore.xr5c9_qb) v(xmem.xcore.xr5c10_q) v(xmem.xcore.xr5c10_qb) v(xmem.xcore.xr5c11_q) v(xmem.xcore.xr5c11_qb) v(xmem.xcore.xr5c12_q) v(xmem.xcore.xr5c12_qb) v(xmem.xcore.xr5c13_q) v(xmem.xcore.xr5c13_qb) v(xmem.xcore.xr5c14_q) v(xmem.xcore.xr5c14_qb) v(xmem.xcore.xr5c15_q) v(xmem.xcore.xr5c15_qb)
save v(xmem.xcore.xr6c0_q) v(xmem.xcore.xr6c0_qb) v(xmem.xcore.xr6c1_q) v(xmem.xcore.xr6c1_qb) v(xmem.xcore.xr6c2_q) v(xmem.xcore.xr6c2_qb) v(xmem.xcore.xr6c3_q) v(xmem.xcore.xr6c3_qb) v(xmem.xcore.xr6c4_q) v(xmem.xcore.xr6c4_qb) v(xmem.xcore.xr6c5_q) v(xmem.xcore.xr6c5_qb) v(xmem.xcore.xr6c6_q) v(xmem.xcore.xr6c6_qb) v(xmem.xcore.xr6c7_q) v(xmem.xcore.xr6c7_qb) v(xmem.xcore.xr6c8_q) v(xmem.xcore.xr6c8_qb) v(xmem.xcore.xr6c9_q) v(xmem.xcore.xr6c9_qb) v(xmem.xcore.xr6c10_q) v(xmem.xcore.xr6c10_qb) v(xmem.xcore.xr6c11_q) v(xmem.xcore.xr6c11_qb) v(xmem.xcore.xr6c12_q) v(xmem.xcore.xr6c12_qb) v(xmem.xcore.xr6c13_q) v(xmem.xcore.xr6c13_qb) v(xmem.xcore.xr6c14_q) v(xmem.xcore.xr6c14_qb) v(xmem.xcore.xr6c15_q) v(xmem.xcore.xr6c15_qb)
save v(xmem.xcore.xr7c0_q) v(xmem.xcore.xr7c0_qb) v(xmem.xcore.xr7c1_q) v(xmem.xcore.xr7c1_qb) v(xmem.xcore.xr7c2_q) v(xmem.xcore.xr7c2_qb) v(xmem.xcore.xr7c3_q) v(xmem.xcore.xr7c3_qb) v(xmem.xcore.xr7c4_q) v(xmem.xcore.xr7c4_qb) v(xmem.xcore.xr7c5_q) v(xmem.xcore.xr7c5_qb) v(xmem.xcore.xr7c6_q) v(xmem.xcore.xr7c6_qb) v(xmem.xcore.xr7c7_q) v(xmem.xcore.xr7c7_qb) v(xmem.xcore.xr7c8_q) v(xmem.xcore.xr7c8_qb) v(xmem.xcore.xr7c9_q) v(xmem.xcore.xr7c9_qb) v(xmem.xcore.xr7c10_q) v(xmem.xcore.xr7c10_qb) v(xmem.xcore.xr7c11_q) v(xmem.xcore.xr7c11_qb) v(xmem.xcore.xr7c12_q) v(xmem.xcore.xr7c12_qb) v(xmem.xcore.xr7c13_q) v(xmem.xcore.xr7c13_qb) v(xmem.xcore.xr7c14_q) v(xmem.xcore.xr7c14_qb) v(xmem.xcore.xr7c15_q) v(xmem.xcore.xr7c15_qb)
save v(xmem.xcore.xr8c0_q) v(xmem.xcore.xr8c0_qb) v(xmem.xcore.xr8c1_q) v(xmem.xcore.xr8c1_qb) v(xmem.xcore.xr8c2_q) v(xmem.xcore.xr8c2_qb) v(xmem.xcore.xr8c3_q) v(xmem.xcore.xr8c3_qb) v(xmem.xcore.xr8c4_q) v(xmem.xcore.xr8c4_qb) v(xmem.xcore.xr8c5_q) v(xmem.xcore.xr8c5_qb) v(xmem.xcore.xr8c6_q) v(xmem.xcore.xr8c6_qb) v(xmem.xcore.xr8c7_q) v(xmem.xcore.xr8c7_qb) v(xmem.xcore.xr8c8_q) v(xmem.xcore.xr8c8_qb) v(xmem.xcore.xr8c9_q) v(xmem.xcore.xr8c9_qb) v(xmem.xcore.xr8c10_q) v(xmem.xcore.xr8c10_qb) v(xmem.xcore.xr8c11_q) v(xmem.xcore.xr8c11_qb) v(xmem.xcore.xr8c12_q) v(xmem.xcore.xr8c12_qb) v(xmem.xcore.xr8c13_q) v(xmem.xcore.xr8c13_qb) v(xmem.xcore.xr8c14_q) v(xmem.xcore.xr8c14_qb) v(xmem.xcore.xr8c15_q) v(xmem.xcore.xr8c15_qb)
save v(xmem.xcore.xr9c0_q) v(xmem.xcore.xr9c0_qb) v(xmem.xcore.xr9c1_q) v(xmem.xcore.xr9c1_qb) v(xmem.xcore.xr9c2_q) v(xmem.xcore.xr9c2_qb) v(xmem.xcore.xr9c3_q) v(xmem.xcore.xr9c3_qb) v(xmem.xcore.xr9c4_q) v(xmem.xcore.xr9c4_qb) v(xmem.xcore.xr9c5_q) v(xmem.xcore.xr9c5_qb) v(xmem.xcore.xr9c6_q) v(xmem.xcore.xr9c6_qb) v(xmem.xcore.xr9c7_q) v(xmem.xcore.xr9c7_qb) v(xmem.xcore.xr9c8_q) v(xmem.xcore.xr9c8_qb) v(xmem.xcore.xr9c9_q) v(xmem.xcore.xr9c9_qb) v(xmem.xcore.xr9c10_q) v(xmem.xcore.xr9c10_qb) v(xmem.xcore.xr9c11_q) v(xmem.xcore.xr9c11_qb) v(xmem.xcore.xr9c12_q) v(xmem.xcore.xr9c12_qb) v(xmem.xcore.xr9c13_q) v(xmem.xcore.xr9c13_qb) v(xmem.xcore.xr9c14_q) v(xmem.xcore.xr9c14_qb) v(xmem.xcore.xr9c15_q) v(xmem.xcore.xr9c15_qb)
save v(xmem.xcore.xr10c0_q) v(xmem.xcore.xr10c0_qb) v(xmem.xcore.xr10c1_q) v(xmem.xcore.xr10c1_qb) v(xmem.xcore.xr10c2_q) v(xmem.xcore.xr10c2_qb) v(xmem.xcore.xr10c3_q) v(xmem.xcore.xr10c3_qb) v(xmem.xcore.xr10c4_q) v(xmem.xcore.xr10c4_qb) v(xmem.xcore.xr10c5_q) v(xmem.xcore.xr10c5_qb) v(xmem.xcore.xr10c6_q) v(xmem.xcore.xr10c6_qb) v(xmem.xcore.xr10c7_q) v(xmem.xcore.xr10c7_qb) v(xmem.xcore.xr10c8_q) v(xmem.xcore.xr10c8_qb) v(xmem.xcore.xr10c9_q) v(xmem.xcore.xr10c9_qb) v(xmem.xcore.xr10c10_q) v(xmem.xcore.xr10c10_qb) v(xmem.xcore.xr10c11_q) v(xmem.xcore.xr10c11_qb) v(xmem.xcore.xr10c12_q) v(xmem.xcore.xr10c12_qb) v(xmem.xcore.xr10c13_q) v(xmem.xcore.xr10c13_qb) v(xmem.xcore.xr10c14_q) v(xmem.xcore.xr10c14_qb) v(xmem.xcore.xr10c15_q) v(xmem.xcore.xr10c15_qb)
save v(xmem.xcore.xr11c0_q) v(xmem.xcore.xr11c0_qb) v(xmem.xcore.xr11c1_q) v(xmem.xcore.xr11c1_qb) v(xmem.xcore.xr11c2_q) v(xmem.xcore.xr11c2_qb) v(xmem.xcore.xr11c3_q) v(xmem.xcore.xr11c3_qb) v(xmem.xcore.xr11c4_q) v(xmem.xcore.xr11c4_qb) v(xmem.xcore.xr11c5_q) v(xmem.xcore.xr11c5_qb) v(xmem.xcore.xr11c6_q) v(xmem.xcore.xr11c6_qb) v(xmem.xcore.xr11c7_q) v(xmem.xcore.xr11c7_qb) v(xmem.xcore.xr11c8_q) v(xmem.xcore.xr11c8_qb) v(xmem.xcore.xr11c9_q) v(xmem.xcore.xr11c9_qb) v(xmem.xcore.xr11c10_q) v(xmem.xcore.xr11c10_qb) v(xmem.xcore.xr11c11_q) v(xmem.xcore.xr11c11_qb) v(xmem.xcore.xr11c12_q) v(xmem.xcore.xr11c12_qb) v(xmem.xcore.xr11c13_q) v(xmem.xcore.xr11c13_qb) v(xmem.xcore.xr11c14_q) v(xmem.xcore.xr11c14_qb) v(xmem.xcore.xr11c15_q) v(xmem.xcore.xr11c15_qb)
save v(xmem.xcore.xr12c0_q) v(xmem.xcore.xr12c0_qb) v(xmem.xcore.xr12c1_q) v(xmem.xcore.xr12c1_qb) v(xmem.xcore.xr12c2_q) v(xmem.xcore.xr12c2_qb) v(xmem.xcore.xr12c3_q) v(xmem.xcore.xr12c3_qb) v(xmem.xcore.xr12c4_q) v(xmem.xcore.xr12c4_qb) v(xmem.xcore.xr12c5_q) v(xmem.xcore.xr12c5_qb) v(xmem.xcore.xr12c6_q) v(xmem.xcore.xr12c6_qb) v(xmem.xcore.xr12c7_q) v(xmem.xcore.xr12c7_qb) v(xmem.xcore.xr12c8_q) v(xmem.xcore.xr12c8_qb) v(xmem.xcore.xr12c9_q) v(xmem.xcore.xr12c9_qb) v(xmem.xcore.xr12c10_q) v(xmem.xcore.xr12c10_qb) v(xmem.xcore.xr12c11_q) v(xmem.xcore.xr12c11_qb) v(xmem.xcore.xr12c12_q) v(xmem.xcore.xr12c12_qb) v(xmem.xcore.xr12c13_q) v(xmem.xcore.xr12c13_qb) v(xmem.xcore.xr12c14_q) v(xmem.xcore.xr12c14_qb) v(xmem.xcore.xr12c15_q) v(xmem.xcore.xr12c15_qb)
save v(xmem.xcore.xr13c0_q) v(xmem.xcore.xr13c0_qb) v(xmem.xcore.xr13c1_q) v(xmem.xcore.xr13c1_qb) v(xmem.xcore.xr13c2_q) v(xmem.xcore.xr13c2_qb) v(xmem.xcore.xr13c3_q) v(xmem.xcore.xr13c3_qb) v(xmem.xcore.xr13c4_q) v(xmem.xcore.xr13c4_qb) v(xmem.xcore.xr13c5_q) v(xmem.xcore.xr13c5_qb) v(xmem.xcore.xr13c6_q) v(xmem.xcore.xr13c6_qb) v(xmem.xcore.xr13c7_q) v(xmem.xcore.xr13c7_qb) v(xmem.xcore.xr13c8_q) v(xmem.xcore.xr13c8_qb) v(xmem.xcore.xr13c9_q) v(xmem.xcore.xr13c9_qb) v(xmem.xcore.xr13c10_q) v(xmem.xcore.xr13c10_qb) v(xmem.xcore.xr13c11_q) v(xmem.xcore.xr13c11_qb) v(xmem.xcore.xr13c12_q) v(xmem.xcore.xr13c12_qb) v(xmem.xcore.xr13c13_q) v(xmem.xcore.xr13c13_qb) v(xmem.xcore.xr13c14_q) v(xmem.xcore.xr13c14_qb) v(xmem.xcore.xr13c15_q) v(xmem.xcore.xr13c15_qb)
save v(xmem.xcore.xr14c0_q) v(xmem.xcore.xr14c0_qb) v(xmem.xcore.xr14c1_q) v(xmem.xcore.xr14c1_qb) v(xmem.xcore.xr14c2_q) v(xmem.xcore.xr14c2_qb) v(xmem.xcore.xr14c3_q) v(xmem.xcore.xr14c3_qb) v(xmem.xcore.xr14c4_q) v(xmem.xcore.xr14c4_qb) v(xmem.xcore.xr14c5_q) v(xmem.xcore.xr14c5_qb) v(xmem.xcore.xr14c6_q) v(xmem.xcore.xr14c6_qb) v(xmem.xcore.xr14c7_q) v(xmem.xcore.xr14c7_qb) v(xmem.xcore.xr14c8_q) v(xmem.xcore.xr14c8_qb) v(xmem.xcore.xr14c9_q) v(xmem.xcore.xr14c9_qb) v(xmem.xcore.xr14c10_q) v(xmem.xcore.xr14c10_qb) v(xmem.xcore.xr14c11_q) v(xmem.xcore.xr14c11_qb) v(xmem.xcore.xr14c12_q) v(xmem.xcore.xr14c12_qb) v(xmem.xcore.xr14c13_q) v(xmem.xcore.xr14c13_qb) v(xmem.xcore.xr14c14_q) v(xmem.xcore.xr14c14_qb) v(xmem.xcore.xr14c15_q) v(xmem.xcore.xr14c15_qb)
save v(xmem.xcore.xr15c0_q) v(xmem.xcore.xr15c0_qb) v(xmem.xcore.xr15c1_q) v(xmem.xcore.xr15c1_qb) v(xmem.xcore.xr15c2_q) v(xmem.xcore.xr15c2_qb) v(xmem.xcore.xr15c3_q) v(xmem.xcore.xr15c3_qb) v(xmem.xcore.xr15c4_q) v(xmem.xcore.xr15c4_qb) v(xmem.xcore.xr15c5_q) v(xmem.xcore.xr15c5_qb) v(xmem.xcore.xr15c6_q) v(xmem.xcore.xr15c6_qb) v(xmem.xcore.xr15c7_q) v(xmem.xcore.xr15c7_qb) v(xmem.xcore.xr15c8_q) v(xmem.xcore.xr15c8_qb) v(xmem.xcore.xr15c9_q) v(xmem.xcore.xr15c9_qb) v(xmem.xcore.xr15c10_q) v(xmem.xcore.xr15c10_qb) v(xmem.xcore.xr15c11_q) v(xmem.xcore.xr15c11_qb) v(xmem.xcore.xr15c12_q) v(xmem.xcore.xr15c12_qb) v(xmem.xcore.xr15c13_q) v(xmem.xcore.xr15c13_qb) v(xmem.xcore.xr15c14_q) v(xmem.xcore.xr15c14_qb) v(xmem.xcore.xr15c15_q) v(xmem.xcore.xr15c15_qb)
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(vddm) i(vmem)
wrdata energy_row0.txt v(xmem.xcore.xr0c0_q) v(xmem.xcore.xr0c0_qb) v(xmem.xcore.xr0c1_q) v(xmem.xcore.xr0c1_qb) v(xmem.xcore.xr0c2_q) v(xmem.xcore.xr0c2_qb) v(xmem.xcore.xr0c3_q) v(xmem.xcore.xr0c3_qb) v(xmem.xcore.xr0c4_q) v(xmem.xcore.xr0c4_qb) v(xmem.xcore.xr0c5_q) v(xmem.xcore.xr0c5_qb) v(xmem.xcore.xr0c6_q) v(xmem.xcore.xr0c6_qb) v(xmem.xcore.xr0c7_q) v(xmem.xcore.xr0c7_qb) v(xmem.xcore.xr0c8_q) v(xmem.xcore.xr0c8_qb) v(xmem.xcore.xr0c9_q) v(xmem.xcore.xr0c9_qb) v(xmem.xcore.xr0c10_q) v(xmem.xcore.xr0c10_qb) v(xmem.xcore.xr0c11_q) v(xmem.xcore.xr0c11_qb) v(xmem.xcore.xr0c12_q) v(xmem.xcore.xr0c12_qb) v(xmem.xcore.xr0c13_q) v(xmem.xcore.xr0c13_qb) v(xmem.xcore.xr0c14_q) v(xmem.xcore.xr0c14_qb) v(xmem.xcore.xr0c15_q) v(xmem.xcore.xr0c15_qb)
wrdata energy_row1.txt v(xmem.xcore.xr1c0_q) v(xmem.xcore.xr1c0_qb) v(xmem.xcore.xr1c1_q) v(xmem.xcore.xr1c1_qb) v(xmem.xcore.xr1c2_q) v(xmem.xcore.xr1c2_qb) v(xmem.xcore.xr1c3_q) v(xmem.xcore.xr1c3_qb) v(xmem.xcore.xr1c4_q) v(xmem.xcore.xr1c4_qb) v(xmem.xcore.xr1c5_q) v(xmem.xcore.xr1c5_qb) v(xmem.xcore.xr1c6_q) v(xmem.xcore.xr1c6_qb) v(xmem.xcore.xr1c7_q) v(xmem.xcore.xr1c7_qb) v(xmem.xcore.xr1c8_q) v(xmem.xcore.xr1c8_qb) v(xmem.xcore.xr1c9_q) v(xmem.xcore.xr1c9_qb) v(xmem.xcore.xr1c10_q) v(xmem.xcore.xr1c10_qb) v(xmem.xcore.xr1c11_q) v(xmem.xcore.xr1c11_qb) v(xmem.xcore.xr1c12_q) v(xmem.xcore.xr1c12_qb) v(xmem.xcore.xr1c13_q) v(xmem.xcore.xr1c13_qb) v(xmem.xcore.xr1c14_q) v(xmem.xcore.xr1c14_qb) v(xmem.xcore.xr1c15_q) v(xmem.xcore.xr1c15_qb)
wrdata energy_row2.txt v(xmem.xcore.xr2c0_q) v(xmem.xcore.xr2c0_qb) v(xmem.xcore.xr2c1_q) v(xmem.xcore.xr2c1_qb) v(xmem.xcore.xr2c2_q) v(xmem.xcore.xr2c2_qb) v(xmem.xcore.xr2c3_q) v(xmem.xcore.xr2c3_qb) v(xmem.xcore.xr2c4_q) v(xmem.xcore.xr2c4_qb) v(xmem.xcore.xr2c5_q) v(xmem.xcore.xr2c5_qb) v(xmem.xcore.xr2c6_q) v(xmem.xcore.xr2c6_qb) v(xmem.xcore.xr2c7_q) v(xmem.xcore.xr2c7_qb) v(xmem.xcore.xr2c8_q) v(xmem.xcore.xr2c8_qb) v(xmem.xcore.xr2c9_q) v(xmem.xcore.xr2c9_qb) v(xmem.xcore.xr2c10_q) v(xmem.xcore.xr2c10_qb) v(xmem.xcore.xr2c11_q) v(xmem.xcore.xr2c11_qb) v(xmem.xcore.xr2c12_q) v(xmem.xcore.xr2c12_qb) v(xmem.xcore.xr2c13_q) v(xmem.xcore.xr2c13_qb) v(xmem.xcore.xr2c14_q) v(xmem.xcore.xr2c14_qb) v(xmem.xcore.xr2c15_q) v(xmem.xcore.xr2c15_qb)
wrdata energy_row3.txt v(xmem.xcore.xr3c0_q) v(xmem.xcore.xr3c0_qb) v(xmem.xcore.xr3c1_q) v(xmem.xcore.xr3c1_qb) v(xmem.xcore.xr3c2_q) v(xmem.xcore.xr3c2_qb) v(xmem.xcore.xr3c3_q) v(xmem.xcore.xr3c3_qb) v(xmem.xcore.xr3c4_q) v(xmem.xcore.xr3c4_qb) v(xmem.xcore.xr3c5_q) v(xmem.xcore.xr3c5_qb) v(xmem.xcore.xr3c6_q) v(xmem.xcore.xr3c6_qb) v(xmem.xcore.xr3c7_q) v(xmem.xcore.xr3c7_qb) v(xmem.xcore.xr3c8_q) v(xmem.xcore.xr3c8_qb) v(xmem.xcore.xr3c9_q) v(xmem.xcore.xr3c9_qb) v(xmem.xcore.xr3c10_q) v(xmem.xcore.xr3c10_qb) v(xmem.xcore.xr3c11_q) v(xmem.xcore.xr3c11_qb) v(xmem.xcore.xr3c12_q) v(xmem.xcore.xr3c12_qb) v(xmem.xcore.xr3c13_q) v(xmem.xcore.xr3c13_qb) v(xmem.xcore.xr3c14_q) v(xmem.xcore.xr3c14_qb) v(xmem.xcore.xr3c15_q) v(xmem.xcore.xr3c15_qb)
wrdata energy_row4.txt v(xmem.xcore.xr4c0_q) v(xmem.xcore.xr4c0_qb) v(xmem.xcore.xr4c1_q) v(xmem.xcore.xr4c1_qb) v(xmem.xcore.xr4c2_q) v(xmem.xcore.xr4c2_qb) v(xmem.xcore.xr4c3_q) v(xmem.xcore.xr4c3_qb) v(xmem.xcore.xr4c4_q) v(xmem.xcore.xr4c4_qb) v(xmem.xcore.xr4c5_q) v(xmem.xcore.xr4c5_qb) v(xmem.xcore.xr4c6_q) v(xmem.xcore.xr4c6_qb) v(xmem.xcore.xr4c7_q) v(xmem.xcore.xr4c7_qb) v(xmem.xcore.xr4c8_q) v(xmem.xcore.xr4c8_qb) v(xmem.xcore.xr4c9_q) v(xmem.xcore.xr4c9_qb) v(xmem.xcore.xr4c10_q) v(xmem.xcore.xr4c10_qb) v(xmem.xcore.xr4c11_q) v(xmem.xcore.xr4c11_qb) v(xmem.xcore.xr4c12_q) v(xmem.xcore.xr4c12_qb) v(xmem.xcore.xr4c13_q) v(xmem.xcore.xr4c13_qb) v(xmem.xcore.xr4c14_q) v(xmem.xcore.xr4c14_qb) v(xmem.xcore.xr4c15_q) v(xmem.xcore.xr4c15_qb)
wrdata energy_row5.txt v(xmem.xcore.xr5c0_q) v(xmem.xcore.xr5c0_qb) v(xmem.xcore.xr5c1_q) v(xmem.xcore.xr5c1_qb) v(xmem.xcore.xr5c2_q) v(xmem.xcore.xr5c2_qb) v(xmem.xcore.xr5c3_q) v(xmem.xcore.xr5c3_qb) v(xmem.xcore.xr5c4_q) v(xmem.xcore.xr5c4_qb) v(xmem.xcore.xr5c5_q) v(xmem.xcore.xr5c5_qb) v(xmem.xcore.xr5c6_q) v(xmem.xcore.xr5c6_qb) v(xmem.xcore.xr5c7_q) v(xmem.xcore.xr5c7_qb) v(xmem.xcore.xr5c8_q) v(xmem.xcore.xr5c8_qb) v(xmem.xcore.xr5c9_q) v(xmem.xcore.xr5c9_qb) v(xmem.xcore.xr5c10_q) v(xmem.xcore.xr5c10_qb) v(xmem.xcore.xr5c11_q) v(xmem.xcore.xr5c11_qb) v(xmem.xcore.xr5c12_q) v(xmem.xcore.xr5c12_qb) v(xmem.xcore.xr5c13_q) v(xmem.xcore.xr5c13_qb) v(xmem.xcore.xr5c14_q) v(xmem.xcore.xr5c14_qb) v(xmem.xcore.xr5c15_q) v(xmem.xcore.xr5c15_qb)
wrdata energy_row6.txt v(xmem.xcore.xr6c0_q) v(xmem.xcore.xr6c0_qb) v(xmem.xcore.xr6c1_q) v(xmem.xcore.xr6c1_qb) v(xmem.xcore.xr6c2_q) v(xmem.xcore.xr6c2_qb) v(xmem.xcore.xr6c3_q) v(xmem.xcore.xr6c3_qb) v(xmem.xcore.xr6c4_q) v(xmem.xcore.xr6c4_qb) v(xmem.xcore.xr6c5_q) v(xmem.xcore.xr6c5_qb) v(xmem.xcore.xr6c6_q) v(xmem.xcore.xr6c6_qb) v(xmem.xcore.xr6c7_q) v(xmem.xcore.xr6c7_qb) v(xmem.xcore.xr6c8_q) v(xmem.xcore.xr6c8_qb) v(xmem.xcore.xr6c9_q) v(xmem.xcore.xr6c9_qb) v(xmem.xcore.xr6c10_q) v(xmem.xcore.xr6c10_qb) v(xmem.xcore.xr6c11_q) v(xmem.xcore.xr6c11_qb) v(xmem.xcore.xr6c12_q) v(xmem.xcore.xr6c12_qb) v(xmem.xcore.xr6c13_q) v(xmem.xcore.xr6c13_qb) v(xmem.xcore.xr6c14_q) v(xmem.xcore.xr6c14_qb) v(xmem.xcore.xr6c15_q) v(xmem.xcore.xr6c15_qb)
wrdata energy_row7.txt v(xmem.xcore.xr7c0_q) v(xmem.xcore.xr7c0_qb) v(xmem.xcore.xr7c1_q) v(xmem.xcore.xr7c1_qb) v(xmem.xcore.xr7c2_q) v(xmem.xcore.xr7c2_qb) v(xmem.xcore.xr7c3_q) v(xmem.xcore.xr7c3_qb) v(xmem.xcore.xr7c4_q) v(xmem.xcore.xr7c4_qb) v(xmem.xcore.xr7c5_q) v(xmem.xcore.xr7c5_qb) v(xmem.xcore.xr7c6_q) v(xmem.xcore.xr7c6_qb) v(xmem.xcore.xr7c7_q) v(xmem.xcore.xr7c7_qb) v(xmem.xcore.xr7c8_q) v(xmem.xcore.xr7c8_qb) v(xmem.xcore.xr7c9_q) v(xmem.xcore.xr7c9_qb) v(xmem.xcore.xr7c10_q) v(xmem.xcore.xr7c10_qb) v(xmem.xcore.xr7c11_q) v(xmem.xcore.xr7c11_qb) v(xmem.xcore.xr7c12_q) v(xmem.xcore.xr7c12_qb) v(xmem.xcore.xr7c13_q) v(xmem.xcore.xr7c13_qb) v(xmem.xcore.xr7c14_q) v(xmem.xcore.xr7c14_qb) v(xmem.xcore.xr7c15_q) v(xmem.xcore.xr7c15_qb)
wrdata energy_row8.txt v(xmem.xcore.xr8c0_q) v(xmem.xcore.xr8c0_qb) v(xmem.xcore.xr8c1_q) v(xmem.xcore.xr8c1_qb) v(xmem.xcore.xr8c2_q) v(xmem.xcore.xr8c2_qb) v(xmem.xcore.xr8c3_q) v(xmem.xcore.xr8c3_qb) v(xmem.xcore.xr8c4_q) v(xmem.xcore.xr8c4_qb) v(xmem.xcore.xr8c5_q) v(xmem.xcore.xr8c5_qb) v(xmem.xcore.xr8c6_q) v(xmem.xcore.xr8c6_qb) v(xmem.xcore.xr8c7_q) v(xmem.xcore.xr8c7_qb) v(xmem.xcore.xr8c8_q) v(xmem.xcore.xr8c8_qb) v(xmem.xcore.xr8c9_q) v(xmem.xcore.xr8c9_qb) v(xmem.xcore.xr8c10_q) v(xmem.xcore.xr8c10_qb) v(xmem.xcore.xr8c11_q) v(xmem.xcore.xr8c11_qb) v(xmem.xcore.xr8c12_q) v(xmem.xcore.xr8c12_qb) v(xmem.xcore.xr8c13_q) v(xmem.xcore.xr8c13_qb) v(xmem.xcore.xr8c14_q) v(xmem.xcore.xr8c14_qb) v(xmem.xcore.xr8c15_q) v(xmem.xcore.xr8c15_qb)
wrdata energy_row9.txt v(xmem.xcore.xr9c0_q) v(xmem.xcore.xr9c0_qb) v(xmem.xcore.xr9c1_q) v(xmem.xcore.xr9c1_qb) v(xmem.xcore.xr9c2_q) v(xmem.xcore.xr9c2_qb) v(xmem.xcore.xr9c3_q) v(xmem.xcore.xr9c3_qb) v(xmem.xcore.xr9c4_q) v(xmem.xcore.xr9c4_qb) v(xmem.xcore.xr9c5_q) v(xmem.xcore.xr9c5_qb) v(xmem.xcore.xr9c6_q) v(xmem.xcore.xr9c6_qb) v(xmem.xcore.xr9c7_q) v(xmem.xcore.xr9c7_qb) v(xmem.xcore.xr9c8_q) v(xmem.xcore.xr9c8_qb) v(xmem.xcore.xr9c9_q) v(xmem.xcore.xr9c9_qb) v(xmem.xcore.xr9c10_q) v(xmem.xcore.xr9c10_qb) v(xmem.xcore.xr9c11_q) v(xmem.xcore.xr9c11_qb) v(xmem.xcore.xr9c12_q) v(xmem.xcore.xr9c12_qb) v(xmem.xcore.xr9c13_q) v(xmem.xcore.xr9c13_qb) v(xmem.xcore.xr9c14_q) v(xmem.xcore.xr9c14_qb) v(xmem.xcore.xr9c15_q) v(xmem.xcore.xr9c15_qb)
wrdata energy_row10.txt v(xmem.xcore.xr10c0_q) v(xmem.xcore.xr10c0_qb) v(xmem.xcore.xr10c1_q) v(xmem.xcore.xr10c1_qb) v(xmem.xcore.xr10c2_q) v(xmem.xcore.xr10c2_qb) v(xmem.xcore.xr10c3_q) v(xmem.xcore.xr10c3_qb) v(xmem.xcore.xr10c4_q) v(xmem.xcore.xr10c4_qb) v(xmem.xcore.xr10c5_q) v(xmem.xcore.xr10c5_qb) v(xmem.xcore.xr10c6_q) v(xmem.xcore.xr10c6_qb) v(xmem.xcore.xr10c7_q) v(xmem.xcore.xr10c7_qb) v(xmem.xcore.xr10c8_q) v(xmem.xcore.xr10c8_qb) v(xmem.xcore.xr10c9_q) v(xmem.xcore.xr10c9_qb) v(xmem.xcore.xr10c10_q) v(xmem.xcore.xr10c10_qb) v(xmem.xcore.xr10c11_q) v(xmem.xcore.xr10c11_qb) v(xmem.xcore.xr10c12_q) v(xmem.xcore.xr10c12_qb) v(xmem.xcore.xr10c13_q) v(xmem.xcore.xr10c13_qb) v(xmem.xcore.xr10c14_q) v(xmem.xcore.xr10c14_qb) v(xmem.xcore.xr10c15_q) v(xmem.xcore.xr10c15_qb)
wrdata energy_row11.txt v(xmem.xcore.xr11c0_q) v(xmem.xcore.xr11c0_qb) v(xmem.xcore.xr11c1_q) v(xmem.xcore.xr11c1_qb) v(xmem.xcore.xr11c2_q) v(xmem.xcore.xr11c2_qb) v(xmem.xcore.xr11c3_q) v(xmem.xcore.xr11c3_qb) v(xmem.xcore.xr11c4_q) v(xmem.xcore.xr11c4_qb) v(xmem.xcore.xr11c5_q) v(xmem.xcore.xr11c5_qb) v(xmem.xcore.xr11c6_q) v(xmem.xcore.xr11c6_qb) v(xmem.xcore.xr11c7_q) v(xmem.xcore.xr11c7_qb) v(xmem.xcore.xr11c8_q) v(xmem.xcore.xr11c8_qb) v(xmem.xcore.xr11c9_q) v(xmem.xcore.xr11c9_qb) v(xmem.xcore.xr11c10_q) v(xmem.xcore.xr11c10_qb) v(xmem.xcore.xr11c11_q) v(xmem.xcore.xr11c11_qb) v(xmem.xcore.xr11c12_q) v(xmem.xcore.xr11c12_qb) v(xmem.xcore.xr11c13_q) v(xmem.xcore.xr11c13_qb) v(xmem.xcore.xr11c14_q) v(xmem.xcore.xr11c14_qb) v(xmem.xcore.xr11c15_q) v(xmem.xcore.xr11c15_qb)
wrdata energy_row12.txt v(xmem.xcore.xr12c0_q) v(xmem.xcore.xr12c0_qb) v(xmem.xcore.xr12c1_q) v(xmem.xcore.xr12c1_qb) v(xmem.xcore.xr12c2_q) v(xmem.xcore.xr12c2_qb) v(xmem.xcore.xr12c3_q) v(xmem.xcore.xr12c3_qb) v(xmem.xcore.xr12c4_q) v(xmem.xcore.xr12c4_qb) v(xmem.xcore.xr12c5_q) v(xmem.xcore.xr12c5_qb) v(xmem.xcore.xr12c6_q) v(xmem.xcore.xr12c6_qb) v(xmem.xcore.xr12c7_q) v(xmem.xcore.xr12c7_qb) v(xmem.xcore.xr12c8_q) v(xmem.xcore.xr12c8_qb) v(xmem.xcore.xr12c9_q) v(xmem.xcore.xr12c9_qb) v(xmem.xcore.xr12c10_q) v(xmem.xcore.xr12c10_qb) v(xmem.xcore.xr12c11_q) v(xmem.xcore.xr12c11_qb) v(xmem.xcore.xr12c12_q) v(xmem.xcore.xr12c12_qb) v(xmem.xcore.xr12c13_q) v(xmem.xcore.xr12c13_qb) v(xmem.xcore.xr12c14_q) v(xmem.xcore.xr12c14_qb) v(xmem.xcore.xr12c15_q) v(xmem.xcore.xr12c15_qb)
wrdata energy_row13.txt v(xmem.xcore.xr13c0_q) v(xmem.xcore.xr13c0_qb) v(xmem.xcore.xr13c1_q) v(xmem.xcore.xr13c1_qb) v(xmem.xcore.xr13c2_q) v(xmem.xcore.xr13c2_qb) v(xmem.xcore.xr13c3_q) v(xmem.xcore.xr13c3_qb) v(xmem.xcore.xr13c4_q) v(xmem.xcore.xr13c4_qb) v(xmem.xcore.xr13c5_q) v(xmem.xcore.xr13c5_qb) v(xmem.xcore.xr13c6_q) v(xmem.xcore.xr13c6_qb) v(xmem.xcore.xr13c7_q) v(xmem.xcore.xr13c7_qb) v(xmem.xcore.xr13c8_q) v(xmem.xcore.xr13c8_qb) v(xmem.xcore.xr13c9_q) v(xmem.xcore.xr13c9_qb) v(xmem.xcore.xr13c10_q) v(xmem.xcore.xr13c10_qb) v(xmem.xcore.xr13c11_q) v(xmem.xcore.xr13c11_qb) v(xmem.xcore.xr13c12_q) v(xmem.xcore.xr13c12_qb) v(xmem.xcore.xr13c13_q) v(xmem.xcore.xr13c13_qb) v(xmem.xcore.xr13c14_q) v(xmem.xcore.xr13c14_qb) v(xmem.xcore.xr13c15_q) v(xmem.xcore.xr13c15_qb)
wrdata energy_row14.txt v(xmem.xcore.xr14c0_q) v(xmem.xcore.xr14c0_qb) v(xmem.xcore.xr14c1_q) v(xmem.xcore.xr14c1_qb) v(xmem.xcore.xr14c2_q) v(xmem.xcore.xr14c2_qb) v(xmem.xcore.xr14c3_q) v(xmem.xcore.xr14c3_qb) v(xmem.xcore.xr14c4_q) v(xmem.xcore.xr14c4_qb) v(xmem.xcore.xr14c5_q) v(xmem.xcore.xr14c5_qb) v(xmem.xcore.xr14c6_q) v(xmem.xcore.xr14c6_qb) v(xmem.xcore.xr14c7_q) v(xmem.xcore.xr14c7_qb) v(xmem.xcore.xr14c8_q) v(xmem.xcore.xr14c8_qb) v(xmem.xcore.xr14c9_q) v(xmem.xcore.xr14c9_qb) v(xmem.xcore.xr14c10_q) v(xmem.xcore.xr14c10_qb) v(xmem.xcore.xr14c11_q) v(xmem.xcore.xr14c11_qb) v(xmem.xcore.xr14c12_q) v(xmem.xcore.xr14c12_qb) v(xmem.xcore.xr14c13_q) v(xmem.xcore.xr14c13_qb) v(xmem.xcore.xr14c14_q) v(xmem.xcore.xr14c14_qb) v(xmem.xcore.xr14c15_q) v(xmem.xcore.xr14c15_qb)
wrdata energy_row15.txt v(xmem.xcore.xr15c0_q) v(xmem.xcore.xr15c0_qb) v(xmem.xcore.xr15c1_q) v(xmem.xcore.xr15c1_qb) v(xmem.xcore.xr15c2_q) v(xmem.xcore.xr15c2_qb) v(xmem.xcore.xr15c3_q) v(xmem.xcore.xr15c3_qb) v(xmem.xcore.xr15c4_q) v(xmem.xcore.xr15c4_qb) v(xmem.xcore.xr15c5_q) v(xmem.xcore.xr15c5_qb) v(xmem.xcore.xr15c6_q) v(xmem.xcore.xr15c6_qb) v(xmem.xcore.xr15c7_q) v(xmem.xcore.xr15c7_qb) v(xmem.xcore.xr15c8_q) v(xmem.xcore.xr15c8_qb) v(xmem.xcore.xr15c9_q) v(xmem.xcore.xr15c9_qb) v(xmem.xcore.xr15c10_q) v(xmem.xcore.xr15c10_qb) v(xmem.xcore.xr15c11_q) v(xmem.xcore.xr15c11_qb) v(xmem.xcore.xr15c12_q) v(xmem.xcore.xr15c12_qb) v(xmem.xcore.xr15c13_q) v(xmem.xcore.xr15c13_qb) v(xmem.xcore.xr15c14_q) v(xmem.xcore.xr15c14_qb) v(xmem.xcore.xr15c15_q) v(xmem.xcore.xr15c15_qb)
.endc

.end
