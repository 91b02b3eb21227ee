* corehold: retention leakage of the core alone, bitlines floating on the column circuits
* typed out by benches/gen_benches.py, do not edit

* core and column circuits each on their own source, so their current can be told from the drivers'
vcore vddcore 0 {vdd}
vcol vddcol 0 {vdd}
vdrv vdddrv 0 {vdd}

.include ../cells/core.spice
.include ../cells/colio.spice
.include ../cells/arrayhead.spice

* retention, the state that the datasheet calls idle: every WL and WA low, PRE_N released,
* WEN low, and BIAS high, so the array header is off and the legs hold the rows at the bias
xlow low 0 vdddrv 0 sg13g2_buf_4
xhigh high vdddrv vdddrv 0 sg13g2_buf_4

xah high vddh vddcore arrayhead
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low vddh vddcore 0 core

xcol0 bl0 blb0 high low low vddcol 0 colio
xcol1 bl1 blb1 high low low vddcol 0 colio
xcol2 bl2 blb2 high low low vddcol 0 colio
xcol3 bl3 blb3 high low low vddcol 0 colio
xcol4 bl4 blb4 high low low vddcol 0 colio
xcol5 bl5 blb5 high low low vddcol 0 colio
xcol6 bl6 blb6 high low low vddcol 0 colio
xcol7 bl7 blb7 high low low vddcol 0 colio
xcol8 bl8 blb8 high low low vddcol 0 colio
xcol9 bl9 blb9 high low low vddcol 0 colio
xcol10 bl10 blb10 high low low vddcol 0 colio
xcol11 bl11 blb11 high low low vddcol 0 colio
xcol12 bl12 blb12 high low low vddcol 0 colio
xcol13 bl13 blb13 high low low vddcol 0 colio
xcol14 bl14 blb14 high low low vddcol 0 colio
xcol15 bl15 blb15 high low low vddcol 0 colio

