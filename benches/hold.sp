* hold: retention leakage of the core and its column circuits, bitlines floating
* typed out by benches/gen_benches.py, do not edit

* core and column circuits each on their own source, so their current can be told from the drivers'
vcore vddcore 0 {vdd}
vcol vddcol 0 {vdd}
vdrv vdddrv 0 {vdd}

.include ../cells/core.spice

* retention: every WL and WA low, PRE_N released, WEN low
xlow low 0 vdddrv 0 sg13g2_buf_4
xhigh high vdddrv vdddrv 0 sg13g2_buf_4

xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low vddcore 0 core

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

* checkerboard
.ic v(xcore.xr0c0.q)={vdd} v(xcore.xr0c0.qb)=0 v(xcore.xr0c1.q)=0 v(xcore.xr0c1.qb)={vdd} v(xcore.xr0c2.q)={vdd} v(xcore.xr0c2.qb)=0 v(xcore.xr0c3.q)=0 v(xcore.xr0c3.qb)={vdd}
.ic v(xcore.xr0c4.q)={vdd} v(xcore.xr0c4.qb)=0 v(xcore.xr0c5.q)=0 v(xcore.xr0c5.qb)={vdd} v(xcore.xr0c6.q)={vdd} v(xcore.xr0c6.qb)=0 v(xcore.xr0c7.q)=0 v(xcore.xr0c7.qb)={vdd}
.ic v(xcore.xr0c8.q)={vdd} v(xcore.xr0c8.qb)=0 v(xcore.xr0c9.q)=0 v(xcore.xr0c9.qb)={vdd} v(xcore.xr0c10.q)={vdd} v(xcore.xr0c10.qb)=0 v(xcore.xr0c11.q)=0 v(xcore.xr0c11.qb)={vdd}
.ic v(xcore.xr0c12.q)={vdd} v(xcore.xr0c12.qb)=0 v(xcore.xr0c13.q)=0 v(xcore.xr0c13.qb)={vdd} v(xcore.xr0c14.q)={vdd} v(xcore.xr0c14.qb)=0 v(xcore.xr0c15.q)=0 v(xcore.xr0c15.qb)={vdd}
.ic v(xcore.xr1c0.q)=0 v(xcore.xr1c0.qb)={vdd} v(xcore.xr1c1.q)={vdd} v(xcore.xr1c1.qb)=0 v(xcore.xr1c2.q)=0 v(xcore.xr1c2.qb)={vdd} v(xcore.xr1c3.q)={vdd} v(xcore.xr1c3.qb)=0
.ic v(xcore.xr1c4.q)=0 v(xcore.xr1c4.qb)={vdd} v(xcore.xr1c5.q)={vdd} v(xcore.xr1c5.qb)=0 v(xcore.xr1c6.q)=0 v(xcore.xr1c6.qb)={vdd} v(xcore.xr1c7.q)={vdd} v(xcore.xr1c7.qb)=0
.ic v(xcore.xr1c8.q)=0 v(xcore.xr1c8.qb)={vdd} v(xcore.xr1c9.q)={vdd} v(xcore.xr1c9.qb)=0 v(xcore.xr1c10.q)=0 v(xcore.xr1c10.qb)={vdd} v(xcore.xr1c11.q)={vdd} v(xcore.xr1c11.qb)=0
.ic v(xcore.xr1c12.q)=0 v(xcore.xr1c12.qb)={vdd} v(xcore.xr1c13.q)={vdd} v(xcore.xr1c13.qb)=0 v(xcore.xr1c14.q)=0 v(xcore.xr1c14.qb)={vdd} v(xcore.xr1c15.q)={vdd} v(xcore.xr1c15.qb)=0
.ic v(xcore.xr2c0.q)={vdd} v(xcore.xr2c0.qb)=0 v(xcore.xr2c1.q)=0 v(xcore.xr2c1.qb)={vdd} v(xcore.xr2c2.q)={vdd} v(xcore.xr2c2.qb)=0 v(xcore.xr2c3.q)=0 v(xcore.xr2c3.qb)={vdd}
.ic v(xcore.xr2c4.q)={vdd} v(xcore.xr2c4.qb)=0 v(xcore.xr2c5.q)=0 v(xcore.xr2c5.qb)={vdd} v(xcore.xr2c6.q)={vdd} v(xcore.xr2c6.qb)=0 v(xcore.xr2c7.q)=0 v(xcore.xr2c7.qb)={vdd}
.ic v(xcore.xr2c8.q)={vdd} v(xcore.xr2c8.qb)=0 v(xcore.xr2c9.q)=0 v(xcore.xr2c9.qb)={vdd} v(xcore.xr2c10.q)={vdd} v(xcore.xr2c10.qb)=0 v(xcore.xr2c11.q)=0 v(xcore.xr2c11.qb)={vdd}
.ic v(xcore.xr2c12.q)={vdd} v(xcore.xr2c12.qb)=0 v(xcore.xr2c13.q)=0 v(xcore.xr2c13.qb)={vdd} v(xcore.xr2c14.q)={vdd} v(xcore.xr2c14.qb)=0 v(xcore.xr2c15.q)=0 v(xcore.xr2c15.qb)={vdd}
.ic v(xcore.xr3c0.q)=0 v(xcore.xr3c0.qb)={vdd} v(xcore.xr3c1.q)={vdd} v(xcore.xr3c1.qb)=0 v(xcore.xr3c2.q)=0 v(xcore.xr3c2.qb)={vdd} v(xcore.xr3c3.q)={vdd} v(xcore.xr3c3.qb)=0
.ic v(xcore.xr3c4.q)=0 v(xcore.xr3c4.qb)={vdd} v(xcore.xr3c5.q)={vdd} v(xcore.xr3c5.qb)=0 v(xcore.xr3c6.q)=0 v(xcore.xr3c6.qb)={vdd} v(xcore.xr3c7.q)={vdd} v(xcore.xr3c7.qb)=0
.ic v(xcore.xr3c8.q)=0 v(xcore.xr3c8.qb)={vdd} v(xcore.xr3c9.q)={vdd} v(xcore.xr3c9.qb)=0 v(xcore.xr3c10.q)=0 v(xcore.xr3c10.qb)={vdd} v(xcore.xr3c11.q)={vdd} v(xcore.xr3c11.qb)=0
.ic v(xcore.xr3c12.q)=0 v(xcore.xr3c12.qb)={vdd} v(xcore.xr3c13.q)={vdd} v(xcore.xr3c13.qb)=0 v(xcore.xr3c14.q)=0 v(xcore.xr3c14.qb)={vdd} v(xcore.xr3c15.q)={vdd} v(xcore.xr3c15.qb)=0
.ic v(xcore.xr4c0.q)={vdd} v(xcore.xr4c0.qb)=0 v(xcore.xr4c1.q)=0 v(xcore.xr4c1.qb)={vdd} v(xcore.xr4c2.q)={vdd} v(xcore.xr4c2.qb)=0 v(xcore.xr4c3.q)=0 v(xcore.xr4c3.qb)={vdd}
.ic v(xcore.xr4c4.q)={vdd} v(xcore.xr4c4.qb)=0 v(xcore.xr4c5.q)=0 v(xcore.xr4c5.qb)={vdd} v(xcore.xr4c6.q)={vdd} v(xcore.xr4c6.qb)=0 v(xcore.xr4c7.q)=0 v(xcore.xr4c7.qb)={vdd}
.ic v(xcore.xr4c8.q)={vdd} v(xcore.xr4c8.qb)=0 v(xcore.xr4c9.q)=0 v(xcore.xr4c9.qb)={vdd} v(xcore.xr4c10.q)={vdd} v(xcore.xr4c10.qb)=0 v(xcore.xr4c11.q)=0 v(xcore.xr4c11.qb)={vdd}
.ic v(xcore.xr4c12.q)={vdd} v(xcore.xr4c12.qb)=0 v(xcore.xr4c13.q)=0 v(xcore.xr4c13.qb)={vdd} v(xcore.xr4c14.q)={vdd} v(xcore.xr4c14.qb)=0 v(xcore.xr4c15.q)=0 v(xcore.xr4c15.qb)={vdd}
.ic v(xcore.xr5c0.q)=0 v(xcore.xr5c0.qb)={vdd} v(xcore.xr5c1.q)={vdd} v(xcore.xr5c1.qb)=0 v(xcore.xr5c2.q)=0 v(xcore.xr5c2.qb)={vdd} v(xcore.xr5c3.q)={vdd} v(xcore.xr5c3.qb)=0
.ic v(xcore.xr5c4.q)=0 v(xcore.xr5c4.qb)={vdd} v(xcore.xr5c5.q)={vdd} v(xcore.xr5c5.qb)=0 v(xcore.xr5c6.q)=0 v(xcore.xr5c6.qb)={vdd} v(xcore.xr5c7.q)={vdd} v(xcore.xr5c7.qb)=0
.ic v(xcore.xr5c8.q)=0 v(xcore.xr5c8.qb)={vdd} v(xcore.xr5c9.q)={vdd} v(xcore.xr5c9.qb)=0 v(xcore.xr5c10.q)=0 v(xcore.xr5c10.qb)={vdd} v(xcore.xr5c11.q)={vdd} v(xcore.xr5c11.qb)=0
.ic v(xcore.xr5c12.q)=0 v(xcore.xr5c12.qb)={vdd} v(xcore.xr5c13.q)={vdd} v(xcore.xr5c13.qb)=0 v(xcore.xr5c14.q)=0 v(xcore.xr5c14.qb)={vdd} v(xcore.xr5c15.q)={vdd} v(xcore.xr5c15.qb)=0
.ic v(xcore.xr6c0.q)={vdd} v(xcore.xr6c0.qb)=0 v(xcore.xr6c1.q)=0 v(xcore.xr6c1.qb)={vdd} v(xcore.xr6c2.q)={vdd} v(xcore.xr6c2.qb)=0 v(xcore.xr6c3.q)=0 v(xcore.xr6c3.qb)={vdd}
.ic v(xcore.xr6c4.q)={vdd} v(xcore.xr6c4.qb)=0 v(xcore.xr6c5.q)=0 v(xcore.xr6c5.qb)={vdd} v(xcore.xr6c6.q)={vdd} v(xcore.xr6c6.qb)=0 v(xcore.xr6c7.q)=0 v(xcore.xr6c7.qb)={vdd}
.ic v(xcore.xr6c8.q)={vdd} v(xcore.xr6c8.qb)=0 v(xcore.xr6c9.q)=0 v(xcore.xr6c9.qb)={vdd} v(xcore.xr6c10.q)={vdd} v(xcore.xr6c10.qb)=0 v(xcore.xr6c11.q)=0 v(xcore.xr6c11.qb)={vdd}
.ic v(xcore.xr6c12.q)={vdd} v(xcore.xr6c12.qb)=0 v(xcore.xr6c13.q)=0 v(xcore.xr6c13.qb)={vdd} v(xcore.xr6c14.q)={vdd} v(xcore.xr6c14.qb)=0 v(xcore.xr6c15.q)=0 v(xcore.xr6c15.qb)={vdd}
.ic v(xcore.xr7c0.q)=0 v(xcore.xr7c0.qb)={vdd} v(xcore.xr7c1.q)={vdd} v(xcore.xr7c1.qb)=0 v(xcore.xr7c2.q)=0 v(xcore.xr7c2.qb)={vdd} v(xcore.xr7c3.q)={vdd} v(xcore.xr7c3.qb)=0
.ic v(xcore.xr7c4.q)=0 v(xcore.xr7c4.qb)={vdd} v(xcore.xr7c5.q)={vdd} v(xcore.xr7c5.qb)=0 v(xcore.xr7c6.q)=0 v(xcore.xr7c6.qb)={vdd} v(xcore.xr7c7.q)={vdd} v(xcore.xr7c7.qb)=0
.ic v(xcore.xr7c8.q)=0 v(xcore.xr7c8.qb)={vdd} v(xcore.xr7c9.q)={vdd} v(xcore.xr7c9.qb)=0 v(xcore.xr7c10.q)=0 v(xcore.xr7c10.qb)={vdd} v(xcore.xr7c11.q)={vdd} v(xcore.xr7c11.qb)=0
.ic v(xcore.xr7c12.q)=0 v(xcore.xr7c12.qb)={vdd} v(xcore.xr7c13.q)={vdd} v(xcore.xr7c13.qb)=0 v(xcore.xr7c14.q)=0 v(xcore.xr7c14.qb)={vdd} v(xcore.xr7c15.q)={vdd} v(xcore.xr7c15.qb)=0
.ic v(xcore.xr8c0.q)={vdd} v(xcore.xr8c0.qb)=0 v(xcore.xr8c1.q)=0 v(xcore.xr8c1.qb)={vdd} v(xcore.xr8c2.q)={vdd} v(xcore.xr8c2.qb)=0 v(xcore.xr8c3.q)=0 v(xcore.xr8c3.qb)={vdd}
.ic v(xcore.xr8c4.q)={vdd} v(xcore.xr8c4.qb)=0 v(xcore.xr8c5.q)=0 v(xcore.xr8c5.qb)={vdd} v(xcore.xr8c6.q)={vdd} v(xcore.xr8c6.qb)=0 v(xcore.xr8c7.q)=0 v(xcore.xr8c7.qb)={vdd}
.ic v(xcore.xr8c8.q)={vdd} v(xcore.xr8c8.qb)=0 v(xcore.xr8c9.q)=0 v(xcore.xr8c9.qb)={vdd} v(xcore.xr8c10.q)={vdd} v(xcore.xr8c10.qb)=0 v(xcore.xr8c11.q)=0 v(xcore.xr8c11.qb)={vdd}
.ic v(xcore.xr8c12.q)={vdd} v(xcore.xr8c12.qb)=0 v(xcore.xr8c13.q)=0 v(xcore.xr8c13.qb)={vdd} v(xcore.xr8c14.q)={vdd} v(xcore.xr8c14.qb)=0 v(xcore.xr8c15.q)=0 v(xcore.xr8c15.qb)={vdd}
.ic v(xcore.xr9c0.q)=0 v(xcore.xr9c0.qb)={vdd} v(xcore.xr9c1.q)={vdd} v(xcore.xr9c1.qb)=0 v(xcore.xr9c2.q)=0 v(xcore.xr9c2.qb)={vdd} v(xcore.xr9c3.q)={vdd} v(xcore.xr9c3.qb)=0
.ic v(xcore.xr9c4.q)=0 v(xcore.xr9c4.qb)={vdd} v(xcore.xr9c5.q)={vdd} v(xcore.xr9c5.qb)=0 v(xcore.xr9c6.q)=0 v(xcore.xr9c6.qb)={vdd} v(xcore.xr9c7.q)={vdd} v(xcore.xr9c7.qb)=0
.ic v(xcore.xr9c8.q)=0 v(xcore.xr9c8.qb)={vdd} v(xcore.xr9c9.q)={vdd} v(xcore.xr9c9.qb)=0 v(xcore.xr9c10.q)=0 v(xcore.xr9c10.qb)={vdd} v(xcore.xr9c11.q)={vdd} v(xcore.xr9c11.qb)=0
.ic v(xcore.xr9c12.q)=0 v(xcore.xr9c12.qb)={vdd} v(xcore.xr9c13.q)={vdd} v(xcore.xr9c13.qb)=0 v(xcore.xr9c14.q)=0 v(xcore.xr9c14.qb)={vdd} v(xcore.xr9c15.q)={vdd} v(xcore.xr9c15.qb)=0
.ic v(xcore.xr10c0.q)={vdd} v(xcore.xr10c0.qb)=0 v(xcore.xr10c1.q)=0 v(xcore.xr10c1.qb)={vdd} v(xcore.xr10c2.q)={vdd} v(xcore.xr10c2.qb)=0 v(xcore.xr10c3.q)=0 v(xcore.xr10c3.qb)={vdd}
.ic v(xcore.xr10c4.q)={vdd} v(xcore.xr10c4.qb)=0 v(xcore.xr10c5.q)=0 v(xcore.xr10c5.qb)={vdd} v(xcore.xr10c6.q)={vdd} v(xcore.xr10c6.qb)=0 v(xcore.xr10c7.q)=0 v(xcore.xr10c7.qb)={vdd}
.ic v(xcore.xr10c8.q)={vdd} v(xcore.xr10c8.qb)=0 v(xcore.xr10c9.q)=0 v(xcore.xr10c9.qb)={vdd} v(xcore.xr10c10.q)={vdd} v(xcore.xr10c10.qb)=0 v(xcore.xr10c11.q)=0 v(xcore.xr10c11.qb)={vdd}
.ic v(xcore.xr10c12.q)={vdd} v(xcore.xr10c12.qb)=0 v(xcore.xr10c13.q)=0 v(xcore.xr10c13.qb)={vdd} v(xcore.xr10c14.q)={vdd} v(xcore.xr10c14.qb)=0 v(xcore.xr10c15.q)=0 v(xcore.xr10c15.qb)={vdd}
.ic v(xcore.xr11c0.q)=0 v(xcore.xr11c0.qb)={vdd} v(xcore.xr11c1.q)={vdd} v(xcore.xr11c1.qb)=0 v(xcore.xr11c2.q)=0 v(xcore.xr11c2.qb)={vdd} v(xcore.xr11c3.q)={vdd} v(xcore.xr11c3.qb)=0
.ic v(xcore.xr11c4.q)=0 v(xcore.xr11c4.qb)={vdd} v(xcore.xr11c5.q)={vdd} v(xcore.xr11c5.qb)=0 v(xcore.xr11c6.q)=0 v(xcore.xr11c6.qb)={vdd} v(xcore.xr11c7.q)={vdd} v(xcore.xr11c7.qb)=0
.ic v(xcore.xr11c8.q)=0 v(xcore.xr11c8.qb)={vdd} v(xcore.xr11c9.q)={vdd} v(xcore.xr11c9.qb)=0 v(xcore.xr11c10.q)=0 v(xcore.xr11c10.qb)={vdd} v(xcore.xr11c11.q)={vdd} v(xcore.xr11c11.qb)=0
.ic v(xcore.xr11c12.q)=0 v(xcore.xr11c12.qb)={vdd} v(xcore.xr11c13.q)={vdd} v(xcore.xr11c13.qb)=0 v(xcore.xr11c14.q)=0 v(xcore.xr11c14.qb)={vdd} v(xcore.xr11c15.q)={vdd} v(xcore.xr11c15.qb)=0
.ic v(xcore.xr12c0.q)={vdd} v(xcore.xr12c0.qb)=0 v(xcore.xr12c1.q)=0 v(xcore.xr12c1.qb)={vdd} v(xcore.xr12c2.q)={vdd} v(xcore.xr12c2.qb)=0 v(xcore.xr12c3.q)=0 v(xcore.xr12c3.qb)={vdd}
.ic v(xcore.xr12c4.q)={vdd} v(xcore.xr12c4.qb)=0 v(xcore.xr12c5.q)=0 v(xcore.xr12c5.qb)={vdd} v(xcore.xr12c6.q)={vdd} v(xcore.xr12c6.qb)=0 v(xcore.xr12c7.q)=0 v(xcore.xr12c7.qb)={vdd}
.ic v(xcore.xr12c8.q)={vdd} v(xcore.xr12c8.qb)=0 v(xcore.xr12c9.q)=0 v(xcore.xr12c9.qb)={vdd} v(xcore.xr12c10.q)={vdd} v(xcore.xr12c10.qb)=0 v(xcore.xr12c11.q)=0 v(xcore.xr12c11.qb)={vdd}
.ic v(xcore.xr12c12.q)={vdd} v(xcore.xr12c12.qb)=0 v(xcore.xr12c13.q)=0 v(xcore.xr12c13.qb)={vdd} v(xcore.xr12c14.q)={vdd} v(xcore.xr12c14.qb)=0 v(xcore.xr12c15.q)=0 v(xcore.xr12c15.qb)={vdd}
.ic v(xcore.xr13c0.q)=0 v(xcore.xr13c0.qb)={vdd} v(xcore.xr13c1.q)={vdd} v(xcore.xr13c1.qb)=0 v(xcore.xr13c2.q)=0 v(xcore.xr13c2.qb)={vdd} v(xcore.xr13c3.q)={vdd} v(xcore.xr13c3.qb)=0
.ic v(xcore.xr13c4.q)=0 v(xcore.xr13c4.qb)={vdd} v(xcore.xr13c5.q)={vdd} v(xcore.xr13c5.qb)=0 v(xcore.xr13c6.q)=0 v(xcore.xr13c6.qb)={vdd} v(xcore.xr13c7.q)={vdd} v(xcore.xr13c7.qb)=0
.ic v(xcore.xr13c8.q)=0 v(xcore.xr13c8.qb)={vdd} v(xcore.xr13c9.q)={vdd} v(xcore.xr13c9.qb)=0 v(xcore.xr13c10.q)=0 v(xcore.xr13c10.qb)={vdd} v(xcore.xr13c11.q)={vdd} v(xcore.xr13c11.qb)=0
.ic v(xcore.xr13c12.q)=0 v(xcore.xr13c12.qb)={vdd} v(xcore.xr13c13.q)={vdd} v(xcore.xr13c13.qb)=0 v(xcore.xr13c14.q)=0 v(xcore.xr13c14.qb)={vdd} v(xcore.xr13c15.q)={vdd} v(xcore.xr13c15.qb)=0
.ic v(xcore.xr14c0.q)={vdd} v(xcore.xr14c0.qb)=0 v(xcore.xr14c1.q)=0 v(xcore.xr14c1.qb)={vdd} v(xcore.xr14c2.q)={vdd} v(xcore.xr14c2.qb)=0 v(xcore.xr14c3.q)=0 v(xcore.xr14c3.qb)={vdd}
.ic v(xcore.xr14c4.q)={vdd} v(xcore.xr14c4.qb)=0 v(xcore.xr14c5.q)=0 v(xcore.xr14c5.qb)={vdd} v(xcore.xr14c6.q)={vdd} v(xcore.xr14c6.qb)=0 v(xcore.xr14c7.q)=0 v(xcore.xr14c7.qb)={vdd}
.ic v(xcore.xr14c8.q)={vdd} v(xcore.xr14c8.qb)=0 v(xcore.xr14c9.q)=0 v(xcore.xr14c9.qb)={vdd} v(xcore.xr14c10.q)={vdd} v(xcore.xr14c10.qb)=0 v(xcore.xr14c11.q)=0 v(xcore.xr14c11.qb)={vdd}
.ic v(xcore.xr14c12.q)={vdd} v(xcore.xr14c12.qb)=0 v(xcore.xr14c13.q)=0 v(xcore.xr14c13.qb)={vdd} v(xcore.xr14c14.q)={vdd} v(xcore.xr14c14.qb)=0 v(xcore.xr14c15.q)=0 v(xcore.xr14c15.qb)={vdd}
.ic v(xcore.xr15c0.q)=0 v(xcore.xr15c0.qb)={vdd} v(xcore.xr15c1.q)={vdd} v(xcore.xr15c1.qb)=0 v(xcore.xr15c2.q)=0 v(xcore.xr15c2.qb)={vdd} v(xcore.xr15c3.q)={vdd} v(xcore.xr15c3.qb)=0
.ic v(xcore.xr15c4.q)=0 v(xcore.xr15c4.qb)={vdd} v(xcore.xr15c5.q)={vdd} v(xcore.xr15c5.qb)=0 v(xcore.xr15c6.q)=0 v(xcore.xr15c6.qb)={vdd} v(xcore.xr15c7.q)={vdd} v(xcore.xr15c7.qb)=0
.ic v(xcore.xr15c8.q)=0 v(xcore.xr15c8.qb)={vdd} v(xcore.xr15c9.q)={vdd} v(xcore.xr15c9.qb)=0 v(xcore.xr15c10.q)=0 v(xcore.xr15c10.qb)={vdd} v(xcore.xr15c11.q)={vdd} v(xcore.xr15c11.qb)=0
.ic v(xcore.xr15c12.q)=0 v(xcore.xr15c12.qb)={vdd} v(xcore.xr15c13.q)={vdd} v(xcore.xr15c13.qb)=0 v(xcore.xr15c14.q)=0 v(xcore.xr15c14.qb)={vdd} v(xcore.xr15c15.q)={vdd} v(xcore.xr15c15.qb)=0

