* blocks: periphery timing of rowdec, colio and sa

vsup VDD 0 {vdd}

* stimulus through kit buffers
* rowdec: row 0 selected, WLEN high 1 to 3 ns, WAEN high 5 to 8 ns, then VDDR restores
vwlen wlen_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vwaen waen_src 0 pwl(0 0 5n 0 5.05n {vdd} 8n {vdd} 8.05n 0)
xbwlen WLEN wlen_src VDD 0 sg13g2_buf_2
xbwaen WAEN waen_src VDD 0 sg13g2_buf_2
xtielo alo VDD 0 sg13g2_tielo
xbuf_a0 a0 alo VDD 0 sg13g2_buf_1
xbuf_a1 a1 alo VDD 0 sg13g2_buf_1
xbuf_a2 a2 alo VDD 0 sg13g2_buf_1
xbuf_a3 a3 alo VDD 0 sg13g2_buf_1

* RDONE_N held high, as on a write: the replica column that drives it is timed in the read bench
xdec a0 a1 a2 a3 WLEN VDD WAEN wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 rwl VDD 0 rowdec
cwirerwl rwl 0 18.8f

* row 0 load: 16 cells on precharged bitlines, the row's wire (18.8 fF) and its row supply with its
* wire (22.5 fF), as extracted from the drawn core
xr0c0 VDD VDD wl0 vddr0 VDD 0 xr0c0_q xr0c0_qb bitcell
xr0c1 VDD VDD wl0 vddr0 VDD 0 xr0c1_q xr0c1_qb bitcell
xr0c2 VDD VDD wl0 vddr0 VDD 0 xr0c2_q xr0c2_qb bitcell
xr0c3 VDD VDD wl0 vddr0 VDD 0 xr0c3_q xr0c3_qb bitcell
xr0c4 VDD VDD wl0 vddr0 VDD 0 xr0c4_q xr0c4_qb bitcell
xr0c5 VDD VDD wl0 vddr0 VDD 0 xr0c5_q xr0c5_qb bitcell
xr0c6 VDD VDD wl0 vddr0 VDD 0 xr0c6_q xr0c6_qb bitcell
xr0c7 VDD VDD wl0 vddr0 VDD 0 xr0c7_q xr0c7_qb bitcell
xr0c8 VDD VDD wl0 vddr0 VDD 0 xr0c8_q xr0c8_qb bitcell
xr0c9 VDD VDD wl0 vddr0 VDD 0 xr0c9_q xr0c9_qb bitcell
xr0c10 VDD VDD wl0 vddr0 VDD 0 xr0c10_q xr0c10_qb bitcell
xr0c11 VDD VDD wl0 vddr0 VDD 0 xr0c11_q xr0c11_qb bitcell
xr0c12 VDD VDD wl0 vddr0 VDD 0 xr0c12_q xr0c12_qb bitcell
xr0c13 VDD VDD wl0 vddr0 VDD 0 xr0c13_q xr0c13_qb bitcell
xr0c14 VDD VDD wl0 vddr0 VDD 0 xr0c14_q xr0c14_qb bitcell
xr0c15 VDD VDD wl0 vddr0 VDD 0 xr0c15_q xr0c15_qb bitcell
cwl0 wl0 0 18.8f
cvddr0 vddr0 0 22.5f
xrs0 wa0 vddr0 VDD VDD 0 rowsupply