* checkerboard, each high node at the retention bias
.ic v(xcore.xr0c0_q)={vdd-0.2} v(xcore.xr0c0_qb)=0 v(xcore.xr0c1_q)=0 v(xcore.xr0c1_qb)={vdd-0.2} v(xcore.xr0c2_q)={vdd-0.2} v(xcore.xr0c2_qb)=0 v(xcore.xr0c3_q)=0 v(xcore.xr0c3_qb)={vdd-0.2}
.ic v(xcore.xr0c4_q)={vdd-0.2} v(xcore.xr0c4_qb)=0 v(xcore.xr0c5_q)=0 v(xcore.xr0c5_qb)={vdd-0.2} v(xcore.xr0c6_q)={vdd-0.2} v(xcore.xr0c6_qb)=0 v(xcore.xr0c7_q)=0 v(xcore.xr0c7_qb)={vdd-0.2}
.ic v(xcore.xr0c8_q)={vdd-0.2} v(xcore.xr0c8_qb)=0 v(xcore.xr0c9_q)=0 v(xcore.xr0c9_qb)={vdd-0.2} v(xcore.xr0c10_q)={vdd-0.2} v(xcore.xr0c10_qb)=0 v(xcore.xr0c11_q)=0 v(xcore.xr0c11_qb)={vdd-0.2}
.ic v(xcore.xr0c12_q)={vdd-0.2} v(xcore.xr0c12_qb)=0 v(xcore.xr0c13_q)=0 v(xcore.xr0c13_qb)={vdd-0.2} v(xcore.xr0c14_q)={vdd-0.2} v(xcore.xr0c14_qb)=0 v(xcore.xr0c15_q)=0 v(xcore.xr0c15_qb)={vdd-0.2}
.ic v(xcore.xr1c0_q)=0 v(xcore.xr1c0_qb)={vdd-0.2} v(xcore.xr1c1_q)={vdd-0.2} v(xcore.xr1c1_qb)=0 v(xcore.xr1c2_q)=0 v(xcore.xr1c2_qb)={vdd-0.2} v(xcore.xr1c3_q)={vdd-0.2} v(xcore.xr1c3_qb)=0
.ic v(xcore.xr1c4_q)=0 v(xcore.xr1c4_qb)={vdd-0.2} v(xcore.xr1c5_q)={vdd-0.2} v(xcore.xr1c5_qb)=0 v(xcore.xr1c6_q)=0 v(xcore.xr1c6_qb)={vdd-0.2} v(xcore.xr1c7_q)={vdd-0.2} v(xcore.xr1c7_qb)=0
.ic v(xcore.xr1c8_q)=0 v(xcore.xr1c8_qb)={vdd-0.2} v(xcore.xr1c9_q)={vdd-0.2} v(xcore.xr1c9_qb)=0 v(xcore.xr1c10_q)=0 v(xcore.xr1c10_qb)={vdd-0.2} v(xcore.xr1c11_q)={vdd-0.2} v(xcore.xr1c11_qb)=0
.ic v(xcore.xr1c12_q)=0 v(xcore.xr1c12_qb)={vdd-0.2} v(xcore.xr1c13_q)={vdd-0.2} v(xcore.xr1c13_qb)=0 v(xcore.xr1c14_q)=0 v(xcore.xr1c14_qb)={vdd-0.2} v(xcore.xr1c15_q)={vdd-0.2} v(xcore.xr1c15_qb)=0
.ic v(xcore.xr2c0_q)={vdd-0.2} v(xcore.xr2c0_qb)=0 v(xcore.xr2c1_q)=0 v(xcore.xr2c1_qb)={vdd-0.2} v(xcore.xr2c2_q)={vdd-0.2} v(xcore.xr2c2_qb)=0 v(xcore.xr2c3_q)=0 v(xcore.xr2c3_qb)={vdd-0.2}
.ic v(xcore.xr2c4_q)={vdd-0.2} v(xcore.xr2c4_qb)=0 v(xcore.xr2c5_q)=0 v(xcore.xr2c5_qb)={vdd-0.2} v(xcore.xr2c6_q)={vdd-0.2} v(xcore.xr2c6_qb)=0 v(xcore.xr2c7_q)=0 v(xcore.xr2c7_qb)={vdd-0.2}
.ic v(xcore.xr2c8_q)={vdd-0.2} v(xcore.xr2c8_qb)=0 v(xcore.xr2c9_q)=0 v(xcore.xr2c9_qb)={vdd-0.2} v(xcore.xr2c10_q)={vdd-0.2} v(xcore.xr2c10_qb)=0 v(xcore.xr2c11_q)=0 v(xcore.xr2c11_qb)={vdd-0.2}
.ic v(xcore.xr2c12_q)={vdd-0.2} v(xcore.xr2c12_qb)=0 v(xcore.xr2c13_q)=0 v(xcore.xr2c13_qb)={vdd-0.2} v(xcore.xr2c14_q)={vdd-0.2} v(xcore.xr2c14_qb)=0 v(xcore.xr2c15_q)=0 v(xcore.xr2c15_qb)={vdd-0.2}
.ic v(xcore.xr3c0_q)=0 v(xcore.xr3c0_qb)={vdd-0.2} v(xcore.xr3c1_q)={vdd-0.2} v(xcore.xr3c1_qb)=0 v(xcore.xr3c2_q)=0 v(xcore.xr3c2_qb)={vdd-0.2} v(xcore.xr3c3_q)={vdd-0.2} v(xcore.xr3c3_qb)=0
.ic v(xcore.xr3c4_q)=0 v(xcore.xr3c4_qb)={vdd-0.2} v(xcore.xr3c5_q)={vdd-0.2} v(xcore.xr3c5_qb)=0 v(xcore.xr3c6_q)=0 v(xcore.xr3c6_qb)={vdd-0.2} v(xcore.xr3c7_q)={vdd-0.2} v(xcore.xr3c7_qb)=0
.ic v(xcore.xr3c8_q)=0 v(xcore.xr3c8_qb)={vdd-0.2} v(xcore.xr3c9_q)={vdd-0.2} v(xcore.xr3c9_qb)=0 v(xcore.xr3c10_q)=0 v(xcore.xr3c10_qb)={vdd-0.2} v(xcore.xr3c11_q)={vdd-0.2} v(xcore.xr3c11_qb)=0
.ic v(xcore.xr3c12_q)=0 v(xcore.xr3c12_qb)={vdd-0.2} v(xcore.xr3c13_q)={vdd-0.2} v(xcore.xr3c13_qb)=0 v(xcore.xr3c14_q)=0 v(xcore.xr3c14_qb)={vdd-0.2} v(xcore.xr3c15_q)={vdd-0.2} v(xcore.xr3c15_qb)=0
.ic v(xcore.xr4c0_q)={vdd-0.2} v(xcore.xr4c0_qb)=0 v(xcore.xr4c1_q)=0 v(xcore.xr4c1_qb)={vdd-0.2} v(xcore.xr4c2_q)={vdd-0.2} v(xcore.xr4c2_qb)=0 v(xcore.xr4c3_q)=0 v(xcore.xr4c3_qb)={vdd-0.2}
.ic v(xcore.xr4c4_q)={vdd-0.2} v(xcore.xr4c4_qb)=0 v(xcore.xr4c5_q)=0 v(xcore.xr4c5_qb)={vdd-0.2} v(xcore.xr4c6_q)={vdd-0.2} v(xcore.xr4c6_qb)=0 v(xcore.xr4c7_q)=0 v(xcore.xr4c7_qb)={vdd-0.2}
.ic v(xcore.xr4c8_q)={vdd-0.2} v(xcore.xr4c8_qb)=0 v(xcore.xr4c9_q)=0 v(xcore.xr4c9_qb)={vdd-0.2} v(xcore.xr4c10_q)={vdd-0.2} v(xcore.xr4c10_qb)=0 v(xcore.xr4c11_q)=0 v(xcore.xr4c11_qb)={vdd-0.2}
.ic v(xcore.xr4c12_q)={vdd-0.2} v(xcore.xr4c12_qb)=0 v(xcore.xr4c13_q)=0 v(xcore.xr4c13_qb)={vdd-0.2} v(xcore.xr4c14_q)={vdd-0.2} v(xcore.xr4c14_qb)=0 v(xcore.xr4c15_q)=0 v(xcore.xr4c15_qb)={vdd-0.2}
.ic v(xcore.xr5c0_q)=0 v(xcore.xr5c0_qb)={vdd-0.2} v(xcore.xr5c1_q)={vdd-0.2} v(xcore.xr5c1_qb)=0 v(xcore.xr5c2_q)=0 v(xcore.xr5c2_qb)={vdd-0.2} v(xcore.xr5c3_q)={vdd-0.2} v(xcore.xr5c3_qb)=0
.ic v(xcore.xr5c4_q)=0 v(xcore.xr5c4_qb)={vdd-0.2} v(xcore.xr5c5_q)={vdd-0.2} v(xcore.xr5c5_qb)=0 v(xcore.xr5c6_q)=0 v(xcore.xr5c6_qb)={vdd-0.2} v(xcore.xr5c7_q)={vdd-0.2} v(xcore.xr5c7_qb)=0
.ic v(xcore.xr5c8_q)=0 v(xcore.xr5c8_qb)={vdd-0.2} v(xcore.xr5c9_q)={vdd-0.2} v(xcore.xr5c9_qb)=0 v(xcore.xr5c10_q)=0 v(xcore.xr5c10_qb)={vdd-0.2} v(xcore.xr5c11_q)={vdd-0.2} v(xcore.xr5c11_qb)=0
.ic v(xcore.xr5c12_q)=0 v(xcore.xr5c12_qb)={vdd-0.2} v(xcore.xr5c13_q)={vdd-0.2} v(xcore.xr5c13_qb)=0 v(xcore.xr5c14_q)=0 v(xcore.xr5c14_qb)={vdd-0.2} v(xcore.xr5c15_q)={vdd-0.2} v(xcore.xr5c15_qb)=0
.ic v(xcore.xr6c0_q)={vdd-0.2} v(xcore.xr6c0_qb)=0 v(xcore.xr6c1_q)=0 v(xcore.xr6c1_qb)={vdd-0.2} v(xcore.xr6c2_q)={vdd-0.2} v(xcore.xr6c2_qb)=0 v(xcore.xr6c3_q)=0 v(xcore.xr6c3_qb)={vdd-0.2}
.ic v(xcore.xr6c4_q)={vdd-0.2} v(xcore.xr6c4_qb)=0 v(xcore.xr6c5_q)=0 v(xcore.xr6c5_qb)={vdd-0.2} v(xcore.xr6c6_q)={vdd-0.2} v(xcore.xr6c6_qb)=0 v(xcore.xr6c7_q)=0 v(xcore.xr6c7_qb)={vdd-0.2}
.ic v(xcore.xr6c8_q)={vdd-0.2} v(xcore.xr6c8_qb)=0 v(xcore.xr6c9_q)=0 v(xcore.xr6c9_qb)={vdd-0.2} v(xcore.xr6c10_q)={vdd-0.2} v(xcore.xr6c10_qb)=0 v(xcore.xr6c11_q)=0 v(xcore.xr6c11_qb)={vdd-0.2}
.ic v(xcore.xr6c12_q)={vdd-0.2} v(xcore.xr6c12_qb)=0 v(xcore.xr6c13_q)=0 v(xcore.xr6c13_qb)={vdd-0.2} v(xcore.xr6c14_q)={vdd-0.2} v(xcore.xr6c14_qb)=0 v(xcore.xr6c15_q)=0 v(xcore.xr6c15_qb)={vdd-0.2}
.ic v(xcore.xr7c0_q)=0 v(xcore.xr7c0_qb)={vdd-0.2} v(xcore.xr7c1_q)={vdd-0.2} v(xcore.xr7c1_qb)=0 v(xcore.xr7c2_q)=0 v(xcore.xr7c2_qb)={vdd-0.2} v(xcore.xr7c3_q)={vdd-0.2} v(xcore.xr7c3_qb)=0
.ic v(xcore.xr7c4_q)=0 v(xcore.xr7c4_qb)={vdd-0.2} v(xcore.xr7c5_q)={vdd-0.2} v(xcore.xr7c5_qb)=0 v(xcore.xr7c6_q)=0 v(xcore.xr7c6_qb)={vdd-0.2} v(xcore.xr7c7_q)={vdd-0.2} v(xcore.xr7c7_qb)=0
.ic v(xcore.xr7c8_q)=0 v(xcore.xr7c8_qb)={vdd-0.2} v(xcore.xr7c9_q)={vdd-0.2} v(xcore.xr7c9_qb)=0 v(xcore.xr7c10_q)=0 v(xcore.xr7c10_qb)={vdd-0.2} v(xcore.xr7c11_q)={vdd-0.2} v(xcore.xr7c11_qb)=0
.ic v(xcore.xr7c12_q)=0 v(xcore.xr7c12_qb)={vdd-0.2} v(xcore.xr7c13_q)={vdd-0.2} v(xcore.xr7c13_qb)=0 v(xcore.xr7c14_q)=0 v(xcore.xr7c14_qb)={vdd-0.2} v(xcore.xr7c15_q)={vdd-0.2} v(xcore.xr7c15_qb)=0
.ic v(xcore.xr8c0_q)={vdd-0.2} v(xcore.xr8c0_qb)=0 v(xcore.xr8c1_q)=0 v(xcore.xr8c1_qb)={vdd-0.2} v(xcore.xr8c2_q)={vdd-0.2} v(xcore.xr8c2_qb)=0 v(xcore.xr8c3_q)=0 v(xcore.xr8c3_qb)={vdd-0.2}
.ic v(xcore.xr8c4_q)={vdd-0.2} v(xcore.xr8c4_qb)=0 v(xcore.xr8c5_q)=0 v(xcore.xr8c5_qb)={vdd-0.2} v(xcore.xr8c6_q)={vdd-0.2} v(xcore.xr8c6_qb)=0 v(xcore.xr8c7_q)=0 v(xcore.xr8c7_qb)={vdd-0.2}
.ic v(xcore.xr8c8_q)={vdd-0.2} v(xcore.xr8c8_qb)=0 v(xcore.xr8c9_q)=0 v(xcore.xr8c9_qb)={vdd-0.2} v(xcore.xr8c10_q)={vdd-0.2} v(xcore.xr8c10_qb)=0 v(xcore.xr8c11_q)=0 v(xcore.xr8c11_qb)={vdd-0.2}
.ic v(xcore.xr8c12_q)={vdd-0.2} v(xcore.xr8c12_qb)=0 v(xcore.xr8c13_q)=0 v(xcore.xr8c13_qb)={vdd-0.2} v(xcore.xr8c14_q)={vdd-0.2} v(xcore.xr8c14_qb)=0 v(xcore.xr8c15_q)=0 v(xcore.xr8c15_qb)={vdd-0.2}
.ic v(xcore.xr9c0_q)=0 v(xcore.xr9c0_qb)={vdd-0.2} v(xcore.xr9c1_q)={vdd-0.2} v(xcore.xr9c1_qb)=0 v(xcore.xr9c2_q)=0 v(xcore.xr9c2_qb)={vdd-0.2} v(xcore.xr9c3_q)={vdd-0.2} v(xcore.xr9c3_qb)=0
.ic v(xcore.xr9c4_q)=0 v(xcore.xr9c4_qb)={vdd-0.2} v(xcore.xr9c5_q)={vdd-0.2} v(xcore.xr9c5_qb)=0 v(xcore.xr9c6_q)=0 v(xcore.xr9c6_qb)={vdd-0.2} v(xcore.xr9c7_q)={vdd-0.2} v(xcore.xr9c7_qb)=0
.ic v(xcore.xr9c8_q)=0 v(xcore.xr9c8_qb)={vdd-0.2} v(xcore.xr9c9_q)={vdd-0.2} v(xcore.xr9c9_qb)=0 v(xcore.xr9c10_q)=0 v(xcore.xr9c10_qb)={vdd-0.2} v(xcore.xr9c11_q)={vdd-0.2} v(xcore.xr9c11_qb)=0
.ic v(xcore.xr9c12_q)=0 v(xcore.xr9c12_qb)={vdd-0.2} v(xcore.xr9c13_q)={vdd-0.2} v(xcore.xr9c13_qb)=0 v(xcore.xr9c14_q)=0 v(xcore.xr9c14_qb)={vdd-0.2} v(xcore.xr9c15_q)={vdd-0.2} v(xcore.xr9c15_qb)=0
.ic v(xcore.xr10c0_q)={vdd-0.2} v(xcore.xr10c0_qb)=0 v(xcore.xr10c1_q)=0 v(xcore.xr10c1_qb)={vdd-0.2} v(xcore.xr10c2_q)={vdd-0.2} v(xcore.xr10c2_qb)=0 v(xcore.xr10c3_q)=0 v(xcore.xr10c3_qb)={vdd-0.2}
.ic v(xcore.xr10c4_q)={vdd-0.2} v(xcore.xr10c4_qb)=0 v(xcore.xr10c5_q)=0 v(xcore.xr10c5_qb)={vdd-0.2} v(xcore.xr10c6_q)={vdd-0.2} v(xcore.xr10c6_qb)=0 v(xcore.xr10c7_q)=0 v(xcore.xr10c7_qb)={vdd-0.2}
.ic v(xcore.xr10c8_q)={vdd-0.2} v(xcore.xr10c8_qb)=0 v(xcore.xr10c9_q)=0 v(xcore.xr10c9_qb)={vdd-0.2} v(xcore.xr10c10_q)={vdd-0.2} v(xcore.xr10c10_qb)=0 v(xcore.xr10c11_q)=0 v(xcore.xr10c11_qb)={vdd-0.2}
.ic v(xcore.xr10c12_q)={vdd-0.2} v(xcore.xr10c12_qb)=0 v(xcore.xr10c13_q)=0 v(xcore.xr10c13_qb)={vdd-0.2} v(xcore.xr10c14_q)={vdd-0.2} v(xcore.xr10c14_qb)=0 v(xcore.xr10c15_q)=0 v(xcore.xr10c15_qb)={vdd-0.2}
.ic v(xcore.xr11c0_q)=0 v(xcore.xr11c0_qb)={vdd-0.2} v(xcore.xr11c1_q)={vdd-0.2} v(xcore.xr11c1_qb)=0 v(xcore.xr11c2_q)=0 v(xcore.xr11c2_qb)={vdd-0.2} v(xcore.xr11c3_q)={vdd-0.2} v(xcore.xr11c3_qb)=0
.ic v(xcore.xr11c4_q)=0 v(xcore.xr11c4_qb)={vdd-0.2} v(xcore.xr11c5_q)={vdd-0.2} v(xcore.xr11c5_qb)=0 v(xcore.xr11c6_q)=0 v(xcore.xr11c6_qb)={vdd-0.2} v(xcore.xr11c7_q)={vdd-0.2} v(xcore.xr11c7_qb)=0
.ic v(xcore.xr11c8_q)=0 v(xcore.xr11c8_qb)={vdd-0.2} v(xcore.xr11c9_q)={vdd-0.2} v(xcore.xr11c9_qb)=0 v(xcore.xr11c10_q)=0 v(xcore.xr11c10_qb)={vdd-0.2} v(xcore.xr11c11_q)={vdd-0.2} v(xcore.xr11c11_qb)=0
.ic v(xcore.xr11c12_q)=0 v(xcore.xr11c12_qb)={vdd-0.2} v(xcore.xr11c13_q)={vdd-0.2} v(xcore.xr11c13_qb)=0 v(xcore.xr11c14_q)=0 v(xcore.xr11c14_qb)={vdd-0.2} v(xcore.xr11c15_q)={vdd-0.2} v(xcore.xr11c15_qb)=0
.ic v(xcore.xr12c0_q)={vdd-0.2} v(xcore.xr12c0_qb)=0 v(xcore.xr12c1_q)=0 v(xcore.xr12c1_qb)={vdd-0.2} v(xcore.xr12c2_q)={vdd-0.2} v(xcore.xr12c2_qb)=0 v(xcore.xr12c3_q)=0 v(xcore.xr12c3_qb)={vdd-0.2}
.ic v(xcore.xr12c4_q)={vdd-0.2} v(xcore.xr12c4_qb)=0 v(xcore.xr12c5_q)=0 v(xcore.xr12c5_qb)={vdd-0.2} v(xcore.xr12c6_q)={vdd-0.2} v(xcore.xr12c6_qb)=0 v(xcore.xr12c7_q)=0 v(xcore.xr12c7_qb)={vdd-0.2}
.ic v(xcore.xr12c8_q)={vdd-0.2} v(xcore.xr12c8_qb)=0 v(xcore.xr12c9_q)=0 v(xcore.xr12c9_qb)={vdd-0.2} v(xcore.xr12c10_q)={vdd-0.2} v(xcore.xr12c10_qb)=0 v(xcore.xr12c11_q)=0 v(xcore.xr12c11_qb)={vdd-0.2}
.ic v(xcore.xr12c12_q)={vdd-0.2} v(xcore.xr12c12_qb)=0 v(xcore.xr12c13_q)=0 v(xcore.xr12c13_qb)={vdd-0.2} v(xcore.xr12c14_q)={vdd-0.2} v(xcore.xr12c14_qb)=0 v(xcore.xr12c15_q)=0 v(xcore.xr12c15_qb)={vdd-0.2}
.ic v(xcore.xr13c0_q)=0 v(xcore.xr13c0_qb)={vdd-0.2} v(xcore.xr13c1_q)={vdd-0.2} v(xcore.xr13c1_qb)=0 v(xcore.xr13c2_q)=0 v(xcore.xr13c2_qb)={vdd-0.2} v(xcore.xr13c3_q)={vdd-0.2} v(xcore.xr13c3_qb)=0
.ic v(xcore.xr13c4_q)=0 v(xcore.xr13c4_qb)={vdd-0.2} v(xcore.xr13c5_q)={vdd-0.2} v(xcore.xr13c5_qb)=0 v(xcore.xr13c6_q)=0 v(xcore.xr13c6_qb)={vdd-0.2} v(xcore.xr13c7_q)={vdd-0.2} v(xcore.xr13c7_qb)=0
.ic v(xcore.xr13c8_q)=0 v(xcore.xr13c8_qb)={vdd-0.2} v(xcore.xr13c9_q)={vdd-0.2} v(xcore.xr13c9_qb)=0 v(xcore.xr13c10_q)=0 v(xcore.xr13c10_qb)={vdd-0.2} v(xcore.xr13c11_q)={vdd-0.2} v(xcore.xr13c11_qb)=0
.ic v(xcore.xr13c12_q)=0 v(xcore.xr13c12_qb)={vdd-0.2} v(xcore.xr13c13_q)={vdd-0.2} v(xcore.xr13c13_qb)=0 v(xcore.xr13c14_q)=0 v(xcore.xr13c14_qb)={vdd-0.2} v(xcore.xr13c15_q)={vdd-0.2} v(xcore.xr13c15_qb)=0
.ic v(xcore.xr14c0_q)={vdd-0.2} v(xcore.xr14c0_qb)=0 v(xcore.xr14c1_q)=0 v(xcore.xr14c1_qb)={vdd-0.2} v(xcore.xr14c2_q)={vdd-0.2} v(xcore.xr14c2_qb)=0 v(xcore.xr14c3_q)=0 v(xcore.xr14c3_qb)={vdd-0.2}
.ic v(xcore.xr14c4_q)={vdd-0.2} v(xcore.xr14c4_qb)=0 v(xcore.xr14c5_q)=0 v(xcore.xr14c5_qb)={vdd-0.2} v(xcore.xr14c6_q)={vdd-0.2} v(xcore.xr14c6_qb)=0 v(xcore.xr14c7_q)=0 v(xcore.xr14c7_qb)={vdd-0.2}
.ic v(xcore.xr14c8_q)={vdd-0.2} v(xcore.xr14c8_qb)=0 v(xcore.xr14c9_q)=0 v(xcore.xr14c9_qb)={vdd-0.2} v(xcore.xr14c10_q)={vdd-0.2} v(xcore.xr14c10_qb)=0 v(xcore.xr14c11_q)=0 v(xcore.xr14c11_qb)={vdd-0.2}
.ic v(xcore.xr14c12_q)={vdd-0.2} v(xcore.xr14c12_qb)=0 v(xcore.xr14c13_q)=0 v(xcore.xr14c13_qb)={vdd-0.2} v(xcore.xr14c14_q)={vdd-0.2} v(xcore.xr14c14_qb)=0 v(xcore.xr14c15_q)=0 v(xcore.xr14c15_qb)={vdd-0.2}
.ic v(xcore.xr15c0_q)=0 v(xcore.xr15c0_qb)={vdd-0.2} v(xcore.xr15c1_q)={vdd-0.2} v(xcore.xr15c1_qb)=0 v(xcore.xr15c2_q)=0 v(xcore.xr15c2_qb)={vdd-0.2} v(xcore.xr15c3_q)={vdd-0.2} v(xcore.xr15c3_qb)=0
.ic v(xcore.xr15c4_q)=0 v(xcore.xr15c4_qb)={vdd-0.2} v(xcore.xr15c5_q)={vdd-0.2} v(xcore.xr15c5_qb)=0 v(xcore.xr15c6_q)=0 v(xcore.xr15c6_qb)={vdd-0.2} v(xcore.xr15c7_q)={vdd-0.2} v(xcore.xr15c7_qb)=0
.ic v(xcore.xr15c8_q)=0 v(xcore.xr15c8_qb)={vdd-0.2} v(xcore.xr15c9_q)={vdd-0.2} v(xcore.xr15c9_qb)=0 v(xcore.xr15c10_q)=0 v(xcore.xr15c10_qb)={vdd-0.2} v(xcore.xr15c11_q)={vdd-0.2} v(xcore.xr15c11_qb)=0
.ic v(xcore.xr15c12_q)=0 v(xcore.xr15c12_qb)={vdd-0.2} v(xcore.xr15c13_q)={vdd-0.2} v(xcore.xr15c13_qb)=0 v(xcore.xr15c14_q)=0 v(xcore.xr15c14_qb)={vdd-0.2} v(xcore.xr15c15_q)={vdd-0.2} v(xcore.xr15c15_qb)=0

