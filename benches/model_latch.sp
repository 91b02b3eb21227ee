lorgate model: sense latch delay against the bitline split
* By hand: `signoff sim signoff/lorgate.toml model --corner slow --out RUN` leaves the copy of this
* deck that it ran, with the corner's models and cells and the parameters of the runs before it, in
* RUN/spec/model/slow/latch/deck.sp. Rerun it in that folder with
* `SPICE_USERINIT_DIR=RUN/spice ngspice -b deck.sp`.
* Sixteen latches on one SAE buffer, each on bitlines of c_bl_ff (from the capacitance run) that
* start split by a fraction of VDD. Q rises in columns 0 to 7 and falls in 8 to 15.

vsup vdd 0 {vdd}

* A kit buf_1 stands in for the replica's FIRE stage, which drives the column buffer.
vsae s_sae 0 pwl(0 0 1n 0 1.05n {vdd})
xbfire fire s_sae vdd 0 sg13g2_buf_1
xbsae sae fire vdd 0 sg13g2_buf_16

* column 0, split 0.01 VDD
xsa0 bl0 blb0 sae q0 vdd 0 sa
xq0 ql0 q0 vdd 0 sg13g2_inv_1
csae0 sae 0 {wire_column}
cbl0 bl0 0 {c_bl_ff*1e-15}
cblb0 blb0 0 {c_bl_ff*1e-15}
.ic v(bl0)={vdd} v(blb0)={0.99*vdd} v(q0)=0 v(xsa0.qbint)={vdd}

* column 1, split 0.02 VDD
xsa1 bl1 blb1 sae q1 vdd 0 sa
xq1 ql1 q1 vdd 0 sg13g2_inv_1
csae1 sae 0 {wire_column}
cbl1 bl1 0 {c_bl_ff*1e-15}
cblb1 blb1 0 {c_bl_ff*1e-15}
.ic v(bl1)={vdd} v(blb1)={0.98*vdd} v(q1)=0 v(xsa1.qbint)={vdd}

* column 2, split 0.05 VDD
xsa2 bl2 blb2 sae q2 vdd 0 sa
xq2 ql2 q2 vdd 0 sg13g2_inv_1
csae2 sae 0 {wire_column}
cbl2 bl2 0 {c_bl_ff*1e-15}
cblb2 blb2 0 {c_bl_ff*1e-15}
.ic v(bl2)={vdd} v(blb2)={0.95*vdd} v(q2)=0 v(xsa2.qbint)={vdd}

* column 3, split 0.1 VDD
xsa3 bl3 blb3 sae q3 vdd 0 sa
xq3 ql3 q3 vdd 0 sg13g2_inv_1
csae3 sae 0 {wire_column}
cbl3 bl3 0 {c_bl_ff*1e-15}
cblb3 blb3 0 {c_bl_ff*1e-15}
.ic v(bl3)={vdd} v(blb3)={0.90*vdd} v(q3)=0 v(xsa3.qbint)={vdd}

* column 4, split 0.2 VDD
xsa4 bl4 blb4 sae q4 vdd 0 sa
xq4 ql4 q4 vdd 0 sg13g2_inv_1
csae4 sae 0 {wire_column}
cbl4 bl4 0 {c_bl_ff*1e-15}
cblb4 blb4 0 {c_bl_ff*1e-15}
.ic v(bl4)={vdd} v(blb4)={0.80*vdd} v(q4)=0 v(xsa4.qbint)={vdd}

* column 5, split 0.4 VDD
xsa5 bl5 blb5 sae q5 vdd 0 sa
xq5 ql5 q5 vdd 0 sg13g2_inv_1
csae5 sae 0 {wire_column}
cbl5 bl5 0 {c_bl_ff*1e-15}
cblb5 blb5 0 {c_bl_ff*1e-15}
.ic v(bl5)={vdd} v(blb5)={0.60*vdd} v(q5)=0 v(xsa5.qbint)={vdd}

* column 6, split 0.7 VDD
xsa6 bl6 blb6 sae q6 vdd 0 sa
xq6 ql6 q6 vdd 0 sg13g2_inv_1
csae6 sae 0 {wire_column}
cbl6 bl6 0 {c_bl_ff*1e-15}
cblb6 blb6 0 {c_bl_ff*1e-15}
.ic v(bl6)={vdd} v(blb6)={0.30*vdd} v(q6)=0 v(xsa6.qbint)={vdd}