* colio: one column, the written cell on wl_col and 15 idle ones
* PRE_N low 0 to 2 ns, WEN high 3 to 5 ns with D = 0, PRE_N low again 6 to 9 ns
vpre pre_src 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 9n 0 9.05n {vdd})
vwen wen_src 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0)
vwlc wlc_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0)
xbpre pre_n pre_src VDD 0 sg13g2_buf_2
xbwen wen wen_src VDD 0 sg13g2_buf_2
xbwlc wlc wlc_src VDD 0 sg13g2_buf_4
xbd dcol alo VDD 0 sg13g2_buf_1
xcol bl blb pre_n wen dcol VDD 0 colio
xcc0 bl blb wlc VDD VDD 0 xcc0_q xcc0_qb bitcell
xcc1 bl blb 0 VDD VDD 0 xcc1_q xcc1_qb bitcell
xcc2 bl blb 0 VDD VDD 0 xcc2_q xcc2_qb bitcell
xcc3 bl blb 0 VDD VDD 0 xcc3_q xcc3_qb bitcell
xcc4 bl blb 0 VDD VDD 0 xcc4_q xcc4_qb bitcell
xcc5 bl blb 0 VDD VDD 0 xcc5_q xcc5_qb bitcell
xcc6 bl blb 0 VDD VDD 0 xcc6_q xcc6_qb bitcell
xcc7 bl blb 0 VDD VDD 0 xcc7_q xcc7_qb bitcell
xcc8 bl blb 0 VDD VDD 0 xcc8_q xcc8_qb bitcell
xcc9 bl blb 0 VDD VDD 0 xcc9_q xcc9_qb bitcell
xcc10 bl blb 0 VDD VDD 0 xcc10_q xcc10_qb bitcell
xcc11 bl blb 0 VDD VDD 0 xcc11_q xcc11_qb bitcell
xcc12 bl blb 0 VDD VDD 0 xcc12_q xcc12_qb bitcell
xcc13 bl blb 0 VDD VDD 0 xcc13_q xcc13_qb bitcell
xcc14 bl blb 0 VDD VDD 0 xcc14_q xcc14_qb bitcell
xcc15 bl blb 0 VDD VDD 0 xcc15_q xcc15_qb bitcell
* bitline wire taken at 28 fF, so the bitline sits near the 40 fF ceiling of the plan
cbl bl 0 28f
cblb blb 0 28f
xcsa bl blb 0 qcol VDD 0 sa
xcq qcolb qcol VDD 0 sg13g2_inv_1

* sa: bitlines set through precharge-like PMOS switches that open before SAE
* BL high for the first sense (Q = 1), BLB high for the second (Q = 0)
vlbl lvbl 0 pwl(0 {vdd} 4.5n {vdd} 4.6n {vdd-0.3})
vlblb lvblb 0 pwl(0 {vdd-0.3} 4.5n {vdd-0.3} 4.6n {vdd})
vsw sw_src 0 pwl(0 0 1.5n 0 1.55n {vdd} 4.7n {vdd} 4.75n 0 5.5n 0 5.55n {vdd})
vsae sae_src 0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0)
xbsw swn sw_src VDD 0 sg13g2_buf_1
xbsae sae sae_src VDD 0 sg13g2_buf_4
xsbl sbl swn lvbl VDD sg13_lv_pmos w=1u l=0.13u
xsblb sblb swn lvblb VDD sg13_lv_pmos w=1u l=0.13u
csbl sbl 0 35f
csblb sblb 0 35f
xsa sbl sblb sae q VDD 0 sa
xq qb q VDD 0 sg13g2_inv_1

