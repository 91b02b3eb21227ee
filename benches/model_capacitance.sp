lorgate model: bitline, wordline and replica bitline capacitance
* By hand: `signoff sim signoff/lorgate.toml model --corner slow --out RUN` leaves the copy of this
* deck that it ran, with the corner's models and cells, in RUN/spec/model/slow/capacitance/deck.sp.
* Rerun it in that folder with `SPICE_USERINIT_DIR=RUN/spice ngspice -b deck.sp`.
* Each net is driven by a ramp and its capacitance is the charge over the swing.

* KLU at reltol 1e-3 for the whole core, as the read bench runs the macro
.options reltol=1e-3 klu

vsup vdd 0 {vdd}
vlow low 0 0

* the core with its column circuits, every cell holding the checkerboard
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 vdd vdd 0 core
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
vwa0 wa0 0 0
vwa1 wa1 0 0
vwa2 wa2 0 0
vwa3 wa3 0 0
vwa4 wa4 0 0
vwa5 wa5 0 0
vwa6 wa6 0 0
vwa7 wa7 0 0
vwa8 wa8 0 0
vwa9 wa9 0 0
vwa10 wa10 0 0
vwa11 wa11 0 0
vwa12 wa12 0 0
vwa13 wa13 0 0
vwa14 wa14 0 0
vwa15 wa15 0 0
.ic v(xcore.xr0c0_q)={vdd} v(xcore.xr0c0_qb)=0 v(xcore.xr0c1_q)=0 v(xcore.xr0c1_qb)={vdd} v(xcore.xr0c2_q)={vdd} v(xcore.xr0c2_qb)=0 v(xcore.xr0c3_q)=0 v(xcore.xr0c3_qb)={vdd} v(xcore.xr0c4_q)={vdd} v(xcore.xr0c4_qb)=0 v(xcore.xr0c5_q)=0 v(xcore.xr0c5_qb)={vdd} v(xcore.xr0c6_q)={vdd} v(xcore.xr0c6_qb)=0 v(xcore.xr0c7_q)=0 v(xcore.xr0c7_qb)={vdd} v(xcore.xr0c8_q)={vdd} v(xcore.xr0c8_qb)=0 v(xcore.xr0c9_q)=0 v(xcore.xr0c9_qb)={vdd} v(xcore.xr0c10_q)={vdd} v(xcore.xr0c10_qb)=0 v(xcore.xr0c11_q)=0 v(xcore.xr0c11_qb)={vdd} v(xcore.xr0c12_q)={vdd} v(xcore.xr0c12_qb)=0 v(xcore.xr0c13_q)=0 v(xcore.xr0c13_qb)={vdd} v(xcore.xr0c14_q)={vdd} v(xcore.xr0c14_qb)=0 v(xcore.xr0c15_q)=0 v(xcore.xr0c15_qb)={vdd}
.ic v(xcore.xr1c0_q)=0 v(xcore.xr1c0_qb)={vdd} v(xcore.xr1c1_q)={vdd} v(xcore.xr1c1_qb)=0 v(xcore.xr1c2_q)=0 v(xcore.xr1c2_qb)={vdd} v(xcore.xr1c3_q)={vdd} v(xcore.xr1c3_qb)=0 v(xcore.xr1c4_q)=0 v(xcore.xr1c4_qb)={vdd} v(xcore.xr1c5_q)={vdd} v(xcore.xr1c5_qb)=0 v(xcore.xr1c6_q)=0 v(xcore.xr1c6_qb)={vdd} v(xcore.xr1c7_q)={vdd} v(xcore.xr1c7_qb)=0 v(xcore.xr1c8_q)=0 v(xcore.xr1c8_qb)={vdd} v(xcore.xr1c9_q)={vdd} v(xcore.xr1c9_qb)=0 v(xcore.xr1c10_q)=0 v(xcore.xr1c10_qb)={vdd} v(xcore.xr1c11_q)={vdd} v(xcore.xr1c11_qb)=0 v(xcore.xr1c12_q)=0 v(xcore.xr1c12_qb)={vdd} v(xcore.xr1c13_q)={vdd} v(xcore.xr1c13_qb)=0 v(xcore.xr1c14_q)=0 v(xcore.xr1c14_qb)={vdd} v(xcore.xr1c15_q)={vdd} v(xcore.xr1c15_qb)=0
.ic v(xcore.xr2c0_q)={vdd} v(xcore.xr2c0_qb)=0 v(xcore.xr2c1_q)=0 v(xcore.xr2c1_qb)={vdd} v(xcore.xr2c2_q)={vdd} v(xcore.xr2c2_qb)=0 v(xcore.xr2c3_q)=0 v(xcore.xr2c3_qb)={vdd} v(xcore.xr2c4_q)={vdd} v(xcore.xr2c4_qb)=0 v(xcore.xr2c5_q)=0 v(xcore.xr2c5_qb)={vdd} v(xcore.xr2c6_q)={vdd} v(xcore.xr2c6_qb)=0 v(xcore.xr2c7_q)=0 v(xcore.xr2c7_qb)={vdd} v(xcore.xr2c8_q)={vdd} v(xcore.xr2c8_qb)=0 v(xcore.xr2c9_q)=0 v(xcore.xr2c9_qb)={vdd} v(xcore.xr2c10_q)={vdd} v(xcore.xr2c10_qb)=0 v(xcore.xr2c11_q)=0 v(xcore.xr2c11_qb)={vdd} v(xcore.xr2c12_q)={vdd} v(xcore.xr2c12_qb)=0 v(xcore.xr2c13_q)=0 v(xcore.xr2c13_qb)={vdd} v(xcore.xr2c14_q)={vdd} v(xcore.xr2c14_qb)=0 v(xcore.xr2c15_q)=0 v(xcore.xr2c15_qb)={vdd}
.ic v(xcore.xr3c0_q)=0 v(xcore.xr3c0_qb)={vdd} v(xcore.xr3c1_q)={vdd} v(xcore.xr3c1_qb)=0 v(xcore.xr3c2_q)=0 v(xcore.xr3c2_qb)={vdd} v(xcore.xr3c3_q)={vdd} v(xcore.xr3c3_qb)=0 v(xcore.xr3c4_q)=0 v(xcore.xr3c4_qb)={vdd} v(xcore.xr3c5_q)={vdd} v(xcore.xr3c5_qb)=0 v(xcore.xr3c6_q)=0 v(xcore.xr3c6_qb)={vdd} v(xcore.xr3c7_q)={vdd} v(xcore.xr3c7_qb)=0 v(xcore.xr3c8_q)=0 v(xcore.xr3c8_qb)={vdd} v(xcore.xr3c9_q)={vdd} v(xcore.xr3c9_qb)=0 v(xcore.xr3c10_q)=0 v(xcore.xr3c10_qb)={vdd} v(xcore.xr3c11_q)={vdd} v(xcore.xr3c11_qb)=0 v(xcore.xr3c12_q)=0 v(xcore.xr3c12_qb)={vdd} v(xcore.xr3c13_q)={vdd} v(xcore.xr3c13_qb)=0 v(xcore.xr3c14_q)=0 v(xcore.xr3c14_qb)={vdd} v(xcore.xr3c15_q)={vdd} v(xcore.xr3c15_qb)=0
.ic v(xcore.xr4c0_q)={vdd} v(xcore.xr4c0_qb)=0 v(xcore.xr4c1_q)=0 v(xcore.xr4c1_qb)={vdd} v(xcore.xr4c2_q)={vdd} v(xcore.xr4c2_qb)=0 v(xcore.xr4c3_q)=0 v(xcore.xr4c3_qb)={vdd} v(xcore.xr4c4_q)={vdd} v(xcore.xr4c4_qb)=0 v(xcore.xr4c5_q)=0 v(xcore.xr4c5_qb)={vdd} v(xcore.xr4c6_q)={vdd} v(xcore.xr4c6_qb)=0 v(xcore.xr4c7_q)=0 v(xcore.xr4c7_qb)={vdd} v(xcore.xr4c8_q)={vdd} v(xcore.xr4c8_qb)=0 v(xcore.xr4c9_q)=0 v(xcore.xr4c9_qb)={vdd} v(xcore.xr4c10_q)={vdd} v(xcore.xr4c10_qb)=0 v(xcore.xr4c11_q)=0 v(xcore.xr4c11_qb)={vdd} v(xcore.xr4c12_q)={vdd} v(xcore.xr4c12_qb)=0 v(xcore.xr4c13_q)=0 v(xcore.xr4c13_qb)={vdd} v(xcore.xr4c14_q)={vdd} v(xcore.xr4c14_qb)=0 v(xcore.xr4c15_q)=0 v(xcore.xr4c15_qb)={vdd}
.ic v(xcore.xr5c0_q)=0 v(xcore.xr5c0_qb)={vdd} v(xcore.xr5c1_q)={vdd} v(xcore.xr5c1_qb)=0 v(xcore.xr5c2_q)=0 v(xcore.xr5c2_qb)={vdd} v(xcore.xr5c3_q)={vdd} v(xcore.xr5c3_qb)=0 v(xcore.xr5c4_q)=0 v(xcore.xr5c4_qb)={vdd} v(xcore.xr5c5_q)={vdd} v(xcore.xr5c5_qb)=0 v(xcore.xr5c6_q)=0 v(xcore.xr5c6_qb)={vdd} v(xcore.xr5c7_q)={vdd} v(xcore.xr5c7_qb)=0 v(xcore.xr5c8_q)=0 v(xcore.xr5c8_qb)={vdd} v(xcore.xr5c9_q)={vdd} v(xcore.xr5c9_qb)=0 v(xcore.xr5c10_q)=0 v(xcore.xr5c10_qb)={vdd} v(xcore.xr5c11_q)={vdd} v(xcore.xr5c11_qb)=0 v(xcore.xr5c12_q)=0 v(xcore.xr5c12_qb)={vdd} v(xcore.xr5c13_q)={vdd} v(xcore.xr5c13_qb)=0 v(xcore.xr5c14_q)=0 v(xcore.xr5c14_qb)={vdd} v(xcore.xr5c15_q)={vdd} v(xcore.xr5c15_qb)=0
.ic v(xcore.xr6c0_q)={vdd} v(xcore.xr6c0_qb)=0 v(xcore.xr6c1_q)=0 v(xcore.xr6c1_qb)={vdd} v(xcore.xr6c2_q)={vdd} v(xcore.xr6c2_qb)=0 v(xcore.xr6c3_q)=0 v(xcore.xr6c3_qb)={vdd} v(xcore.xr6c4_q)={vdd} v(xcore.xr6c4_qb)=0 v(xcore.xr6c5_q)=0 v(xcore.xr6c5_qb)={vdd} v(xcore.xr6c6_q)={vdd} v(xcore.xr6c6_qb)=0 v(xcore.xr6c7_q)=0 v(xcore.xr6c7_qb)={vdd} v(xcore.xr6c8_q)={vdd} v(xcore.xr6c8_qb)=0 v(xcore.xr6c9_q)=0 v(xcore.xr6c9_qb)={vdd} v(xcore.xr6c10_q)={vdd} v(xcore.xr6c10_qb)=0 v(xcore.xr6c11_q)=0 v(xcore.xr6c11_qb)={vdd} v(xcore.xr6c12_q)={vdd} v(xcore.xr6c12_qb)=0 v(xcore.xr6c13_q)=0 v(xcore.xr6c13_qb)={vdd} v(xcore.xr6c14_q)={vdd} v(xcore.xr6c14_qb)=0 v(xcore.xr6c15_q)=0 v(xcore.xr6c15_qb)={vdd}
.ic v(xcore.xr7c0_q)=0 v(xcore.xr7c0_qb)={vdd} v(xcore.xr7c1_q)={vdd} v(xcore.xr7c1_qb)=0 v(xcore.xr7c2_q)=0 v(xcore.xr7c2_qb)={vdd} v(xcore.xr7c3_q)={vdd} v(xcore.xr7c3_qb)=0 v(xcore.xr7c4_q)=0 v(xcore.xr7c4_qb)={vdd} v(xcore.xr7c5_q)={vdd} v(xcore.xr7c5_qb)=0 v(xcore.xr7c6_q)=0 v(xcore.xr7c6_qb)={vdd} v(xcore.xr7c7_q)={vdd} v(xcore.xr7c7_qb)=0 v(xcore.xr7c8_q)=0 v(xcore.xr7c8_qb)={vdd} v(xcore.xr7c9_q)={vdd} v(xcore.xr7c9_qb)=0 v(xcore.xr7c10_q)=0 v(xcore.xr7c10_qb)={vdd} v(xcore.xr7c11_q)={vdd} v(xcore.xr7c11_qb)=0 v(xcore.xr7c12_q)=0 v(xcore.xr7c12_qb)={vdd} v(xcore.xr7c13_q)={vdd} v(xcore.xr7c13_qb)=0 v(xcore.xr7c14_q)=0 v(xcore.xr7c14_qb)={vdd} v(xcore.xr7c15_q)={vdd} v(xcore.xr7c15_qb)=0
.ic v(xcore.xr8c0_q)={vdd} v(xcore.xr8c0_qb)=0 v(xcore.xr8c1_q)=0 v(xcore.xr8c1_qb)={vdd} v(xcore.xr8c2_q)={vdd} v(xcore.xr8c2_qb)=0 v(xcore.xr8c3_q)=0 v(xcore.xr8c3_qb)={vdd} v(xcore.xr8c4_q)={vdd} v(xcore.xr8c4_qb)=0 v(xcore.xr8c5_q)=0 v(xcore.xr8c5_qb)={vdd} v(xcore.xr8c6_q)={vdd} v(xcore.xr8c6_qb)=0 v(xcore.xr8c7_q)=0 v(xcore.xr8c7_qb)={vdd} v(xcore.xr8c8_q)={vdd} v(xcore.xr8c8_qb)=0 v(xcore.xr8c9_q)=0 v(xcore.xr8c9_qb)={vdd} v(xcore.xr8c10_q)={vdd} v(xcore.xr8c10_qb)=0 v(xcore.xr8c11_q)=0 v(xcore.xr8c11_qb)={vdd} v(xcore.xr8c12_q)={vdd} v(xcore.xr8c12_qb)=0 v(xcore.xr8c13_q)=0 v(xcore.xr8c13_qb)={vdd} v(xcore.xr8c14_q)={vdd} v(xcore.xr8c14_qb)=0 v(xcore.xr8c15_q)=0 v(xcore.xr8c15_qb)={vdd}
.ic v(xcore.xr9c0_q)=0 v(xcore.xr9c0_qb)={vdd} v(xcore.xr9c1_q)={vdd} v(xcore.xr9c1_qb)=0 v(xcore.xr9c2_q)=0 v(xcore.xr9c2_qb)={vdd} v(xcore.xr9c3_q)={vdd} v(xcore.xr9c3_qb)=0 v(xcore.xr9c4_q)=0 v(xcore.xr9c4_qb)={vdd} v(xcore.xr9c5_q)={vdd} v(xcore.xr9c5_qb)=0 v(xcore.xr9c6_q)=0 v(xcore.xr9c6_qb)={vdd} v(xcore.xr9c7_q)={vdd} v(xcore.xr9c7_qb)=0 v(xcore.xr9c8_q)=0 v(xcore.xr9c8_qb)={vdd} v(xcore.xr9c9_q)={vdd} v(xcore.xr9c9_qb)=0 v(xcore.xr9c10_q)=0 v(xcore.xr9c10_qb)={vdd} v(xcore.xr9c11_q)={vdd} v(xcore.xr9c11_qb)=0 v(xcore.xr9c12_q)=0 v(xcore.xr9c12_qb)={vdd} v(xcore.xr9c13_q)={vdd} v(xcore.xr9c13_qb)=0 v(xcore.xr9c14_q)=0 v(xcore.xr9c14_qb)={vdd} v(xcore.xr9c15_q)={vdd} v(xcore.xr9c15_qb)=0
.ic v(xcore.xr10c0_q)={vdd} v(xcore.xr10c0_qb)=0 v(xcore.xr10c1_q)=0 v(xcore.xr10c1_qb)={vdd} v(xcore.xr10c2_q)={vdd} v(xcore.xr10c2_qb)=0 v(xcore.xr10c3_q)=0 v(xcore.xr10c3_qb)={vdd} v(xcore.xr10c4_q)={vdd} v(xcore.xr10c4_qb)=0 v(xcore.xr10c5_q)=0 v(xcore.xr10c5_qb)={vdd} v(xcore.xr10c6_q)={vdd} v(xcore.xr10c6_qb)=0 v(xcore.xr10c7_q)=0 v(xcore.xr10c7_qb)={vdd} v(xcore.xr10c8_q)={vdd} v(xcore.xr10c8_qb)=0 v(xcore.xr10c9_q)=0 v(xcore.xr10c9_qb)={vdd} v(xcore.xr10c10_q)={vdd} v(xcore.xr10c10_qb)=0 v(xcore.xr10c11_q)=0 v(xcore.xr10c11_qb)={vdd} v(xcore.xr10c12_q)={vdd} v(xcore.xr10c12_qb)=0 v(xcore.xr10c13_q)=0 v(xcore.xr10c13_qb)={vdd} v(xcore.xr10c14_q)={vdd} v(xcore.xr10c14_qb)=0 v(xcore.xr10c15_q)=0 v(xcore.xr10c15_qb)={vdd}
.ic v(xcore.xr11c0_q)=0 v(xcore.xr11c0_qb)={vdd} v(xcore.xr11c1_q)={vdd} v(xcore.xr11c1_qb)=0 v(xcore.xr11c2_q)=0 v(xcore.xr11c2_qb)={vdd} v(xcore.xr11c3_q)={vdd} v(xcore.xr11c3_qb)=0 v(xcore.xr11c4_q)=0 v(xcore.xr11c4_qb)={vdd} v(xcore.xr11c5_q)={vdd} v(xcore.xr11c5_qb)=0 v(xcore.xr11c6_q)=0 v(xcore.xr11c6_qb)={vdd} v(xcore.xr11c7_q)={vdd} v(xcore.xr11c7_qb)=0 v(xcore.xr11c8_q)=0 v(xcore.xr11c8_qb)={vdd} v(xcore.xr11c9_q)={vdd} v(xcore.xr11c9_qb)=0 v(xcore.xr11c10_q)=0 v(xcore.xr11c10_qb)={vdd} v(xcore.xr11c11_q)={vdd} v(xcore.xr11c11_qb)=0 v(xcore.xr11c12_q)=0 v(xcore.xr11c12_qb)={vdd} v(xcore.xr11c13_q)={vdd} v(xcore.xr11c13_qb)=0 v(xcore.xr11c14_q)=0 v(xcore.xr11c14_qb)={vdd} v(xcore.xr11c15_q)={vdd} v(xcore.xr11c15_qb)=0
.ic v(xcore.xr12c0_q)={vdd} v(xcore.xr12c0_qb)=0 v(xcore.xr12c1_q)=0 v(xcore.xr12c1_qb)={vdd} v(xcore.xr12c2_q)={vdd} v(xcore.xr12c2_qb)=0 v(xcore.xr12c3_q)=0 v(xcore.xr12c3_qb)={vdd} v(xcore.xr12c4_q)={vdd} v(xcore.xr12c4_qb)=0 v(xcore.xr12c5_q)=0 v(xcore.xr12c5_qb)={vdd} v(xcore.xr12c6_q)={vdd} v(xcore.xr12c6_qb)=0 v(xcore.xr12c7_q)=0 v(xcore.xr12c7_qb)={vdd} v(xcore.xr12c8_q)={vdd} v(xcore.xr12c8_qb)=0 v(xcore.xr12c9_q)=0 v(xcore.xr12c9_qb)={vdd} v(xcore.xr12c10_q)={vdd} v(xcore.xr12c10_qb)=0 v(xcore.xr12c11_q)=0 v(xcore.xr12c11_qb)={vdd} v(xcore.xr12c12_q)={vdd} v(xcore.xr12c12_qb)=0 v(xcore.xr12c13_q)=0 v(xcore.xr12c13_qb)={vdd} v(xcore.xr12c14_q)={vdd} v(xcore.xr12c14_qb)=0 v(xcore.xr12c15_q)=0 v(xcore.xr12c15_qb)={vdd}
.ic v(xcore.xr13c0_q)=0 v(xcore.xr13c0_qb)={vdd} v(xcore.xr13c1_q)={vdd} v(xcore.xr13c1_qb)=0 v(xcore.xr13c2_q)=0 v(xcore.xr13c2_qb)={vdd} v(xcore.xr13c3_q)={vdd} v(xcore.xr13c3_qb)=0 v(xcore.xr13c4_q)=0 v(xcore.xr13c4_qb)={vdd} v(xcore.xr13c5_q)={vdd} v(xcore.xr13c5_qb)=0 v(xcore.xr13c6_q)=0 v(xcore.xr13c6_qb)={vdd} v(xcore.xr13c7_q)={vdd} v(xcore.xr13c7_qb)=0 v(xcore.xr13c8_q)=0 v(xcore.xr13c8_qb)={vdd} v(xcore.xr13c9_q)={vdd} v(xcore.xr13c9_qb)=0 v(xcore.xr13c10_q)=0 v(xcore.xr13c10_qb)={vdd} v(xcore.xr13c11_q)={vdd} v(xcore.xr13c11_qb)=0 v(xcore.xr13c12_q)=0 v(xcore.xr13c12_qb)={vdd} v(xcore.xr13c13_q)={vdd} v(xcore.xr13c13_qb)=0 v(xcore.xr13c14_q)=0 v(xcore.xr13c14_qb)={vdd} v(xcore.xr13c15_q)={vdd} v(xcore.xr13c15_qb)=0
.ic v(xcore.xr14c0_q)={vdd} v(xcore.xr14c0_qb)=0 v(xcore.xr14c1_q)=0 v(xcore.xr14c1_qb)={vdd} v(xcore.xr14c2_q)={vdd} v(xcore.xr14c2_qb)=0 v(xcore.xr14c3_q)=0 v(xcore.xr14c3_qb)={vdd} v(xcore.xr14c4_q)={vdd} v(xcore.xr14c4_qb)=0 v(xcore.xr14c5_q)=0 v(xcore.xr14c5_qb)={vdd} v(xcore.xr14c6_q)={vdd} v(xcore.xr14c6_qb)=0 v(xcore.xr14c7_q)=0 v(xcore.xr14c7_qb)={vdd} v(xcore.xr14c8_q)={vdd} v(xcore.xr14c8_qb)=0 v(xcore.xr14c9_q)=0 v(xcore.xr14c9_qb)={vdd} v(xcore.xr14c10_q)={vdd} v(xcore.xr14c10_qb)=0 v(xcore.xr14c11_q)=0 v(xcore.xr14c11_qb)={vdd} v(xcore.xr14c12_q)={vdd} v(xcore.xr14c12_qb)=0 v(xcore.xr14c13_q)=0 v(xcore.xr14c13_qb)={vdd} v(xcore.xr14c14_q)={vdd} v(xcore.xr14c14_qb)=0 v(xcore.xr14c15_q)=0 v(xcore.xr14c15_qb)={vdd}
.ic v(xcore.xr15c0_q)=0 v(xcore.xr15c0_qb)={vdd} v(xcore.xr15c1_q)={vdd} v(xcore.xr15c1_qb)=0 v(xcore.xr15c2_q)=0 v(xcore.xr15c2_qb)={vdd} v(xcore.xr15c3_q)={vdd} v(xcore.xr15c3_qb)=0 v(xcore.xr15c4_q)=0 v(xcore.xr15c4_qb)={vdd} v(xcore.xr15c5_q)={vdd} v(xcore.xr15c5_qb)=0 v(xcore.xr15c6_q)=0 v(xcore.xr15c6_qb)={vdd} v(xcore.xr15c7_q)={vdd} v(xcore.xr15c7_qb)=0 v(xcore.xr15c8_q)=0 v(xcore.xr15c8_qb)={vdd} v(xcore.xr15c9_q)={vdd} v(xcore.xr15c9_qb)=0 v(xcore.xr15c10_q)=0 v(xcore.xr15c10_qb)={vdd} v(xcore.xr15c11_q)={vdd} v(xcore.xr15c11_qb)=0 v(xcore.xr15c12_q)=0 v(xcore.xr15c12_qb)={vdd} v(xcore.xr15c13_q)={vdd} v(xcore.xr15c13_qb)=0 v(xcore.xr15c14_q)=0 v(xcore.xr15c14_qb)={vdd} v(xcore.xr15c15_q)={vdd} v(xcore.xr15c15_qb)=0

