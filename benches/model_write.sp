lorgate model: write time of one row, with its row supply lowered and without
* By hand: `signoff sim signoff/lorgate.toml model --corner slow --out RUN` leaves the copy of this
* deck that it ran, with the corner's models and cells, in RUN/spec/model/slow/write/deck.sp. Rerun
* it in that folder with `SPICE_USERINIT_DIR=RUN/spice ngspice -b deck.sp`.
* Row 0 of the core is written through rowdec and colio twice, 10 ns apart: first 0xAAAA with WA
* lowering VDDR0 as the macro does, then the checkerboard 0x5555 back with WA held low.

* KLU at reltol 1e-3, as the read bench runs the macro. At slow a write of the row then took
* 82 s of CPU against about 3.5 minutes at 1e-4, and its write time moved by 0.2 %.
.options reltol=1e-3 klu

vsup vdd 0 {vdd}
vlow low 0 0

* phase 0 from 0.75 ns: precharge and WA; phase 1 from 3.25 ns: WL and WEN; WA off in the middle
* of phase 2. The second write's phase 0 starts at 10.75 ns, and it never raises WAEN.
vpre s_pre 0 pwl(0 0 3.25n 0 3.3n {vdd} 8.25n {vdd} 8.3n 0 13.25n 0 13.3n {vdd})
vwaen s_waen 0 pwl(0 0 0.8n 0 0.85n {vdd} 7n {vdd} 7.05n 0)
vwlen s_wlen 0 pwl(0 0 3.25n 0 3.3n {vdd} 5.75n {vdd} 5.8n 0 13.25n 0 13.3n {vdd} 15.75n {vdd} 15.8n 0)
vwen s_wen 0 pwl(0 0 3.25n 0 3.3n {vdd} 5.75n {vdd} 5.8n 0 13.25n 0 13.3n {vdd} 15.75n {vdd} 15.8n 0)
vdata s_data 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
vdata_n s_data_n 0 pwl(0 0 9n 0 9.05n {vdd})
xspre pre_n_seq s_pre vdd 0 sg13g2_buf_1
xswaen waen s_waen vdd 0 sg13g2_buf_1
xswlen wlen s_wlen vdd 0 sg13g2_buf_1
xswen wen_seq s_wen vdd 0 sg13g2_buf_1
xsdata data s_data vdd 0 sg13g2_buf_1
xsdata_n data_n s_data_n vdd 0 sg13g2_buf_1

* the macro's column buffers
xbpre_n pre_n pre_n_seq vdd 0 sg13g2_buf_8
xbwen wen wen_seq vdd 0 sg13g2_buf_8

* rowdec on address 0 with RDONE_N high, so its replica row driver runs unloaded
xdec low low low low wlen vdd waen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 rwl vdd 0 rowdec

* the core, rows 1 to 15 holding the checkerboard and row 0 its complement
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 vddh vdd 0 core
* the array header on, as in every access
xah low vddh vdd arrayhead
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