* defined start: the written column cell holds q = 1, the other cells alternate, the latches
* hold Q = 0
.ic v(bl)=0 v(blb)=0 v(xcc0_q)={vdd} v(xcc0_qb)=0
.ic v(q)=0 v(xsa.qbint)={vdd} v(qcol)=0 v(xcsa.qbint)={vdd}
.ic v(xcc1_q)={vdd} v(xcc1_qb)=0 v(xcc2_q)=0 v(xcc2_qb)={vdd} v(xcc3_q)={vdd} v(xcc3_qb)=0
+ v(xcc4_q)=0 v(xcc4_qb)={vdd} v(xcc5_q)={vdd} v(xcc5_qb)=0 v(xcc6_q)=0 v(xcc6_qb)={vdd}
+ v(xcc7_q)={vdd} v(xcc7_qb)=0 v(xcc8_q)=0 v(xcc8_qb)={vdd} v(xcc9_q)={vdd} v(xcc9_qb)=0
+ v(xcc10_q)=0 v(xcc10_qb)={vdd} v(xcc11_q)={vdd} v(xcc11_qb)=0 v(xcc12_q)=0 v(xcc12_qb)={vdd}
+ v(xcc13_q)={vdd} v(xcc13_qb)=0 v(xcc14_q)=0 v(xcc14_qb)={vdd} v(xcc15_q)={vdd} v(xcc15_qb)=0
.ic v(xr0c0_q)=0 v(xr0c0_qb)={vdd} v(xr0c1_q)={vdd} v(xr0c1_qb)=0 v(xr0c2_q)=0 v(xr0c2_qb)={vdd}
+ v(xr0c3_q)={vdd} v(xr0c3_qb)=0 v(xr0c4_q)=0 v(xr0c4_qb)={vdd} v(xr0c5_q)={vdd} v(xr0c5_qb)=0
+ v(xr0c6_q)=0 v(xr0c6_qb)={vdd} v(xr0c7_q)={vdd} v(xr0c7_qb)=0 v(xr0c8_q)=0 v(xr0c8_qb)={vdd}
+ v(xr0c9_q)={vdd} v(xr0c9_qb)=0 v(xr0c10_q)=0 v(xr0c10_qb)={vdd} v(xr0c11_q)={vdd}
+ v(xr0c11_qb)=0 v(xr0c12_q)=0 v(xr0c12_qb)={vdd} v(xr0c13_q)={vdd} v(xr0c13_qb)=0 v(xr0c14_q)=0
+ v(xr0c14_qb)={vdd} v(xr0c15_q)={vdd} v(xr0c15_qb)=0

.control
set num_threads=1
save v(VDD) v(WLEN) v(WAEN) v(wl0) v(wa0) v(vddr0) v(pre_n) v(wen) v(bl) v(sae) v(q) v(xcc0_q) v(xcc0_qb)
tran 2p 11n
let vhalf = 0.5*v(VDD)[0]
let vlow = 0.1*v(VDD)[0]
let vhigh = 0.95*v(VDD)[0]
meas tran wl_delay trig v(WLEN) val=$&vhalf rise=1 targ v(wl0) val=$&vhalf rise=1
meas tran wl_off trig v(WLEN) val=$&vhalf fall=1 targ v(wl0) val=$&vhalf fall=1
meas tran wa_delay trig v(WAEN) val=$&vhalf rise=1 targ v(wa0) val=$&vhalf rise=1
meas tran vddr_2ns find v(vddr0) at=7.5n
meas tran vddr_end find v(vddr0) at=8n
meas tran vddr_back trig v(WAEN) val=$&vhalf fall=1 targ v(vddr0) val=$&vhigh rise=1 td=6n
meas tran sense_q1 trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
meas tran sense_q0 trig v(sae) val=$&vhalf rise=2 targ v(q) val=$&vhalf fall=1
meas tran write_pull trig v(wen) val=$&vhalf rise=1 targ v(bl) val=$&vlow fall=1
meas tran restore trig v(pre_n) val=$&vhalf fall=1 targ v(bl) val=$&vhigh rise=1 td=6n
meas tran cell_q find v(xcc0_q) at=5n
let t_wl_ns = 1e9*wl_delay
let t_wl_off_ns = 1e9*wl_off
let t_wa_ns = 1e9*wa_delay
let vddr_settle_mv = 1000*(vddr_2ns - vddr_end)
let t_vddr_restore_ns = 1e9*vddr_back
let t_sae_q1_ns = 1e9*sense_q1
let t_sae_q0_ns = 1e9*sense_q0
let t_write_ns = 1e9*write_pull
let t_restore_ns = 1e9*restore
let written_q_v = cell_q
print t_wl_ns t_wl_off_ns t_wa_ns vddr_2ns vddr_settle_mv t_vddr_restore_ns t_sae_q1_ns t_sae_q0_ns t_write_ns t_restore_ns written_q_v
.endc
.end
