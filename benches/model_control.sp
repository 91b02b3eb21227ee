lorgate model: control timing from the CLK pin to the array, a write of row 0 and then a read
* By hand: `signoff sim signoff/lorgate.toml model --corner slow --out RUN` leaves the copy of this
* deck that it ran, with the corner's models and cells and the parameters of the runs before it, in
* RUN/spec/model/slow/control/deck.sp. Rerun it in that folder with
* `SPICE_USERINIT_DIR=RUN/spice ngspice -b deck.sp`.
* The sequencer drives rowdec, the replica column and the column circuits of the macro, with each
* wordline lumped at c_wl_ff (from the capacitance run). The latches sit on fixed bitlines.

.include build/seq/sequencer.spice

* KLU at reltol 1e-3, as the read bench runs the macro
.options reltol=1e-3 klu

vsup vdd 0 {vdd}
vlow low 0 0
vbh bh 0 {vdd}
vbx bx 0 {vdd-0.1}
* RBL's trip level, from the cell run, for the measures
vref trip_level 0 {v_trip}

* the read bench's clock and reset: rising CLK edges every 2.5 ns from 2.5 ns, reset released at
* 3.75 ns, a write at the 5 ns phase-0 edge and a read at the 15 ns one, both of row 0
vclk s_clk 0 pulse(0 {vdd} 2.475n 0.05n 0.05n 1.2n 2.5n)
vrst s_rst 0 pwl(0 0 3.725n 0 3.775n {vdd})
vce s_ce 0 pwl(0 0 3.475n 0 3.525n {vdd})
vwe s_we 0 pwl(0 0 3.475n 0 3.525n {vdd} 13.475n {vdd} 13.525n 0)
xbclk clk s_clk vdd 0 sg13g2_buf_2
xbrst rst_n s_rst vdd 0 sg13g2_buf_1
xbce ce s_ce vdd 0 sg13g2_buf_1
xbwe we s_we vdd 0 sg13g2_buf_1
xba a low vdd 0 sg13g2_buf_1

* the macro's blocks
xseq clk rst_n ce we pre_n_seq wlen waen wen_seq rden bias vdd 0 sequencer
xdec a a a a wlen rdone_n waen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 rwl vdd 0 rowdec
xrep rwl rden pre_n rdone_n fire vdd 0 replica
xbpre_n pre_n pre_n_seq vdd 0 sg13g2_buf_8
xbwen wen wen_seq vdd 0 sg13g2_buf_8
xbsae sae fire vdd 0 sg13g2_buf_16

* rows
cwl0 wl0 0 {c_wl_ff*1e-15}
xrs0 wa0 vddr0 vdd vdd 0 rowsupply
cwl1 wl1 0 {c_wl_ff*1e-15}
xrs1 wa1 vddr1 vdd vdd 0 rowsupply
cwl2 wl2 0 {c_wl_ff*1e-15}
xrs2 wa2 vddr2 vdd vdd 0 rowsupply
cwl3 wl3 0 {c_wl_ff*1e-15}
xrs3 wa3 vddr3 vdd vdd 0 rowsupply
cwl4 wl4 0 {c_wl_ff*1e-15}
xrs4 wa4 vddr4 vdd vdd 0 rowsupply
cwl5 wl5 0 {c_wl_ff*1e-15}
xrs5 wa5 vddr5 vdd vdd 0 rowsupply
cwl6 wl6 0 {c_wl_ff*1e-15}
xrs6 wa6 vddr6 vdd vdd 0 rowsupply
cwl7 wl7 0 {c_wl_ff*1e-15}
xrs7 wa7 vddr7 vdd vdd 0 rowsupply
cwl8 wl8 0 {c_wl_ff*1e-15}
xrs8 wa8 vddr8 vdd vdd 0 rowsupply
cwl9 wl9 0 {c_wl_ff*1e-15}
xrs9 wa9 vddr9 vdd vdd 0 rowsupply
cwl10 wl10 0 {c_wl_ff*1e-15}
xrs10 wa10 vddr10 vdd vdd 0 rowsupply
cwl11 wl11 0 {c_wl_ff*1e-15}
xrs11 wa11 vddr11 vdd vdd 0 rowsupply
cwl12 wl12 0 {c_wl_ff*1e-15}
xrs12 wa12 vddr12 vdd vdd 0 rowsupply
cwl13 wl13 0 {c_wl_ff*1e-15}
xrs13 wa13 vddr13 vdd vdd 0 rowsupply
cwl14 wl14 0 {c_wl_ff*1e-15}
xrs14 wa14 vddr14 vdd vdd 0 rowsupply
cwl15 wl15 0 {c_wl_ff*1e-15}
xrs15 wa15 vddr15 vdd vdd 0 rowsupply