* column 7, split 0.95 VDD
xsa7 bl7 blb7 sae q7 vdd 0 sa
xq7 ql7 q7 vdd 0 sg13g2_inv_1
csae7 sae 0 {wire_column}
cbl7 bl7 0 {c_bl_ff*1e-15}
cblb7 blb7 0 {c_bl_ff*1e-15}
.ic v(bl7)={vdd} v(blb7)={0.05*vdd} v(q7)=0 v(xsa7.qbint)={vdd}

* column 8, split 0.01 VDD
xsa8 bl8 blb8 sae q8 vdd 0 sa
xq8 ql8 q8 vdd 0 sg13g2_inv_1
csae8 sae 0 {wire_column}
cbl8 bl8 0 {c_bl_ff*1e-15}
cblb8 blb8 0 {c_bl_ff*1e-15}
.ic v(blb8)={vdd} v(bl8)={0.99*vdd} v(q8)={vdd} v(xsa8.qbint)=0

* column 9, split 0.02 VDD
xsa9 bl9 blb9 sae q9 vdd 0 sa
xq9 ql9 q9 vdd 0 sg13g2_inv_1
csae9 sae 0 {wire_column}
cbl9 bl9 0 {c_bl_ff*1e-15}
cblb9 blb9 0 {c_bl_ff*1e-15}
.ic v(blb9)={vdd} v(bl9)={0.98*vdd} v(q9)={vdd} v(xsa9.qbint)=0

* column 10, split 0.05 VDD
xsa10 bl10 blb10 sae q10 vdd 0 sa
xq10 ql10 q10 vdd 0 sg13g2_inv_1
csae10 sae 0 {wire_column}
cbl10 bl10 0 {c_bl_ff*1e-15}
cblb10 blb10 0 {c_bl_ff*1e-15}
.ic v(blb10)={vdd} v(bl10)={0.95*vdd} v(q10)={vdd} v(xsa10.qbint)=0

* column 11, split 0.1 VDD
xsa11 bl11 blb11 sae q11 vdd 0 sa
xq11 ql11 q11 vdd 0 sg13g2_inv_1
csae11 sae 0 {wire_column}
cbl11 bl11 0 {c_bl_ff*1e-15}
cblb11 blb11 0 {c_bl_ff*1e-15}
.ic v(blb11)={vdd} v(bl11)={0.90*vdd} v(q11)={vdd} v(xsa11.qbint)=0

* column 12, split 0.2 VDD
xsa12 bl12 blb12 sae q12 vdd 0 sa
xq12 ql12 q12 vdd 0 sg13g2_inv_1
csae12 sae 0 {wire_column}
cbl12 bl12 0 {c_bl_ff*1e-15}
cblb12 blb12 0 {c_bl_ff*1e-15}
.ic v(blb12)={vdd} v(bl12)={0.80*vdd} v(q12)={vdd} v(xsa12.qbint)=0

* column 13, split 0.4 VDD
xsa13 bl13 blb13 sae q13 vdd 0 sa
xq13 ql13 q13 vdd 0 sg13g2_inv_1
csae13 sae 0 {wire_column}
cbl13 bl13 0 {c_bl_ff*1e-15}
cblb13 blb13 0 {c_bl_ff*1e-15}
.ic v(blb13)={vdd} v(bl13)={0.60*vdd} v(q13)={vdd} v(xsa13.qbint)=0

* column 14, split 0.7 VDD
xsa14 bl14 blb14 sae q14 vdd 0 sa
xq14 ql14 q14 vdd 0 sg13g2_inv_1
csae14 sae 0 {wire_column}
cbl14 bl14 0 {c_bl_ff*1e-15}
cblb14 blb14 0 {c_bl_ff*1e-15}
.ic v(blb14)={vdd} v(bl14)={0.30*vdd} v(q14)={vdd} v(xsa14.qbint)=0

* column 15, split 0.95 VDD
xsa15 bl15 blb15 sae q15 vdd 0 sa
xq15 ql15 q15 vdd 0 sg13g2_inv_1
csae15 sae 0 {wire_column}
cbl15 bl15 0 {c_bl_ff*1e-15}
cblb15 blb15 0 {c_bl_ff*1e-15}
.ic v(blb15)={vdd} v(bl15)={0.05*vdd} v(q15)={vdd} v(xsa15.qbint)=0

