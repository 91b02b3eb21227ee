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
save v(xmem.xcore.xr0c0.q) v(xmem.xcore.xr0c0.qb) v(xmem.xcore.xr0c1.q) v(xmem.xcore.xr0c1.qb) v(xmem.xcore.xr0c2.q) v(xmem.xcore.xr0c2.qb) v(xmem.xcore.xr0c3.q) v(xmem.xcore.xr0c3.qb) v(xmem.xcore.xr0c4.q) v(xmem.xcore.xr0c4.qb) v(xmem.xcore.xr0c5.q) v(xmem.xcore.xr0c5.qb) v(xmem.xcore.xr0c6.q) v(xmem.xcore.xr0c6.qb) v(xmem.xcore.xr0c7.q) v(xmem.xcore.xr0c7.qb) v(xmem.xcore.xr0c8.q) v(xmem.xcore.xr0c8.qb) v(xmem.xcore.xr0c9.q) v(xmem.xcore.xr0c9.qb) v(xmem.xcore.xr0c10.q) v(xmem.xcore.xr0c10.qb) v(xmem.xcore.xr0c11.q) v(xmem.xcore.xr0c11.qb) v(xmem.xcore.xr0c12.q) v(xmem.xcore.xr0c12.qb) v(xmem.xcore.xr0c13.q) v(xmem.xcore.xr0c13.qb) v(xmem.xcore.xr0c14.q) v(xmem.xcore.xr0c14.qb) v(xmem.xcore.xr0c15.q) v(xmem.xcore.xr0c15.qb)
save v(xmem.xcore.xr1c0.q) v(xmem.xcore.xr1c0.qb) v(xmem.xcore.xr1c1.q) v(xmem.xcore.xr1c1.qb) v(xmem.xcore.xr1c2.q) v(xmem.xcore.xr1c2.qb) v(xmem.xcore.xr1c3.q) v(xmem.xcore.xr1c3.qb) v(xmem.xcore.xr1c4.q) v(xmem.xcore.xr1c4.qb) v(xmem.xcore.xr1c5.q) v(xmem.xcore.xr1c5.qb) v(xmem.xcore.xr1c6.q) v(xmem.xcore.xr1c6.qb) v(xmem.xcore.xr1c7.q) v(xmem.xcore.xr1c7.qb) v(xmem.xcore.xr1c8.q) v(xmem.xcore.xr1c8.qb) v(xmem.xcore.xr1c9.q) v(xmem.xcore.xr1c9.qb) v(xmem.xcore.xr1c10.q) v(xmem.xcore.xr1c10.qb) v(xmem.xcore.xr1c11.q) v(xmem.xcore.xr1c11.qb) v(xmem.xcore.xr1c12.q) v(xmem.xcore.xr1c12.qb) v(xmem.xcore.xr1c13.q) v(xmem.xcore.xr1c13.qb) v(xmem.xcore.xr1c14.q) v(xmem.xcore.xr1c14.qb) v(xmem.xcore.xr1c15.q) v(xmem.xcore.xr1c15.qb)
save v(xmem.xcore.xr2c0.q) v(xmem.xcore.xr2c0.qb) v(xmem.xcore.xr2c1.q) v(xmem.xcore.xr2c1.qb) v(xmem.xcore.xr2c2.q) v(xmem.xcore.xr2c2.qb) v(xmem.xcore.xr2c3.q) v(xmem.xcore.xr2c3.qb) v(xmem.xcore.xr2c4.q) v(xmem.xcore.xr2c4.qb) v(xmem.xcore.xr2c5.q) v(xmem.xcore.xr2c5.qb) v(xmem.xcore.xr2c6.q) v(xmem.xcore.xr2c6.qb) v(xmem.xcore.xr2c7.q) v(xmem.xcore.xr2c7.qb) v(xmem.xcore.xr2c8.q) v(xmem.xcore.xr2c8.qb) v(xmem.xcore.xr2c9.q) v(xmem.xcore.xr2c9.qb) v(xmem.xcore.xr2c10.q) v(xmem.xcore.xr2c10.qb) v(xmem.xcore.xr2c11.q) v(xmem.xcore.xr2c11.qb) v(xmem.xcore.xr2c12.q) v(xmem.xcore.xr2c12.qb) v(xmem.xcore.xr2c13.q) v(xmem.xcore.xr2c13.qb) v(xmem.xcore.xr2c14.q) v(xmem.xcore.xr2c14.qb) v(xmem.xcore.xr2c15.q) v(xmem.xcore.xr2c15.qb)
save v(xmem.xcore.xr3c0.q) v(xmem.xcore.xr3c0.qb) v(xmem.xcore.xr3c1.q) v(xmem.xcore.xr3c1.qb) v(xmem.xcore.xr3c2.q) v(xmem.xcore.xr3c2.qb) v(xmem.xcore.xr3c3.q) v(xmem.xcore.xr3c3.qb) v(xmem.xcore.xr3c4.q) v(xmem.xcore.xr3c4.qb) v(xmem.xcore.xr3c5.q) v(xmem.xcore.xr3c5.qb) v(xmem.xcore.xr3c6.q) v(xmem.xcore.xr3c6.qb) v(xmem.xcore.xr3c7.q) v(xmem.xcore.xr3c7.qb) v(xmem.xcore.xr3c8.q) v(xmem.xcore.xr3c8.qb) v(xmem.xcore.xr3c9.q) v(xmem.xcore.xr3c9.qb) v(xmem.xcore.xr3c10.q) v(xmem.xcore.xr3c10.qb) v(xmem.xcore.xr3c11.q) v(xmem.xcore.xr3c11.qb) v(xmem.xcore.xr3c12.q) v(xmem.xcore.xr3c12.qb) v(xmem.xcore.xr3c13.q) v(xmem.xcore.xr3c13.qb) v(xmem.xcore.xr3c14.q) v(xmem.xcore.xr3c14.qb) v(xmem.xcore.xr3c15.q) v(xmem.xcore.xr3c15.qb)
save v(xmem.xcore.xr4c0.q) v(xmem.xcore.xr4c0.qb) v(xmem.xcore.xr4c1.q) v(xmem.xcore.xr4c1.qb) v(xmem.xcore.xr4c2.q) v(xmem.xcore.xr4c2.qb) v(xmem.xcore.xr4c3.q) v(xmem.xcore.xr4c3.qb) v(xmem.xcore.xr4c4.q) v(xmem.xcore.xr4c4.qb) v(xmem.xcore.xr4c5.q) v(xmem.xcore.xr4c5.qb) v(xmem.xcore.xr4c6.q) v(xmem.xcore.xr4c6.qb) v(xmem.xcore.xr4c7.q) v(xmem.xcore.xr4c7.qb) v(xmem.xcore.xr4c8.q) v(xmem.xcore.xr4c8.qb) v(xmem.xcore.xr4c9.q) v(xmem.xcore.xr4c9.qb) v(xmem.xcore.xr4c10.q) v(xmem.xcore.xr4c10.qb) v(xmem.xcore.xr4c11.q) v(xmem.xcore.xr4c11.qb) v(xmem.xcore.xr4c12.q) v(xmem.xcore.xr4c12.qb) v(xmem.xcore.xr4c13.q) v(xmem.xcore.xr4c13.qb) v(xmem.xcore.xr4c14.q) v(xmem.xcore.xr4c14.qb) v(xmem.xcore.xr4c15.q) v(xmem.xcore.xr4c15.qb)
save v(xmem.xcore.xr5c0.q) v(xmem.xcore.xr5c0.qb) v(xmem.xcore.xr5c1.q) v(xmem.xcore.xr5c1.qb) v(xmem.xcore.xr5c2.q) v(xmem.xcore.xr5c2.qb) v(xmem.xcore.xr5c3.q) v(xmem.xcore.xr5c3.qb) v(xmem.xcore.xr5c4.q) v(xmem.xcore.xr5c4.qb) v(xmem.xcore.xr5c5.q) v(xmem.xcore.xr5c5.qb) v(xmem.xcore.xr5c6.q) v(xmem.xcore.xr5c6.qb) v(xmem.xcore.xr5c7.q) v(xmem.xcore.xr5c7.qb) v(xmem.xcore.xr5c8.q) v(xmem.xcore.xr5c8.qb) v(xmem.xcore.xr5c9.q) v(xmem.xcore.xr5c9.qb) v(xmem.xcore.xr5c10.q) v(xmem.xcore.xr5c10.qb) v(xmem.xcore.xr5c11.q) v(xmem.xcore.xr5c11.qb) v(xmem.xcore.xr5c12.q) v(xmem.xcore.xr5c12.qb) v(xmem.xcore.xr5c13.q) v(xmem.xcore.xr5c13.qb) v(xmem.xcore.xr5c14.q) v(xmem.xcore.xr5c14.qb) v(xmem.xcore.xr5c15.q) v(xmem.xcore.xr5c15.qb)
save v(xmem.xcore.xr6c0.q) v(xmem.xcore.xr6c0.qb) v(xmem.xcore.xr6c1.q) v(xmem.xcore.xr6c1.qb) v(xmem.xcore.xr6c2.q) v(xmem.xcore.xr6c2.qb) v(xmem.xcore.xr6c3.q) v(xmem.xcore.xr6c3.qb) v(xmem.xcore.xr6c4.q) v(xmem.xcore.xr6c4.qb) v(xmem.xcore.xr6c5.q) v(xmem.xcore.xr6c5.qb) v(xmem.xcore.xr6c6.q) v(xmem.xcore.xr6c6.qb) v(xmem.xcore.xr6c7.q) v(xmem.xcore.xr6c7.qb) v(xmem.xcore.xr6c8.q) v(xmem.xcore.xr6c8.qb) v(xmem.xcore.xr6c9.q) v(xmem.xcore.xr6c9.qb) v(xmem.xcore.xr6c10.q) v(xmem.xcore.xr6c10.qb) v(xmem.xcore.xr6c11.q) v(xmem.xcore.xr6c11.qb) v(xmem.xcore.xr6c12.q) v(xmem.xcore.xr6c12.qb) v(xmem.xcore.xr6c13.q) v(xmem.xcore.xr6c13.qb) v(xmem.xcore.xr6c14.q) v(xmem.xcore.xr6c14.qb) v(xmem.xcore.xr6c15.q) v(xmem.xcore.xr6c15.qb)
save v(xmem.xcore.xr7c0.q) v(xmem.xcore.xr7c0.qb) v(xmem.xcore.xr7c1.q) v(xmem.xcore.xr7c1.qb) v(xmem.xcore.xr7c2.q) v(xmem.xcore.xr7c2.qb) v(xmem.xcore.xr7c3.q) v(xmem.xcore.xr7c3.qb) v(xmem.xcore.xr7c4.q) v(xmem.xcore.xr7c4.qb) v(xmem.xcore.xr7c5.q) v(xmem.xcore.xr7c5.qb) v(xmem.xcore.xr7c6.q) v(xmem.xcore.xr7c6.qb) v(xmem.xcore.xr7c7.q) v(xmem.xcore.xr7c7.qb) v(xmem.xcore.xr7c8.q) v(xmem.xcore.xr7c8.qb) v(xmem.xcore.xr7c9.q) v(xmem.xcore.xr7c9.qb) v(xmem.xcore.xr7c10.q) v(xmem.xcore.xr7c10.qb) v(xmem.xcore.xr7c11.q) v(xmem.xcore.xr7c11.qb) v(xmem.xcore.xr7c12.q) v(xmem.xcore.xr7c12.qb) v(xmem.xcore.xr7c13.q) v(xmem.xcore.xr7c13.qb) v(xmem.xcore.xr7c14.q) v(xmem.xcore.xr7c14.qb) v(xmem.xcore.xr7c15.q) v(xmem.xcore.xr7c15.qb)
save v(xmem.xcore.xr8c0.q) v(xmem.xcore.xr8c0.qb) v(xmem.xcore.xr8c1.q) v(xmem.xcore.xr8c1.qb) v(xmem.xcore.xr8c2.q) v(xmem.xcore.xr8c2.qb) v(xmem.xcore.xr8c3.q) v(xmem.xcore.xr8c3.qb) v(xmem.xcore.xr8c4.q) v(xmem.xcore.xr8c4.qb) v(xmem.xcore.xr8c5.q) v(xmem.xcore.xr8c5.qb) v(xmem.xcore.xr8c6.q) v(xmem.xcore.xr8c6.qb) v(xmem.xcore.xr8c7.q) v(xmem.xcore.xr8c7.qb) v(xmem.xcore.xr8c8.q) v(xmem.xcore.xr8c8.qb) v(xmem.xcore.xr8c9.q) v(xmem.xcore.xr8c9.qb) v(xmem.xcore.xr8c10.q) v(xmem.xcore.xr8c10.qb) v(xmem.xcore.xr8c11.q) v(xmem.xcore.xr8c11.qb) v(xmem.xcore.xr8c12.q) v(xmem.xcore.xr8c12.qb) v(xmem.xcore.xr8c13.q) v(xmem.xcore.xr8c13.qb) v(xmem.xcore.xr8c14.q) v(xmem.xcore.xr8c14.qb) v(xmem.xcore.xr8c15.q) v(xmem.xcore.xr8c15.qb)
save v(xmem.xcore.xr9c0.q) v(xmem.xcore.xr9c0.qb) v(xmem.xcore.xr9c1.q) v(xmem.xcore.xr9c1.qb) v(xmem.xcore.xr9c2.q) v(xmem.xcore.xr9c2.qb) v(xmem.xcore.xr9c3.q) v(xmem.xcore.xr9c3.qb) v(xmem.xcore.xr9c4.q) v(xmem.xcore.xr9c4.qb) v(xmem.xcore.xr9c5.q) v(xmem.xcore.xr9c5.qb) v(xmem.xcore.xr9c6.q) v(xmem.xcore.xr9c6.qb) v(xmem.xcore.xr9c7.q) v(xmem.xcore.xr9c7.qb) v(xmem.xcore.xr9c8.q) v(xmem.xcore.xr9c8.qb) v(xmem.xcore.xr9c9.q) v(xmem.xcore.xr9c9.qb) v(xmem.xcore.xr9c10.q) v(xmem.xcore.xr9c10.qb) v(xmem.xcore.xr9c11.q) v(xmem.xcore.xr9c11.qb) v(xmem.xcore.xr9c12.q) v(xmem.xcore.xr9c12.qb) v(xmem.xcore.xr9c13.q) v(xmem.xcore.xr9c13.qb) v(xmem.xcore.xr9c14.q) v(xmem.xcore.xr9c14.qb) v(xmem.xcore.xr9c15.q) v(xmem.xcore.xr9c15.qb)
save v(xmem.xcore.xr10c0.q) v(xmem.xcore.xr10c0.qb) v(xmem.xcore.xr10c1.q) v(xmem.xcore.xr10c1.qb) v(xmem.xcore.xr10c2.q) v(xmem.xcore.xr10c2.qb) v(xmem.xcore.xr10c3.q) v(xmem.xcore.xr10c3.qb) v(xmem.xcore.xr10c4.q) v(xmem.xcore.xr10c4.qb) v(xmem.xcore.xr10c5.q) v(xmem.xcore.xr10c5.qb) v(xmem.xcore.xr10c6.q) v(xmem.xcore.xr10c6.qb) v(xmem.xcore.xr10c7.q) v(xmem.xcore.xr10c7.qb) v(xmem.xcore.xr10c8.q) v(xmem.xcore.xr10c8.qb) v(xmem.xcore.xr10c9.q) v(xmem.xcore.xr10c9.qb) v(xmem.xcore.xr10c10.q) v(xmem.xcore.xr10c10.qb) v(xmem.xcore.xr10c11.q) v(xmem.xcore.xr10c11.qb) v(xmem.xcore.xr10c12.q) v(xmem.xcore.xr10c12.qb) v(xmem.xcore.xr10c13.q) v(xmem.xcore.xr10c13.qb) v(xmem.xcore.xr10c14.q) v(xmem.xcore.xr10c14.qb) v(xmem.xcore.xr10c15.q) v(xmem.xcore.xr10c15.qb)
save v(xmem.xcore.xr11c0.q) v(xmem.xcore.xr11c0.qb) v(xmem.xcore.xr11c1.q) v(xmem.xcore.xr11c1.qb) v(xmem.xcore.xr11c2.q) v(xmem.xcore.xr11c2.qb) v(xmem.xcore.xr11c3.q) v(xmem.xcore.xr11c3.qb) v(xmem.xcore.xr11c4.q) v(xmem.xcore.xr11c4.qb) v(xmem.xcore.xr11c5.q) v(xmem.xcore.xr11c5.qb) v(xmem.xcore.xr11c6.q) v(xmem.xcore.xr11c6.qb) v(xmem.xcore.xr11c7.q) v(xmem.xcore.xr11c7.qb) v(xmem.xcore.xr11c8.q) v(xmem.xcore.xr11c8.qb) v(xmem.xcore.xr11c9.q) v(xmem.xcore.xr11c9.qb) v(xmem.xcore.xr11c10.q) v(xmem.xcore.xr11c10.qb) v(xmem.xcore.xr11c11.q) v(xmem.xcore.xr11c11.qb) v(xmem.xcore.xr11c12.q) v(xmem.xcore.xr11c12.qb) v(xmem.xcore.xr11c13.q) v(xmem.xcore.xr11c13.qb) v(xmem.xcore.xr11c14.q) v(xmem.xcore.xr11c14.qb) v(xmem.xcore.xr11c15.q) v(xmem.xcore.xr11c15.qb)
save v(xmem.xcore.xr12c0.q) v(xmem.xcore.xr12c0.qb) v(xmem.xcore.xr12c1.q) v(xmem.xcore.xr12c1.qb) v(xmem.xcore.xr12c2.q) v(xmem.xcore.xr12c2.qb) v(xmem.xcore.xr12c3.q) v(xmem.xcore.xr12c3.qb) v(xmem.xcore.xr12c4.q) v(xmem.xcore.xr12c4.qb) v(xmem.xcore.xr12c5.q) v(xmem.xcore.xr12c5.qb) v(xmem.xcore.xr12c6.q) v(xmem.xcore.xr12c6.qb) v(xmem.xcore.xr12c7.q) v(xmem.xcore.xr12c7.qb) v(xmem.xcore.xr12c8.q) v(xmem.xcore.xr12c8.qb) v(xmem.xcore.xr12c9.q) v(xmem.xcore.xr12c9.qb) v(xmem.xcore.xr12c10.q) v(xmem.xcore.xr12c10.qb) v(xmem.xcore.xr12c11.q) v(xmem.xcore.xr12c11.qb) v(xmem.xcore.xr12c12.q) v(xmem.xcore.xr12c12.qb) v(xmem.xcore.xr12c13.q) v(xmem.xcore.xr12c13.qb) v(xmem.xcore.xr12c14.q) v(xmem.xcore.xr12c14.qb) v(xmem.xcore.xr12c15.q) v(xmem.xcore.xr12c15.qb)
save v(xmem.xcore.xr13c0.q) v(xmem.xcore.xr13c0.qb) v(xmem.xcore.xr13c1.q) v(xmem.xcore.xr13c1.qb) v(xmem.xcore.xr13c2.q) v(xmem.xcore.xr13c2.qb) v(xmem.xcore.xr13c3.q) v(xmem.xcore.xr13c3.qb) v(xmem.xcore.xr13c4.q) v(xmem.xcore.xr13c4.qb) v(xmem.xcore.xr13c5.q) v(xmem.xcore.xr13c5.qb) v(xmem.xcore.xr13c6.q) v(xmem.xcore.xr13c6.qb) v(xmem.xcore.xr13c7.q) v(xmem.xcore.xr13c7.qb) v(xmem.xcore.xr13c8.q) v(xmem.xcore.xr13c8.qb) v(xmem.xcore.xr13c9.q) v(xmem.xcore.xr13c9.qb) v(xmem.xcore.xr13c10.q) v(xmem.xcore.xr13c10.qb) v(xmem.xcore.xr13c11.q) v(xmem.xcore.xr13c11.qb) v(xmem.xcore.xr13c12.q) v(xmem.xcore.xr13c12.qb) v(xmem.xcore.xr13c13.q) v(xmem.xcore.xr13c13.qb) v(xmem.xcore.xr13c14.q) v(xmem.xcore.xr13c14.qb) v(xmem.xcore.xr13c15.q) v(xmem.xcore.xr13c15.qb)
save v(xmem.xcore.xr14c0.q) v(xmem.xcore.xr14c0.qb) v(xmem.xcore.xr14c1.q) v(xmem.xcore.xr14c1.qb) v(xmem.xcore.xr14c2.q) v(xmem.xcore.xr14c2.qb) v(xmem.xcore.xr14c3.q) v(xmem.xcore.xr14c3.qb) v(xmem.xcore.xr14c4.q) v(xmem.xcore.xr14c4.qb) v(xmem.xcore.xr14c5.q) v(xmem.xcore.xr14c5.qb) v(xmem.xcore.xr14c6.q) v(xmem.xcore.xr14c6.qb) v(xmem.xcore.xr14c7.q) v(xmem.xcore.xr14c7.qb) v(xmem.xcore.xr14c8.q) v(xmem.xcore.xr14c8.qb) v(xmem.xcore.xr14c9.q) v(xmem.xcore.xr14c9.qb) v(xmem.xcore.xr14c10.q) v(xmem.xcore.xr14c10.qb) v(xmem.xcore.xr14c11.q) v(xmem.xcore.xr14c11.qb) v(xmem.xcore.xr14c12.q) v(xmem.xcore.xr14c12.qb) v(xmem.xcore.xr14c13.q) v(xmem.xcore.xr14c13.qb) v(xmem.xcore.xr14c14.q) v(xmem.xcore.xr14c14.qb) v(xmem.xcore.xr14c15.q) v(xmem.xcore.xr14c15.qb)
save v(xmem.xcore.xr15c0.q) v(xmem.xcore.xr15c0.qb) v(xmem.xcore.xr15c1.q) v(xmem.xcore.xr15c1.qb) v(xmem.xcore.xr15c2.q) v(xmem.xcore.xr15c2.qb) v(xmem.xcore.xr15c3.q) v(xmem.xcore.xr15c3.qb) v(xmem.xcore.xr15c4.q) v(xmem.xcore.xr15c4.qb) v(xmem.xcore.xr15c5.q) v(xmem.xcore.xr15c5.qb) v(xmem.xcore.xr15c6.q) v(xmem.xcore.xr15c6.qb) v(xmem.xcore.xr15c7.q) v(xmem.xcore.xr15c7.qb) v(xmem.xcore.xr15c8.q) v(xmem.xcore.xr15c8.qb) v(xmem.xcore.xr15c9.q) v(xmem.xcore.xr15c9.qb) v(xmem.xcore.xr15c10.q) v(xmem.xcore.xr15c10.qb) v(xmem.xcore.xr15c11.q) v(xmem.xcore.xr15c11.qb) v(xmem.xcore.xr15c12.q) v(xmem.xcore.xr15c12.qb) v(xmem.xcore.xr15c13.q) v(xmem.xcore.xr15c13.qb) v(xmem.xcore.xr15c14.q) v(xmem.xcore.xr15c14.qb) v(xmem.xcore.xr15c15.q) v(xmem.xcore.xr15c15.qb)
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(vddm) i(vmem)
wrdata energy_row0.txt v(xmem.xcore.xr0c0.q) v(xmem.xcore.xr0c0.qb) v(xmem.xcore.xr0c1.q) v(xmem.xcore.xr0c1.qb) v(xmem.xcore.xr0c2.q) v(xmem.xcore.xr0c2.qb) v(xmem.xcore.xr0c3.q) v(xmem.xcore.xr0c3.qb) v(xmem.xcore.xr0c4.q) v(xmem.xcore.xr0c4.qb) v(xmem.xcore.xr0c5.q) v(xmem.xcore.xr0c5.qb) v(xmem.xcore.xr0c6.q) v(xmem.xcore.xr0c6.qb) v(xmem.xcore.xr0c7.q) v(xmem.xcore.xr0c7.qb) v(xmem.xcore.xr0c8.q) v(xmem.xcore.xr0c8.qb) v(xmem.xcore.xr0c9.q) v(xmem.xcore.xr0c9.qb) v(xmem.xcore.xr0c10.q) v(xmem.xcore.xr0c10.qb) v(xmem.xcore.xr0c11.q) v(xmem.xcore.xr0c11.qb) v(xmem.xcore.xr0c12.q) v(xmem.xcore.xr0c12.qb) v(xmem.xcore.xr0c13.q) v(xmem.xcore.xr0c13.qb) v(xmem.xcore.xr0c14.q) v(xmem.xcore.xr0c14.qb) v(xmem.xcore.xr0c15.q) v(xmem.xcore.xr0c15.qb)
wrdata energy_row1.txt v(xmem.xcore.xr1c0.q) v(xmem.xcore.xr1c0.qb) v(xmem.xcore.xr1c1.q) v(xmem.xcore.xr1c1.qb) v(xmem.xcore.xr1c2.q) v(xmem.xcore.xr1c2.qb) v(xmem.xcore.xr1c3.q) v(xmem.xcore.xr1c3.qb) v(xmem.xcore.xr1c4.q) v(xmem.xcore.xr1c4.qb) v(xmem.xcore.xr1c5.q) v(xmem.xcore.xr1c5.qb) v(xmem.xcore.xr1c6.q) v(xmem.xcore.xr1c6.qb) v(xmem.xcore.xr1c7.q) v(xmem.xcore.xr1c7.qb) v(xmem.xcore.xr1c8.q) v(xmem.xcore.xr1c8.qb) v(xmem.xcore.xr1c9.q) v(xmem.xcore.xr1c9.qb) v(xmem.xcore.xr1c10.q) v(xmem.xcore.xr1c10.qb) v(xmem.xcore.xr1c11.q) v(xmem.xcore.xr1c11.qb) v(xmem.xcore.xr1c12.q) v(xmem.xcore.xr1c12.qb) v(xmem.xcore.xr1c13.q) v(xmem.xcore.xr1c13.qb) v(xmem.xcore.xr1c14.q) v(xmem.xcore.xr1c14.qb) v(xmem.xcore.xr1c15.q) v(xmem.xcore.xr1c15.qb)
wrdata energy_row2.txt v(xmem.xcore.xr2c0.q) v(xmem.xcore.xr2c0.qb) v(xmem.xcore.xr2c1.q) v(xmem.xcore.xr2c1.qb) v(xmem.xcore.xr2c2.q) v(xmem.xcore.xr2c2.qb) v(xmem.xcore.xr2c3.q) v(xmem.xcore.xr2c3.qb) v(xmem.xcore.xr2c4.q) v(xmem.xcore.xr2c4.qb) v(xmem.xcore.xr2c5.q) v(xmem.xcore.xr2c5.qb) v(xmem.xcore.xr2c6.q) v(xmem.xcore.xr2c6.qb) v(xmem.xcore.xr2c7.q) v(xmem.xcore.xr2c7.qb) v(xmem.xcore.xr2c8.q) v(xmem.xcore.xr2c8.qb) v(xmem.xcore.xr2c9.q) v(xmem.xcore.xr2c9.qb) v(xmem.xcore.xr2c10.q) v(xmem.xcore.xr2c10.qb) v(xmem.xcore.xr2c11.q) v(xmem.xcore.xr2c11.qb) v(xmem.xcore.xr2c12.q) v(xmem.xcore.xr2c12.qb) v(xmem.xcore.xr2c13.q) v(xmem.xcore.xr2c13.qb) v(xmem.xcore.xr2c14.q) v(xmem.xcore.xr2c14.qb) v(xmem.xcore.xr2c15.q) v(xmem.xcore.xr2c15.qb)
wrdata energy_row3.txt v(xmem.xcore.xr3c0.q) v(xmem.xcore.xr3c0.qb) v(xmem.xcore.xr3c1.q) v(xmem.xcore.xr3c1.qb) v(xmem.xcore.xr3c2.q) v(xmem.xcore.xr3c2.qb) v(xmem.xcore.xr3c3.q) v(xmem.xcore.xr3c3.qb) v(xmem.xcore.xr3c4.q) v(xmem.xcore.xr3c4.qb) v(xmem.xcore.xr3c5.q) v(xmem.xcore.xr3c5.qb) v(xmem.xcore.xr3c6.q) v(xmem.xcore.xr3c6.qb) v(xmem.xcore.xr3c7.q) v(xmem.xcore.xr3c7.qb) v(xmem.xcore.xr3c8.q) v(xmem.xcore.xr3c8.qb) v(xmem.xcore.xr3c9.q) v(xmem.xcore.xr3c9.qb) v(xmem.xcore.xr3c10.q) v(xmem.xcore.xr3c10.qb) v(xmem.xcore.xr3c11.q) v(xmem.xcore.xr3c11.qb) v(xmem.xcore.xr3c12.q) v(xmem.xcore.xr3c12.qb) v(xmem.xcore.xr3c13.q) v(xmem.xcore.xr3c13.qb) v(xmem.xcore.xr3c14.q) v(xmem.xcore.xr3c14.qb) v(xmem.xcore.xr3c15.q) v(xmem.xcore.xr3c15.qb)
wrdata energy_row4.txt v(xmem.xcore.xr4c0.q) v(xmem.xcore.xr4c0.qb) v(xmem.xcore.xr4c1.q) v(xmem.xcore.xr4c1.qb) v(xmem.xcore.xr4c2.q) v(xmem.xcore.xr4c2.qb) v(xmem.xcore.xr4c3.q) v(xmem.xcore.xr4c3.qb) v(xmem.xcore.xr4c4.q) v(xmem.xcore.xr4c4.qb) v(xmem.xcore.xr4c5.q) v(xmem.xcore.xr4c5.qb) v(xmem.xcore.xr4c6.q) v(xmem.xcore.xr4c6.qb) v(xmem.xcore.xr4c7.q) v(xmem.xcore.xr4c7.qb) v(xmem.xcore.xr4c8.q) v(xmem.xcore.xr4c8.qb) v(xmem.xcore.xr4c9.q) v(xmem.xcore.xr4c9.qb) v(xmem.xcore.xr4c10.q) v(xmem.xcore.xr4c10.qb) v(xmem.xcore.xr4c11.q) v(xmem.xcore.xr4c11.qb) v(xmem.xcore.xr4c12.q) v(xmem.xcore.xr4c12.qb) v(xmem.xcore.xr4c13.q) v(xmem.xcore.xr4c13.qb) v(xmem.xcore.xr4c14.q) v(xmem.xcore.xr4c14.qb) v(xmem.xcore.xr4c15.q) v(xmem.xcore.xr4c15.qb)
wrdata energy_row5.txt v(xmem.xcore.xr5c0.q) v(xmem.xcore.xr5c0.qb) v(xmem.xcore.xr5c1.q) v(xmem.xcore.xr5c1.qb) v(xmem.xcore.xr5c2.q) v(xmem.xcore.xr5c2.qb) v(xmem.xcore.xr5c3.q) v(xmem.xcore.xr5c3.qb) v(xmem.xcore.xr5c4.q) v(xmem.xcore.xr5c4.qb) v(xmem.xcore.xr5c5.q) v(xmem.xcore.xr5c5.qb) v(xmem.xcore.xr5c6.q) v(xmem.xcore.xr5c6.qb) v(xmem.xcore.xr5c7.q) v(xmem.xcore.xr5c7.qb) v(xmem.xcore.xr5c8.q) v(xmem.xcore.xr5c8.qb) v(xmem.xcore.xr5c9.q) v(xmem.xcore.xr5c9.qb) v(xmem.xcore.xr5c10.q) v(xmem.xcore.xr5c10.qb) v(xmem.xcore.xr5c11.q) v(xmem.xcore.xr5c11.qb) v(xmem.xcore.xr5c12.q) v(xmem.xcore.xr5c12.qb) v(xmem.xcore.xr5c13.q) v(xmem.xcore.xr5c13.qb) v(xmem.xcore.xr5c14.q) v(xmem.xcore.xr5c14.qb) v(xmem.xcore.xr5c15.q) v(xmem.xcore.xr5c15.qb)
wrdata energy_row6.txt v(xmem.xcore.xr6c0.q) v(xmem.xcore.xr6c0.qb) v(xmem.xcore.xr6c1.q) v(xmem.xcore.xr6c1.qb) v(xmem.xcore.xr6c2.q) v(xmem.xcore.xr6c2.qb) v(xmem.xcore.xr6c3.q) v(xmem.xcore.xr6c3.qb) v(xmem.xcore.xr6c4.q) v(xmem.xcore.xr6c4.qb) v(xmem.xcore.xr6c5.q) v(xmem.xcore.xr6c5.qb) v(xmem.xcore.xr6c6.q) v(xmem.xcore.xr6c6.qb) v(xmem.xcore.xr6c7.q) v(xmem.xcore.xr6c7.qb) v(xmem.xcore.xr6c8.q) v(xmem.xcore.xr6c8.qb) v(xmem.xcore.xr6c9.q) v(xmem.xcore.xr6c9.qb) v(xmem.xcore.xr6c10.q) v(xmem.xcore.xr6c10.qb) v(xmem.xcore.xr6c11.q) v(xmem.xcore.xr6c11.qb) v(xmem.xcore.xr6c12.q) v(xmem.xcore.xr6c12.qb) v(xmem.xcore.xr6c13.q) v(xmem.xcore.xr6c13.qb) v(xmem.xcore.xr6c14.q) v(xmem.xcore.xr6c14.qb) v(xmem.xcore.xr6c15.q) v(xmem.xcore.xr6c15.qb)
wrdata energy_row7.txt v(xmem.xcore.xr7c0.q) v(xmem.xcore.xr7c0.qb) v(xmem.xcore.xr7c1.q) v(xmem.xcore.xr7c1.qb) v(xmem.xcore.xr7c2.q) v(xmem.xcore.xr7c2.qb) v(xmem.xcore.xr7c3.q) v(xmem.xcore.xr7c3.qb) v(xmem.xcore.xr7c4.q) v(xmem.xcore.xr7c4.qb) v(xmem.xcore.xr7c5.q) v(xmem.xcore.xr7c5.qb) v(xmem.xcore.xr7c6.q) v(xmem.xcore.xr7c6.qb) v(xmem.xcore.xr7c7.q) v(xmem.xcore.xr7c7.qb) v(xmem.xcore.xr7c8.q) v(xmem.xcore.xr7c8.qb) v(xmem.xcore.xr7c9.q) v(xmem.xcore.xr7c9.qb) v(xmem.xcore.xr7c10.q) v(xmem.xcore.xr7c10.qb) v(xmem.xcore.xr7c11.q) v(xmem.xcore.xr7c11.qb) v(xmem.xcore.xr7c12.q) v(xmem.xcore.xr7c12.qb) v(xmem.xcore.xr7c13.q) v(xmem.xcore.xr7c13.qb) v(xmem.xcore.xr7c14.q) v(xmem.xcore.xr7c14.qb) v(xmem.xcore.xr7c15.q) v(xmem.xcore.xr7c15.qb)
wrdata energy_row8.txt v(xmem.xcore.xr8c0.q) v(xmem.xcore.xr8c0.qb) v(xmem.xcore.xr8c1.q) v(xmem.xcore.xr8c1.qb) v(xmem.xcore.xr8c2.q) v(xmem.xcore.xr8c2.qb) v(xmem.xcore.xr8c3.q) v(xmem.xcore.xr8c3.qb) v(xmem.xcore.xr8c4.q) v(xmem.xcore.xr8c4.qb) v(xmem.xcore.xr8c5.q) v(xmem.xcore.xr8c5.qb) v(xmem.xcore.xr8c6.q) v(xmem.xcore.xr8c6.qb) v(xmem.xcore.xr8c7.q) v(xmem.xcore.xr8c7.qb) v(xmem.xcore.xr8c8.q) v(xmem.xcore.xr8c8.qb) v(xmem.xcore.xr8c9.q) v(xmem.xcore.xr8c9.qb) v(xmem.xcore.xr8c10.q) v(xmem.xcore.xr8c10.qb) v(xmem.xcore.xr8c11.q) v(xmem.xcore.xr8c11.qb) v(xmem.xcore.xr8c12.q) v(xmem.xcore.xr8c12.qb) v(xmem.xcore.xr8c13.q) v(xmem.xcore.xr8c13.qb) v(xmem.xcore.xr8c14.q) v(xmem.xcore.xr8c14.qb) v(xmem.xcore.xr8c15.q) v(xmem.xcore.xr8c15.qb)
wrdata energy_row9.txt v(xmem.xcore.xr9c0.q) v(xmem.xcore.xr9c0.qb) v(xmem.xcore.xr9c1.q) v(xmem.xcore.xr9c1.qb) v(xmem.xcore.xr9c2.q) v(xmem.xcore.xr9c2.qb) v(xmem.xcore.xr9c3.q) v(xmem.xcore.xr9c3.qb) v(xmem.xcore.xr9c4.q) v(xmem.xcore.xr9c4.qb) v(xmem.xcore.xr9c5.q) v(xmem.xcore.xr9c5.qb) v(xmem.xcore.xr9c6.q) v(xmem.xcore.xr9c6.qb) v(xmem.xcore.xr9c7.q) v(xmem.xcore.xr9c7.qb) v(xmem.xcore.xr9c8.q) v(xmem.xcore.xr9c8.qb) v(xmem.xcore.xr9c9.q) v(xmem.xcore.xr9c9.qb) v(xmem.xcore.xr9c10.q) v(xmem.xcore.xr9c10.qb) v(xmem.xcore.xr9c11.q) v(xmem.xcore.xr9c11.qb) v(xmem.xcore.xr9c12.q) v(xmem.xcore.xr9c12.qb) v(xmem.xcore.xr9c13.q) v(xmem.xcore.xr9c13.qb) v(xmem.xcore.xr9c14.q) v(xmem.xcore.xr9c14.qb) v(xmem.xcore.xr9c15.q) v(xmem.xcore.xr9c15.qb)
wrdata energy_row10.txt v(xmem.xcore.xr10c0.q) v(xmem.xcore.xr10c0.qb) v(xmem.xcore.xr10c1.q) v(xmem.xcore.xr10c1.qb) v(xmem.xcore.xr10c2.q) v(xmem.xcore.xr10c2.qb) v(xmem.xcore.xr10c3.q) v(xmem.xcore.xr10c3.qb) v(xmem.xcore.xr10c4.q) v(xmem.xcore.xr10c4.qb) v(xmem.xcore.xr10c5.q) v(xmem.xcore.xr10c5.qb) v(xmem.xcore.xr10c6.q) v(xmem.xcore.xr10c6.qb) v(xmem.xcore.xr10c7.q) v(xmem.xcore.xr10c7.qb) v(xmem.xcore.xr10c8.q) v(xmem.xcore.xr10c8.qb) v(xmem.xcore.xr10c9.q) v(xmem.xcore.xr10c9.qb) v(xmem.xcore.xr10c10.q) v(xmem.xcore.xr10c10.qb) v(xmem.xcore.xr10c11.q) v(xmem.xcore.xr10c11.qb) v(xmem.xcore.xr10c12.q) v(xmem.xcore.xr10c12.qb) v(xmem.xcore.xr10c13.q) v(xmem.xcore.xr10c13.qb) v(xmem.xcore.xr10c14.q) v(xmem.xcore.xr10c14.qb) v(xmem.xcore.xr10c15.q) v(xmem.xcore.xr10c15.qb)
wrdata energy_row11.txt v(xmem.xcore.xr11c0.q) v(xmem.xcore.xr11c0.qb) v(xmem.xcore.xr11c1.q) v(xmem.xcore.xr11c1.qb) v(xmem.xcore.xr11c2.q) v(xmem.xcore.xr11c2.qb) v(xmem.xcore.xr11c3.q) v(xmem.xcore.xr11c3.qb) v(xmem.xcore.xr11c4.q) v(xmem.xcore.xr11c4.qb) v(xmem.xcore.xr11c5.q) v(xmem.xcore.xr11c5.qb) v(xmem.xcore.xr11c6.q) v(xmem.xcore.xr11c6.qb) v(xmem.xcore.xr11c7.q) v(xmem.xcore.xr11c7.qb) v(xmem.xcore.xr11c8.q) v(xmem.xcore.xr11c8.qb) v(xmem.xcore.xr11c9.q) v(xmem.xcore.xr11c9.qb) v(xmem.xcore.xr11c10.q) v(xmem.xcore.xr11c10.qb) v(xmem.xcore.xr11c11.q) v(xmem.xcore.xr11c11.qb) v(xmem.xcore.xr11c12.q) v(xmem.xcore.xr11c12.qb) v(xmem.xcore.xr11c13.q) v(xmem.xcore.xr11c13.qb) v(xmem.xcore.xr11c14.q) v(xmem.xcore.xr11c14.qb) v(xmem.xcore.xr11c15.q) v(xmem.xcore.xr11c15.qb)
wrdata energy_row12.txt v(xmem.xcore.xr12c0.q) v(xmem.xcore.xr12c0.qb) v(xmem.xcore.xr12c1.q) v(xmem.xcore.xr12c1.qb) v(xmem.xcore.xr12c2.q) v(xmem.xcore.xr12c2.qb) v(xmem.xcore.xr12c3.q) v(xmem.xcore.xr12c3.qb) v(xmem.xcore.xr12c4.q) v(xmem.xcore.xr12c4.qb) v(xmem.xcore.xr12c5.q) v(xmem.xcore.xr12c5.qb) v(xmem.xcore.xr12c6.q) v(xmem.xcore.xr12c6.qb) v(xmem.xcore.xr12c7.q) v(xmem.xcore.xr12c7.qb) v(xmem.xcore.xr12c8.q) v(xmem.xcore.xr12c8.qb) v(xmem.xcore.xr12c9.q) v(xmem.xcore.xr12c9.qb) v(xmem.xcore.xr12c10.q) v(xmem.xcore.xr12c10.qb) v(xmem.xcore.xr12c11.q) v(xmem.xcore.xr12c11.qb) v(xmem.xcore.xr12c12.q) v(xmem.xcore.xr12c12.qb) v(xmem.xcore.xr12c13.q) v(xmem.xcore.xr12c13.qb) v(xmem.xcore.xr12c14.q) v(xmem.xcore.xr12c14.qb) v(xmem.xcore.xr12c15.q) v(xmem.xcore.xr12c15.qb)
wrdata energy_row13.txt v(xmem.xcore.xr13c0.q) v(xmem.xcore.xr13c0.qb) v(xmem.xcore.xr13c1.q) v(xmem.xcore.xr13c1.qb) v(xmem.xcore.xr13c2.q) v(xmem.xcore.xr13c2.qb) v(xmem.xcore.xr13c3.q) v(xmem.xcore.xr13c3.qb) v(xmem.xcore.xr13c4.q) v(xmem.xcore.xr13c4.qb) v(xmem.xcore.xr13c5.q) v(xmem.xcore.xr13c5.qb) v(xmem.xcore.xr13c6.q) v(xmem.xcore.xr13c6.qb) v(xmem.xcore.xr13c7.q) v(xmem.xcore.xr13c7.qb) v(xmem.xcore.xr13c8.q) v(xmem.xcore.xr13c8.qb) v(xmem.xcore.xr13c9.q) v(xmem.xcore.xr13c9.qb) v(xmem.xcore.xr13c10.q) v(xmem.xcore.xr13c10.qb) v(xmem.xcore.xr13c11.q) v(xmem.xcore.xr13c11.qb) v(xmem.xcore.xr13c12.q) v(xmem.xcore.xr13c12.qb) v(xmem.xcore.xr13c13.q) v(xmem.xcore.xr13c13.qb) v(xmem.xcore.xr13c14.q) v(xmem.xcore.xr13c14.qb) v(xmem.xcore.xr13c15.q) v(xmem.xcore.xr13c15.qb)
wrdata energy_row14.txt v(xmem.xcore.xr14c0.q) v(xmem.xcore.xr14c0.qb) v(xmem.xcore.xr14c1.q) v(xmem.xcore.xr14c1.qb) v(xmem.xcore.xr14c2.q) v(xmem.xcore.xr14c2.qb) v(xmem.xcore.xr14c3.q) v(xmem.xcore.xr14c3.qb) v(xmem.xcore.xr14c4.q) v(xmem.xcore.xr14c4.qb) v(xmem.xcore.xr14c5.q) v(xmem.xcore.xr14c5.qb) v(xmem.xcore.xr14c6.q) v(xmem.xcore.xr14c6.qb) v(xmem.xcore.xr14c7.q) v(xmem.xcore.xr14c7.qb) v(xmem.xcore.xr14c8.q) v(xmem.xcore.xr14c8.qb) v(xmem.xcore.xr14c9.q) v(xmem.xcore.xr14c9.qb) v(xmem.xcore.xr14c10.q) v(xmem.xcore.xr14c10.qb) v(xmem.xcore.xr14c11.q) v(xmem.xcore.xr14c11.qb) v(xmem.xcore.xr14c12.q) v(xmem.xcore.xr14c12.qb) v(xmem.xcore.xr14c13.q) v(xmem.xcore.xr14c13.qb) v(xmem.xcore.xr14c14.q) v(xmem.xcore.xr14c14.qb) v(xmem.xcore.xr14c15.q) v(xmem.xcore.xr14c15.qb)
wrdata energy_row15.txt v(xmem.xcore.xr15c0.q) v(xmem.xcore.xr15c0.qb) v(xmem.xcore.xr15c1.q) v(xmem.xcore.xr15c1.qb) v(xmem.xcore.xr15c2.q) v(xmem.xcore.xr15c2.qb) v(xmem.xcore.xr15c3.q) v(xmem.xcore.xr15c3.qb) v(xmem.xcore.xr15c4.q) v(xmem.xcore.xr15c4.qb) v(xmem.xcore.xr15c5.q) v(xmem.xcore.xr15c5.qb) v(xmem.xcore.xr15c6.q) v(xmem.xcore.xr15c6.qb) v(xmem.xcore.xr15c7.q) v(xmem.xcore.xr15c7.qb) v(xmem.xcore.xr15c8.q) v(xmem.xcore.xr15c8.qb) v(xmem.xcore.xr15c9.q) v(xmem.xcore.xr15c9.qb) v(xmem.xcore.xr15c10.q) v(xmem.xcore.xr15c10.qb) v(xmem.xcore.xr15c11.q) v(xmem.xcore.xr15c11.qb) v(xmem.xcore.xr15c12.q) v(xmem.xcore.xr15c12.qb) v(xmem.xcore.xr15c13.q) v(xmem.xcore.xr15c13.qb) v(xmem.xcore.xr15c14.q) v(xmem.xcore.xr15c14.qb) v(xmem.xcore.xr15c15.q) v(xmem.xcore.xr15c15.qb)
.endc

.end