* columns
xcol0 bh bx pre_n wen low vdd 0 colio
xsa0 bh bx sae q0 vdd 0 sa
xq0 ql0 q0 vdd 0 sg13g2_inv_1
cpre_n0 pre_n 0 {wire_column}
cwen0 wen 0 {wire_column}
csae0 sae 0 {wire_column}
xcol1 bh bx pre_n wen low vdd 0 colio
xsa1 bh bx sae q1 vdd 0 sa
xq1 ql1 q1 vdd 0 sg13g2_inv_1
cpre_n1 pre_n 0 {wire_column}
cwen1 wen 0 {wire_column}
csae1 sae 0 {wire_column}
xcol2 bh bx pre_n wen low vdd 0 colio
xsa2 bh bx sae q2 vdd 0 sa
xq2 ql2 q2 vdd 0 sg13g2_inv_1
cpre_n2 pre_n 0 {wire_column}
cwen2 wen 0 {wire_column}
csae2 sae 0 {wire_column}
xcol3 bh bx pre_n wen low vdd 0 colio
xsa3 bh bx sae q3 vdd 0 sa
xq3 ql3 q3 vdd 0 sg13g2_inv_1
cpre_n3 pre_n 0 {wire_column}
cwen3 wen 0 {wire_column}
csae3 sae 0 {wire_column}
xcol4 bh bx pre_n wen low vdd 0 colio
xsa4 bh bx sae q4 vdd 0 sa
xq4 ql4 q4 vdd 0 sg13g2_inv_1
cpre_n4 pre_n 0 {wire_column}
cwen4 wen 0 {wire_column}
csae4 sae 0 {wire_column}
xcol5 bh bx pre_n wen low vdd 0 colio
xsa5 bh bx sae q5 vdd 0 sa
xq5 ql5 q5 vdd 0 sg13g2_inv_1
cpre_n5 pre_n 0 {wire_column}
cwen5 wen 0 {wire_column}
csae5 sae 0 {wire_column}
xcol6 bh bx pre_n wen low vdd 0 colio
xsa6 bh bx sae q6 vdd 0 sa
xq6 ql6 q6 vdd 0 sg13g2_inv_1
cpre_n6 pre_n 0 {wire_column}
cwen6 wen 0 {wire_column}
csae6 sae 0 {wire_column}
xcol7 bh bx pre_n wen low vdd 0 colio
xsa7 bh bx sae q7 vdd 0 sa
xq7 ql7 q7 vdd 0 sg13g2_inv_1
cpre_n7 pre_n 0 {wire_column}
cwen7 wen 0 {wire_column}
csae7 sae 0 {wire_column}
xcol8 bh bx pre_n wen low vdd 0 colio
xsa8 bh bx sae q8 vdd 0 sa
xq8 ql8 q8 vdd 0 sg13g2_inv_1
cpre_n8 pre_n 0 {wire_column}
cwen8 wen 0 {wire_column}
csae8 sae 0 {wire_column}
xcol9 bh bx pre_n wen low vdd 0 colio
xsa9 bh bx sae q9 vdd 0 sa
xq9 ql9 q9 vdd 0 sg13g2_inv_1
cpre_n9 pre_n 0 {wire_column}
cwen9 wen 0 {wire_column}
csae9 sae 0 {wire_column}
xcol10 bh bx pre_n wen low vdd 0 colio
xsa10 bh bx sae q10 vdd 0 sa
xq10 ql10 q10 vdd 0 sg13g2_inv_1
cpre_n10 pre_n 0 {wire_column}
cwen10 wen 0 {wire_column}
csae10 sae 0 {wire_column}
xcol11 bh bx pre_n wen low vdd 0 colio
xsa11 bh bx sae q11 vdd 0 sa
xq11 ql11 q11 vdd 0 sg13g2_inv_1
cpre_n11 pre_n 0 {wire_column}
cwen11 wen 0 {wire_column}
csae11 sae 0 {wire_column}
xcol12 bh bx pre_n wen low vdd 0 colio
xsa12 bh bx sae q12 vdd 0 sa
xq12 ql12 q12 vdd 0 sg13g2_inv_1
cpre_n12 pre_n 0 {wire_column}
cwen12 wen 0 {wire_column}
csae12 sae 0 {wire_column}
xcol13 bh bx pre_n wen low vdd 0 colio
xsa13 bh bx sae q13 vdd 0 sa
xq13 ql13 q13 vdd 0 sg13g2_inv_1
cpre_n13 pre_n 0 {wire_column}
cwen13 wen 0 {wire_column}
csae13 sae 0 {wire_column}
xcol14 bh bx pre_n wen low vdd 0 colio
xsa14 bh bx sae q14 vdd 0 sa
xq14 ql14 q14 vdd 0 sg13g2_inv_1
cpre_n14 pre_n 0 {wire_column}
cwen14 wen 0 {wire_column}
csae14 sae 0 {wire_column}
xcol15 bh bx pre_n wen low vdd 0 colio
xsa15 bh bx sae q15 vdd 0 sa
xq15 ql15 q15 vdd 0 sg13g2_inv_1
cpre_n15 pre_n 0 {wire_column}
cwen15 wen 0 {wire_column}
csae15 sae 0 {wire_column}
.ic v(q0)=0 v(xsa0.qbint)={vdd} v(q1)=0 v(xsa1.qbint)={vdd} v(q2)=0 v(xsa2.qbint)={vdd} v(q3)=0 v(xsa3.qbint)={vdd} v(q4)=0 v(xsa4.qbint)={vdd} v(q5)=0 v(xsa5.qbint)={vdd} v(q6)=0 v(xsa6.qbint)={vdd} v(q7)=0 v(xsa7.qbint)={vdd} v(q8)=0 v(xsa8.qbint)={vdd} v(q9)=0 v(xsa9.qbint)={vdd} v(q10)=0 v(xsa10.qbint)={vdd} v(q11)=0 v(xsa11.qbint)={vdd} v(q12)=0 v(xsa12.qbint)={vdd} v(q13)=0 v(xsa13.qbint)={vdd} v(q14)=0 v(xsa14.qbint)={vdd} v(q15)=0 v(xsa15.qbint)={vdd}