.control
tran 10p 4n
let half = 0.5*v(vdd)[0]
let d0 = v(bl0) - v(blb0)
let d1 = v(bl1) - v(blb1)
let d2 = v(bl2) - v(blb2)
let d3 = v(bl3) - v(blb3)
let d4 = v(bl4) - v(blb4)
let d5 = v(bl5) - v(blb5)
let d6 = v(bl6) - v(blb6)
let d7 = v(bl7) - v(blb7)
let d8 = v(bl8) - v(blb8)
let d9 = v(bl9) - v(blb9)
let d10 = v(bl10) - v(blb10)
let d11 = v(bl11) - v(blb11)
let d12 = v(bl12) - v(blb12)
let d13 = v(bl13) - v(blb13)
let d14 = v(bl14) - v(blb14)
let d15 = v(bl15) - v(blb15)
meas tran split0 find d0 at=0.9n
meas tran split1 find d1 at=0.9n
meas tran split2 find d2 at=0.9n
meas tran split3 find d3 at=0.9n
meas tran split4 find d4 at=0.9n
meas tran split5 find d5 at=0.9n
meas tran split6 find d6 at=0.9n
meas tran split7 find d7 at=0.9n
meas tran split8 find d8 at=0.9n
meas tran split9 find d9 at=0.9n
meas tran split10 find d10 at=0.9n
meas tran split11 find d11 at=0.9n
meas tran split12 find d12 at=0.9n
meas tran split13 find d13 at=0.9n
meas tran split14 find d14 at=0.9n
meas tran split15 find d15 at=0.9n
meas tran t_q0 trig v(sae) val=$&half rise=1 targ v(q0) val=$&half rise=1
meas tran t_q1 trig v(sae) val=$&half rise=1 targ v(q1) val=$&half rise=1
meas tran t_q2 trig v(sae) val=$&half rise=1 targ v(q2) val=$&half rise=1
meas tran t_q3 trig v(sae) val=$&half rise=1 targ v(q3) val=$&half rise=1
meas tran t_q4 trig v(sae) val=$&half rise=1 targ v(q4) val=$&half rise=1
meas tran t_q5 trig v(sae) val=$&half rise=1 targ v(q5) val=$&half rise=1
meas tran t_q6 trig v(sae) val=$&half rise=1 targ v(q6) val=$&half rise=1
meas tran t_q7 trig v(sae) val=$&half rise=1 targ v(q7) val=$&half rise=1
meas tran t_q8 trig v(sae) val=$&half rise=1 targ v(q8) val=$&half fall=1
meas tran t_q9 trig v(sae) val=$&half rise=1 targ v(q9) val=$&half fall=1
meas tran t_q10 trig v(sae) val=$&half rise=1 targ v(q10) val=$&half fall=1
meas tran t_q11 trig v(sae) val=$&half rise=1 targ v(q11) val=$&half fall=1
meas tran t_q12 trig v(sae) val=$&half rise=1 targ v(q12) val=$&half fall=1
meas tran t_q13 trig v(sae) val=$&half rise=1 targ v(q13) val=$&half fall=1
meas tran t_q14 trig v(sae) val=$&half rise=1 targ v(q14) val=$&half fall=1
meas tran t_q15 trig v(sae) val=$&half rise=1 targ v(q15) val=$&half fall=1
let split0_v = split0
let t_q0_ns = 1e9*t_q0
let split1_v = split1
let t_q1_ns = 1e9*t_q1
let split2_v = split2
let t_q2_ns = 1e9*t_q2
let split3_v = split3
let t_q3_ns = 1e9*t_q3
let split4_v = split4
let t_q4_ns = 1e9*t_q4
let split5_v = split5
let t_q5_ns = 1e9*t_q5
let split6_v = split6
let t_q6_ns = 1e9*t_q6
let split7_v = split7
let t_q7_ns = 1e9*t_q7
let split8_v = split8
let t_q8_ns = 1e9*t_q8
let split9_v = split9
let t_q9_ns = 1e9*t_q9
let split10_v = split10
let t_q10_ns = 1e9*t_q10
let split11_v = split11
let t_q11_ns = 1e9*t_q11
let split12_v = split12
let t_q12_ns = 1e9*t_q12
let split13_v = split13
let t_q13_ns = 1e9*t_q13
let split14_v = split14
let t_q14_ns = 1e9*t_q14
let split15_v = split15
let t_q15_ns = 1e9*t_q15
print split0_v split1_v split2_v split3_v split4_v split5_v split6_v split7_v
print split8_v split9_v split10_v split11_v split12_v split13_v split14_v split15_v
print t_q0_ns t_q1_ns t_q2_ns t_q3_ns t_q4_ns t_q5_ns t_q6_ns t_q7_ns
print t_q8_ns t_q9_ns t_q10_ns t_q11_ns t_q12_ns t_q13_ns t_q14_ns t_q15_ns
.endc
.end
