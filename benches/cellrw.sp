* cellrw: one column writes 0 and 1 into a cell and reads each back through colio and sa

vdd vdd 0 {vdd}

* controls through kit buffers, one access every 10 ns: write 0, read, write 1, read
vpre pren_in 0 pwl(0 0 3.9n 0 3.95n {vdd} 8.9n {vdd} 8.95n 0 13.9n 0 13.95n {vdd} 18.9n {vdd} 18.95n 0 23.9n 0 23.95n {vdd} 28.9n {vdd} 28.95n 0 33.9n 0 33.95n {vdd} 38.9n {vdd} 38.95n 0)
vwl wl_in 0 pwl(0 0 3.9n 0 3.95n {vdd} 6.4n {vdd} 6.45n 0 13.9n 0 13.95n {vdd} 16.4n {vdd} 16.45n 0 23.9n 0 23.95n {vdd} 26.4n {vdd} 26.45n 0 33.9n 0 33.95n {vdd} 36.4n {vdd} 36.45n 0)
vwa wa_in 0 pwl(0 0 1.4n 0 1.45n {vdd} 6.9n {vdd} 6.95n 0 21.4n 0 21.45n {vdd} 26.9n {vdd} 26.95n 0)
vwen wen_in 0 pwl(0 0 3.9n 0 3.95n {vdd} 6.4n {vdd} 6.45n 0 23.9n 0 23.95n {vdd} 26.4n {vdd} 26.45n 0)
vsae sae_in 0 pwl(0 0 16.5n 0 16.55n {vdd} 18.9n {vdd} 18.95n 0 36.5n 0 36.55n {vdd} 38.9n {vdd} 38.95n 0)
vd d_in 0 pwl(0 0 19.5n 0 19.55n {vdd})
xbpre pre_n pren_in vdd 0 sg13g2_buf_4
xbwl wl wl_in vdd 0 sg13g2_buf_4
xbwa wa wa_in vdd 0 sg13g2_buf_4
xbwen wen wen_in vdd 0 sg13g2_buf_4
xbsae sae sae_in vdd 0 sg13g2_buf_4
xbd d d_in vdd 0 sg13g2_buf_1

* the row of the cell under test: its rowsupply, 15 more cells on VDDR and the row wire
xsupply wa vddr vdd 0 rowsupply
xcut bl blb wl vddr vdd 0 bitcell
cwirewl wl 0 8.3f
cwirevddr vddr 0 7.2f
xrow1 rbl1 rblb1 0 vddr vdd 0 bitcell
xrow2 rbl2 rblb2 0 vddr vdd 0 bitcell
xrow3 rbl3 rblb3 0 vddr vdd 0 bitcell
xrow4 rbl4 rblb4 0 vddr vdd 0 bitcell
xrow5 rbl5 rblb5 0 vddr vdd 0 bitcell
xrow6 rbl6 rblb6 0 vddr vdd 0 bitcell
xrow7 rbl7 rblb7 0 vddr vdd 0 bitcell
xrow8 rbl8 rblb8 0 vddr vdd 0 bitcell
xrow9 rbl9 rblb9 0 vddr vdd 0 bitcell
xrow10 rbl10 rblb10 0 vddr vdd 0 bitcell
xrow11 rbl11 rblb11 0 vddr vdd 0 bitcell
xrow12 rbl12 rblb12 0 vddr vdd 0 bitcell
xrow13 rbl13 rblb13 0 vddr vdd 0 bitcell
xrow14 rbl14 rblb14 0 vddr vdd 0 bitcell
xrow15 rbl15 rblb15 0 vddr vdd 0 bitcell

* the column: 15 cells of other rows, each row supply held at VDD, and the bitline wire
xheld 0 vddh vdd 0 rowsupply
xcol1 bl blb 0 vddh vdd 0 bitcell
xcol2 bl blb 0 vddh vdd 0 bitcell
xcol3 bl blb 0 vddh vdd 0 bitcell
xcol4 bl blb 0 vddh vdd 0 bitcell
xcol5 bl blb 0 vddh vdd 0 bitcell
xcol6 bl blb 0 vddh vdd 0 bitcell
xcol7 bl blb 0 vddh vdd 0 bitcell
xcol8 bl blb 0 vddh vdd 0 bitcell
xcol9 bl blb 0 vddh vdd 0 bitcell
xcol10 bl blb 0 vddh vdd 0 bitcell
xcol11 bl blb 0 vddh vdd 0 bitcell
xcol12 bl blb 0 vddh vdd 0 bitcell
xcol13 bl blb 0 vddh vdd 0 bitcell
xcol14 bl blb 0 vddh vdd 0 bitcell
xcol15 bl blb 0 vddh vdd 0 bitcell
cwirebl bl 0 5.8f
cwireblb blb 0 5.8f

xio bl blb pre_n wen d vdd 0 colio
xsa bl blb sae dout vdd 0 sa
xload dload dout vdd 0 sg13g2_buf_1

* the cell under test holds 1 and Q starts at 1, so every access must move something
.ic v(xcut.q)={vdd} v(xcut.qb)=0 v(dout)={vdd} v(xsa.qbint)=0 v(xrow1.q)={vdd} v(xrow1.qb)=0 v(xrow2.q)=0 v(xrow2.qb)={vdd}
.ic v(xrow3.q)={vdd} v(xrow3.qb)=0 v(xrow4.q)=0 v(xrow4.qb)={vdd} v(xrow5.q)={vdd} v(xrow5.qb)=0 v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0 v(xrow8.q)=0 v(xrow8.qb)={vdd} v(xrow9.q)={vdd} v(xrow9.qb)=0 v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xrow11.q)={vdd} v(xrow11.qb)=0 v(xrow12.q)=0 v(xrow12.qb)={vdd} v(xrow13.q)={vdd} v(xrow13.qb)=0 v(xrow14.q)=0 v(xrow14.qb)={vdd}
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0 v(xcol1.q)={vdd} v(xcol1.qb)=0 v(xcol2.q)=0 v(xcol2.qb)={vdd} v(xcol3.q)={vdd} v(xcol3.qb)=0
.ic v(xcol4.q)=0 v(xcol4.qb)={vdd} v(xcol5.q)={vdd} v(xcol5.qb)=0 v(xcol6.q)=0 v(xcol6.qb)={vdd} v(xcol7.q)={vdd} v(xcol7.qb)=0
.ic v(xcol8.q)=0 v(xcol8.qb)={vdd} v(xcol9.q)={vdd} v(xcol9.qb)=0 v(xcol10.q)=0 v(xcol10.qb)={vdd} v(xcol11.q)={vdd} v(xcol11.qb)=0
.ic v(xcol12.q)=0 v(xcol12.qb)={vdd} v(xcol13.q)={vdd} v(xcol13.qb)=0 v(xcol14.q)=0 v(xcol14.qb)={vdd} v(xcol15.q)={vdd} v(xcol15.qb)=0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xcut.q) v(xcut.qb) v(bl) v(blb) v(wa) v(sae) v(dout) v(vddr)
tran 10p 41n
wrdata cellrw.txt v(vdd) v(xcut.q) v(xcut.qb) v(bl) v(blb) v(wa) v(sae) v(dout) v(vddr)
.endc
.end