.control
tran 20p 24n
let half = 0.5*v(vdd)[0]
let trip = v(trip_level)[0]

* write: WA at phase 0, WEN and WL at phase 1, off at phase 2, WA in its middle
meas tran t_wa_on trig v(clk) val=$&half rise=1 td=4.5n targ v(wa0) val=$&half rise=1 td=4.5n
meas tran t_wen_on trig v(clk) val=$&half rise=1 td=7n targ v(wen) val=$&half rise=1 td=7n
meas tran t_wl_off trig v(clk) val=$&half rise=1 td=9.5n targ v(wl0) val=$&half fall=1 td=9.5n
meas tran t_rwl_off trig v(clk) val=$&half rise=1 td=9.5n targ v(rwl) val=$&half fall=1 td=9.5n
meas tran t_wen_off trig v(clk) val=$&half rise=1 td=9.5n targ v(wen) val=$&half fall=1 td=9.5n
meas tran t_wa_off trig v(clk) val=$&half fall=1 td=11n targ v(wa0) val=$&half fall=1 td=11n

* read: WL and RWL at phase 1, closed once RBL trips, SAE once RWL is low, SAE off at phase 3
meas tran t_wl_on trig v(clk) val=$&half rise=1 td=17n targ v(wl0) val=$&half rise=1 td=17n
meas tran t_rwl_on trig v(clk) val=$&half rise=1 td=17n targ v(rwl) val=$&half rise=1 td=17n
meas tran t_rbl_fall trig v(rwl) val=$&half rise=1 td=17n targ v(xrep.rbl) val=$&trip fall=1 td=17n
meas tran t_trip_wl_off trig v(xrep.rbl) val=$&trip fall=1 td=17n targ v(wl0) val=$&half fall=1 td=17n
meas tran t_trip_rwl_off trig v(xrep.rbl) val=$&trip fall=1 td=17n targ v(rwl) val=$&half fall=1 td=17n
meas tran t_rwl_sae trig v(rwl) val=$&half fall=1 td=17n targ v(sae) val=$&half rise=1 td=17n
meas tran t_sae_off trig v(clk) val=$&half rise=1 td=22n targ v(sae) val=$&half fall=1 td=22n

let t_wa_on_ns = 1e9*t_wa_on
let t_wa_off_ns = 1e9*t_wa_off
let t_wen_on_ns = 1e9*t_wen_on
let t_wen_off_ns = 1e9*t_wen_off
let t_wl_on_ns = 1e9*t_wl_on
let t_wl_off_ns = 1e9*t_wl_off
let t_rwl_on_ns = 1e9*t_rwl_on
let t_rwl_off_ns = 1e9*t_rwl_off
let t_rbl_fall_ns = 1e9*t_rbl_fall
let t_trip_wl_off_ns = 1e9*t_trip_wl_off
let t_trip_rwl_off_ns = 1e9*t_trip_rwl_off
let t_rwl_sae_ns = 1e9*t_rwl_sae
let t_sae_off_ns = 1e9*t_sae_off
print t_wa_on_ns t_wa_off_ns t_wen_on_ns t_wen_off_ns t_wl_on_ns t_wl_off_ns t_rwl_on_ns t_rwl_off_ns
print t_rbl_fall_ns t_trip_wl_off_ns t_trip_rwl_off_ns t_rwl_sae_ns t_sae_off_ns
.endc
.end
