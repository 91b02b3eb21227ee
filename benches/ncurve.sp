* ncurve: write-trip current of one bitcell from N-curves, plain and with the row supply lowered
* by the row supply itself. A write of the cell under test gives the level of VDDR 2.5 ns after WA
* rises, with the row's other 15 cells and its wire on VDDR. The assisted N-curve is then a DC sweep
* with VDDR held at that level of the same sample, and the plain one a DC sweep with VDDR at VDD.

vdd vdd 0 {vdd}

* wordline-assist driver and the row: the cell under test, 15 more cells and the row wire
* (22.5 fF, the extracted VDDR wire of a row of the drawn core)
vwa wain 0 pwl(0 0 0.1n 0 0.15n {vdd})
xwabuf wa wain vdd 0 sg13g2_buf_4
xsupply wa vddrs vdd vdd 0 rowsupply
cwire vddr 0 22.5f
* the row supply drives the row in the write; in the assisted sweep a source holds VDDR at the level
* that the write reached, and the row supply is cut off
.param rs=1m rf=1e15 vlevel=0
rsupply vddrs vddr r={rs}
rhold vddr fvddr r={rf}
vlevel fvddr 0 {vlevel}

* cell under test: BL at 0 V, BLB at VDD. Its wordline rises with WA in the write of the first
* transient and is high from the start in the sweeps.
.param wl0=0
vwl wlin 0 pwl(0 {wl0} 0.1n {wl0} 0.15n {vdd})
xwlbuf wl wlin vdd 0 sg13g2_buf_4
xcut 0 vdd wl vddr vdd 0 xcut_q xcut_qb bitcell
xc1 vdd vdd 0 vddr vdd 0 xc1_q xc1_qb bitcell
xc2 vdd vdd 0 vddr vdd 0 xc2_q xc2_qb bitcell
xc3 vdd vdd 0 vddr vdd 0 xc3_q xc3_qb bitcell
xc4 vdd vdd 0 vddr vdd 0 xc4_q xc4_qb bitcell
xc5 vdd vdd 0 vddr vdd 0 xc5_q xc5_qb bitcell
xc6 vdd vdd 0 vddr vdd 0 xc6_q xc6_qb bitcell
xc7 vdd vdd 0 vddr vdd 0 xc7_q xc7_qb bitcell
xc8 vdd vdd 0 vddr vdd 0 xc8_q xc8_qb bitcell
xc9 vdd vdd 0 vddr vdd 0 xc9_q xc9_qb bitcell
xc10 vdd vdd 0 vddr vdd 0 xc10_q xc10_qb bitcell
xc11 vdd vdd 0 vddr vdd 0 xc11_q xc11_qb bitcell
xc12 vdd vdd 0 vddr vdd 0 xc12_q xc12_qb bitcell
xc13 vdd vdd 0 vddr vdd 0 xc13_q xc13_qb bitcell
xc14 vdd vdd 0 vddr vdd 0 xc14_q xc14_qb bitcell
xc15 vdd vdd 0 vddr vdd 0 xc15_q xc15_qb bitcell
* a nodeset, not an .ic: an .ic would hold q against its source at each sweep point
.nodeset v(xcut_q)={vdd} v(xcut_qb)=0
.ic v(xc1_q)=0 v(xc1_qb)={vdd} v(xc2_q)={vdd} v(xc2_qb)=0 v(xc3_q)=0 v(xc3_qb)={vdd}
.ic v(xc4_q)={vdd} v(xc4_qb)=0 v(xc5_q)=0 v(xc5_qb)={vdd} v(xc6_q)={vdd} v(xc6_qb)=0
.ic v(xc7_q)=0 v(xc7_qb)={vdd} v(xc8_q)={vdd} v(xc8_qb)=0 v(xc9_q)=0 v(xc9_qb)={vdd}
.ic v(xc10_q)={vdd} v(xc10_qb)=0 v(xc11_q)=0 v(xc11_qb)={vdd} v(xc12_q)={vdd} v(xc12_qb)=0
.ic v(xc13_q)=0 v(xc13_qb)={vdd} v(xc14_q)={vdd} v(xc14_qb)=0 v(xc15_q)=0 v(xc15_qb)={vdd}

* sweep path, open through the write: q from its source
.param rq=1e15
rforce xcut_q fq r={rq}
vq fq 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a write of the cell under test: the level of VDDR 2.5 ns after WA rises
save v(vdd) v(wa) v(vddr)
tran 10p 3.5n
let supply = v(vdd)[0]
let half = supply / 2
set top = $&supply
meas tran twa when v(wa)=$&half rise=1
let tlevel = twa + 2.5n
set tlevel = $&tlevel
meas tran level find v(vddr) at=$tlevel
set level = $&level
wrdata ncurve_tran.txt v(wa) v(vddr)

* no assist: a DC sweep with WA low, so the header holds VDDR at VDD
alterparam wl0 = $top
alterparam rq = 1m
reset
save v(xcut_q) v(xcut_qb) i(vq) v(vddr)
dc vq 0 $top 2m
wrdata ncurve_plain.txt v(xcut_q) v(xcut_qb) i(vq) v(vddr)

* assist: the same sweep with WL high and VDDR held at the write's level
alterparam vlevel = $level
alterparam rs = 1e15
alterparam rf = 1m
reset
save v(xcut_q) v(xcut_qb) i(vq) v(vddr)
dc vq 0 $top 2m
wrdata ncurve_assist.txt v(xcut_q) v(xcut_qb) i(vq) v(vddr)
.endc
.end
