* cellrw: one column writes 0 and 1 into a cell and reads each back through colio and sa

vdd vdd 0 {vdd}

* controls through kit buffers, one access every 10 ns: write 0, read, write 1, read
* Phase-1 edges at 3.95, 13.95, 23.95 and 33.95 ns. A write's wordline spans phase 1. A read's
* wordline is on for longer than the macro's longest, at slow: 1.23 ns at 50 % in the read bench on
* the extracted core, 1.27 ns here at fs_hot. SAE rises through 10 % 0.14 ns after the wordline
* falls through 10 % (at fs_hot), inside the macro's least spacing of 0.16 ns, at fast. WA spans a
* write from the phase-0 edge to the middle of phase 2, as WAEN does.
vpre pren_in 0 pwl(0 0 3.9n 0 3.95n {vdd} 8.9n {vdd} 8.95n 0 13.9n 0 13.95n {vdd} 18.9n {vdd} 18.95n 0 23.9n 0 23.95n {vdd} 28.9n {vdd} 28.95n 0 33.9n 0 33.95n {vdd} 38.9n {vdd} 38.95n 0)
vwl wl_in 0 pwl(0 0 3.9n 0 3.95n {vdd} 6.4n {vdd} 6.45n 0 14.885n 0 14.935n {vdd} 16.165n {vdd} 16.215n 0 23.9n 0 23.95n {vdd} 26.4n {vdd} 26.45n 0 34.885n 0 34.935n {vdd} 36.165n {vdd} 36.215n 0)
vwa wa_in 0 pwl(0 0 1.4n 0 1.45n {vdd} 7.65n {vdd} 7.7n 0 21.4n 0 21.45n {vdd} 27.65n {vdd} 27.7n 0)
vwen wen_in 0 pwl(0 0 3.9n 0 3.95n {vdd} 6.4n {vdd} 6.45n 0 23.9n 0 23.95n {vdd} 26.4n {vdd} 26.45n 0)
vsae sae_in 0 pwl(0 0 16.365n 0 16.415n {vdd} 18.9n {vdd} 18.95n 0 36.365n 0 36.415n {vdd} 38.9n {vdd} 38.95n 0)
vd d_in 0 pwl(0 0 19.5n 0 19.55n {vdd})
xbpre pre_n pren_in vdd 0 sg13g2_buf_4
xbwl wl wl_in vdd 0 sg13g2_buf_4
xbwa wa wa_in vdd 0 sg13g2_buf_4
xbwen wen wen_in vdd 0 sg13g2_buf_4
xbsae sae sae_in vdd 0 sg13g2_buf_4
xbd d d_in vdd 0 sg13g2_buf_1

* the row of the cell under test: its rowsupply, 15 more cells on VDDR and the row wire
* (wire of a row and of a column as extracted from the drawn core)
xsupply wa vddr vdd vdd 0 rowsupply
xcut bl blb wl vddr vdd 0 xcut_q xcut_qb bitcell
cwirewl wl 0 18.8f
cwirevddr vddr 0 22.5f
xrow1 rbl1 rblb1 0 vddr vdd 0 xrow1_q xrow1_qb bitcell
xrow2 rbl2 rblb2 0 vddr vdd 0 xrow2_q xrow2_qb bitcell
xrow3 rbl3 rblb3 0 vddr vdd 0 xrow3_q xrow3_qb bitcell
xrow4 rbl4 rblb4 0 vddr vdd 0 xrow4_q xrow4_qb bitcell
xrow5 rbl5 rblb5 0 vddr vdd 0 xrow5_q xrow5_qb bitcell
xrow6 rbl6 rblb6 0 vddr vdd 0 xrow6_q xrow6_qb bitcell
xrow7 rbl7 rblb7 0 vddr vdd 0 xrow7_q xrow7_qb bitcell
xrow8 rbl8 rblb8 0 vddr vdd 0 xrow8_q xrow8_qb bitcell
xrow9 rbl9 rblb9 0 vddr vdd 0 xrow9_q xrow9_qb bitcell
xrow10 rbl10 rblb10 0 vddr vdd 0 xrow10_q xrow10_qb bitcell
xrow11 rbl11 rblb11 0 vddr vdd 0 xrow11_q xrow11_qb bitcell
xrow12 rbl12 rblb12 0 vddr vdd 0 xrow12_q xrow12_qb bitcell
xrow13 rbl13 rblb13 0 vddr vdd 0 xrow13_q xrow13_qb bitcell
xrow14 rbl14 rblb14 0 vddr vdd 0 xrow14_q xrow14_qb bitcell
xrow15 rbl15 rblb15 0 vddr vdd 0 xrow15_q xrow15_qb bitcell
* the column: 15 cells of other rows, each row supply held at VDD, and the bitline wire
xheld 0 vddrc vdd vdd 0 rowsupply
xcol1 bl blb 0 vddrc vdd 0 xcol1_q xcol1_qb bitcell
xcol2 bl blb 0 vddrc vdd 0 xcol2_q xcol2_qb bitcell
xcol3 bl blb 0 vddrc vdd 0 xcol3_q xcol3_qb bitcell
xcol4 bl blb 0 vddrc vdd 0 xcol4_q xcol4_qb bitcell
xcol5 bl blb 0 vddrc vdd 0 xcol5_q xcol5_qb bitcell
xcol6 bl blb 0 vddrc vdd 0 xcol6_q xcol6_qb bitcell
xcol7 bl blb 0 vddrc vdd 0 xcol7_q xcol7_qb bitcell
xcol8 bl blb 0 vddrc vdd 0 xcol8_q xcol8_qb bitcell
xcol9 bl blb 0 vddrc vdd 0 xcol9_q xcol9_qb bitcell
xcol10 bl blb 0 vddrc vdd 0 xcol10_q xcol10_qb bitcell
xcol11 bl blb 0 vddrc vdd 0 xcol11_q xcol11_qb bitcell
xcol12 bl blb 0 vddrc vdd 0 xcol12_q xcol12_qb bitcell
xcol13 bl blb 0 vddrc vdd 0 xcol13_q xcol13_qb bitcell
xcol14 bl blb 0 vddrc vdd 0 xcol14_q xcol14_qb bitcell
xcol15 bl blb 0 vddrc vdd 0 xcol15_q xcol15_qb bitcell
cwirebl bl 0 8.9f
cwireblb blb 0 8.9f

