* biashold: hold SNM of one bitcell at the retention bias that its row rests at
* The row at idle: WA and WL low, its header's rail VDDH left to the row as with the array header
* off, and every bitline floating. The array header's own leakage into VDDH, which would raise the
* bias, is left out. A source on VDDR steps it down from VDD with every cell holding its data, and
* the bias is where that source carries no current, the leg feeding exactly what the row leaks. An
* operating point with VDDR floating can land on a cell's unstable midpoint, so the one operating
* point is taken with VDDR held at VDD. The butterfly of the cell under test is then taken with WL low and VDDR held at the bias.

vdd vdd 0 {vdd}
xsupply 0 vddrs vddh vdd 0 rowsupply
cwire vddr 0 22.5f
.param rq=1e15 rqb=1e15 vlevel={vdd}
rsupply vddrs vddr 1m
rhold vddr fvddr 1m
vlevel fvddr 0 {vlevel}

* cell under test, q high, and 15 more cells in alternating states
xcell bl0 blb0 0 vddr vdd 0 xcell_q xcell_qb bitcell
xc1 bl1 blb1 0 vddr vdd 0 xc1_q xc1_qb bitcell
xc2 bl2 blb2 0 vddr vdd 0 xc2_q xc2_qb bitcell
xc3 bl3 blb3 0 vddr vdd 0 xc3_q xc3_qb bitcell
xc4 bl4 blb4 0 vddr vdd 0 xc4_q xc4_qb bitcell
xc5 bl5 blb5 0 vddr vdd 0 xc5_q xc5_qb bitcell
xc6 bl6 blb6 0 vddr vdd 0 xc6_q xc6_qb bitcell
xc7 bl7 blb7 0 vddr vdd 0 xc7_q xc7_qb bitcell
xc8 bl8 blb8 0 vddr vdd 0 xc8_q xc8_qb bitcell
xc9 bl9 blb9 0 vddr vdd 0 xc9_q xc9_qb bitcell
xc10 bl10 blb10 0 vddr vdd 0 xc10_q xc10_qb bitcell
xc11 bl11 blb11 0 vddr vdd 0 xc11_q xc11_qb bitcell
xc12 bl12 blb12 0 vddr vdd 0 xc12_q xc12_qb bitcell
xc13 bl13 blb13 0 vddr vdd 0 xc13_q xc13_qb bitcell
xc14 bl14 blb14 0 vddr vdd 0 xc14_q xc14_qb bitcell
xc15 bl15 blb15 0 vddr vdd 0 xc15_q xc15_qb bitcell
.nodeset v(xcell_q)={vdd} v(xcell_qb)=0
.nodeset v(xc1_q)=0 v(xc1_qb)={vdd} v(xc2_q)={vdd} v(xc2_qb)=0 v(xc3_q)=0 v(xc3_qb)={vdd}
.nodeset v(xc4_q)={vdd} v(xc4_qb)=0 v(xc5_q)=0 v(xc5_qb)={vdd} v(xc6_q)={vdd} v(xc6_qb)=0
.nodeset v(xc7_q)=0 v(xc7_qb)={vdd} v(xc8_q)={vdd} v(xc8_qb)=0 v(xc9_q)=0 v(xc9_qb)={vdd}
.nodeset v(xc10_q)={vdd} v(xc10_qb)=0 v(xc11_q)=0 v(xc11_qb)={vdd} v(xc12_q)={vdd} v(xc12_qb)=0
.nodeset v(xc13_q)=0 v(xc13_qb)={vdd} v(xc14_q)={vdd} v(xc14_qb)=0 v(xc15_q)=0 v(xc15_qb)={vdd}

* forcing paths, open while VDDR steps down
rforceq xcell_q fq r={rq}
rforceqb xcell_qb fqb r={rqb}
vq fq 0 0
vqb fqb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VDDR stepped down from VDD, each point from the last, so every cell keeps the state it has at VDD
op
let supply = v(vdd)
set top = $&supply
dc vlevel $top 0.4 -10m
wrdata biashold_sweep.txt v(vddr) i(vlevel) v(xcell_q) v(xcell_qb) v(xc1_q) v(xc1_qb) v(xc2_q) v(xc2_qb) v(xc3_q) v(xc3_qb) v(xc4_q) v(xc4_qb) v(xc5_q) v(xc5_qb) v(xc6_q) v(xc6_qb) v(xc7_q) v(xc7_qb) v(xc8_q) v(xc8_qb) v(xc9_q) v(xc9_qb) v(xc10_q) v(xc10_qb) v(xc11_q) v(xc11_qb) v(xc12_q) v(xc12_qb) v(xc13_q) v(xc13_qb) v(xc14_q) v(xc14_qb) v(xc15_q) v(xc15_qb)
meas dc bias find v(vddr) when i(vlevel)=0
set level = $&bias

* hold butterfly at that level, q forced and then qb
alter vlevel dc = $level
alter rforceq r = 1m
dc vq 0 $level 4m
wrdata butterfly_q.txt v(xcell_q) v(xcell_qb)
alter rforceq r = 1e15
alter rforceqb r = 1m
dc vqb 0 $level 4m
wrdata butterfly_qb.txt v(xcell_q) v(xcell_qb)
.endc
.end