* precharge until 2 ns and again from 9 ns
vpre pre_src 0 pwl(0 0 2n 0 2.05n {vdd} 9n {vdd} 9.05n 0)
xbpre_n pre_n pre_src vdd 0 sg13g2_buf_8
xcol0 bl0 blb0 pre_n low low vdd 0 colio
xsa0 bl0 blb0 low q0 vdd 0 sa
xq0 ql0 q0 vdd 0 sg13g2_inv_1
xcol1 bl1 blb1 pre_n low low vdd 0 colio
xsa1 bl1 blb1 low q1 vdd 0 sa
xq1 ql1 q1 vdd 0 sg13g2_inv_1
xcol2 bl2 blb2 pre_n low low vdd 0 colio
xsa2 bl2 blb2 low q2 vdd 0 sa
xq2 ql2 q2 vdd 0 sg13g2_inv_1
xcol3 bl3 blb3 pre_n low low vdd 0 colio
xsa3 bl3 blb3 low q3 vdd 0 sa
xq3 ql3 q3 vdd 0 sg13g2_inv_1
xcol4 bl4 blb4 pre_n low low vdd 0 colio
xsa4 bl4 blb4 low q4 vdd 0 sa
xq4 ql4 q4 vdd 0 sg13g2_inv_1
xcol5 bl5 blb5 pre_n low low vdd 0 colio
xsa5 bl5 blb5 low q5 vdd 0 sa
xq5 ql5 q5 vdd 0 sg13g2_inv_1
xcol6 bl6 blb6 pre_n low low vdd 0 colio
xsa6 bl6 blb6 low q6 vdd 0 sa
xq6 ql6 q6 vdd 0 sg13g2_inv_1
xcol7 bl7 blb7 pre_n low low vdd 0 colio
xsa7 bl7 blb7 low q7 vdd 0 sa
xq7 ql7 q7 vdd 0 sg13g2_inv_1
xcol8 bl8 blb8 pre_n low low vdd 0 colio
xsa8 bl8 blb8 low q8 vdd 0 sa
xq8 ql8 q8 vdd 0 sg13g2_inv_1
xcol9 bl9 blb9 pre_n low low vdd 0 colio
xsa9 bl9 blb9 low q9 vdd 0 sa
xq9 ql9 q9 vdd 0 sg13g2_inv_1
xcol10 bl10 blb10 pre_n low low vdd 0 colio
xsa10 bl10 blb10 low q10 vdd 0 sa
xq10 ql10 q10 vdd 0 sg13g2_inv_1
xcol11 bl11 blb11 pre_n low low vdd 0 colio
xsa11 bl11 blb11 low q11 vdd 0 sa
xq11 ql11 q11 vdd 0 sg13g2_inv_1
xcol12 bl12 blb12 pre_n low low vdd 0 colio
xsa12 bl12 blb12 low q12 vdd 0 sa
xq12 ql12 q12 vdd 0 sg13g2_inv_1
xcol13 bl13 blb13 pre_n low low vdd 0 colio
xsa13 bl13 blb13 low q13 vdd 0 sa
xq13 ql13 q13 vdd 0 sg13g2_inv_1
xcol14 bl14 blb14 pre_n low low vdd 0 colio
xsa14 bl14 blb14 low q14 vdd 0 sa
xq14 ql14 q14 vdd 0 sg13g2_inv_1
xcol15 bl15 blb15 pre_n low low vdd 0 colio
xsa15 bl15 blb15 low q15 vdd 0 sa
xq15 ql15 q15 vdd 0 sg13g2_inv_1
.ic v(q0)=0 v(xsa0.qbint)={vdd} v(q1)=0 v(xsa1.qbint)={vdd} v(q2)=0 v(xsa2.qbint)={vdd} v(q3)=0 v(xsa3.qbint)={vdd} v(q4)=0 v(xsa4.qbint)={vdd} v(q5)=0 v(xsa5.qbint)={vdd} v(q6)=0 v(xsa6.qbint)={vdd} v(q7)=0 v(xsa7.qbint)={vdd} v(q8)=0 v(xsa8.qbint)={vdd} v(q9)=0 v(xsa9.qbint)={vdd} v(q10)=0 v(xsa10.qbint)={vdd} v(q11)=0 v(xsa11.qbint)={vdd} v(q12)=0 v(xsa12.qbint)={vdd} v(q13)=0 v(xsa13.qbint)={vdd} v(q14)=0 v(xsa14.qbint)={vdd} v(q15)=0 v(xsa15.qbint)={vdd}

