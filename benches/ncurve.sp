* ncurve: write-trip current of one bitcell from N-curves, plain and with the row supply lowered

vdd vdd 0 {vdd}

* wordline-assist driver and the row: the cell under test, 15 more cells and the row wire
vwa wain 0 pwl(0 0 0.5n 0 0.55n {vdd})
xwabuf wa wain vdd 0 sg13g2_buf_4
xsupply wa vddr vdd 0 rowsupply
cwire vddr 0 7.2f

* cell under test: BL at 0 V, BLB at VDD, its wordline low through the transient and at VDD
* for the sweeps
.param wlen=0
vwl wlin 0 {wlen}
xwlbuf wl wlin vdd 0 sg13g2_buf_4
xcut 0 vdd wl vddr vdd 0 bitcell

xc1 vdd vdd 0 vddr vdd 0 bitcell
xc2 vdd vdd 0 vddr vdd 0 bitcell
xc3 vdd vdd 0 vddr vdd 0 bitcell
xc4 vdd vdd 0 vddr vdd 0 bitcell
xc5 vdd vdd 0 vddr vdd 0 bitcell
xc6 vdd vdd 0 vddr vdd 0 bitcell
xc7 vdd vdd 0 vddr vdd 0 bitcell
xc8 vdd vdd 0 vddr vdd 0 bitcell
xc9 vdd vdd 0 vddr vdd 0 bitcell
xc10 vdd vdd 0 vddr vdd 0 bitcell
xc11 vdd vdd 0 vddr vdd 0 bitcell
xc12 vdd vdd 0 vddr vdd 0 bitcell
xc13 vdd vdd 0 vddr vdd 0 bitcell
xc14 vdd vdd 0 vddr vdd 0 bitcell
xc15 vdd vdd 0 vddr vdd 0 bitcell

.ic v(xcut.q)={vdd} v(xcut.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

* sweep paths, open through the transient: q from its source, VDDR held at the lowered level
.param rq=1e15 rassist=1e15 lowered=0
rforce xcut.q fq r={rq}
vq fq 0 0
rhold vddr fassist r={rassist}
vassist fassist 0 {lowered}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(wa) v(vddr)
tran 10p 3.5n
let supply = v(vdd)[0]
let half = supply / 2
set top = $&supply
meas tran twa when v(wa)=$&half rise=1
let tlevel = twa + 2.5n
meas tran lowered find v(vddr) at=$&tlevel
set lowered = $&lowered
wrdata ncurve_tran.txt v(wa) v(vddr)

* no assist: WA low, so the header holds VDDR at VDD
alterparam wlen = $top
alterparam rq = 1m
reset
save v(xcut.q) v(xcut.qb) i(vq) v(vddr)
dc vq 0 $top 2m
wrdata ncurve_plain.txt v(xcut.q) v(xcut.qb) i(vq) v(vddr)

* assist: VDDR at the level of the transient
alterparam rassist = 1m
alterparam lowered = $lowered
reset
save v(xcut.q) v(xcut.qb) i(vq) v(vddr)
dc vq 0 $top 2m
wrdata ncurve_assist.txt v(xcut.q) v(xcut.qb) i(vq) v(vddr)
.endc
.end
