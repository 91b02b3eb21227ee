* butterfly: read static noise margin of one bitcell, WL, BL and BLB at VDD

vdd vdd 0 {vdd}
xsupply 0 vddr vdd vdd 0 rowsupply
xcell vdd vdd vdd vddr vdd 0 xcell_q xcell_qb bitcell
* forcing paths: one side at a time is tied to its sweep source, the other is left open
.param rq=1m rqb=1e15
rforceq xcell_q fq r={rq}
rforceqb xcell_qb fqb r={rqb}
vq fq 0 0
vqb fqb 0 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = $&supply
dc vq 0 $top 2m
wrdata butterfly_q.txt v(xcell_q) v(xcell_qb)
alterparam rq=1e15
alterparam rqb=1m
reset
dc vqb 0 $top 2m
wrdata butterfly_qb.txt v(xcell_q) v(xcell_qb)
.endc
.end