* saved nets
.save i(vcore) i(vcol) v(vddcore) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
.save v(xcore.xr0c0.q) v(xcore.xr0c0.qb) v(xcore.xr0c1.q) v(xcore.xr0c1.qb) v(xcore.xr0c2.q) v(xcore.xr0c2.qb) v(xcore.xr0c3.q) v(xcore.xr0c3.qb) v(xcore.xr0c4.q) v(xcore.xr0c4.qb) v(xcore.xr0c5.q) v(xcore.xr0c5.qb) v(xcore.xr0c6.q) v(xcore.xr0c6.qb) v(xcore.xr0c7.q) v(xcore.xr0c7.qb) v(xcore.xr0c8.q) v(xcore.xr0c8.qb) v(xcore.xr0c9.q) v(xcore.xr0c9.qb) v(xcore.xr0c10.q) v(xcore.xr0c10.qb) v(xcore.xr0c11.q) v(xcore.xr0c11.qb) v(xcore.xr0c12.q) v(xcore.xr0c12.qb) v(xcore.xr0c13.q) v(xcore.xr0c13.qb) v(xcore.xr0c14.q) v(xcore.xr0c14.qb) v(xcore.xr0c15.q) v(xcore.xr0c15.qb)
.save v(xcore.xr1c0.q) v(xcore.xr1c0.qb) v(xcore.xr1c1.q) v(xcore.xr1c1.qb) v(xcore.xr1c2.q) v(xcore.xr1c2.qb) v(xcore.xr1c3.q) v(xcore.xr1c3.qb) v(xcore.xr1c4.q) v(xcore.xr1c4.qb) v(xcore.xr1c5.q) v(xcore.xr1c5.qb) v(xcore.xr1c6.q) v(xcore.xr1c6.qb) v(xcore.xr1c7.q) v(xcore.xr1c7.qb) v(xcore.xr1c8.q) v(xcore.xr1c8.qb) v(xcore.xr1c9.q) v(xcore.xr1c9.qb) v(xcore.xr1c10.q) v(xcore.xr1c10.qb) v(xcore.xr1c11.q) v(xcore.xr1c11.qb) v(xcore.xr1c12.q) v(xcore.xr1c12.qb) v(xcore.xr1c13.q) v(xcore.xr1c13.qb) v(xcore.xr1c14.q) v(xcore.xr1c14.qb) v(xcore.xr1c15.q) v(xcore.xr1c15.qb)
.save v(xcore.xr2c0.q) v(xcore.xr2c0.qb) v(xcore.xr2c1.q) v(xcore.xr2c1.qb) v(xcore.xr2c2.q) v(xcore.xr2c2.qb) v(xcore.xr2c3.q) v(xcore.xr2c3.qb) v(xcore.xr2c4.q) v(xcore.xr2c4.qb) v(xcore.xr2c5.q) v(xcore.xr2c5.qb) v(xcore.xr2c6.q) v(xcore.xr2c6.qb) v(xcore.xr2c7.q) v(xcore.xr2c7.qb) v(xcore.xr2c8.q) v(xcore.xr2c8.qb) v(xcore.xr2c9.q) v(xcore.xr2c9.qb) v(xcore.xr2c10.q) v(xcore.xr2c10.qb) v(xcore.xr2c11.q) v(xcore.xr2c11.qb) v(xcore.xr2c12.q) v(xcore.xr2c12.qb) v(xcore.xr2c13.q) v(xcore.xr2c13.qb) v(xcore.xr2c14.q) v(xcore.xr2c14.qb) v(xcore.xr2c15.q) v(xcore.xr2c15.qb)
.save v(xcore.xr3c0.q) v(xcore.xr3c0.qb) v(xcore.xr3c1.q) v(xcore.xr3c1.qb) v(xcore.xr3c2.q) v(xcore.xr3c2.qb) v(xcore.xr3c3.q) v(xcore.xr3c3.qb) v(xcore.xr3c4.q) v(xcore.xr3c4.qb) v(xcore.xr3c5.q) v(xcore.xr3c5.qb) v(xcore.xr3c6.q) v(xcore.xr3c6.qb) v(xcore.xr3c7.q) v(xcore.xr3c7.qb) v(xcore.xr3c8.q) v(xcore.xr3c8.qb) v(xcore.xr3c9.q) v(xcore.xr3c9.qb) v(xcore.xr3c10.q) v(xcore.xr3c10.qb) v(xcore.xr3c11.q) v(xcore.xr3c11.qb) v(xcore.xr3c12.q) v(xcore.xr3c12.qb) v(xcore.xr3c13.q) v(xcore.xr3c13.qb) v(xcore.xr3c14.q) v(xcore.xr3c14.qb) v(xcore.xr3c15.q) v(xcore.xr3c15.qb)
.save v(xcore.xr4c0.q) v(xcore.xr4c0.qb) v(xcore.xr4c1.q) v(xcore.xr4c1.qb) v(xcore.xr4c2.q) v(xcore.xr4c2.qb) v(xcore.xr4c3.q) v(xcore.xr4c3.qb) v(xcore.xr4c4.q) v(xcore.xr4c4.qb) v(xcore.xr4c5.q) v(xcore.xr4c5.qb) v(xcore.xr4c6.q) v(xcore.xr4c6.qb) v(xcore.xr4c7.q) v(xcore.xr4c7.qb) v(xcore.xr4c8.q) v(xcore.xr4c8.qb) v(xcore.xr4c9.q) v(xcore.xr4c9.qb) v(xcore.xr4c10.q) v(xcore.xr4c10.qb) v(xcore.xr4c11.q) v(xcore.xr4c11.qb) v(xcore.xr4c12.q) v(xcore.xr4c12.qb) v(xcore.xr4c13.q) v(xcore.xr4c13.qb) v(xcore.xr4c14.q) v(xcore.xr4c14.qb) v(xcore.xr4c15.q) v(xcore.xr4c15.qb)
.save v(xcore.xr5c0.q) v(xcore.xr5c0.qb) v(xcore.xr5c1.q) v(xcore.xr5c1.qb) v(xcore.xr5c2.q) v(xcore.xr5c2.qb) v(xcore.xr5c3.q) v(xcore.xr5c3.qb) v(xcore.xr5c4.q) v(xcore.xr5c4.qb) v(xcore.xr5c5.q) v(xcore.xr5c5.qb) v(xcore.xr5c6.q) v(xcore.xr5c6.qb) v(xcore.xr5c7.q) v(xcore.xr5c7.qb) v(xcore.xr5c8.q) v(xcore.xr5c8.qb) v(xcore.xr5c9.q) v(xcore.xr5c9.qb) v(xcore.xr5c10.q) v(xcore.xr5c10.qb) v(xcore.xr5c11.q) v(xcore.xr5c11.qb) v(xcore.xr5c12.q) v(xcore.xr5c12.qb) v(xcore.xr5c13.q) v(xcore.xr5c13.qb) v(xcore.xr5c14.q) v(xcore.xr5c14.qb) v(xcore.xr5c15.q) v(xcore.xr5c15.qb)
.save v(xcore.xr6c0.q) v(xcore.xr6c0.qb) v(xcore.xr6c1.q) v(xcore.xr6c1.qb) v(xcore.xr6c2.q) v(xcore.xr6c2.qb) v(xcore.xr6c3.q) v(xcore.xr6c3.qb) v(xcore.xr6c4.q) v(xcore.xr6c4.qb) v(xcore.xr6c5.q) v(xcore.xr6c5.qb) v(xcore.xr6c6.q) v(xcore.xr6c6.qb) v(xcore.xr6c7.q) v(xcore.xr6c7.qb) v(xcore.xr6c8.q) v(xcore.xr6c8.qb) v(xcore.xr6c9.q) v(xcore.xr6c9.qb) v(xcore.xr6c10.q) v(xcore.xr6c10.qb) v(xcore.xr6c11.q) v(xcore.xr6c11.qb) v(xcore.xr6c12.q) v(xcore.xr6c12.qb) v(xcore.xr6c13.q) v(xcore.xr6c13.qb) v(xcore.xr6c14.q) v(xcore.xr6c14.qb) v(xcore.xr6c15.q) v(xcore.xr6c15.qb)
.save v(xcore.xr7c0.q) v(xcore.xr7c0.qb) v(xcore.xr7c1.q) v(xcore.xr7c1.qb) v(xcore.xr7c2.q) v(xcore.xr7c2.qb) v(xcore.xr7c3.q) v(xcore.xr7c3.qb) v(xcore.xr7c4.q) v(xcore.xr7c4.qb) v(xcore.xr7c5.q) v(xcore.xr7c5.qb) v(xcore.xr7c6.q) v(xcore.xr7c6.qb) v(xcore.xr7c7.q) v(xcore.xr7c7.qb) v(xcore.xr7c8.q) v(xcore.xr7c8.qb) v(xcore.xr7c9.q) v(xcore.xr7c9.qb) v(xcore.xr7c10.q) v(xcore.xr7c10.qb) v(xcore.xr7c11.q) v(xcore.xr7c11.qb) v(xcore.xr7c12.q) v(xcore.xr7c12.qb) v(xcore.xr7c13.q) v(xcore.xr7c13.qb) v(xcore.xr7c14.q) v(xcore.xr7c14.qb) v(xcore.xr7c15.q) v(xcore.xr7c15.qb)
.save v(xcore.xr8c0.q) v(xcore.xr8c0.qb) v(xcore.xr8c1.q) v(xcore.xr8c1.qb) v(xcore.xr8c2.q) v(xcore.xr8c2.qb) v(xcore.xr8c3.q) v(xcore.xr8c3.qb) v(xcore.xr8c4.q) v(xcore.xr8c4.qb) v(xcore.xr8c5.q) v(xcore.xr8c5.qb) v(xcore.xr8c6.q) v(xcore.xr8c6.qb) v(xcore.xr8c7.q) v(xcore.xr8c7.qb) v(xcore.xr8c8.q) v(xcore.xr8c8.qb) v(xcore.xr8c9.q) v(xcore.xr8c9.qb) v(xcore.xr8c10.q) v(xcore.xr8c10.qb) v(xcore.xr8c11.q) v(xcore.xr8c11.qb) v(xcore.xr8c12.q) v(xcore.xr8c12.qb) v(xcore.xr8c13.q) v(xcore.xr8c13.qb) v(xcore.xr8c14.q) v(xcore.xr8c14.qb) v(xcore.xr8c15.q) v(xcore.xr8c15.qb)
.save v(xcore.xr9c0.q) v(xcore.xr9c0.qb) v(xcore.xr9c1.q) v(xcore.xr9c1.qb) v(xcore.xr9c2.q) v(xcore.xr9c2.qb) v(xcore.xr9c3.q) v(xcore.xr9c3.qb) v(xcore.xr9c4.q) v(xcore.xr9c4.qb) v(xcore.xr9c5.q) v(xcore.xr9c5.qb) v(xcore.xr9c6.q) v(xcore.xr9c6.qb) v(xcore.xr9c7.q) v(xcore.xr9c7.qb) v(xcore.xr9c8.q) v(xcore.xr9c8.qb) v(xcore.xr9c9.q) v(xcore.xr9c9.qb) v(xcore.xr9c10.q) v(xcore.xr9c10.qb) v(xcore.xr9c11.q) v(xcore.xr9c11.qb) v(xcore.xr9c12.q) v(xcore.xr9c12.qb) v(xcore.xr9c13.q) v(xcore.xr9c13.qb) v(xcore.xr9c14.q) v(xcore.xr9c14.qb) v(xcore.xr9c15.q) v(xcore.xr9c15.qb)
.save v(xcore.xr10c0.q) v(xcore.xr10c0.qb) v(xcore.xr10c1.q) v(xcore.xr10c1.qb) v(xcore.xr10c2.q) v(xcore.xr10c2.qb) v(xcore.xr10c3.q) v(xcore.xr10c3.qb) v(xcore.xr10c4.q) v(xcore.xr10c4.qb) v(xcore.xr10c5.q) v(xcore.xr10c5.qb) v(xcore.xr10c6.q) v(xcore.xr10c6.qb) v(xcore.xr10c7.q) v(xcore.xr10c7.qb) v(xcore.xr10c8.q) v(xcore.xr10c8.qb) v(xcore.xr10c9.q) v(xcore.xr10c9.qb) v(xcore.xr10c10.q) v(xcore.xr10c10.qb) v(xcore.xr10c11.q) v(xcore.xr10c11.qb) v(xcore.xr10c12.q) v(xcore.xr10c12.qb) v(xcore.xr10c13.q) v(xcore.xr10c13.qb) v(xcore.xr10c14.q) v(xcore.xr10c14.qb) v(xcore.xr10c15.q) v(xcore.xr10c15.qb)
.save v(xcore.xr11c0.q) v(xcore.xr11c0.qb) v(xcore.xr11c1.q) v(xcore.xr11c1.qb) v(xcore.xr11c2.q) v(xcore.xr11c2.qb) v(xcore.xr11c3.q) v(xcore.xr11c3.qb) v(xcore.xr11c4.q) v(xcore.xr11c4.qb) v(xcore.xr11c5.q) v(xcore.xr11c5.qb) v(xcore.xr11c6.q) v(xcore.xr11c6.qb) v(xcore.xr11c7.q) v(xcore.xr11c7.qb) v(xcore.xr11c8.q) v(xcore.xr11c8.qb) v(xcore.xr11c9.q) v(xcore.xr11c9.qb) v(xcore.xr11c10.q) v(xcore.xr11c10.qb) v(xcore.xr11c11.q) v(xcore.xr11c11.qb) v(xcore.xr11c12.q) v(xcore.xr11c12.qb) v(xcore.xr11c13.q) v(xcore.xr11c13.qb) v(xcore.xr11c14.q) v(xcore.xr11c14.qb) v(xcore.xr11c15.q) v(xcore.xr11c15.qb)
.save v(xcore.xr12c0.q) v(xcore.xr12c0.qb) v(xcore.xr12c1.q) v(xcore.xr12c1.qb) v(xcore.xr12c2.q) v(xcore.xr12c2.qb) v(xcore.xr12c3.q) v(xcore.xr12c3.qb) v(xcore.xr12c4.q) v(xcore.xr12c4.qb) v(xcore.xr12c5.q) v(xcore.xr12c5.qb) v(xcore.xr12c6.q) v(xcore.xr12c6.qb) v(xcore.xr12c7.q) v(xcore.xr12c7.qb) v(xcore.xr12c8.q) v(xcore.xr12c8.qb) v(xcore.xr12c9.q) v(xcore.xr12c9.qb) v(xcore.xr12c10.q) v(xcore.xr12c10.qb) v(xcore.xr12c11.q) v(xcore.xr12c11.qb) v(xcore.xr12c12.q) v(xcore.xr12c12.qb) v(xcore.xr12c13.q) v(xcore.xr12c13.qb) v(xcore.xr12c14.q) v(xcore.xr12c14.qb) v(xcore.xr12c15.q) v(xcore.xr12c15.qb)
.save v(xcore.xr13c0.q) v(xcore.xr13c0.qb) v(xcore.xr13c1.q) v(xcore.xr13c1.qb) v(xcore.xr13c2.q) v(xcore.xr13c2.qb) v(xcore.xr13c3.q) v(xcore.xr13c3.qb) v(xcore.xr13c4.q) v(xcore.xr13c4.qb) v(xcore.xr13c5.q) v(xcore.xr13c5.qb) v(xcore.xr13c6.q) v(xcore.xr13c6.qb) v(xcore.xr13c7.q) v(xcore.xr13c7.qb) v(xcore.xr13c8.q) v(xcore.xr13c8.qb) v(xcore.xr13c9.q) v(xcore.xr13c9.qb) v(xcore.xr13c10.q) v(xcore.xr13c10.qb) v(xcore.xr13c11.q) v(xcore.xr13c11.qb) v(xcore.xr13c12.q) v(xcore.xr13c12.qb) v(xcore.xr13c13.q) v(xcore.xr13c13.qb) v(xcore.xr13c14.q) v(xcore.xr13c14.qb) v(xcore.xr13c15.q) v(xcore.xr13c15.qb)
.save v(xcore.xr14c0.q) v(xcore.xr14c0.qb) v(xcore.xr14c1.q) v(xcore.xr14c1.qb) v(xcore.xr14c2.q) v(xcore.xr14c2.qb) v(xcore.xr14c3.q) v(xcore.xr14c3.qb) v(xcore.xr14c4.q) v(xcore.xr14c4.qb) v(xcore.xr14c5.q) v(xcore.xr14c5.qb) v(xcore.xr14c6.q) v(xcore.xr14c6.qb) v(xcore.xr14c7.q) v(xcore.xr14c7.qb) v(xcore.xr14c8.q) v(xcore.xr14c8.qb) v(xcore.xr14c9.q) v(xcore.xr14c9.qb) v(xcore.xr14c10.q) v(xcore.xr14c10.qb) v(xcore.xr14c11.q) v(xcore.xr14c11.qb) v(xcore.xr14c12.q) v(xcore.xr14c12.qb) v(xcore.xr14c13.q) v(xcore.xr14c13.qb) v(xcore.xr14c14.q) v(xcore.xr14c14.qb) v(xcore.xr14c15.q) v(xcore.xr14c15.qb)
.save v(xcore.xr15c0.q) v(xcore.xr15c0.qb) v(xcore.xr15c1.q) v(xcore.xr15c1.qb) v(xcore.xr15c2.q) v(xcore.xr15c2.qb) v(xcore.xr15c3.q) v(xcore.xr15c3.qb) v(xcore.xr15c4.q) v(xcore.xr15c4.qb) v(xcore.xr15c5.q) v(xcore.xr15c5.qb) v(xcore.xr15c6.q) v(xcore.xr15c6.qb) v(xcore.xr15c7.q) v(xcore.xr15c7.qb) v(xcore.xr15c8.q) v(xcore.xr15c8.qb) v(xcore.xr15c9.q) v(xcore.xr15c9.qb) v(xcore.xr15c10.q) v(xcore.xr15c10.qb) v(xcore.xr15c11.q) v(xcore.xr15c11.qb) v(xcore.xr15c12.q) v(xcore.xr15c12.qb) v(xcore.xr15c13.q) v(xcore.xr15c13.qb) v(xcore.xr15c14.q) v(xcore.xr15c14.qb) v(xcore.xr15c15.q) v(xcore.xr15c15.qb)