* columns, each data buffer on the net of its bit of 0xAAAA
xcol0 bl0 blb0 pre_n wen d0 vdd 0 colio
cpre_n0 pre_n 0 {wire_column}
cwen0 wen 0 {wire_column}
xbd0 d0 data_n vdd 0 sg13g2_buf_1
xcol1 bl1 blb1 pre_n wen d1 vdd 0 colio
cpre_n1 pre_n 0 {wire_column}
cwen1 wen 0 {wire_column}
xbd1 d1 data vdd 0 sg13g2_buf_1
xcol2 bl2 blb2 pre_n wen d2 vdd 0 colio
cpre_n2 pre_n 0 {wire_column}
cwen2 wen 0 {wire_column}
xbd2 d2 data_n vdd 0 sg13g2_buf_1
xcol3 bl3 blb3 pre_n wen d3 vdd 0 colio
cpre_n3 pre_n 0 {wire_column}
cwen3 wen 0 {wire_column}
xbd3 d3 data vdd 0 sg13g2_buf_1
xcol4 bl4 blb4 pre_n wen d4 vdd 0 colio
cpre_n4 pre_n 0 {wire_column}
cwen4 wen 0 {wire_column}
xbd4 d4 data_n vdd 0 sg13g2_buf_1
xcol5 bl5 blb5 pre_n wen d5 vdd 0 colio
cpre_n5 pre_n 0 {wire_column}
cwen5 wen 0 {wire_column}
xbd5 d5 data vdd 0 sg13g2_buf_1
xcol6 bl6 blb6 pre_n wen d6 vdd 0 colio
cpre_n6 pre_n 0 {wire_column}
cwen6 wen 0 {wire_column}
xbd6 d6 data_n vdd 0 sg13g2_buf_1
xcol7 bl7 blb7 pre_n wen d7 vdd 0 colio
cpre_n7 pre_n 0 {wire_column}
cwen7 wen 0 {wire_column}
xbd7 d7 data vdd 0 sg13g2_buf_1
xcol8 bl8 blb8 pre_n wen d8 vdd 0 colio
cpre_n8 pre_n 0 {wire_column}
cwen8 wen 0 {wire_column}
xbd8 d8 data_n vdd 0 sg13g2_buf_1
xcol9 bl9 blb9 pre_n wen d9 vdd 0 colio
cpre_n9 pre_n 0 {wire_column}
cwen9 wen 0 {wire_column}
xbd9 d9 data vdd 0 sg13g2_buf_1
xcol10 bl10 blb10 pre_n wen d10 vdd 0 colio
cpre_n10 pre_n 0 {wire_column}
cwen10 wen 0 {wire_column}
xbd10 d10 data_n vdd 0 sg13g2_buf_1
xcol11 bl11 blb11 pre_n wen d11 vdd 0 colio
cpre_n11 pre_n 0 {wire_column}
cwen11 wen 0 {wire_column}
xbd11 d11 data vdd 0 sg13g2_buf_1
xcol12 bl12 blb12 pre_n wen d12 vdd 0 colio
cpre_n12 pre_n 0 {wire_column}
cwen12 wen 0 {wire_column}
xbd12 d12 data_n vdd 0 sg13g2_buf_1
xcol13 bl13 blb13 pre_n wen d13 vdd 0 colio
cpre_n13 pre_n 0 {wire_column}
cwen13 wen 0 {wire_column}
xbd13 d13 data vdd 0 sg13g2_buf_1
xcol14 bl14 blb14 pre_n wen d14 vdd 0 colio
cpre_n14 pre_n 0 {wire_column}
cwen14 wen 0 {wire_column}
xbd14 d14 data_n vdd 0 sg13g2_buf_1
xcol15 bl15 blb15 pre_n wen d15 vdd 0 colio
cpre_n15 pre_n 0 {wire_column}
cwen15 wen 0 {wire_column}
xbd15 d15 data vdd 0 sg13g2_buf_1
.ic v(xcore.xr0c0_q)={vdd} v(xcore.xr0c0_qb)=0 v(xcore.xr0c1_q)=0 v(xcore.xr0c1_qb)={vdd} v(xcore.xr0c2_q)={vdd} v(xcore.xr0c2_qb)=0 v(xcore.xr0c3_q)=0 v(xcore.xr0c3_qb)={vdd} v(xcore.xr0c4_q)={vdd} v(xcore.xr0c4_qb)=0 v(xcore.xr0c5_q)=0 v(xcore.xr0c5_qb)={vdd} v(xcore.xr0c6_q)={vdd} v(xcore.xr0c6_qb)=0 v(xcore.xr0c7_q)=0 v(xcore.xr0c7_qb)={vdd} v(xcore.xr0c8_q)={vdd} v(xcore.xr0c8_qb)=0 v(xcore.xr0c9_q)=0 v(xcore.xr0c9_qb)={vdd} v(xcore.xr0c10_q)={vdd} v(xcore.xr0c10_qb)=0 v(xcore.xr0c11_q)=0 v(xcore.xr0c11_qb)={vdd} v(xcore.xr0c12_q)={vdd} v(xcore.xr0c12_qb)=0 v(xcore.xr0c13_q)=0 v(xcore.xr0c13_qb)={vdd} v(xcore.xr0c14_q)={vdd} v(xcore.xr0c14_qb)=0 v(xcore.xr0c15_q)=0 v(xcore.xr0c15_qb)={vdd}

.control
tran 20p 15n
* Measured in lorgate.model: 36 meas statements on the flat extracted core took about 190 s of a
* 280 s run, and the table takes seconds.
set wr_singlescale
set wr_vecnames
wrdata write.txt v(vdd) v(wa0) v(wl0) v(wen) v(xcore.vddr0)
+ v(xcore.xr0c0_q) v(xcore.xr0c0_qb) v(xcore.xr0c1_q) v(xcore.xr0c1_qb) v(xcore.xr0c2_q) v(xcore.xr0c2_qb) v(xcore.xr0c3_q) v(xcore.xr0c3_qb) v(xcore.xr0c4_q) v(xcore.xr0c4_qb) v(xcore.xr0c5_q) v(xcore.xr0c5_qb) v(xcore.xr0c6_q) v(xcore.xr0c6_qb) v(xcore.xr0c7_q) v(xcore.xr0c7_qb) v(xcore.xr0c8_q) v(xcore.xr0c8_qb) v(xcore.xr0c9_q) v(xcore.xr0c9_qb) v(xcore.xr0c10_q) v(xcore.xr0c10_qb) v(xcore.xr0c11_q) v(xcore.xr0c11_qb) v(xcore.xr0c12_q) v(xcore.xr0c12_qb) v(xcore.xr0c13_q) v(xcore.xr0c13_qb) v(xcore.xr0c14_q) v(xcore.xr0c14_qb) v(xcore.xr0c15_q) v(xcore.xr0c15_qb)
.endc
.end