* The KLU solver: with the default one the operating point of the extracted core at typical
* spent over 20 minutes in gmin stepping, and 32 s with KLU (design review, run time).
.options klu

* saved nets
.save i(vcore) i(vcol) v(vddcore) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
.save v(xcore.xr0c0_q) v(xcore.xr0c0_qb) v(xcore.xr0c1_q) v(xcore.xr0c1_qb) v(xcore.xr0c2_q) v(xcore.xr0c2_qb) v(xcore.xr0c3_q) v(xcore.xr0c3_qb) v(xcore.xr0c4_q) v(xcore.xr0c4_qb) v(xcore.xr0c5_q) v(xcore.xr0c5_qb) v(xcore.xr0c6_q) v(xcore.xr0c6_qb) v(xcore.xr0c7_q) v(xcore.xr0c7_qb) v(xcore.xr0c8_q) v(xcore.xr0c8_qb) v(xcore.xr0c9_q) v(xcore.xr0c9_qb) v(xcore.xr0c10_q) v(xcore.xr0c10_qb) v(xcore.xr0c11_q) v(xcore.xr0c11_qb) v(xcore.xr0c12_q) v(xcore.xr0c12_qb) v(xcore.xr0c13_q) v(xcore.xr0c13_qb) v(xcore.xr0c14_q) v(xcore.xr0c14_qb) v(xcore.xr0c15_q) v(xcore.xr0c15_qb)
.save v(xcore.xr1c0_q) v(xcore.xr1c0_qb) v(xcore.xr1c1_q) v(xcore.xr1c1_qb) v(xcore.xr1c2_q) v(xcore.xr1c2_qb) v(xcore.xr1c3_q) v(xcore.xr1c3_qb) v(xcore.xr1c4_q) v(xcore.xr1c4_qb) v(xcore.xr1c5_q) v(xcore.xr1c5_qb) v(xcore.xr1c6_q) v(xcore.xr1c6_qb) v(xcore.xr1c7_q) v(xcore.xr1c7_qb) v(xcore.xr1c8_q) v(xcore.xr1c8_qb) v(xcore.xr1c9_q) v(xcore.xr1c9_qb) v(xcore.xr1c10_q) v(xcore.xr1c10_qb) v(xcore.xr1c11_q) v(xcore.xr1c11_qb) v(xcore.xr1c12_q) v(xcore.xr1c12_qb) v(xcore.xr1c13_q) v(xcore.xr1c13_qb) v(xcore.xr1c14_q) v(xcore.xr1c14_qb) v(xcore.xr1c15_q) v(xcore.xr1c15_qb)
.save v(xcore.xr2c0_q) v(xcore.xr2c0_qb) v(xcore.xr2c1_q) v(xcore.xr2c1_qb) v(xcore.xr2c2_q) v(xcore.xr2c2_qb) v(xcore.xr2c3_q) v(xcore.xr2c3_qb) v(xcore.xr2c4_q) v(xcore.xr2c4_qb) v(xcore.xr2c5_q) v(xcore.xr2c5_qb) v(xcore.xr2c6_q) v(xcore.xr2c6_qb) v(xcore.xr2c7_q) v(xcore.xr2c7_qb) v(xcore.xr2c8_q) v(xcore.xr2c8_qb) v(xcore.xr2c9_q) v(xcore.xr2c9_qb) v(xcore.xr2c10_q) v(xcore.xr2c10_qb) v(xcore.xr2c11_q) v(xcore.xr2c11_qb) v(xcore.xr2c12_q) v(xcore.xr2c12_qb) v(xcore.xr2c13_q) v(xcore.xr2c13_qb) v(xcore.xr2c14_q) v(xcore.xr2c14_qb) v(xcore.xr2c15_q) v(xcore.xr2c15_qb)
.save v(xcore.xr3c0_q) v(xcore.xr3c0_qb) v(xcore.xr3c1_q) v(xcore.xr3c1_qb) v(xcore.xr3c2_q) v(xcore.xr3c2_qb) v(xcore.xr3c3_q) v(xcore.xr3c3_qb) v(xcore.xr3c4_q) v(xcore.xr3c4_qb) v(xcore.xr3c5_q) v(xcore.xr3c5_qb) v(xcore.xr3c6_q) v(xcore.xr3c6_qb) v(xcore.xr3c7_q) v(xcore.xr3c7_qb) v(xcore.xr3c8_q) v(xcore.xr3c8_qb) v(xcore.xr3c9_q) v(xcore.xr3c9_qb) v(xcore.xr3c10_q) v(xcore.xr3c10_qb) v(xcore.xr3c11_q) v(xcore.xr3c11_qb) v(xcore.xr3c12_q) v(xcore.xr3c12_qb) v(xcore.xr3c13_q) v(xcore.xr3c13_qb) v(xcore.xr3c14_q) v(xcore.xr3c14_qb) v(xcore.xr3c15_q) v(xcore.xr3c15_qb)
.save v(xcore.xr4c0_q) v(xcore.xr4c0_qb) v(xcore.xr4c1_q) v(xcore.xr4c1_qb) v(xcore.xr4c2_q) v(xcore.xr4c2_qb) v(xcore.xr4c3_q) v(xcore.xr4c3_qb) v(xcore.xr4c4_q) v(xcore.xr4c4_qb) v(xcore.xr4c5_q) v(xcore.xr4c5_qb) v(xcore.xr4c6_q) v(xcore.xr4c6_qb) v(xcore.xr4c7_q) v(xcore.xr4c7_qb) v(xcore.xr4c8_q) v(xcore.xr4c8_qb) v(xcore.xr4c9_q) v(xcore.xr4c9_qb) v(xcore.xr4c10_q) v(xcore.xr4c10_qb) v(xcore.xr4c11_q) v(xcore.xr4c11_qb) v(xcore.xr4c12_q) v(xcore.xr4c12_qb) v(xcore.xr4c13_q) v(xcore.xr4c13_qb) v(xcore.xr4c14_q) v(xcore.xr4c14_qb) v(xcore.xr4c15_q) v(xcore.xr4c15_qb)
.save v(xcore.xr5c0_q) v(xcore.xr5c0_qb) v(xcore.xr5c1_q) v(xcore.xr5c1_qb) v(xcore.xr5c2_q) v(xcore.xr5c2_qb) v(xcore.xr5c3_q) v(xcore.xr5c3_qb) v(xcore.xr5c4_q) v(xcore.xr5c4_qb) v(xcore.xr5c5_q) v(xcore.xr5c5_qb) v(xcore.xr5c6_q) v(xcore.xr5c6_qb) v(xcore.xr5c7_q) v(xcore.xr5c7_qb) v(xcore.xr5c8_q) v(xcore.xr5c8_qb) v(xcore.xr5c9_q) v(xcore.xr5c9_qb) v(xcore.xr5c10_q) v(xcore.xr5c10_qb) v(xcore.xr5c11_q) v(xcore.xr5c11_qb) v(xcore.xr5c12_q) v(xcore.xr5c12_qb) v(xcore.xr5c13_q) v(xcore.xr5c13_qb) v(xcore.xr5c14_q) v(xcore.xr5c14_qb) v(xcore.xr5c15_q) v(xcore.xr5c15_qb)
.save v(xcore.xr6c0_q) v(xcore.xr6c0_qb) v(xcore.xr6c1_q) v(xcore.xr6c1_qb) v(xcore.xr6c2_q) v(xcore.xr6c2_qb) v(xcore.xr6c3_q) v(xcore.xr6c3_qb) v(xcore.xr6c4_q) v(xcore.xr6c4_qb) v(xcore.xr6c5_q) v(xcore.xr6c5_qb) v(xcore.xr6c6_q) v(xcore.xr6c6_qb) v(xcore.xr6c7_q) v(xcore.xr6c7_qb) v(xcore.xr6c8_q) v(xcore.xr6c8_qb) v(xcore.xr6c9_q) v(xcore.xr6c9_qb) v(xcore.xr6c10_q) v(xcore.xr6c10_qb) v(xcore.xr6c11_q) v(xcore.xr6c11_qb) v(xcore.xr6c12_q) v(xcore.xr6c12_qb) v(xcore.xr6c13_q) v(xcore.xr6c13_qb) v(xcore.xr6c14_q) v(xcore.xr6c14_qb) v(xcore.xr6c15_q) v(xcore.xr6c15_qb)
.save v(xcore.xr7c0_q) v(xcore.xr7c0_qb) v(xcore.xr7c1_q) v(xcore.xr7c1_qb) v(xcore.xr7c2_q) v(xcore.xr7c2_qb) v(xcore.xr7c3_q) v(xcore.xr7c3_qb) v(xcore.xr7c4_q) v(xcore.xr7c4_qb) v(xcore.xr7c5_q) v(xcore.xr7c5_qb) v(xcore.xr7c6_q) v(xcore.xr7c6_qb) v(xcore.xr7c7_q) v(xcore.xr7c7_qb) v(xcore.xr7c8_q) v(xcore.xr7c8_qb) v(xcore.xr7c9_q) v(xcore.xr7c9_qb) v(xcore.xr7c10_q) v(xcore.xr7c10_qb) v(xcore.xr7c11_q) v(xcore.xr7c11_qb) v(xcore.xr7c12_q) v(xcore.xr7c12_qb) v(xcore.xr7c13_q) v(xcore.xr7c13_qb) v(xcore.xr7c14_q) v(xcore.xr7c14_qb) v(xcore.xr7c15_q) v(xcore.xr7c15_qb)
.save v(xcore.xr8c0_q) v(xcore.xr8c0_qb) v(xcore.xr8c1_q) v(xcore.xr8c1_qb) v(xcore.xr8c2_q) v(xcore.xr8c2_qb) v(xcore.xr8c3_q) v(xcore.xr8c3_qb) v(xcore.xr8c4_q) v(xcore.xr8c4_qb) v(xcore.xr8c5_q) v(xcore.xr8c5_qb) v(xcore.xr8c6_q) v(xcore.xr8c6_qb) v(xcore.xr8c7_q) v(xcore.xr8c7_qb) v(xcore.xr8c8_q) v(xcore.xr8c8_qb) v(xcore.xr8c9_q) v(xcore.xr8c9_qb) v(xcore.xr8c10_q) v(xcore.xr8c10_qb) v(xcore.xr8c11_q) v(xcore.xr8c11_qb) v(xcore.xr8c12_q) v(xcore.xr8c12_qb) v(xcore.xr8c13_q) v(xcore.xr8c13_qb) v(xcore.xr8c14_q) v(xcore.xr8c14_qb) v(xcore.xr8c15_q) v(xcore.xr8c15_qb)
.save v(xcore.xr9c0_q) v(xcore.xr9c0_qb) v(xcore.xr9c1_q) v(xcore.xr9c1_qb) v(xcore.xr9c2_q) v(xcore.xr9c2_qb) v(xcore.xr9c3_q) v(xcore.xr9c3_qb) v(xcore.xr9c4_q) v(xcore.xr9c4_qb) v(xcore.xr9c5_q) v(xcore.xr9c5_qb) v(xcore.xr9c6_q) v(xcore.xr9c6_qb) v(xcore.xr9c7_q) v(xcore.xr9c7_qb) v(xcore.xr9c8_q) v(xcore.xr9c8_qb) v(xcore.xr9c9_q) v(xcore.xr9c9_qb) v(xcore.xr9c10_q) v(xcore.xr9c10_qb) v(xcore.xr9c11_q) v(xcore.xr9c11_qb) v(xcore.xr9c12_q) v(xcore.xr9c12_qb) v(xcore.xr9c13_q) v(xcore.xr9c13_qb) v(xcore.xr9c14_q) v(xcore.xr9c14_qb) v(xcore.xr9c15_q) v(xcore.xr9c15_qb)
.save v(xcore.xr10c0_q) v(xcore.xr10c0_qb) v(xcore.xr10c1_q) v(xcore.xr10c1_qb) v(xcore.xr10c2_q) v(xcore.xr10c2_qb) v(xcore.xr10c3_q) v(xcore.xr10c3_qb) v(xcore.xr10c4_q) v(xcore.xr10c4_qb) v(xcore.xr10c5_q) v(xcore.xr10c5_qb) v(xcore.xr10c6_q) v(xcore.xr10c6_qb) v(xcore.xr10c7_q) v(xcore.xr10c7_qb) v(xcore.xr10c8_q) v(xcore.xr10c8_qb) v(xcore.xr10c9_q) v(xcore.xr10c9_qb) v(xcore.xr10c10_q) v(xcore.xr10c10_qb) v(xcore.xr10c11_q) v(xcore.xr10c11_qb) v(xcore.xr10c12_q) v(xcore.xr10c12_qb) v(xcore.xr10c13_q) v(xcore.xr10c13_qb) v(xcore.xr10c14_q) v(xcore.xr10c14_qb) v(xcore.xr10c15_q) v(xcore.xr10c15_qb)
.save v(xcore.xr11c0_q) v(xcore.xr11c0_qb) v(xcore.xr11c1_q) v(xcore.xr11c1_qb) v(xcore.xr11c2_q) v(xcore.xr11c2_qb) v(xcore.xr11c3_q) v(xcore.xr11c3_qb) v(xcore.xr11c4_q) v(xcore.xr11c4_qb) v(xcore.xr11c5_q) v(xcore.xr11c5_qb) v(xcore.xr11c6_q) v(xcore.xr11c6_qb) v(xcore.xr11c7_q) v(xcore.xr11c7_qb) v(xcore.xr11c8_q) v(xcore.xr11c8_qb) v(xcore.xr11c9_q) v(xcore.xr11c9_qb) v(xcore.xr11c10_q) v(xcore.xr11c10_qb) v(xcore.xr11c11_q) v(xcore.xr11c11_qb) v(xcore.xr11c12_q) v(xcore.xr11c12_qb) v(xcore.xr11c13_q) v(xcore.xr11c13_qb) v(xcore.xr11c14_q) v(xcore.xr11c14_qb) v(xcore.xr11c15_q) v(xcore.xr11c15_qb)
.save v(xcore.xr12c0_q) v(xcore.xr12c0_qb) v(xcore.xr12c1_q) v(xcore.xr12c1_qb) v(xcore.xr12c2_q) v(xcore.xr12c2_qb) v(xcore.xr12c3_q) v(xcore.xr12c3_qb) v(xcore.xr12c4_q) v(xcore.xr12c4_qb) v(xcore.xr12c5_q) v(xcore.xr12c5_qb) v(xcore.xr12c6_q) v(xcore.xr12c6_qb) v(xcore.xr12c7_q) v(xcore.xr12c7_qb) v(xcore.xr12c8_q) v(xcore.xr12c8_qb) v(xcore.xr12c9_q) v(xcore.xr12c9_qb) v(xcore.xr12c10_q) v(xcore.xr12c10_qb) v(xcore.xr12c11_q) v(xcore.xr12c11_qb) v(xcore.xr12c12_q) v(xcore.xr12c12_qb) v(xcore.xr12c13_q) v(xcore.xr12c13_qb) v(xcore.xr12c14_q) v(xcore.xr12c14_qb) v(xcore.xr12c15_q) v(xcore.xr12c15_qb)
.save v(xcore.xr13c0_q) v(xcore.xr13c0_qb) v(xcore.xr13c1_q) v(xcore.xr13c1_qb) v(xcore.xr13c2_q) v(xcore.xr13c2_qb) v(xcore.xr13c3_q) v(xcore.xr13c3_qb) v(xcore.xr13c4_q) v(xcore.xr13c4_qb) v(xcore.xr13c5_q) v(xcore.xr13c5_qb) v(xcore.xr13c6_q) v(xcore.xr13c6_qb) v(xcore.xr13c7_q) v(xcore.xr13c7_qb) v(xcore.xr13c8_q) v(xcore.xr13c8_qb) v(xcore.xr13c9_q) v(xcore.xr13c9_qb) v(xcore.xr13c10_q) v(xcore.xr13c10_qb) v(xcore.xr13c11_q) v(xcore.xr13c11_qb) v(xcore.xr13c12_q) v(xcore.xr13c12_qb) v(xcore.xr13c13_q) v(xcore.xr13c13_qb) v(xcore.xr13c14_q) v(xcore.xr13c14_qb) v(xcore.xr13c15_q) v(xcore.xr13c15_qb)
.save v(xcore.xr14c0_q) v(xcore.xr14c0_qb) v(xcore.xr14c1_q) v(xcore.xr14c1_qb) v(xcore.xr14c2_q) v(xcore.xr14c2_qb) v(xcore.xr14c3_q) v(xcore.xr14c3_qb) v(xcore.xr14c4_q) v(xcore.xr14c4_qb) v(xcore.xr14c5_q) v(xcore.xr14c5_qb) v(xcore.xr14c6_q) v(xcore.xr14c6_qb) v(xcore.xr14c7_q) v(xcore.xr14c7_qb) v(xcore.xr14c8_q) v(xcore.xr14c8_qb) v(xcore.xr14c9_q) v(xcore.xr14c9_qb) v(xcore.xr14c10_q) v(xcore.xr14c10_qb) v(xcore.xr14c11_q) v(xcore.xr14c11_qb) v(xcore.xr14c12_q) v(xcore.xr14c12_qb) v(xcore.xr14c13_q) v(xcore.xr14c13_qb) v(xcore.xr14c14_q) v(xcore.xr14c14_qb) v(xcore.xr14c15_q) v(xcore.xr14c15_qb)
.save v(xcore.xr15c0_q) v(xcore.xr15c0_qb) v(xcore.xr15c1_q) v(xcore.xr15c1_qb) v(xcore.xr15c2_q) v(xcore.xr15c2_qb) v(xcore.xr15c3_q) v(xcore.xr15c3_qb) v(xcore.xr15c4_q) v(xcore.xr15c4_qb) v(xcore.xr15c5_q) v(xcore.xr15c5_qb) v(xcore.xr15c6_q) v(xcore.xr15c6_qb) v(xcore.xr15c7_q) v(xcore.xr15c7_qb) v(xcore.xr15c8_q) v(xcore.xr15c8_qb) v(xcore.xr15c9_q) v(xcore.xr15c9_qb) v(xcore.xr15c10_q) v(xcore.xr15c10_qb) v(xcore.xr15c11_q) v(xcore.xr15c11_qb) v(xcore.xr15c12_q) v(xcore.xr15c12_qb) v(xcore.xr15c13_q) v(xcore.xr15c13_qb) v(xcore.xr15c14_q) v(xcore.xr15c14_qb) v(xcore.xr15c15_q) v(xcore.xr15c15_qb)
.save v(xcore.vddr0) v(xcore.vddr1) v(xcore.vddr2) v(xcore.vddr3) v(xcore.vddr4) v(xcore.vddr5) v(xcore.vddr6) v(xcore.vddr7) v(xcore.vddr8) v(xcore.vddr9) v(xcore.vddr10) v(xcore.vddr11) v(xcore.vddr12) v(xcore.vddr13) v(xcore.vddr14) v(xcore.vddr15)