.control
set wr_singlescale
set wr_vecnames
tran 1n 400n
wrdata hold_supply.txt i(vcore) i(vcol) v(vddcore) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
wrdata hold_cells.txt v(xcore.xr0c0.q) v(xcore.xr0c0.qb) v(xcore.xr0c1.q) v(xcore.xr0c1.qb) v(xcore.xr0c2.q) v(xcore.xr0c2.qb) v(xcore.xr0c3.q) v(xcore.xr0c3.qb) v(xcore.xr0c4.q) v(xcore.xr0c4.qb) v(xcore.xr0c5.q) v(xcore.xr0c5.qb) v(xcore.xr0c6.q) v(xcore.xr0c6.qb) v(xcore.xr0c7.q) v(xcore.xr0c7.qb) v(xcore.xr0c8.q) v(xcore.xr0c8.qb) v(xcore.xr0c9.q) v(xcore.xr0c9.qb) v(xcore.xr0c10.q) v(xcore.xr0c10.qb) v(xcore.xr0c11.q) v(xcore.xr0c11.qb) v(xcore.xr0c12.q) v(xcore.xr0c12.qb) v(xcore.xr0c13.q) v(xcore.xr0c13.qb) v(xcore.xr0c14.q) v(xcore.xr0c14.qb) v(xcore.xr0c15.q) v(xcore.xr0c15.qb) v(xcore.xr1c0.q) v(xcore.xr1c0.qb) v(xcore.xr1c1.q) v(xcore.xr1c1.qb) v(xcore.xr1c2.q) v(xcore.xr1c2.qb) v(xcore.xr1c3.q) v(xcore.xr1c3.qb) v(xcore.xr1c4.q) v(xcore.xr1c4.qb) v(xcore.xr1c5.q) v(xcore.xr1c5.qb) v(xcore.xr1c6.q) v(xcore.xr1c6.qb) v(xcore.xr1c7.q) v(xcore.xr1c7.qb) v(xcore.xr1c8.q) v(xcore.xr1c8.qb) v(xcore.xr1c9.q) v(xcore.xr1c9.qb) v(xcore.xr1c10.q) v(xcore.xr1c10.qb) v(xcore.xr1c11.q) v(xcore.xr1c11.qb) v(xcore.xr1c12.q) v(xcore.xr1c12.qb) v(xcore.xr1c13.q) v(xcore.xr1c13.qb) v(xcore.xr1c14.q) v(xcore.xr1c14.qb) v(xcore.xr1c15.q) v(xcore.xr1c15.qb) v(xcore.xr2c0.q) v(xcore.xr2c0.qb) v(xcore.xr2c1.q) v(xcore.xr2c1.qb) v(xcore.xr2c2.q) v(xcore.xr2c2.qb) v(xcore.xr2c3.q) v(xcore.xr2c3.qb) v(xcore.xr2c4.q) v(xcore.xr2c4.qb) v(xcore.xr2c5.q) v(xcore.xr2c5.qb) v(xcore.xr2c6.q) v(xcore.xr2c6.qb) v(xcore.xr2c7.q) v(xcore.xr2c7.qb) v(xcore.xr2c8.q) v(xcore.xr2c8.qb) v(xcore.xr2c9.q) v(xcore.xr2c9.qb) v(xcore.xr2c10.q) v(xcore.xr2c10.qb) v(xcore.xr2c11.q) v(xcore.xr2c11.qb) v(xcore.xr2c12.q) v(xcore.xr2c12.qb) v(xcore.xr2c13.q) v(xcore.xr2c13.qb) v(xcore.xr2c14.q) v(xcore.xr2c14.qb) v(xcore.xr2c15.q) v(xcore.xr2c15.qb) v(xcore.xr3c0.q) v(xcore.xr3c0.qb) v(xcore.xr3c1.q) v(xcore.xr3c1.qb) v(xcore.xr3c2.q) v(xcore.xr3c2.qb) v(xcore.xr3c3.q) v(xcore.xr3c3.qb) v(xcore.xr3c4.q) v(xcore.xr3c4.qb) v(xcore.xr3c5.q) v(xcore.xr3c5.qb) v(xcore.xr3c6.q) v(xcore.xr3c6.qb) v(xcore.xr3c7.q) v(xcore.xr3c7.qb) v(xcore.xr3c8.q) v(xcore.xr3c8.qb) v(xcore.xr3c9.q) v(xcore.xr3c9.qb) v(xcore.xr3c10.q) v(xcore.xr3c10.qb) v(xcore.xr3c11.q) v(xcore.xr3c11.qb) v(xcore.xr3c12.q) v(xcore.xr3c12.qb) v(xcore.xr3c13.q) v(xcore.xr3c13.qb) v(xcore.xr3c14.q) v(xcore.xr3c14.qb) v(xcore.xr3c15.q) v(xcore.xr3c15.qb) v(xcore.xr4c0.q) v(xcore.xr4c0.qb) v(xcore.xr4c1.q) v(xcore.xr4c1.qb) v(xcore.xr4c2.q) v(xcore.xr4c2.qb) v(xcore.xr4c3.q) v(xcore.xr4c3.qb) v(xcore.xr4c4.q) v(xcore.xr4c4.qb) v(xcore.xr4c5.q) v(xcore.xr4c5.qb) v(xcore.xr4c6.q) v(xcore.xr4c6.qb) v(xcore.xr4c7.q) v(xcore.xr4c7.qb) v(xcore.xr4c8.q) v(xcore.xr4c8.qb) v(xcore.xr4c9.q) v(xcore.xr4c9.qb) v(xcore.xr4c10.q) v(xcore.xr4c10.qb) v(xcore.xr4c11.q) v(xcore.xr4c11.qb) v(xcore.xr4c12.q) v(xcore.xr4c12.qb) v(xcore.xr4c13.q) v(xcore.xr4c13.qb) v(xcore.xr4c14.q) v(xcore.xr4c14.qb) v(xcore.xr4c15.q) v(xcore.xr4c15.qb) v(xcore.xr5c0.q) v(xcore.xr5c0.qb) v(xcore.xr5c1.q) v(xcore.xr5c1.qb) v(xcore.xr5c2.q) v(xcore.xr5c2.qb) v(xcore.xr5c3.q) v(xcore.xr5c3.qb) v(xcore.xr5c4.q) v(xcore.xr5c4.qb) v(xcore.xr5c5.q) v(xcore.xr5c5.qb) v(xcore.xr5c6.q) v(xcore.xr5c6.qb) v(xcore.xr5c7.q) v(xcore.xr5c7.qb) v(xcore.xr5c8.q) v(xcore.xr5c8.qb) v(xcore.xr5c9.q) v(xcore.xr5c9.qb) v(xcore.xr5c10.q) v(xcore.xr5c10.qb) v(xcore.xr5c11.q) v(xcore.xr5c11.qb) v(xcore.xr5c12.q) v(xcore.xr5c12.qb) v(xcore.xr5c13.q) v(xcore.xr5c13.qb) v(xcore.xr5c14.q) v(xcore.xr5c14.qb) v(xcore.xr5c15.q) v(xcore.xr5c15.qb) v(xcore.xr6c0.q) v(xcore.xr6c0.qb) v(xcore.xr6c1.q) v(xcore.xr6c1.qb) v(xcore.xr6c2.q) v(xcore.xr6c2.qb) v(xcore.xr6c3.q) v(xcore.xr6c3.qb) v(xcore.xr6c4.q) v(xcore.xr6c4.qb) v(xcore.xr6c5.q) v(xcore.xr6c5.qb) v(xcore.xr6c6.q) v(xcore.xr6c6.qb) v(xcore.xr6c7.q) v(xcore.xr6c7.qb) v(xcore.xr6c8.q) v(xcore.xr6c8.qb) v(xcore.xr6c9.q) v(xcore.xr6c9.qb) v(xcore.xr6c10.q) v(xcore.xr6c10.qb) v(xcore.xr6c11.q) v(xcore.xr6c11.qb) v(xcore.xr6c12.q) v(xcore.xr6c12.qb) v(xcore.xr6c13.q) v(xcore.xr6c13.qb) v(xcore.xr6c14.q) v(xcore.xr6c14.qb) v(xcore.xr6c15.q) v(xcore.xr6c15.qb) v(xcore.xr7c0.q) v(xcore.xr7c0.qb) v(xcore.xr7c1.q) v(xcore.xr7c1.qb) v(xcore.xr7c2.q) v(xcore.xr7c2.qb) v(xcore.xr7c3.q) v(xcore.xr7c3.qb) v(xcore.xr7c4.q) v(xcore.xr7c4.qb) v(xcore.xr7c5.q) v(xcore.xr7c5.qb) v(xcore.xr7c6.q) v(xcore.xr7c6.qb) v(xcore.xr7c7.q) v(xcore.xr7c7.qb) v(xcore.xr7c8.q) v(xcore.xr7c8.qb) v(xcore.xr7c9.q) v(xcore.xr7c9.qb) v(xcore.xr7c10.q) v(xcore.xr7c10.qb) v(xcore.xr7c11.q) v(xcore.xr7c11.qb) v(xcore.xr7c12.q) v(xcore.xr7c12.qb) v(xcore.xr7c13.q) v(xcore.xr7c13.qb) v(xcore.xr7c14.q) v(xcore.xr7c14.qb) v(xcore.xr7c15.q) v(xcore.xr7c15.qb) v(xcore.xr8c0.q) v(xcore.xr8c0.qb) v(xcore.xr8c1.q) v(xcore.xr8c1.qb) v(xcore.xr8c2.q) v(xcore.xr8c2.qb) v(xcore.xr8c3.q) v(xcore.xr8c3.qb) v(xcore.xr8c4.q) v(xcore.xr8c4.qb) v(xcore.xr8c5.q) v(xcore.xr8c5.qb) v(xcore.xr8c6.q) v(xcore.xr8c6.qb) v(xcore.xr8c7.q) v(xcore.xr8c7.qb) v(xcore.xr8c8.q) v(xcore.xr8c8.qb) v(xcore.xr8c9.q) v(xcore.xr8c9.qb) v(xcore.xr8c10.q) v(xcore.xr8c10.qb) v(xcore.xr8c11.q) v(xcore.xr8c11.qb) v(xcore.xr8c12.q) v(xcore.xr8c12.qb) v(xcore.xr8c13.q) v(xcore.xr8c13.qb) v(xcore.xr8c14.q) v(xcore.xr8c14.qb) v(xcore.xr8c15.q) v(xcore.xr8c15.qb) v(xcore.xr9c0.q) v(xcore.xr9c0.qb) v(xcore.xr9c1.q) v(xcore.xr9c1.qb) v(xcore.xr9c2.q) v(xcore.xr9c2.qb) v(xcore.xr9c3.q) v(xcore.xr9c3.qb) v(xcore.xr9c4.q) v(xcore.xr9c4.qb) v(xcore.xr9c5.q) v(xcore.xr9c5.qb) v(xcore.xr9c6.q) v(xcore.xr9c6.qb) v(xcore.xr9c7.q) v(xcore.xr9c7.qb) v(xcore.xr9c8.q) v(xcore.xr9c8.qb) v(xcore.xr9c9.q) v(xcore.xr9c9.qb) v(xcore.xr9c10.q) v(xcore.xr9c10.qb) v(xcore.xr9c11.q) v(xcore.xr9c11.qb) v(xcore.xr9c12.q) v(xcore.xr9c12.qb) v(xcore.xr9c13.q) v(xcore.xr9c13.qb) v(xcore.xr9c14.q) v(xcore.xr9c14.qb) v(xcore.xr9c15.q) v(xcore.xr9c15.qb) v(xcore.xr10c0.q) v(xcore.xr10c0.qb) v(xcore.xr10c1.q) v(xcore.xr10c1.qb) v(xcore.xr10c2.q) v(xcore.xr10c2.qb) v(xcore.xr10c3.q) v(xcore.xr10c3.qb) v(xcore.xr10c4.q) v(xcore.xr10c4.qb) v(xcore.xr10c5.q) v(xcore.xr10c5.qb) v(xcore.xr10c6.q) v(xcore.xr10c6.qb) v(xcore.xr10c7.q) v(xcore.xr10c7.qb) v(xcore.xr10c8.q) v(xcore.xr10c8.qb) v(xcore.xr10c9.q) v(xcore.xr10c9.qb) v(xcore.xr10c10.q) v(xcore.xr10c10.qb) v(xcore.xr10c11.q) v(xcore.xr10c11.qb) v(xcore.xr10c12.q) v(xcore.xr10c12.qb) v(xcore.xr10c13.q) v(xcore.xr10c13.qb) v(xcore.xr10c14.q) v(xcore.xr10c14.qb) v(xcore.xr10c15.q) v(xcore.xr10c15.qb) v(xcore.xr11c0.q) v(xcore.xr11c0.qb) v(xcore.xr11c1.q) v(xcore.xr11c1.qb) v(xcore.xr11c2.q) v(xcore.xr11c2.qb) v(xcore.xr11c3.q) v(xcore.xr11c3.qb) v(xcore.xr11c4.q) v(xcore.xr11c4.qb) v(xcore.xr11c5.q) v(xcore.xr11c5.qb) v(xcore.xr11c6.q) v(xcore.xr11c6.qb) v(xcore.xr11c7.q) v(xcore.xr11c7.qb) v(xcore.xr11c8.q) v(xcore.xr11c8.qb) v(xcore.xr11c9.q) v(xcore.xr11c9.qb) v(xcore.xr11c10.q) v(xcore.xr11c10.qb) v(xcore.xr11c11.q) v(xcore.xr11c11.qb) v(xcore.xr11c12.q) v(xcore.xr11c12.qb) v(xcore.xr11c13.q) v(xcore.xr11c13.qb) v(xcore.xr11c14.q) v(xcore.xr11c14.qb) v(xcore.xr11c15.q) v(xcore.xr11c15.qb) v(xcore.xr12c0.q) v(xcore.xr12c0.qb) v(xcore.xr12c1.q) v(xcore.xr12c1.qb) v(xcore.xr12c2.q) v(xcore.xr12c2.qb) v(xcore.xr12c3.q) v(xcore.xr12c3.qb) v(xcore.xr12c4.q) v(xcore.xr12c4.qb) v(xcore.xr12c5.q) v(xcore.xr12c5.qb) v(xcore.xr12c6.q) v(xcore.xr12c6.qb) v(xcore.xr12c7.q) v(xcore.xr12c7.qb) v(xcore.xr12c8.q) v(xcore.xr12c8.qb) v(xcore.xr12c9.q) v(xcore.xr12c9.qb) v(xcore.xr12c10.q) v(xcore.xr12c10.qb) v(xcore.xr12c11.q) v(xcore.xr12c11.qb) v(xcore.xr12c12.q) v(xcore.xr12c12.qb) v(xcore.xr12c13.q) v(xcore.xr12c13.qb) v(xcore.xr12c14.q) v(xcore.xr12c14.qb) v(xcore.xr12c15.q) v(xcore.xr12c15.qb) v(xcore.xr13c0.q) v(xcore.xr13c0.qb) v(xcore.xr13c1.q) v(xcore.xr13c1.qb) v(xcore.xr13c2.q) v(xcore.xr13c2.qb) v(xcore.xr13c3.q) v(xcore.xr13c3.qb) v(xcore.xr13c4.q) v(xcore.xr13c4.qb) v(xcore.xr13c5.q) v(xcore.xr13c5.qb) v(xcore.xr13c6.q) v(xcore.xr13c6.qb) v(xcore.xr13c7.q) v(xcore.xr13c7.qb) v(xcore.xr13c8.q) v(xcore.xr13c8.qb) v(xcore.xr13c9.q) v(xcore.xr13c9.qb) v(xcore.xr13c10.q) v(xcore.xr13c10.qb) v(xcore.xr13c11.q) v(xcore.xr13c11.qb) v(xcore.xr13c12.q) v(xcore.xr13c12.qb) v(xcore.xr13c13.q) v(xcore.xr13c13.qb) v(xcore.xr13c14.q) v(xcore.xr13c14.qb) v(xcore.xr13c15.q) v(xcore.xr13c15.qb) v(xcore.xr14c0.q) v(xcore.xr14c0.qb) v(xcore.xr14c1.q) v(xcore.xr14c1.qb) v(xcore.xr14c2.q) v(xcore.xr14c2.qb) v(xcore.xr14c3.q) v(xcore.xr14c3.qb) v(xcore.xr14c4.q) v(xcore.xr14c4.qb) v(xcore.xr14c5.q) v(xcore.xr14c5.qb) v(xcore.xr14c6.q) v(xcore.xr14c6.qb) v(xcore.xr14c7.q) v(xcore.xr14c7.qb) v(xcore.xr14c8.q) v(xcore.xr14c8.qb) v(xcore.xr14c9.q) v(xcore.xr14c9.qb) v(xcore.xr14c10.q) v(xcore.xr14c10.qb) v(xcore.xr14c11.q) v(xcore.xr14c11.qb) v(xcore.xr14c12.q) v(xcore.xr14c12.qb) v(xcore.xr14c13.q) v(xcore.xr14c13.qb) v(xcore.xr14c14.q) v(xcore.xr14c14.qb) v(xcore.xr14c15.q) v(xcore.xr14c15.qb) v(xcore.xr15c0.q) v(xcore.xr15c0.qb) v(xcore.xr15c1.q) v(xcore.xr15c1.qb) v(xcore.xr15c2.q) v(xcore.xr15c2.qb) v(xcore.xr15c3.q) v(xcore.xr15c3.qb) v(xcore.xr15c4.q) v(xcore.xr15c4.qb) v(xcore.xr15c5.q) v(xcore.xr15c5.qb) v(xcore.xr15c6.q) v(xcore.xr15c6.qb) v(xcore.xr15c7.q) v(xcore.xr15c7.qb) v(xcore.xr15c8.q) v(xcore.xr15c8.qb) v(xcore.xr15c9.q) v(xcore.xr15c9.qb) v(xcore.xr15c10.q) v(xcore.xr15c10.qb) v(xcore.xr15c11.q) v(xcore.xr15c11.qb) v(xcore.xr15c12.q) v(xcore.xr15c12.qb) v(xcore.xr15c13.q) v(xcore.xr15c13.qb) v(xcore.xr15c14.q) v(xcore.xr15c14.qb) v(xcore.xr15c15.q) v(xcore.xr15c15.qb)
.endc
.end