xio bl blb pre_n wen d vdd 0 colio
xsa bl blb sae dout vdd 0 sa
xload dload dout vdd 0 sg13g2_buf_1

* the cell under test holds 1 and Q starts at 1, so every access must move something
.ic v(xcut_q)={vdd} v(xcut_qb)=0 v(dout)={vdd} v(xsa.qbint)=0 v(xrow1_q)={vdd} v(xrow1_qb)=0 v(xrow2_q)=0 v(xrow2_qb)={vdd}
.ic v(xrow3_q)={vdd} v(xrow3_qb)=0 v(xrow4_q)=0 v(xrow4_qb)={vdd} v(xrow5_q)={vdd} v(xrow5_qb)=0 v(xrow6_q)=0 v(xrow6_qb)={vdd}
.ic v(xrow7_q)={vdd} v(xrow7_qb)=0 v(xrow8_q)=0 v(xrow8_qb)={vdd} v(xrow9_q)={vdd} v(xrow9_qb)=0 v(xrow10_q)=0 v(xrow10_qb)={vdd}
.ic v(xrow11_q)={vdd} v(xrow11_qb)=0 v(xrow12_q)=0 v(xrow12_qb)={vdd} v(xrow13_q)={vdd} v(xrow13_qb)=0 v(xrow14_q)=0 v(xrow14_qb)={vdd}
.ic v(xrow15_q)={vdd} v(xrow15_qb)=0 v(xcol1_q)={vdd} v(xcol1_qb)=0 v(xcol2_q)=0 v(xcol2_qb)={vdd} v(xcol3_q)={vdd} v(xcol3_qb)=0
.ic v(xcol4_q)=0 v(xcol4_qb)={vdd} v(xcol5_q)={vdd} v(xcol5_qb)=0 v(xcol6_q)=0 v(xcol6_qb)={vdd} v(xcol7_q)={vdd} v(xcol7_qb)=0
.ic v(xcol8_q)=0 v(xcol8_qb)={vdd} v(xcol9_q)={vdd} v(xcol9_qb)=0 v(xcol10_q)=0 v(xcol10_qb)={vdd} v(xcol11_q)={vdd} v(xcol11_qb)=0
.ic v(xcol12_q)=0 v(xcol12_qb)={vdd} v(xcol13_q)={vdd} v(xcol13_qb)=0 v(xcol14_q)=0 v(xcol14_qb)={vdd} v(xcol15_q)={vdd} v(xcol15_qb)=0

.control
set wr_singlescale
set wr_vecnames
* A 0.1 ns step ceiling: the edges still set the step, and a 10 ps ceiling took twice the time
* for the same figures (design review, run time).
save v(vdd) v(xcut_q) v(xcut_qb) v(bl) v(blb) v(wa) v(sae) v(dout) v(vddr) v(wl)
tran 100p 41n
wrdata cellrw.txt v(vdd) v(xcut_q) v(xcut_qb) v(bl) v(blb) v(wa) v(sae) v(dout) v(vddr) v(wl)
.endc
.end