* bitline 8 from VDD to VDD/2 with the precharge off, then wordline 0 from 0 to VDD
vbl8 bl8 0 pwl(0 {vdd} 3n {vdd} 5n {vdd/2})
vwl0 wl0 0 pwl(0 0 10n 0 12n {vdd})

* the replica column, RWL off, its bitline from VDD to VDD/2 with the precharge off
* The trip node is held high, which keeps the keeper off. Its current would otherwise count as charge.
xrep low low pre_n rdone_n fire vdd 0 replica
vrbl xrep.rbl 0 pwl(0 {vdd} 3n {vdd} 5n {vdd/2})
vkeep xrep.trip 0 {vdd}

.control
* The ramps are linear, so a 0.1 ns step ceiling integrates the same charge as 20 ps.
tran 100p 15n
meas tran q_bl integ i(vbl8) from=2.8n to=7n
meas tran q_rbl integ i(vrbl) from=2.8n to=7n
meas tran q_wl integ i(vwl0) from=9.8n to=15n
let c_bl_ff = 1e15*q_bl/(0.5*v(vdd)[0])
let c_rbl_ff = 1e15*q_rbl/(0.5*v(vdd)[0])
let c_wl_ff = -1e15*q_wl/v(vdd)[0]
print c_bl_ff c_rbl_ff c_wl_ff
.endc
.end