.control
set wr_singlescale
set wr_vecnames
tran 1n 400n
wrdata corehold_supply.txt i(vcore) i(vcol) v(vddcore) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
wrdata corehold_cells.txt v(xcore.xr0c0_q) v(xcore.xr0c0_qb) v(xcore.xr0c1_q) v(xcore.xr0c1_qb) v(xcore.xr0c2_q) v(xcore.xr0c2_qb) v(xcore.xr0c3_q) v(xcore.xr0c3_qb) v(xcore.xr0c4_q) v(xcore.xr0c4_qb) v(xcore.xr0c5_q) v(xcore.xr0c5_qb) v(xcore.xr0c6_q) v(xcore.xr0c6_qb) v(xcore.xr0c7_q) v(xcore.xr0c7_qb) v(xcore.xr0c8_q) v(xcore.xr0c8_qb) v(xcore.xr0c9_q) v(xcore.xr0c9_qb) v(xcore.xr0c10_q) v(xcore.xr0c10_qb) v(xcore.xr0c11_q) v(xcore.xr0c11_qb) v(xcore.xr0c12_q) v(xcore.xr0c12_qb) v(xcore.xr0c13_q) v(xcore.xr0c13_qb) v(xcore.xr0c14_q) v(xcore.xr0c14_qb) v(xcore.xr0c15_q) v(xcore.xr0c15_qb) v(xcore.xr1c0_q) v(xcore.xr1c0_qb) v(xcore.xr1c1_q) v(xcore.xr1c1_qb) v(xcore.xr1c2_q) v(xcore.xr1c2_qb) v(xcore.xr1c3_q) v(xcore.xr1c3_qb) v(xcore.xr1c4_q) v(xcore.xr1c4_qb) v(xcore.xr1c5_q) v(xcore.xr1c5_qb) v(xcore.xr1c6_q) v(xcore.xr1c6_qb) v(xcore.xr1c7_q) v(xcore.xr1c7_qb) v(xcore.xr1c8_q) v(xcore.xr1c8_qb) v(xcore.xr1c9_q) v(xcore.xr1c9_qb) v(xcore.xr1c10_q) v(xcore.xr1c10_qb) v(xcore.xr1c11_q) v(xcore.xr1c11_qb) v(xcore.xr1c12_q) v(xcore.xr1c12_qb) v(xcore.xr1c13_q) v(xcore.xr1c13_qb) v(xcore.xr1c14_q) v(xcore.xr1c14_qb) v(xcore.xr1c15_q) v(xcore.xr1c15_qb) v(xcore.xr2c0_q) v(xcore.xr2c0_qb) v(xcore.xr2c1_q) v(xcore.xr2c1_qb) v(xcore.xr2c2_q) v(xcore.xr2c2_qb) v(xcore.xr2c3_q) v(xcore.xr2c3_qb) v(xcore.xr2c4_q) v(xcore.xr2c4_qb) v(xcore.xr2c5_q) v(xcore.xr2c5_qb) v(xcore.xr2c6_q) v(xcore.xr2c6_qb) v(xcore.xr2c7_q) v(xcore.xr2c7_qb) v(xcore.xr2c8_q) v(xcore.xr2c8_qb) v(xcore.xr2c9_q) v(xcore.xr2c9_qb) v(xcore.xr2c10_q) v(xcore.xr2c10_qb) v(xcore.xr2c11_q) v(xcore.xr2c11_qb) v(xcore.xr2c12_q) v(xcore.xr2c12_qb) v(xcore.xr2c13_q) v(xcore.xr2c13_qb) v(xcore.xr2c14_q) v(xcore.xr2c14_qb) v(xcore.xr2c15_q) v(xcore.xr2c15_qb) v(xcore.xr3c0_q) v(xcore.xr3c0_qb) v(xcore.xr3c1_q) v(xcore.xr3c1_qb) v(xcore.xr3c2_q) v(xcore.xr3c2_qb) v(xcore.xr3c3_q) v(xcore.xr3c3_qb) v(xcore.xr3c4_q) v(xcore.xr3c4_qb) v(xcore.xr3c5_q) v(xcore.xr3c5_qb) v(xcore.xr3c6_q) v(xcore.xr3c6_qb) v(xcore.xr3c7_q) v(xcore.xr3c7_qb) v(xcore.xr3c8_q) v(xcore.xr3c8_qb) v(xcore.xr3c9_q) v(xcore.xr3c9_qb) v(xcore.xr3c10_q) v(xcore.xr3c10_qb) v(xcore.xr3c11_q) v(xcore.xr3c11_qb) v(xcore.xr3c12_q) v(xcore.xr3c12_qb) v(xcore.xr3c13_q) v(xcore.xr3c13_qb) v(xcore.xr3c14_q) v(xcore.xr3c14_qb) v(xcore.xr3c15_q) v(xcore.xr3c15_qb) v(xcore.xr4c0_q) v(xcore.xr4c0_qb) v(xcore.xr4c1_q) v(xcore.xr4c1_qb) v(xcore.xr4c2_q) v(xcore.xr4c2_qb) v(xcore.xr4c3_q) v(xcore.xr4c3_qb) v(xcore.xr4c4_q) v(xcore.xr4c4_qb) v(xcore.xr4c5_q) v(xcore.xr4c5_qb) v(xcore.xr4c6_q) v(xcore.xr4c6_qb) v(xcore.xr4c7_q) v(xcore.xr4c7_qb) v(xcore.xr4c8_q) v(xcore.xr4c8_qb) v(xcore.xr4c9_q) v(xcore.xr4c9_qb) v(xcore.xr4c10_q) v(xcore.xr4c10_qb) v(xcore.xr4c11_q) v(xcore.xr4c11_qb) v(xcore.xr4c12_q) v(xcore.xr4c12_qb) v(xcore.xr4c13_q) v(xcore.xr4c13_qb) v(xcore.xr4c14_q) v(xcore.xr4c14_qb) v(xcore.xr4c15_q) v(xcore.xr4c15_qb) v(xcore.xr5c0_q) v(xcore.xr5c0_qb) v(xcore.xr5c1_q) v(xcore.xr5c1_qb) v(xcore.xr5c2_q) v(xcore.xr5c2_qb) v(xcore.xr5c3_q) v(xcore.xr5c3_qb) v(xcore.xr5c4_q) v(xcore.xr5c4_qb) v(xcore.xr5c5_q) v(xcore.xr5c5_qb) v(xcore.xr5c6_q) v(xcore.xr5c6_qb) v(xcore.xr5c7_q) v(xcore.xr5c7_qb) v(xcore.xr5c8_q) v(xcore.xr5c8_qb) v(xcore.xr5c9_q) v(xcore.xr5c9_qb) v(xcore.xr5c10_q) v(xcore.xr5c10_qb) v(xcore.xr5c11_q) v(xcore.xr5c11_qb) v(xcore.xr5c12_q) v(xcore.xr5c12_qb) v(xcore.xr5c13_q) v(xcore.xr5c13_qb) v(xcore.xr5c14_q) v(xcore.xr5c14_qb) v(xcore.xr5c15_q) v(xcore.xr5c15_qb) v(xcore.xr6c0_q) v(xcore.xr6c0_qb) v(xcore.xr6c1_q) v(xcore.xr6c1_qb) v(xcore.xr6c2_q) v(xcore.xr6c2_qb) v(xcore.xr6c3_q) v(xcore.xr6c3_qb) v(xcore.xr6c4_q) v(xcore.xr6c4_qb) v(xcore.xr6c5_q) v(xcore.xr6c5_qb) v(xcore.xr6c6_q) v(xcore.xr6c6_qb) v(xcore.xr6c7_q) v(xcore.xr6c7_qb) v(xcore.xr6c8_q) v(xcore.xr6c8_qb) v(xcore.xr6c9_q) v(xcore.xr6c9_qb) v(xcore.xr6c10_q) v(xcore.xr6c10_qb) v(xcore.xr6c11_q) v(xcore.xr6c11_qb) v(xcore.xr6c12_q) v(xcore.xr6c12_qb) v(xcore.xr6c13_q) v(xcore.xr6c13_qb) v(xcore.xr6c14_q) v(xcore.xr6c14_qb) v(xcore.xr6c15_q) v(xcore.xr6c15_qb) v(xcore.xr7c0_q) v(xcore.xr7c0_qb) v(xcore.xr7c1_q) v(xcore.xr7c1_qb) v(xcore.xr7c2_q) v(xcore.xr7c2_qb) v(xcore.xr7c3_q) v(xcore.xr7c3_qb) v(xcore.xr7c4_q) v(xcore.xr7c4_qb) v(xcore.xr7c5_q) v(xcore.xr7c5_qb) v(xcore.xr7c6_q) v(xcore.xr7c6_qb) v(xcore.xr7c7_q) v(xcore.xr7c7_qb) v(xcore.xr7c8_q) v(xcore.xr7c8_qb) v(xcore.xr7c9_q) v(xcore.xr7c9_qb) v(xcore.xr7c10_q) v(xcore.xr7c10_qb) v(xcore.xr7c11_q) v(xcore.xr7c11_qb) v(xcore.xr7c12_q) v(xcore.xr7c12_qb) v(xcore.xr7c13_q) v(xcore.xr7c13_qb) v(xcore.xr7c14_q) v(xcore.xr7c14_qb) v(xcore.xr7c15_q) v(xcore.xr7c15_qb) v(xcore.xr8c0_q) v(xcore.xr8c0_qb) v(xcore.xr8c1_q) v(xcore.xr8c1_qb) v(xcore.xr8c2_q) v(xcore.xr8c2_qb) v(xcore.xr8c3_q) v(xcore.xr8c3_qb) v(xcore.xr8c4_q) v(xcore.xr8c4_qb) v(xcore.xr8c5_q) v(xcore.xr8c5_qb) v(xcore.xr8c6_q) v(xcore.xr8c6_qb) v(xcore.xr8c7_q) v(xcore.xr8c7_qb) v(xcore.xr8c8_q) v(xcore.xr8c8_qb) v(xcore.xr8c9_q) v(xcore.xr8c9_qb) v(xcore.xr8c10_q) v(xcore.xr8c10_qb) v(xcore.xr8c11_q) v(xcore.xr8c11_qb) v(xcore.xr8c12_q) v(xcore.xr8c12_qb) v(xcore.xr8c13_q) v(xcore.xr8c13_qb) v(xcore.xr8c14_q) v(xcore.xr8c14_qb) v(xcore.xr8c15_q) v(xcore.xr8c15_qb) v(xcore.xr9c0_q) v(xcore.xr9c0_qb) v(xcore.xr9c1_q) v(xcore.xr9c1_qb) v(xcore.xr9c2_q) v(xcore.xr9c2_qb) v(xcore.xr9c3_q) v(xcore.xr9c3_qb) v(xcore.xr9c4_q) v(xcore.xr9c4_qb) v(xcore.xr9c5_q) v(xcore.xr9c5_qb) v(xcore.xr9c6_q) v(xcore.xr9c6_qb) v(xcore.xr9c7_q) v(xcore.xr9c7_qb) v(xcore.xr9c8_q) v(xcore.xr9c8_qb) v(xcore.xr9c9_q) v(xcore.xr9c9_qb) v(xcore.xr9c10_q) v(xcore.xr9c10_qb) v(xcore.xr9c11_q) v(xcore.xr9c11_qb) v(xcore.xr9c12_q) v(xcore.xr9c12_qb) v(xcore.xr9c13_q) v(xcore.xr9c13_qb) v(xcore.xr9c14_q) v(xcore.xr9c14_qb) v(xcore.xr9c15_q) v(xcore.xr9c15_qb) v(xcore.xr10c0_q) v(xcore.xr10c0_qb) v(xcore.xr10c1_q) v(xcore.xr10c1_qb) v(xcore.xr10c2_q) v(xcore.xr10c2_qb) v(xcore.xr10c3_q) v(xcore.xr10c3_qb) v(xcore.xr10c4_q) v(xcore.xr10c4_qb) v(xcore.xr10c5_q) v(xcore.xr10c5_qb) v(xcore.xr10c6_q) v(xcore.xr10c6_qb) v(xcore.xr10c7_q) v(xcore.xr10c7_qb) v(xcore.xr10c8_q) v(xcore.xr10c8_qb) v(xcore.xr10c9_q) v(xcore.xr10c9_qb) v(xcore.xr10c10_q) v(xcore.xr10c10_qb) v(xcore.xr10c11_q) v(xcore.xr10c11_qb) v(xcore.xr10c12_q) v(xcore.xr10c12_qb) v(xcore.xr10c13_q) v(xcore.xr10c13_qb) v(xcore.xr10c14_q) v(xcore.xr10c14_qb) v(xcore.xr10c15_q) v(xcore.xr10c15_qb) v(xcore.xr11c0_q) v(xcore.xr11c0_qb) v(xcore.xr11c1_q) v(xcore.xr11c1_qb) v(xcore.xr11c2_q) v(xcore.xr11c2_qb) v(xcore.xr11c3_q) v(xcore.xr11c3_qb) v(xcore.xr11c4_q) v(xcore.xr11c4_qb) v(xcore.xr11c5_q) v(xcore.xr11c5_qb) v(xcore.xr11c6_q) v(xcore.xr11c6_qb) v(xcore.xr11c7_q) v(xcore.xr11c7_qb) v(xcore.xr11c8_q) v(xcore.xr11c8_qb) v(xcore.xr11c9_q) v(xcore.xr11c9_qb) v(xcore.xr11c10_q) v(xcore.xr11c10_qb) v(xcore.xr11c11_q) v(xcore.xr11c11_qb) v(xcore.xr11c12_q) v(xcore.xr11c12_qb) v(xcore.xr11c13_q) v(xcore.xr11c13_qb) v(xcore.xr11c14_q) v(xcore.xr11c14_qb) v(xcore.xr11c15_q) v(xcore.xr11c15_qb) v(xcore.xr12c0_q) v(xcore.xr12c0_qb) v(xcore.xr12c1_q) v(xcore.xr12c1_qb) v(xcore.xr12c2_q) v(xcore.xr12c2_qb) v(xcore.xr12c3_q) v(xcore.xr12c3_qb) v(xcore.xr12c4_q) v(xcore.xr12c4_qb) v(xcore.xr12c5_q) v(xcore.xr12c5_qb) v(xcore.xr12c6_q) v(xcore.xr12c6_qb) v(xcore.xr12c7_q) v(xcore.xr12c7_qb) v(xcore.xr12c8_q) v(xcore.xr12c8_qb) v(xcore.xr12c9_q) v(xcore.xr12c9_qb) v(xcore.xr12c10_q) v(xcore.xr12c10_qb) v(xcore.xr12c11_q) v(xcore.xr12c11_qb) v(xcore.xr12c12_q) v(xcore.xr12c12_qb) v(xcore.xr12c13_q) v(xcore.xr12c13_qb) v(xcore.xr12c14_q) v(xcore.xr12c14_qb) v(xcore.xr12c15_q) v(xcore.xr12c15_qb) v(xcore.xr13c0_q) v(xcore.xr13c0_qb) v(xcore.xr13c1_q) v(xcore.xr13c1_qb) v(xcore.xr13c2_q) v(xcore.xr13c2_qb) v(xcore.xr13c3_q) v(xcore.xr13c3_qb) v(xcore.xr13c4_q) v(xcore.xr13c4_qb) v(xcore.xr13c5_q) v(xcore.xr13c5_qb) v(xcore.xr13c6_q) v(xcore.xr13c6_qb) v(xcore.xr13c7_q) v(xcore.xr13c7_qb) v(xcore.xr13c8_q) v(xcore.xr13c8_qb) v(xcore.xr13c9_q) v(xcore.xr13c9_qb) v(xcore.xr13c10_q) v(xcore.xr13c10_qb) v(xcore.xr13c11_q) v(xcore.xr13c11_qb) v(xcore.xr13c12_q) v(xcore.xr13c12_qb) v(xcore.xr13c13_q) v(xcore.xr13c13_qb) v(xcore.xr13c14_q) v(xcore.xr13c14_qb) v(xcore.xr13c15_q) v(xcore.xr13c15_qb) v(xcore.xr14c0_q) v(xcore.xr14c0_qb) v(xcore.xr14c1_q) v(xcore.xr14c1_qb) v(xcore.xr14c2_q) v(xcore.xr14c2_qb) v(xcore.xr14c3_q) v(xcore.xr14c3_qb) v(xcore.xr14c4_q) v(xcore.xr14c4_qb) v(xcore.xr14c5_q) v(xcore.xr14c5_qb) v(xcore.xr14c6_q) v(xcore.xr14c6_qb) v(xcore.xr14c7_q) v(xcore.xr14c7_qb) v(xcore.xr14c8_q) v(xcore.xr14c8_qb) v(xcore.xr14c9_q) v(xcore.xr14c9_qb) v(xcore.xr14c10_q) v(xcore.xr14c10_qb) v(xcore.xr14c11_q) v(xcore.xr14c11_qb) v(xcore.xr14c12_q) v(xcore.xr14c12_qb) v(xcore.xr14c13_q) v(xcore.xr14c13_qb) v(xcore.xr14c14_q) v(xcore.xr14c14_qb) v(xcore.xr14c15_q) v(xcore.xr14c15_qb) v(xcore.xr15c0_q) v(xcore.xr15c0_qb) v(xcore.xr15c1_q) v(xcore.xr15c1_qb) v(xcore.xr15c2_q) v(xcore.xr15c2_qb) v(xcore.xr15c3_q) v(xcore.xr15c3_qb) v(xcore.xr15c4_q) v(xcore.xr15c4_qb) v(xcore.xr15c5_q) v(xcore.xr15c5_qb) v(xcore.xr15c6_q) v(xcore.xr15c6_qb) v(xcore.xr15c7_q) v(xcore.xr15c7_qb) v(xcore.xr15c8_q) v(xcore.xr15c8_qb) v(xcore.xr15c9_q) v(xcore.xr15c9_qb) v(xcore.xr15c10_q) v(xcore.xr15c10_qb) v(xcore.xr15c11_q) v(xcore.xr15c11_qb) v(xcore.xr15c12_q) v(xcore.xr15c12_qb) v(xcore.xr15c13_q) v(xcore.xr15c13_qb) v(xcore.xr15c14_q) v(xcore.xr15c14_qb) v(xcore.xr15c15_q) v(xcore.xr15c15_qb) v(xcore.vddr0) v(xcore.vddr1) v(xcore.vddr2) v(xcore.vddr3) v(xcore.vddr4) v(xcore.vddr5) v(xcore.vddr6) v(xcore.vddr7) v(xcore.vddr8) v(xcore.vddr9) v(xcore.vddr10) v(xcore.vddr11) v(xcore.vddr12) v(xcore.vddr13) v(xcore.vddr14) v(xcore.vddr15)
.endc
.end
