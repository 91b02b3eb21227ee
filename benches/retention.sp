* retention: current of each block of the macro with CE low and the clock stopped
* typed out by benches/gen_benches.py, do not edit

* each block on its own source; the bench's drivers and Q loads on vdrv
vcore vddcore 0 {vdd}
vcol vddcol 0 {vdd}
vsa vddsa 0 {vdd}
vdec vdddec 0 {vdd}
vrep vddrep 0 {vdd}
vbuf vddbuf 0 {vdd}
vseq vddseq 0 {vdd}
vdrv vdddrv 0 {vdd}
vgnd VSS 0 0

.include ../cells/core.spice
.include ../cells/arrayhead.spice
.include ../build/seq/sequencer.spice

* inputs through kit buffers: one reset pulse, every other input low
vrst rstin 0 pwl(0 0 5n 0 5.1n {vdd})
xrst RST_N rstin vdddrv 0 sg13g2_buf_4
xinclk CLK 0 vdddrv 0 sg13g2_buf_1
xince CE 0 vdddrv 0 sg13g2_buf_1
xinwe WE 0 vdddrv 0 sg13g2_buf_1
xina0 A0 0 vdddrv 0 sg13g2_buf_1
xina1 A1 0 vdddrv 0 sg13g2_buf_1
xina2 A2 0 vdddrv 0 sg13g2_buf_1
xina3 A3 0 vdddrv 0 sg13g2_buf_1
xind0 D0 0 vdddrv 0 sg13g2_buf_1
xind1 D1 0 vdddrv 0 sg13g2_buf_1
xind2 D2 0 vdddrv 0 sg13g2_buf_1
xind3 D3 0 vdddrv 0 sg13g2_buf_1
xind4 D4 0 vdddrv 0 sg13g2_buf_1
xind5 D5 0 vdddrv 0 sg13g2_buf_1
xind6 D6 0 vdddrv 0 sg13g2_buf_1
xind7 D7 0 vdddrv 0 sg13g2_buf_1
xind8 D8 0 vdddrv 0 sg13g2_buf_1
xind9 D9 0 vdddrv 0 sg13g2_buf_1
xind10 D10 0 vdddrv 0 sg13g2_buf_1
xind11 D11 0 vdddrv 0 sg13g2_buf_1
xind12 D12 0 vdddrv 0 sg13g2_buf_1
xind13 D13 0 vdddrv 0 sg13g2_buf_1
xind14 D14 0 vdddrv 0 sg13g2_buf_1
xind15 D15 0 vdddrv 0 sg13g2_buf_1

* Q loads
xload0 qload0 Q0 vdddrv 0 sg13g2_inv_1
xload1 qload1 Q1 vdddrv 0 sg13g2_inv_1
xload2 qload2 Q2 vdddrv 0 sg13g2_inv_1
xload3 qload3 Q3 vdddrv 0 sg13g2_inv_1
xload4 qload4 Q4 vdddrv 0 sg13g2_inv_1
xload5 qload5 Q5 vdddrv 0 sg13g2_inv_1
xload6 qload6 Q6 vdddrv 0 sg13g2_inv_1
xload7 qload7 Q7 vdddrv 0 sg13g2_inv_1
xload8 qload8 Q8 vdddrv 0 sg13g2_inv_1
xload9 qload9 Q9 vdddrv 0 sg13g2_inv_1
xload10 qload10 Q10 vdddrv 0 sg13g2_inv_1
xload11 qload11 Q11 vdddrv 0 sg13g2_inv_1
xload12 qload12 Q12 vdddrv 0 sg13g2_inv_1
xload13 qload13 Q13 vdddrv 0 sg13g2_inv_1
xload14 qload14 Q14 vdddrv 0 sg13g2_inv_1
xload15 qload15 Q15 vdddrv 0 sg13g2_inv_1

* sequencer: PRE_N, WLEN and BIAS straight from flops, WEN, RDEN and WAEN from gates
xseq CLK RST_N CE WE pre_n_seq wlen waen wen_seq rden bias vddseq VSS sequencer

* array header: the rail of the row supplies' headers, off at idle (retention bias)
xah bias vddh vddcore arrayhead
cbias bias VSS 4f
cvddh vddh VSS 1f

* row decoder with its own enable buffers
xdec A0 A1 A2 A3 wlen rdone_n waen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 rwl vdddec VSS rowdec

* read timing: the replica column closes the read wordline and fires the sense latches
xrep rwl rden pre_n rdone_n fire vddrep VSS replica

* array
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 vddh vddcore VSS core

* column control buffers
xbpre_n pre_n pre_n_seq vddbuf VSS sg13g2_buf_8
xbwen wen wen_seq vddbuf VSS sg13g2_buf_8
xbsae sae fire vddbuf VSS sg13g2_buf_16

* column 0
xcol0 bl0 blb0 pre_n wen D0 vddcol VSS colio
xsa0 bl0 blb0 sae Q0 vddsa VSS sa
cpre_n0 pre_n VSS 0.52f
cwen0 wen VSS 0.52f
csae0 sae VSS 0.52f

* column 1
xcol1 bl1 blb1 pre_n wen D1 vddcol VSS colio
xsa1 bl1 blb1 sae Q1 vddsa VSS sa
cpre_n1 pre_n VSS 0.52f
cwen1 wen VSS 0.52f
csae1 sae VSS 0.52f

* column 2
xcol2 bl2 blb2 pre_n wen D2 vddcol VSS colio
xsa2 bl2 blb2 sae Q2 vddsa VSS sa
cpre_n2 pre_n VSS 0.52f
cwen2 wen VSS 0.52f
csae2 sae VSS 0.52f

* column 3
xcol3 bl3 blb3 pre_n wen D3 vddcol VSS colio
xsa3 bl3 blb3 sae Q3 vddsa VSS sa
cpre_n3 pre_n VSS 0.52f
cwen3 wen VSS 0.52f
csae3 sae VSS 0.52f

* column 4
xcol4 bl4 blb4 pre_n wen D4 vddcol VSS colio
xsa4 bl4 blb4 sae Q4 vddsa VSS sa
cpre_n4 pre_n VSS 0.52f
cwen4 wen VSS 0.52f
csae4 sae VSS 0.52f

* column 5
xcol5 bl5 blb5 pre_n wen D5 vddcol VSS colio
xsa5 bl5 blb5 sae Q5 vddsa VSS sa
cpre_n5 pre_n VSS 0.52f
cwen5 wen VSS 0.52f
csae5 sae VSS 0.52f

* column 6
xcol6 bl6 blb6 pre_n wen D6 vddcol VSS colio
xsa6 bl6 blb6 sae Q6 vddsa VSS sa
cpre_n6 pre_n VSS 0.52f
cwen6 wen VSS 0.52f
csae6 sae VSS 0.52f

* column 7
xcol7 bl7 blb7 pre_n wen D7 vddcol VSS colio
xsa7 bl7 blb7 sae Q7 vddsa VSS sa
cpre_n7 pre_n VSS 0.52f
cwen7 wen VSS 0.52f
csae7 sae VSS 0.52f

* column 8
xcol8 bl8 blb8 pre_n wen D8 vddcol VSS colio
xsa8 bl8 blb8 sae Q8 vddsa VSS sa
cpre_n8 pre_n VSS 0.52f
cwen8 wen VSS 0.52f
csae8 sae VSS 0.52f

* column 9
xcol9 bl9 blb9 pre_n wen D9 vddcol VSS colio
xsa9 bl9 blb9 sae Q9 vddsa VSS sa
cpre_n9 pre_n VSS 0.52f
cwen9 wen VSS 0.52f
csae9 sae VSS 0.52f

* column 10
xcol10 bl10 blb10 pre_n wen D10 vddcol VSS colio
xsa10 bl10 blb10 sae Q10 vddsa VSS sa
cpre_n10 pre_n VSS 0.52f
cwen10 wen VSS 0.52f
csae10 sae VSS 0.52f

* column 11
xcol11 bl11 blb11 pre_n wen D11 vddcol VSS colio
xsa11 bl11 blb11 sae Q11 vddsa VSS sa
cpre_n11 pre_n VSS 0.52f
cwen11 wen VSS 0.52f
csae11 sae VSS 0.52f

* column 12
xcol12 bl12 blb12 pre_n wen D12 vddcol VSS colio
xsa12 bl12 blb12 sae Q12 vddsa VSS sa
cpre_n12 pre_n VSS 0.52f
cwen12 wen VSS 0.52f
csae12 sae VSS 0.52f

* column 13
xcol13 bl13 blb13 pre_n wen D13 vddcol VSS colio
xsa13 bl13 blb13 sae Q13 vddsa VSS sa
cpre_n13 pre_n VSS 0.52f
cwen13 wen VSS 0.52f
csae13 sae VSS 0.52f

* column 14
xcol14 bl14 blb14 pre_n wen D14 vddcol VSS colio
xsa14 bl14 blb14 sae Q14 vddsa VSS sa
cpre_n14 pre_n VSS 0.52f
cwen14 wen VSS 0.52f
csae14 sae VSS 0.52f

* column 15
xcol15 bl15 blb15 pre_n wen D15 vddcol VSS colio
xsa15 bl15 blb15 sae Q15 vddsa VSS sa
cpre_n15 pre_n VSS 0.52f
cwen15 wen VSS 0.52f
csae15 sae VSS 0.52f

* checkerboard with each high node at the retention bias, and every sense latch's SR latch
* holding Q = 0
.ic v(xcore.xr0c0_q)={vdd-0.2} v(xcore.xr0c0_qb)=0 v(xcore.xr0c1_q)=0 v(xcore.xr0c1_qb)={vdd-0.2} v(xcore.xr0c2_q)={vdd-0.2} v(xcore.xr0c2_qb)=0 v(xcore.xr0c3_q)=0 v(xcore.xr0c3_qb)={vdd-0.2}
.ic v(xcore.xr0c4_q)={vdd-0.2} v(xcore.xr0c4_qb)=0 v(xcore.xr0c5_q)=0 v(xcore.xr0c5_qb)={vdd-0.2} v(xcore.xr0c6_q)={vdd-0.2} v(xcore.xr0c6_qb)=0 v(xcore.xr0c7_q)=0 v(xcore.xr0c7_qb)={vdd-0.2}
.ic v(xcore.xr0c8_q)={vdd-0.2} v(xcore.xr0c8_qb)=0 v(xcore.xr0c9_q)=0 v(xcore.xr0c9_qb)={vdd-0.2} v(xcore.xr0c10_q)={vdd-0.2} v(xcore.xr0c10_qb)=0 v(xcore.xr0c11_q)=0 v(xcore.xr0c11_qb)={vdd-0.2}
.ic v(xcore.xr0c12_q)={vdd-0.2} v(xcore.xr0c12_qb)=0 v(xcore.xr0c13_q)=0 v(xcore.xr0c13_qb)={vdd-0.2} v(xcore.xr0c14_q)={vdd-0.2} v(xcore.xr0c14_qb)=0 v(xcore.xr0c15_q)=0 v(xcore.xr0c15_qb)={vdd-0.2}
.ic v(xcore.xr1c0_q)=0 v(xcore.xr1c0_qb)={vdd-0.2} v(xcore.xr1c1_q)={vdd-0.2} v(xcore.xr1c1_qb)=0 v(xcore.xr1c2_q)=0 v(xcore.xr1c2_qb)={vdd-0.2} v(xcore.xr1c3_q)={vdd-0.2} v(xcore.xr1c3_qb)=0
.ic v(xcore.xr1c4_q)=0 v(xcore.xr1c4_qb)={vdd-0.2} v(xcore.xr1c5_q)={vdd-0.2} v(xcore.xr1c5_qb)=0 v(xcore.xr1c6_q)=0 v(xcore.xr1c6_qb)={vdd-0.2} v(xcore.xr1c7_q)={vdd-0.2} v(xcore.xr1c7_qb)=0
.ic v(xcore.xr1c8_q)=0 v(xcore.xr1c8_qb)={vdd-0.2} v(xcore.xr1c9_q)={vdd-0.2} v(xcore.xr1c9_qb)=0 v(xcore.xr1c10_q)=0 v(xcore.xr1c10_qb)={vdd-0.2} v(xcore.xr1c11_q)={vdd-0.2} v(xcore.xr1c11_qb)=0
.ic v(xcore.xr1c12_q)=0 v(xcore.xr1c12_qb)={vdd-0.2} v(xcore.xr1c13_q)={vdd-0.2} v(xcore.xr1c13_qb)=0 v(xcore.xr1c14_q)=0 v(xcore.xr1c14_qb)={vdd-0.2} v(xcore.xr1c15_q)={vdd-0.2} v(xcore.xr1c15_qb)=0
.ic v(xcore.xr2c0_q)={vdd-0.2} v(xcore.xr2c0_qb)=0 v(xcore.xr2c1_q)=0 v(xcore.xr2c1_qb)={vdd-0.2} v(xcore.xr2c2_q)={vdd-0.2} v(xcore.xr2c2_qb)=0 v(xcore.xr2c3_q)=0 v(xcore.xr2c3_qb)={vdd-0.2}
.ic v(xcore.xr2c4_q)={vdd-0.2} v(xcore.xr2c4_qb)=0 v(xcore.xr2c5_q)=0 v(xcore.xr2c5_qb)={vdd-0.2} v(xcore.xr2c6_q)={vdd-0.2} v(xcore.xr2c6_qb)=0 v(xcore.xr2c7_q)=0 v(xcore.xr2c7_qb)={vdd-0.2}
.ic v(xcore.xr2c8_q)={vdd-0.2} v(xcore.xr2c8_qb)=0 v(xcore.xr2c9_q)=0 v(xcore.xr2c9_qb)={vdd-0.2} v(xcore.xr2c10_q)={vdd-0.2} v(xcore.xr2c10_qb)=0 v(xcore.xr2c11_q)=0 v(xcore.xr2c11_qb)={vdd-0.2}
.ic v(xcore.xr2c12_q)={vdd-0.2} v(xcore.xr2c12_qb)=0 v(xcore.xr2c13_q)=0 v(xcore.xr2c13_qb)={vdd-0.2} v(xcore.xr2c14_q)={vdd-0.2} v(xcore.xr2c14_qb)=0 v(xcore.xr2c15_q)=0 v(xcore.xr2c15_qb)={vdd-0.2}
.ic v(xcore.xr3c0_q)=0 v(xcore.xr3c0_qb)={vdd-0.2} v(xcore.xr3c1_q)={vdd-0.2} v(xcore.xr3c1_qb)=0 v(xcore.xr3c2_q)=0 v(xcore.xr3c2_qb)={vdd-0.2} v(xcore.xr3c3_q)={vdd-0.2} v(xcore.xr3c3_qb)=0
.ic v(xcore.xr3c4_q)=0 v(xcore.xr3c4_qb)={vdd-0.2} v(xcore.xr3c5_q)={vdd-0.2} v(xcore.xr3c5_qb)=0 v(xcore.xr3c6_q)=0 v(xcore.xr3c6_qb)={vdd-0.2} v(xcore.xr3c7_q)={vdd-0.2} v(xcore.xr3c7_qb)=0
.ic v(xcore.xr3c8_q)=0 v(xcore.xr3c8_qb)={vdd-0.2} v(xcore.xr3c9_q)={vdd-0.2} v(xcore.xr3c9_qb)=0 v(xcore.xr3c10_q)=0 v(xcore.xr3c10_qb)={vdd-0.2} v(xcore.xr3c11_q)={vdd-0.2} v(xcore.xr3c11_qb)=0
.ic v(xcore.xr3c12_q)=0 v(xcore.xr3c12_qb)={vdd-0.2} v(xcore.xr3c13_q)={vdd-0.2} v(xcore.xr3c13_qb)=0 v(xcore.xr3c14_q)=0 v(xcore.xr3c14_qb)={vdd-0.2} v(xcore.xr3c15_q)={vdd-0.2} v(xcore.xr3c15_qb)=0
.ic v(xcore.xr4c0_q)={vdd-0.2} v(xcore.xr4c0_qb)=0 v(xcore.xr4c1_q)=0 v(xcore.xr4c1_qb)={vdd-0.2} v(xcore.xr4c2_q)={vdd-0.2} v(xcore.xr4c2_qb)=0 v(xcore.xr4c3_q)=0 v(xcore.xr4c3_qb)={vdd-0.2}
.ic v(xcore.xr4c4_q)={vdd-0.2} v(xcore.xr4c4_qb)=0 v(xcore.xr4c5_q)=0 v(xcore.xr4c5_qb)={vdd-0.2} v(xcore.xr4c6_q)={vdd-0.2} v(xcore.xr4c6_qb)=0 v(xcore.xr4c7_q)=0 v(xcore.xr4c7_qb)={vdd-0.2}
.ic v(xcore.xr4c8_q)={vdd-0.2} v(xcore.xr4c8_qb)=0 v(xcore.xr4c9_q)=0 v(xcore.xr4c9_qb)={vdd-0.2} v(xcore.xr4c10_q)={vdd-0.2} v(xcore.xr4c10_qb)=0 v(xcore.xr4c11_q)=0 v(xcore.xr4c11_qb)={vdd-0.2}
.ic v(xcore.xr4c12_q)={vdd-0.2} v(xcore.xr4c12_qb)=0 v(xcore.xr4c13_q)=0 v(xcore.xr4c13_qb)={vdd-0.2} v(xcore.xr4c14_q)={vdd-0.2} v(xcore.xr4c14_qb)=0 v(xcore.xr4c15_q)=0 v(xcore.xr4c15_qb)={vdd-0.2}
.ic v(xcore.xr5c0_q)=0 v(xcore.xr5c0_qb)={vdd-0.2} v(xcore.xr5c1_q)={vdd-0.2} v(xcore.xr5c1_qb)=0 v(xcore.xr5c2_q)=0 v(xcore.xr5c2_qb)={vdd-0.2} v(xcore.xr5c3_q)={vdd-0.2} v(xcore.xr5c3_qb)=0
.ic v(xcore.xr5c4_q)=0 v(xcore.xr5c4_qb)={vdd-0.2} v(xcore.xr5c5_q)={vdd-0.2} v(xcore.xr5c5_qb)=0 v(xcore.xr5c6_q)=0 v(xcore.xr5c6_qb)={vdd-0.2} v(xcore.xr5c7_q)={vdd-0.2} v(xcore.xr5c7_qb)=0
.ic v(xcore.xr5c8_q)=0 v(xcore.xr5c8_qb)={vdd-0.2} v(xcore.xr5c9_q)={vdd-0.2} v(xcore.xr5c9_qb)=0 v(xcore.xr5c10_q)=0 v(xcore.xr5c10_qb)={vdd-0.2} v(xcore.xr5c11_q)={vdd-0.2} v(xcore.xr5c11_qb)=0
.ic v(xcore.xr5c12_q)=0 v(xcore.xr5c12_qb)={vdd-0.2} v(xcore.xr5c13_q)={vdd-0.2} v(xcore.xr5c13_qb)=0 v(xcore.xr5c14_q)=0 v(xcore.xr5c14_qb)={vdd-0.2} v(xcore.xr5c15_q)={vdd-0.2} v(xcore.xr5c15_qb)=0
.ic v(xcore.xr6c0_q)={vdd-0.2} v(xcore.xr6c0_qb)=0 v(xcore.xr6c1_q)=0 v(xcore.xr6c1_qb)={vdd-0.2} v(xcore.xr6c2_q)={vdd-0.2} v(xcore.xr6c2_qb)=0 v(xcore.xr6c3_q)=0 v(xcore.xr6c3_qb)={vdd-0.2}
.ic v(xcore.xr6c4_q)={vdd-0.2} v(xcore.xr6c4_qb)=0 v(xcore.xr6c5_q)=0 v(xcore.xr6c5_qb)={vdd-0.2} v(xcore.xr6c6_q)={vdd-0.2} v(xcore.xr6c6_qb)=0 v(xcore.xr6c7_q)=0 v(xcore.xr6c7_qb)={vdd-0.2}
.ic v(xcore.xr6c8_q)={vdd-0.2} v(xcore.xr6c8_qb)=0 v(xcore.xr6c9_q)=0 v(xcore.xr6c9_qb)={vdd-0.2} v(xcore.xr6c10_q)={vdd-0.2} v(xcore.xr6c10_qb)=0 v(xcore.xr6c11_q)=0 v(xcore.xr6c11_qb)={vdd-0.2}
.ic v(xcore.xr6c12_q)={vdd-0.2} v(xcore.xr6c12_qb)=0 v(xcore.xr6c13_q)=0 v(xcore.xr6c13_qb)={vdd-0.2} v(xcore.xr6c14_q)={vdd-0.2} v(xcore.xr6c14_qb)=0 v(xcore.xr6c15_q)=0 v(xcore.xr6c15_qb)={vdd-0.2}
.ic v(xcore.xr7c0_q)=0 v(xcore.xr7c0_qb)={vdd-0.2} v(xcore.xr7c1_q)={vdd-0.2} v(xcore.xr7c1_qb)=0 v(xcore.xr7c2_q)=0 v(xcore.xr7c2_qb)={vdd-0.2} v(xcore.xr7c3_q)={vdd-0.2} v(xcore.xr7c3_qb)=0
.ic v(xcore.xr7c4_q)=0 v(xcore.xr7c4_qb)={vdd-0.2} v(xcore.xr7c5_q)={vdd-0.2} v(xcore.xr7c5_qb)=0 v(xcore.xr7c6_q)=0 v(xcore.xr7c6_qb)={vdd-0.2} v(xcore.xr7c7_q)={vdd-0.2} v(xcore.xr7c7_qb)=0
.ic v(xcore.xr7c8_q)=0 v(xcore.xr7c8_qb)={vdd-0.2} v(xcore.xr7c9_q)={vdd-0.2} v(xcore.xr7c9_qb)=0 v(xcore.xr7c10_q)=0 v(xcore.xr7c10_qb)={vdd-0.2} v(xcore.xr7c11_q)={vdd-0.2} v(xcore.xr7c11_qb)=0
.ic v(xcore.xr7c12_q)=0 v(xcore.xr7c12_qb)={vdd-0.2} v(xcore.xr7c13_q)={vdd-0.2} v(xcore.xr7c13_qb)=0 v(xcore.xr7c14_q)=0 v(xcore.xr7c14_qb)={vdd-0.2} v(xcore.xr7c15_q)={vdd-0.2} v(xcore.xr7c15_qb)=0
.ic v(xcore.xr8c0_q)={vdd-0.2} v(xcore.xr8c0_qb)=0 v(xcore.xr8c1_q)=0 v(xcore.xr8c1_qb)={vdd-0.2} v(xcore.xr8c2_q)={vdd-0.2} v(xcore.xr8c2_qb)=0 v(xcore.xr8c3_q)=0 v(xcore.xr8c3_qb)={vdd-0.2}
.ic v(xcore.xr8c4_q)={vdd-0.2} v(xcore.xr8c4_qb)=0 v(xcore.xr8c5_q)=0 v(xcore.xr8c5_qb)={vdd-0.2} v(xcore.xr8c6_q)={vdd-0.2} v(xcore.xr8c6_qb)=0 v(xcore.xr8c7_q)=0 v(xcore.xr8c7_qb)={vdd-0.2}
.ic v(xcore.xr8c8_q)={vdd-0.2} v(xcore.xr8c8_qb)=0 v(xcore.xr8c9_q)=0 v(xcore.xr8c9_qb)={vdd-0.2} v(xcore.xr8c10_q)={vdd-0.2} v(xcore.xr8c10_qb)=0 v(xcore.xr8c11_q)=0 v(xcore.xr8c11_qb)={vdd-0.2}
.ic v(xcore.xr8c12_q)={vdd-0.2} v(xcore.xr8c12_qb)=0 v(xcore.xr8c13_q)=0 v(xcore.xr8c13_qb)={vdd-0.2} v(xcore.xr8c14_q)={vdd-0.2} v(xcore.xr8c14_qb)=0 v(xcore.xr8c15_q)=0 v(xcore.xr8c15_qb)={vdd-0.2}
.ic v(xcore.xr9c0_q)=0 v(xcore.xr9c0_qb)={vdd-0.2} v(xcore.xr9c1_q)={vdd-0.2} v(xcore.xr9c1_qb)=0 v(xcore.xr9c2_q)=0 v(xcore.xr9c2_qb)={vdd-0.2} v(xcore.xr9c3_q)={vdd-0.2} v(xcore.xr9c3_qb)=0
.ic v(xcore.xr9c4_q)=0 v(xcore.xr9c4_qb)={vdd-0.2} v(xcore.xr9c5_q)={vdd-0.2} v(xcore.xr9c5_qb)=0 v(xcore.xr9c6_q)=0 v(xcore.xr9c6_qb)={vdd-0.2} v(xcore.xr9c7_q)={vdd-0.2} v(xcore.xr9c7_qb)=0
.ic v(xcore.xr9c8_q)=0 v(xcore.xr9c8_qb)={vdd-0.2} v(xcore.xr9c9_q)={vdd-0.2} v(xcore.xr9c9_qb)=0 v(xcore.xr9c10_q)=0 v(xcore.xr9c10_qb)={vdd-0.2} v(xcore.xr9c11_q)={vdd-0.2} v(xcore.xr9c11_qb)=0
.ic v(xcore.xr9c12_q)=0 v(xcore.xr9c12_qb)={vdd-0.2} v(xcore.xr9c13_q)={vdd-0.2} v(xcore.xr9c13_qb)=0 v(xcore.xr9c14_q)=0 v(xcore.xr9c14_qb)={vdd-0.2} v(xcore.xr9c15_q)={vdd-0.2} v(xcore.xr9c15_qb)=0
.ic v(xcore.xr10c0_q)={vdd-0.2} v(xcore.xr10c0_qb)=0 v(xcore.xr10c1_q)=0 v(xcore.xr10c1_qb)={vdd-0.2} v(xcore.xr10c2_q)={vdd-0.2} v(xcore.xr10c2_qb)=0 v(xcore.xr10c3_q)=0 v(xcore.xr10c3_qb)={vdd-0.2}
.ic v(xcore.xr10c4_q)={vdd-0.2} v(xcore.xr10c4_qb)=0 v(xcore.xr10c5_q)=0 v(xcore.xr10c5_qb)={vdd-0.2} v(xcore.xr10c6_q)={vdd-0.2} v(xcore.xr10c6_qb)=0 v(xcore.xr10c7_q)=0 v(xcore.xr10c7_qb)={vdd-0.2}
.ic v(xcore.xr10c8_q)={vdd-0.2} v(xcore.xr10c8_qb)=0 v(xcore.xr10c9_q)=0 v(xcore.xr10c9_qb)={vdd-0.2} v(xcore.xr10c10_q)={vdd-0.2} v(xcore.xr10c10_qb)=0 v(xcore.xr10c11_q)=0 v(xcore.xr10c11_qb)={vdd-0.2}
.ic v(xcore.xr10c12_q)={vdd-0.2} v(xcore.xr10c12_qb)=0 v(xcore.xr10c13_q)=0 v(xcore.xr10c13_qb)={vdd-0.2} v(xcore.xr10c14_q)={vdd-0.2} v(xcore.xr10c14_qb)=0 v(xcore.xr10c15_q)=0 v(xcore.xr10c15_qb)={vdd-0.2}
.ic v(xcore.xr11c0_q)=0 v(xcore.xr11c0_qb)={vdd-0.2} v(xcore.xr11c1_q)={vdd-0.2} v(xcore.xr11c1_qb)=0 v(xcore.xr11c2_q)=0 v(xcore.xr11c2_qb)={vdd-0.2} v(xcore.xr11c3_q)={vdd-0.2} v(xcore.xr11c3_qb)=0
.ic v(xcore.xr11c4_q)=0 v(xcore.xr11c4_qb)={vdd-0.2} v(xcore.xr11c5_q)={vdd-0.2} v(xcore.xr11c5_qb)=0 v(xcore.xr11c6_q)=0 v(xcore.xr11c6_qb)={vdd-0.2} v(xcore.xr11c7_q)={vdd-0.2} v(xcore.xr11c7_qb)=0
.ic v(xcore.xr11c8_q)=0 v(xcore.xr11c8_qb)={vdd-0.2} v(xcore.xr11c9_q)={vdd-0.2} v(xcore.xr11c9_qb)=0 v(xcore.xr11c10_q)=0 v(xcore.xr11c10_qb)={vdd-0.2} v(xcore.xr11c11_q)={vdd-0.2} v(xcore.xr11c11_qb)=0
.ic v(xcore.xr11c12_q)=0 v(xcore.xr11c12_qb)={vdd-0.2} v(xcore.xr11c13_q)={vdd-0.2} v(xcore.xr11c13_qb)=0 v(xcore.xr11c14_q)=0 v(xcore.xr11c14_qb)={vdd-0.2} v(xcore.xr11c15_q)={vdd-0.2} v(xcore.xr11c15_qb)=0
.ic v(xcore.xr12c0_q)={vdd-0.2} v(xcore.xr12c0_qb)=0 v(xcore.xr12c1_q)=0 v(xcore.xr12c1_qb)={vdd-0.2} v(xcore.xr12c2_q)={vdd-0.2} v(xcore.xr12c2_qb)=0 v(xcore.xr12c3_q)=0 v(xcore.xr12c3_qb)={vdd-0.2}
.ic v(xcore.xr12c4_q)={vdd-0.2} v(xcore.xr12c4_qb)=0 v(xcore.xr12c5_q)=0 v(xcore.xr12c5_qb)={vdd-0.2} v(xcore.xr12c6_q)={vdd-0.2} v(xcore.xr12c6_qb)=0 v(xcore.xr12c7_q)=0 v(xcore.xr12c7_qb)={vdd-0.2}
.ic v(xcore.xr12c8_q)={vdd-0.2} v(xcore.xr12c8_qb)=0 v(xcore.xr12c9_q)=0 v(xcore.xr12c9_qb)={vdd-0.2} v(xcore.xr12c10_q)={vdd-0.2} v(xcore.xr12c10_qb)=0 v(xcore.xr12c11_q)=0 v(xcore.xr12c11_qb)={vdd-0.2}
.ic v(xcore.xr12c12_q)={vdd-0.2} v(xcore.xr12c12_qb)=0 v(xcore.xr12c13_q)=0 v(xcore.xr12c13_qb)={vdd-0.2} v(xcore.xr12c14_q)={vdd-0.2} v(xcore.xr12c14_qb)=0 v(xcore.xr12c15_q)=0 v(xcore.xr12c15_qb)={vdd-0.2}
.ic v(xcore.xr13c0_q)=0 v(xcore.xr13c0_qb)={vdd-0.2} v(xcore.xr13c1_q)={vdd-0.2} v(xcore.xr13c1_qb)=0 v(xcore.xr13c2_q)=0 v(xcore.xr13c2_qb)={vdd-0.2} v(xcore.xr13c3_q)={vdd-0.2} v(xcore.xr13c3_qb)=0
.ic v(xcore.xr13c4_q)=0 v(xcore.xr13c4_qb)={vdd-0.2} v(xcore.xr13c5_q)={vdd-0.2} v(xcore.xr13c5_qb)=0 v(xcore.xr13c6_q)=0 v(xcore.xr13c6_qb)={vdd-0.2} v(xcore.xr13c7_q)={vdd-0.2} v(xcore.xr13c7_qb)=0
.ic v(xcore.xr13c8_q)=0 v(xcore.xr13c8_qb)={vdd-0.2} v(xcore.xr13c9_q)={vdd-0.2} v(xcore.xr13c9_qb)=0 v(xcore.xr13c10_q)=0 v(xcore.xr13c10_qb)={vdd-0.2} v(xcore.xr13c11_q)={vdd-0.2} v(xcore.xr13c11_qb)=0
.ic v(xcore.xr13c12_q)=0 v(xcore.xr13c12_qb)={vdd-0.2} v(xcore.xr13c13_q)={vdd-0.2} v(xcore.xr13c13_qb)=0 v(xcore.xr13c14_q)=0 v(xcore.xr13c14_qb)={vdd-0.2} v(xcore.xr13c15_q)={vdd-0.2} v(xcore.xr13c15_qb)=0
.ic v(xcore.xr14c0_q)={vdd-0.2} v(xcore.xr14c0_qb)=0 v(xcore.xr14c1_q)=0 v(xcore.xr14c1_qb)={vdd-0.2} v(xcore.xr14c2_q)={vdd-0.2} v(xcore.xr14c2_qb)=0 v(xcore.xr14c3_q)=0 v(xcore.xr14c3_qb)={vdd-0.2}
.ic v(xcore.xr14c4_q)={vdd-0.2} v(xcore.xr14c4_qb)=0 v(xcore.xr14c5_q)=0 v(xcore.xr14c5_qb)={vdd-0.2} v(xcore.xr14c6_q)={vdd-0.2} v(xcore.xr14c6_qb)=0 v(xcore.xr14c7_q)=0 v(xcore.xr14c7_qb)={vdd-0.2}
.ic v(xcore.xr14c8_q)={vdd-0.2} v(xcore.xr14c8_qb)=0 v(xcore.xr14c9_q)=0 v(xcore.xr14c9_qb)={vdd-0.2} v(xcore.xr14c10_q)={vdd-0.2} v(xcore.xr14c10_qb)=0 v(xcore.xr14c11_q)=0 v(xcore.xr14c11_qb)={vdd-0.2}
.ic v(xcore.xr14c12_q)={vdd-0.2} v(xcore.xr14c12_qb)=0 v(xcore.xr14c13_q)=0 v(xcore.xr14c13_qb)={vdd-0.2} v(xcore.xr14c14_q)={vdd-0.2} v(xcore.xr14c14_qb)=0 v(xcore.xr14c15_q)=0 v(xcore.xr14c15_qb)={vdd-0.2}
.ic v(xcore.xr15c0_q)=0 v(xcore.xr15c0_qb)={vdd-0.2} v(xcore.xr15c1_q)={vdd-0.2} v(xcore.xr15c1_qb)=0 v(xcore.xr15c2_q)=0 v(xcore.xr15c2_qb)={vdd-0.2} v(xcore.xr15c3_q)={vdd-0.2} v(xcore.xr15c3_qb)=0
.ic v(xcore.xr15c4_q)=0 v(xcore.xr15c4_qb)={vdd-0.2} v(xcore.xr15c5_q)={vdd-0.2} v(xcore.xr15c5_qb)=0 v(xcore.xr15c6_q)=0 v(xcore.xr15c6_qb)={vdd-0.2} v(xcore.xr15c7_q)={vdd-0.2} v(xcore.xr15c7_qb)=0
.ic v(xcore.xr15c8_q)=0 v(xcore.xr15c8_qb)={vdd-0.2} v(xcore.xr15c9_q)={vdd-0.2} v(xcore.xr15c9_qb)=0 v(xcore.xr15c10_q)=0 v(xcore.xr15c10_qb)={vdd-0.2} v(xcore.xr15c11_q)={vdd-0.2} v(xcore.xr15c11_qb)=0
.ic v(xcore.xr15c12_q)=0 v(xcore.xr15c12_qb)={vdd-0.2} v(xcore.xr15c13_q)={vdd-0.2} v(xcore.xr15c13_qb)=0 v(xcore.xr15c14_q)=0 v(xcore.xr15c14_qb)={vdd-0.2} v(xcore.xr15c15_q)={vdd-0.2} v(xcore.xr15c15_qb)=0
.ic v(Q0)=0 v(xsa0.qbint)={vdd} v(Q1)=0 v(xsa1.qbint)={vdd} v(Q2)=0 v(xsa2.qbint)={vdd} v(Q3)=0 v(xsa3.qbint)={vdd} v(Q4)=0 v(xsa4.qbint)={vdd} v(Q5)=0 v(xsa5.qbint)={vdd} v(Q6)=0 v(xsa6.qbint)={vdd} v(Q7)=0 v(xsa7.qbint)={vdd}
.ic v(Q8)=0 v(xsa8.qbint)={vdd} v(Q9)=0 v(xsa9.qbint)={vdd} v(Q10)=0 v(xsa10.qbint)={vdd} v(Q11)=0 v(xsa11.qbint)={vdd} v(Q12)=0 v(xsa12.qbint)={vdd} v(Q13)=0 v(xsa13.qbint)={vdd} v(Q14)=0 v(xsa14.qbint)={vdd} v(Q15)=0 v(xsa15.qbint)={vdd}
* replica bitline as any access leaves it
.ic v(xrep.rbl)={vdd}

* The KLU solver: with the default one the operating point of the extracted core at typical
* spent over 20 minutes in gmin stepping, and 32 s with KLU (design review, run time).
.options klu

* saved nets
.save i(vcore) i(vcol) i(vsa) i(vdec) i(vrep) i(vbuf) i(vseq) v(vddcore) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
.save v(xcore.xr0c0_q) v(xcore.xr0c0_qb) v(xcore.xr0c1_q) v(xcore.xr0c1_qb) v(xcore.xr0c2_q) v(xcore.xr0c2_qb) v(xcore.xr0c3_q) v(xcore.xr0c3_qb) v(xcore.xr0c4_q) v(xcore.xr0c4_qb) v(xcore.xr0c5_q) v(xcore.xr0c5_qb) v(xcore.xr0c6_q) v(xcore.xr0c6_qb) v(xcore.xr0c7_q) v(xcore.xr0c7_qb) v(xcore.xr0c8_q) v(xcore.xr0c8_qb) v(xcore.xr0c9_q) v(xcore.xr0c9_qb) v(xcore.xr0c10_q) v(xcore.xr0c10_qb) v(xcore.xr0c11_q) v(xcore.xr0c11_qb) v(xcore.xr0c12_q) v(xcore.xr0c12_qb) v(xcore.xr0c13_q) v(xcore.xr0c13_qb) v(xcore.xr0c14_q) v(xcore.xr0c14_qb) v(xcore.xr0c15_q) v(xcore.xr0c15_qb)
.save v(xcore.xr1c0_q) v(xcore.xr1c0_qb) v(xcore.xr1c1_q) v(xcore.xr1c1_qb) v(xcore.xr1c2_q) v(xcore.xr1c2_qb) v(xcore.xr1c3_q) v(xcore.xr1c3_qb) v(xcore.xr1c4_q) v(xcore.xr1c4_qb) v(xcore.xr1c5_q) v(xcore.xr1c5_qb) v(xcore.xr1c6_q) v(xcore.xr1c6_qb) v(xcore.xr1c7_q) v(xcore.xr1c7_qb) v(xcore.xr1c8_q) v(xcore.xr1c8_qb) v(xcore.xr1c9_q) v(xcore.xr1c9_qb) v(xcore.xr1c10_q) v(xcore.xr1c10_qb) v(xcore.xr1c11_q) v(xcore.xr1c11_qb) v(xcore.xr1c12_q) v(xcore.xr1c12_qb) v(xcore.xr1c13_q) v(xcore.xr1c13_qb) v(xcore.xr1c14_q) v(xcore.xr1c14_qb) v(xcore.xr1c15_q) v(xcore.xr1c15_qb)
.save v(xcore.xr2c0_q) v(xcore.xr2c0_qb) v(xcore.xr2c1_q) v(xcore.xr2c1_qb) v(xcore.xr2c2_q) v(xcore.xr2c2_qb) v(xcore.xr2c3_q) v(xcore.xr2c3_qb) v(xcore.xr2c4_q) v(xcore.xr2c4_qb) v(xcore.xr2c5_q) v(xcore.xr2c5_qb) v(xcore.xr2c6_q) v(xcore.xr2c6_qb) v(xcore.xr2c7_q) v(xcore.xr2c7_qb) v(xcore.xr2c8_q) v(xcore.xr2c8_qb) v(xcore.xr2c9_q) v(xcore.xr2c9_qb) v(xcore.xr2c10_q) v(xcore.xr2c10_qb) v(xcore.xr2c11_q) v(xcore.xr2c11_qb) v(xcore.xr2c12_q) v(xcore.xr2c12_qb) v(xcore.xr2c13_q) v(xcore.xr2c13_qb) v(xcore.xr2c14_q) v(xcore.xr2c14_qb) v(xcore.xr2c15_q) v(xcore.xr2c15_qb)
.save v(xcore.xr3c0_q) v(xcore.xr3c0_qb) v(xcore.xr3c1_q) v(xcore.xr3c1_qb) v(xcore.xr3c2_q) v(xcore.xr3c2_qb) v(xcore.xr3c3_q) v(xcore.xr3c3_qb) v(xcore.xr3c4_q) v(xcore.xr3c4_qb) v(xcore.xr3c5_q) v(xcore.xr3c5_qb) v(xcore.xr3c6_q) v(xcore.xr3c6_qb) v(xcore.xr3c7_q) v(xcore.xr3c7_qb) v(xcore.xr3c8_q) v(xcore.xr3c8_qb) v(xcore.xr3c9_q) v(xcore.xr3c9_qb) v(xcore.xr3c10_q) v(xcore.xr3c10_qb) v(xcore.xr3c11_q) v(xcore.xr3c11_qb) v(xcore.xr3c12_q) v(xcore.xr3c12_qb) v(xcore.xr3c13_q) v(xcore.xr3c13_qb) v(xcore.xr3c14_q) v(xcore.xr3c14_qb) v(xcore.xr3c15_q) v(xcore.xr3c15_qb)
.save v(xcore.xr4c0_q) v(xcore.xr4c0_qb) v(xcore.xr4c1_q) v(xcore.xr4c1_qb) v(xcore.xr4c2_q) v(xcore.xr4c2_qb) v(xcore.xr4c3_q) v(xcore.xr4c3_qb) v(xcore.xr4c4_q) v(xcore.xr4c4_qb) v(xcore.xr4c5_q) v(xcore.xr4c5_qb) v(xcore.xr4c6_q) v(xcore.xr4c6_qb) v(xcore.xr4c7_q) v(xcore.xr4c7_qb) v(xcore.xr4c8_q) v(xcore.xr4c8_qb) v(xcore.xr4c9_q) v(xcore.xr4c9_qb) v(xcore.xr4c10_q) v(xcore.xr4c10_qb) v(xcore.xr4c11_q) v(xcore.xr4c11_qb) v(xcore.xr4c12_q) v(xcore.xr4c12_qb) v(xcore.xr4c13_q) v(xcore.xr4c13_qb) v(xcore.xr4c14_q) v(xcore.xr4c14_qb) v(xcore.xr4c15_q) v(xcore.xr4c15_qb)
.save v(xcore.xr5c0_q) v(xcore.xr5c0_qb) v(xcore.xr5c1_q) v(xcore.xr5c1_qb) v(xcore.xr5c2_q) v(xcore.xr5c2_qb) v(xcore.xr5c3_q) v(xcore.xr5c3_qb) v(xcore.xr5c4_q) v(xcore.xr5c4_qb) v(xcore.xr5c5_q) v(xcore.xr5c5_qb) v(xcore.xr5c6_q) v(xcore.xr5c6_qb) v(xcore.xr5c7_q) v(xcore.xr5c7_qb) v(xcore.xr5c8_q) v(xcore.xr5c8_qb) v(xcore.xr5c9_q) v(xcore.xr5c9_qb) v(xcore.xr5c10_q) v(xcore.xr5c10_qb) v(xcore.xr5c11_q) v(xcore.xr5c11_qb) v(xcore.xr5c12_q) v(xcore.xr5c12_qb) v(xcore.xr5c13_q) v(xcore.xr5c13_qb) v(xcore.xr5c14_q) v(xcore.xr5c14_qb) v(xcore.xr5c15_q) v(xcore.xr5c15_qb)
.save v(xcore.xr6c0_q) v(xcore.xr6c0_qb) v(xcore.xr6c1_q) v(xcore.xr6c1_qb) v(xcore.xr6c2_q) v(xcore.xr6c2_qb) v(xcore.xr6c3_q) v(xcore.xr6c3_qb) v(xcore.xr6c4_q) v(xcore.xr6c4_qb) v(xcore.xr6c5_q) v(xcore.xr6c5_qb) v(xcore.xr6c6_q) v(xcore.xr6c6_qb) v(xcore.xr6c7_q) v(xcore.xr6c7_qb) v(xcore.xr6c8_q) v(xcore.xr6c8_qb) v(xcore.xr6c9_q) v(xcore.xr6c9_qb) v(xcore.xr6c10_q) v(xcore.xr6c10_qb) v(xcore.xr6c11_q) v(xcore.xr6c11_qb) v(xcore.xr6c12_q) v(xcore.xr6c12_qb) v(xcore.xr6c13_q) v(xcore.xr6c13_qb) v(xcore.xr6c14_q) v(xcore.xr6c14_qb) v(xcore.xr6c15_q) v(xcore.xr6c15_qb)
.save v(xcore.xr7c0_q) v(xcore.xr7c0_qb) v(xcore.xr7c1_q) v(xcore.xr7c1_qb) v(xcore.xr7c2_q) v(xcore.xr7c2_qb) v(xcore.xr7c3_q) v(xcore.xr7c3_qb) v(xcore.xr7c4_q) v(xcore.xr7c4_qb) v(xcore.xr7c5_q) v(xcore.xr7c5_qb) v(xcore.xr7c6_q) v(xcore.xr7c6_qb) v(xcore.xr7c7_q) v(xcore.xr7c7_qb) v(xcore.xr7c8_q) v(xcore.xr7c8_qb) v(xcore.xr7c9_q) v(xcore.xr7c9_qb) v(xcore.xr7c10_q) v(xcore.xr7c10_qb) v(xcore.xr7c11_q) v(xcore.xr7c11_qb) v(xcore.xr7c12_q) v(xcore.xr7c12_qb) v(xcore.xr7c13_q) v(xcore.xr7c13_qb) v(xcore.xr7c14_q) v(xcore.xr7c14_qb) v(xcore.xr7c15_q) v(xcore.xr7c15_qb)
.save v(xcore.xr8c0_q) v(xcore.xr8c0_qb) v(xcore.xr8c1_q) v(xcore.xr8c1_qb) v(xcore.xr8c2_q) v(xcore.xr8c2_qb) v(xcore.xr8c3_q) v(xcore.xr8c3_qb) v(xcore.xr8c4_q) v(xcore.xr8c4_qb) v(xcore.xr8c5_q) v(xcore.xr8c5_qb) v(xcore.xr8c6_q) v(xcore.xr8c6_qb) v(xcore.xr8c7_q) v(xcore.xr8c7_qb) v(xcore.xr8c8_q) v(xcore.xr8c8_qb) v(xcore.xr8c9_q) v(xcore.xr8c9_qb) v(xcore.xr8c10_q) v(xcore.xr8c10_qb) v(xcore.xr8c11_q) v(xcore.xr8c11_qb) v(xcore.xr8c12_q) v(xcore.xr8c12_qb) v(xcore.xr8c13_q) v(xcore.xr8c13_qb) v(xcore.xr8c14_q) v(xcore.xr8c14_qb) v(xcore.xr8c15_q) v(xcore.xr8c15_qb)
.save v(xcore.xr9c0_q) v(xcore.xr9c0_qb) v(xcore.xr9c1_q) v(xcore.xr9c1_qb) v(xcore.xr9c2_q) v(xcore.xr9c2_qb) v(xcore.xr9c3_q) v(xcore.xr9c3_qb) v(xcore.xr9c4_q) v(xcore.xr9c4_qb) v(xcore.xr9c5_q) v(xcore.xr9c5_qb) v(xcore.xr9c6_q) v(xcore.xr9c6_qb) v(xcore.xr9c7_q) v(xcore.xr9c7_qb) v(xcore.xr9c8_q) v(xcore.xr9c8_qb) v(xcore.xr9c9_q) v(xcore.xr9c9_qb) v(xcore.xr9c10_q) v(xcore.xr9c10_qb) v(xcore.xr9c11_q) v(xcore.xr9c11_qb) v(xcore.xr9c12_q) v(xcore.xr9c12_qb) v(xcore.xr9c13_q) v(xcore.xr9c13_qb) v(xcore.xr9c14_q) v(xcore.xr9c14_qb) v(xcore.xr9c15_q) v(xcore.xr9c15_qb)
.save v(xcore.xr10c0_q) v(xcore.xr10c0_qb) v(xcore.xr10c1_q) v(xcore.xr10c1_qb) v(xcore.xr10c2_q) v(xcore.xr10c2_qb) v(xcore.xr10c3_q) v(xcore.xr10c3_qb) v(xcore.xr10c4_q) v(xcore.xr10c4_qb) v(xcore.xr10c5_q) v(xcore.xr10c5_qb) v(xcore.xr10c6_q) v(xcore.xr10c6_qb) v(xcore.xr10c7_q) v(xcore.xr10c7_qb) v(xcore.xr10c8_q) v(xcore.xr10c8_qb) v(xcore.xr10c9_q) v(xcore.xr10c9_qb) v(xcore.xr10c10_q) v(xcore.xr10c10_qb) v(xcore.xr10c11_q) v(xcore.xr10c11_qb) v(xcore.xr10c12_q) v(xcore.xr10c12_qb) v(xcore.xr10c13_q) v(xcore.xr10c13_qb) v(xcore.xr10c14_q) v(xcore.xr10c14_qb) v(xcore.xr10c15_q) v(xcore.xr10c15_qb)
.save v(xcore.xr11c0_q) v(xcore.xr11c0_qb) v(xcore.xr11c1_q) v(xcore.xr11c1_qb) v(xcore.xr11c2_q) v(xcore.xr11c2_qb) v(xcore.xr11c3_q) v(xcore.xr11c3_qb) v(xcore.xr11c4_q) v(xcore.xr11c4_qb) v(xcore.xr11c5_q) v(xcore.xr11c5_qb) v(xcore.xr11c6_q) v(xcore.xr11c6_qb) v(xcore.xr11c7_q) v(xcore.xr11c7_qb) v(xcore.xr11c8_q) v(xcore.xr11c8_qb) v(xcore.xr11c9_q) v(xcore.xr11c9_qb) v(xcore.xr11c10_q) v(xcore.xr11c10_qb) v(xcore.xr11c11_q) v(xcore.xr11c11_qb) v(xcore.xr11c12_q) v(xcore.xr11c12_qb) v(xcore.xr11c13_q) v(xcore.xr11c13_qb) v(xcore.xr11c14_q) v(xcore.xr11c14_qb) v(xcore.xr11c15_q) v(xcore.xr11c15_qb)
.save v(xcore.xr12c0_q) v(xcore.xr12c0_qb) v(xcore.xr12c1_q) v(xcore.xr12c1_qb) v(xcore.xr12c2_q) v(xcore.xr12c2_qb) v(xcore.xr12c3_q) v(xcore.xr12c3_qb) v(xcore.xr12c4_q) v(xcore.xr12c4_qb) v(xcore.xr12c5_q) v(xcore.xr12c5_qb) v(xcore.xr12c6_q) v(xcore.xr12c6_qb) v(xcore.xr12c7_q) v(xcore.xr12c7_qb) v(xcore.xr12c8_q) v(xcore.xr12c8_qb) v(xcore.xr12c9_q) v(xcore.xr12c9_qb) v(xcore.xr12c10_q) v(xcore.xr12c10_qb) v(xcore.xr12c11_q) v(xcore.xr12c11_qb) v(xcore.xr12c12_q) v(xcore.xr12c12_qb) v(xcore.xr12c13_q) v(xcore.xr12c13_qb) v(xcore.xr12c14_q) v(xcore.xr12c14_qb) v(xcore.xr12c15_q) v(xcore.xr12c15_qb)
.save v(xcore.xr13c0_q) v(xcore.xr13c0_qb) v(xcore.xr13c1_q) v(xcore.xr13c1_qb) v(xcore.xr13c2_q) v(xcore.xr13c2_qb) v(xcore.xr13c3_q) v(xcore.xr13c3_qb) v(xcore.xr13c4_q) v(xcore.xr13c4_qb) v(xcore.xr13c5_q) v(xcore.xr13c5_qb) v(xcore.xr13c6_q) v(xcore.xr13c6_qb) v(xcore.xr13c7_q) v(xcore.xr13c7_qb) v(xcore.xr13c8_q) v(xcore.xr13c8_qb) v(xcore.xr13c9_q) v(xcore.xr13c9_qb) v(xcore.xr13c10_q) v(xcore.xr13c10_qb) v(xcore.xr13c11_q) v(xcore.xr13c11_qb) v(xcore.xr13c12_q) v(xcore.xr13c12_qb) v(xcore.xr13c13_q) v(xcore.xr13c13_qb) v(xcore.xr13c14_q) v(xcore.xr13c14_qb) v(xcore.xr13c15_q) v(xcore.xr13c15_qb)
.save v(xcore.xr14c0_q) v(xcore.xr14c0_qb) v(xcore.xr14c1_q) v(xcore.xr14c1_qb) v(xcore.xr14c2_q) v(xcore.xr14c2_qb) v(xcore.xr14c3_q) v(xcore.xr14c3_qb) v(xcore.xr14c4_q) v(xcore.xr14c4_qb) v(xcore.xr14c5_q) v(xcore.xr14c5_qb) v(xcore.xr14c6_q) v(xcore.xr14c6_qb) v(xcore.xr14c7_q) v(xcore.xr14c7_qb) v(xcore.xr14c8_q) v(xcore.xr14c8_qb) v(xcore.xr14c9_q) v(xcore.xr14c9_qb) v(xcore.xr14c10_q) v(xcore.xr14c10_qb) v(xcore.xr14c11_q) v(xcore.xr14c11_qb) v(xcore.xr14c12_q) v(xcore.xr14c12_qb) v(xcore.xr14c13_q) v(xcore.xr14c13_qb) v(xcore.xr14c14_q) v(xcore.xr14c14_qb) v(xcore.xr14c15_q) v(xcore.xr14c15_qb)
.save v(xcore.xr15c0_q) v(xcore.xr15c0_qb) v(xcore.xr15c1_q) v(xcore.xr15c1_qb) v(xcore.xr15c2_q) v(xcore.xr15c2_qb) v(xcore.xr15c3_q) v(xcore.xr15c3_qb) v(xcore.xr15c4_q) v(xcore.xr15c4_qb) v(xcore.xr15c5_q) v(xcore.xr15c5_qb) v(xcore.xr15c6_q) v(xcore.xr15c6_qb) v(xcore.xr15c7_q) v(xcore.xr15c7_qb) v(xcore.xr15c8_q) v(xcore.xr15c8_qb) v(xcore.xr15c9_q) v(xcore.xr15c9_qb) v(xcore.xr15c10_q) v(xcore.xr15c10_qb) v(xcore.xr15c11_q) v(xcore.xr15c11_qb) v(xcore.xr15c12_q) v(xcore.xr15c12_qb) v(xcore.xr15c13_q) v(xcore.xr15c13_qb) v(xcore.xr15c14_q) v(xcore.xr15c14_qb) v(xcore.xr15c15_q) v(xcore.xr15c15_qb)
.save v(xcore.vddr0) v(xcore.vddr1) v(xcore.vddr2) v(xcore.vddr3) v(xcore.vddr4) v(xcore.vddr5) v(xcore.vddr6) v(xcore.vddr7) v(xcore.vddr8) v(xcore.vddr9) v(xcore.vddr10) v(xcore.vddr11) v(xcore.vddr12) v(xcore.vddr13) v(xcore.vddr14) v(xcore.vddr15)

.control
set wr_singlescale
set wr_vecnames
tran 1n 400n
wrdata retention_supply.txt i(vcore) i(vcol) i(vsa) i(vdec) i(vrep) i(vbuf) i(vseq) v(vddcore) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
wrdata retention_cells.txt v(xcore.xr0c0_q) v(xcore.xr0c0_qb) v(xcore.xr0c1_q) v(xcore.xr0c1_qb) v(xcore.xr0c2_q) v(xcore.xr0c2_qb) v(xcore.xr0c3_q) v(xcore.xr0c3_qb) v(xcore.xr0c4_q) v(xcore.xr0c4_qb) v(xcore.xr0c5_q) v(xcore.xr0c5_qb) v(xcore.xr0c6_q) v(xcore.xr0c6_qb) v(xcore.xr0c7_q) v(xcore.xr0c7_qb) v(xcore.xr0c8_q) v(xcore.xr0c8_qb) v(xcore.xr0c9_q) v(xcore.xr0c9_qb) v(xcore.xr0c10_q) v(xcore.xr0c10_qb) v(xcore.xr0c11_q) v(xcore.xr0c11_qb) v(xcore.xr0c12_q) v(xcore.xr0c12_qb) v(xcore.xr0c13_q) v(xcore.xr0c13_qb) v(xcore.xr0c14_q) v(xcore.xr0c14_qb) v(xcore.xr0c15_q) v(xcore.xr0c15_qb) v(xcore.xr1c0_q) v(xcore.xr1c0_qb) v(xcore.xr1c1_q) v(xcore.xr1c1_qb) v(xcore.xr1c2_q) v(xcore.xr1c2_qb) v(xcore.xr1c3_q) v(xcore.xr1c3_qb) v(xcore.xr1c4_q) v(xcore.xr1c4_qb) v(xcore.xr1c5_q) v(xcore.xr1c5_qb) v(xcore.xr1c6_q) v(xcore.xr1c6_qb) v(xcore.xr1c7_q) v(xcore.xr1c7_qb) v(xcore.xr1c8_q) v(xcore.xr1c8_qb) v(xcore.xr1c9_q) v(xcore.xr1c9_qb) v(xcore.xr1c10_q) v(xcore.xr1c10_qb) v(xcore.xr1c11_q) v(xcore.xr1c11_qb) v(xcore.xr1c12_q) v(xcore.xr1c12_qb) v(xcore.xr1c13_q) v(xcore.xr1c13_qb) v(xcore.xr1c14_q) v(xcore.xr1c14_qb) v(xcore.xr1c15_q) v(xcore.xr1c15_qb) v(xcore.xr2c0_q) v(xcore.xr2c0_qb) v(xcore.xr2c1_q) v(xcore.xr2c1_qb) v(xcore.xr2c2_q) v(xcore.xr2c2_qb) v(xcore.xr2c3_q) v(xcore.xr2c3_qb) v(xcore.xr2c4_q) v(xcore.xr2c4_qb) v(xcore.xr2c5_q) v(xcore.xr2c5_qb) v(xcore.xr2c6_q) v(xcore.xr2c6_qb) v(xcore.xr2c7_q) v(xcore.xr2c7_qb) v(xcore.xr2c8_q) v(xcore.xr2c8_qb) v(xcore.xr2c9_q) v(xcore.xr2c9_qb) v(xcore.xr2c10_q) v(xcore.xr2c10_qb) v(xcore.xr2c11_q) v(xcore.xr2c11_qb) v(xcore.xr2c12_q) v(xcore.xr2c12_qb) v(xcore.xr2c13_q) v(xcore.xr2c13_qb) v(xcore.xr2c14_q) v(xcore.xr2c14_qb) v(xcore.xr2c15_q) v(xcore.xr2c15_qb) v(xcore.xr3c0_q) v(xcore.xr3c0_qb) v(xcore.xr3c1_q) v(xcore.xr3c1_qb) v(xcore.xr3c2_q) v(xcore.xr3c2_qb) v(xcore.xr3c3_q) v(xcore.xr3c3_qb) v(xcore.xr3c4_q) v(xcore.xr3c4_qb) v(xcore.xr3c5_q) v(xcore.xr3c5_qb) v(xcore.xr3c6_q) v(xcore.xr3c6_qb) v(xcore.xr3c7_q) v(xcore.xr3c7_qb) v(xcore.xr3c8_q) v(xcore.xr3c8_qb) v(xcore.xr3c9_q) v(xcore.xr3c9_qb) v(xcore.xr3c10_q) v(xcore.xr3c10_qb) v(xcore.xr3c11_q) v(xcore.xr3c11_qb) v(xcore.xr3c12_q) v(xcore.xr3c12_qb) v(xcore.xr3c13_q) v(xcore.xr3c13_qb) v(xcore.xr3c14_q) v(xcore.xr3c14_qb) v(xcore.xr3c15_q) v(xcore.xr3c15_qb) v(xcore.xr4c0_q) v(xcore.xr4c0_qb) v(xcore.xr4c1_q) v(xcore.xr4c1_qb) v(xcore.xr4c2_q) v(xcore.xr4c2_qb) v(xcore.xr4c3_q) v(xcore.xr4c3_qb) v(xcore.xr4c4_q) v(xcore.xr4c4_qb) v(xcore.xr4c5_q) v(xcore.xr4c5_qb) v(xcore.xr4c6_q) v(xcore.xr4c6_qb) v(xcore.xr4c7_q) v(xcore.xr4c7_qb) v(xcore.xr4c8_q) v(xcore.xr4c8_qb) v(xcore.xr4c9_q) v(xcore.xr4c9_qb) v(xcore.xr4c10_q) v(xcore.xr4c10_qb) v(xcore.xr4c11_q) v(xcore.xr4c11_qb) v(xcore.xr4c12_q) v(xcore.xr4c12_qb) v(xcore.xr4c13_q) v(xcore.xr4c13_qb) v(xcore.xr4c14_q) v(xcore.xr4c14_qb) v(xcore.xr4c15_q) v(xcore.xr4c15_qb) v(xcore.xr5c0_q) v(xcore.xr5c0_qb) v(xcore.xr5c1_q) v(xcore.xr5c1_qb) v(xcore.xr5c2_q) v(xcore.xr5c2_qb) v(xcore.xr5c3_q) v(xcore.xr5c3_qb) v(xcore.xr5c4_q) v(xcore.xr5c4_qb) v(xcore.xr5c5_q) v(xcore.xr5c5_qb) v(xcore.xr5c6_q) v(xcore.xr5c6_qb) v(xcore.xr5c7_q) v(xcore.xr5c7_qb) v(xcore.xr5c8_q) v(xcore.xr5c8_qb) v(xcore.xr5c9_q) v(xcore.xr5c9_qb) v(xcore.xr5c10_q) v(xcore.xr5c10_qb) v(xcore.xr5c11_q) v(xcore.xr5c11_qb) v(xcore.xr5c12_q) v(xcore.xr5c12_qb) v(xcore.xr5c13_q) v(xcore.xr5c13_qb) v(xcore.xr5c14_q) v(xcore.xr5c14_qb) v(xcore.xr5c15_q) v(xcore.xr5c15_qb) v(xcore.xr6c0_q) v(xcore.xr6c0_qb) v(xcore.xr6c1_q) v(xcore.xr6c1_qb) v(xcore.xr6c2_q) v(xcore.xr6c2_qb) v(xcore.xr6c3_q) v(xcore.xr6c3_qb) v(xcore.xr6c4_q) v(xcore.xr6c4_qb) v(xcore.xr6c5_q) v(xcore.xr6c5_qb) v(xcore.xr6c6_q) v(xcore.xr6c6_qb) v(xcore.xr6c7_q) v(xcore.xr6c7_qb) v(xcore.xr6c8_q) v(xcore.xr6c8_qb) v(xcore.xr6c9_q) v(xcore.xr6c9_qb) v(xcore.xr6c10_q) v(xcore.xr6c10_qb) v(xcore.xr6c11_q) v(xcore.xr6c11_qb) v(xcore.xr6c12_q) v(xcore.xr6c12_qb) v(xcore.xr6c13_q) v(xcore.xr6c13_qb) v(xcore.xr6c14_q) v(xcore.xr6c14_qb) v(xcore.xr6c15_q) v(xcore.xr6c15_qb) v(xcore.xr7c0_q) v(xcore.xr7c0_qb) v(xcore.xr7c1_q) v(xcore.xr7c1_qb) v(xcore.xr7c2_q) v(xcore.xr7c2_qb) v(xcore.xr7c3_q) v(xcore.xr7c3_qb) v(xcore.xr7c4_q) v(xcore.xr7c4_qb) v(xcore.xr7c5_q) v(xcore.xr7c5_qb) v(xcore.xr7c6_q) v(xcore.xr7c6_qb) v(xcore.xr7c7_q) v(xcore.xr7c7_qb) v(xcore.xr7c8_q) v(xcore.xr7c8_qb) v(xcore.xr7c9_q) v(xcore.xr7c9_qb) v(xcore.xr7c10_q) v(xcore.xr7c10_qb) v(xcore.xr7c11_q) v(xcore.xr7c11_qb) v(xcore.xr7c12_q) v(xcore.xr7c12_qb) v(xcore.xr7c13_q) v(xcore.xr7c13_qb) v(xcore.xr7c14_q) v(xcore.xr7c14_qb) v(xcore.xr7c15_q) v(xcore.xr7c15_qb) v(xcore.xr8c0_q) v(xcore.xr8c0_qb) v(xcore.xr8c1_q) v(xcore.xr8c1_qb) v(xcore.xr8c2_q) v(xcore.xr8c2_qb) v(xcore.xr8c3_q) v(xcore.xr8c3_qb) v(xcore.xr8c4_q) v(xcore.xr8c4_qb) v(xcore.xr8c5_q) v(xcore.xr8c5_qb) v(xcore.xr8c6_q) v(xcore.xr8c6_qb) v(xcore.xr8c7_q) v(xcore.xr8c7_qb) v(xcore.xr8c8_q) v(xcore.xr8c8_qb) v(xcore.xr8c9_q) v(xcore.xr8c9_qb) v(xcore.xr8c10_q) v(xcore.xr8c10_qb) v(xcore.xr8c11_q) v(xcore.xr8c11_qb) v(xcore.xr8c12_q) v(xcore.xr8c12_qb) v(xcore.xr8c13_q) v(xcore.xr8c13_qb) v(xcore.xr8c14_q) v(xcore.xr8c14_qb) v(xcore.xr8c15_q) v(xcore.xr8c15_qb) v(xcore.xr9c0_q) v(xcore.xr9c0_qb) v(xcore.xr9c1_q) v(xcore.xr9c1_qb) v(xcore.xr9c2_q) v(xcore.xr9c2_qb) v(xcore.xr9c3_q) v(xcore.xr9c3_qb) v(xcore.xr9c4_q) v(xcore.xr9c4_qb) v(xcore.xr9c5_q) v(xcore.xr9c5_qb) v(xcore.xr9c6_q) v(xcore.xr9c6_qb) v(xcore.xr9c7_q) v(xcore.xr9c7_qb) v(xcore.xr9c8_q) v(xcore.xr9c8_qb) v(xcore.xr9c9_q) v(xcore.xr9c9_qb) v(xcore.xr9c10_q) v(xcore.xr9c10_qb) v(xcore.xr9c11_q) v(xcore.xr9c11_qb) v(xcore.xr9c12_q) v(xcore.xr9c12_qb) v(xcore.xr9c13_q) v(xcore.xr9c13_qb) v(xcore.xr9c14_q) v(xcore.xr9c14_qb) v(xcore.xr9c15_q) v(xcore.xr9c15_qb) v(xcore.xr10c0_q) v(xcore.xr10c0_qb) v(xcore.xr10c1_q) v(xcore.xr10c1_qb) v(xcore.xr10c2_q) v(xcore.xr10c2_qb) v(xcore.xr10c3_q) v(xcore.xr10c3_qb) v(xcore.xr10c4_q) v(xcore.xr10c4_qb) v(xcore.xr10c5_q) v(xcore.xr10c5_qb) v(xcore.xr10c6_q) v(xcore.xr10c6_qb) v(xcore.xr10c7_q) v(xcore.xr10c7_qb) v(xcore.xr10c8_q) v(xcore.xr10c8_qb) v(xcore.xr10c9_q) v(xcore.xr10c9_qb) v(xcore.xr10c10_q) v(xcore.xr10c10_qb) v(xcore.xr10c11_q) v(xcore.xr10c11_qb) v(xcore.xr10c12_q) v(xcore.xr10c12_qb) v(xcore.xr10c13_q) v(xcore.xr10c13_qb) v(xcore.xr10c14_q) v(xcore.xr10c14_qb) v(xcore.xr10c15_q) v(xcore.xr10c15_qb) v(xcore.xr11c0_q) v(xcore.xr11c0_qb) v(xcore.xr11c1_q) v(xcore.xr11c1_qb) v(xcore.xr11c2_q) v(xcore.xr11c2_qb) v(xcore.xr11c3_q) v(xcore.xr11c3_qb) v(xcore.xr11c4_q) v(xcore.xr11c4_qb) v(xcore.xr11c5_q) v(xcore.xr11c5_qb) v(xcore.xr11c6_q) v(xcore.xr11c6_qb) v(xcore.xr11c7_q) v(xcore.xr11c7_qb) v(xcore.xr11c8_q) v(xcore.xr11c8_qb) v(xcore.xr11c9_q) v(xcore.xr11c9_qb) v(xcore.xr11c10_q) v(xcore.xr11c10_qb) v(xcore.xr11c11_q) v(xcore.xr11c11_qb) v(xcore.xr11c12_q) v(xcore.xr11c12_qb) v(xcore.xr11c13_q) v(xcore.xr11c13_qb) v(xcore.xr11c14_q) v(xcore.xr11c14_qb) v(xcore.xr11c15_q) v(xcore.xr11c15_qb) v(xcore.xr12c0_q) v(xcore.xr12c0_qb) v(xcore.xr12c1_q) v(xcore.xr12c1_qb) v(xcore.xr12c2_q) v(xcore.xr12c2_qb) v(xcore.xr12c3_q) v(xcore.xr12c3_qb) v(xcore.xr12c4_q) v(xcore.xr12c4_qb) v(xcore.xr12c5_q) v(xcore.xr12c5_qb) v(xcore.xr12c6_q) v(xcore.xr12c6_qb) v(xcore.xr12c7_q) v(xcore.xr12c7_qb) v(xcore.xr12c8_q) v(xcore.xr12c8_qb) v(xcore.xr12c9_q) v(xcore.xr12c9_qb) v(xcore.xr12c10_q) v(xcore.xr12c10_qb) v(xcore.xr12c11_q) v(xcore.xr12c11_qb) v(xcore.xr12c12_q) v(xcore.xr12c12_qb) v(xcore.xr12c13_q) v(xcore.xr12c13_qb) v(xcore.xr12c14_q) v(xcore.xr12c14_qb) v(xcore.xr12c15_q) v(xcore.xr12c15_qb) v(xcore.xr13c0_q) v(xcore.xr13c0_qb) v(xcore.xr13c1_q) v(xcore.xr13c1_qb) v(xcore.xr13c2_q) v(xcore.xr13c2_qb) v(xcore.xr13c3_q) v(xcore.xr13c3_qb) v(xcore.xr13c4_q) v(xcore.xr13c4_qb) v(xcore.xr13c5_q) v(xcore.xr13c5_qb) v(xcore.xr13c6_q) v(xcore.xr13c6_qb) v(xcore.xr13c7_q) v(xcore.xr13c7_qb) v(xcore.xr13c8_q) v(xcore.xr13c8_qb) v(xcore.xr13c9_q) v(xcore.xr13c9_qb) v(xcore.xr13c10_q) v(xcore.xr13c10_qb) v(xcore.xr13c11_q) v(xcore.xr13c11_qb) v(xcore.xr13c12_q) v(xcore.xr13c12_qb) v(xcore.xr13c13_q) v(xcore.xr13c13_qb) v(xcore.xr13c14_q) v(xcore.xr13c14_qb) v(xcore.xr13c15_q) v(xcore.xr13c15_qb) v(xcore.xr14c0_q) v(xcore.xr14c0_qb) v(xcore.xr14c1_q) v(xcore.xr14c1_qb) v(xcore.xr14c2_q) v(xcore.xr14c2_qb) v(xcore.xr14c3_q) v(xcore.xr14c3_qb) v(xcore.xr14c4_q) v(xcore.xr14c4_qb) v(xcore.xr14c5_q) v(xcore.xr14c5_qb) v(xcore.xr14c6_q) v(xcore.xr14c6_qb) v(xcore.xr14c7_q) v(xcore.xr14c7_qb) v(xcore.xr14c8_q) v(xcore.xr14c8_qb) v(xcore.xr14c9_q) v(xcore.xr14c9_qb) v(xcore.xr14c10_q) v(xcore.xr14c10_qb) v(xcore.xr14c11_q) v(xcore.xr14c11_qb) v(xcore.xr14c12_q) v(xcore.xr14c12_qb) v(xcore.xr14c13_q) v(xcore.xr14c13_qb) v(xcore.xr14c14_q) v(xcore.xr14c14_qb) v(xcore.xr14c15_q) v(xcore.xr14c15_qb) v(xcore.xr15c0_q) v(xcore.xr15c0_qb) v(xcore.xr15c1_q) v(xcore.xr15c1_qb) v(xcore.xr15c2_q) v(xcore.xr15c2_qb) v(xcore.xr15c3_q) v(xcore.xr15c3_qb) v(xcore.xr15c4_q) v(xcore.xr15c4_qb) v(xcore.xr15c5_q) v(xcore.xr15c5_qb) v(xcore.xr15c6_q) v(xcore.xr15c6_qb) v(xcore.xr15c7_q) v(xcore.xr15c7_qb) v(xcore.xr15c8_q) v(xcore.xr15c8_qb) v(xcore.xr15c9_q) v(xcore.xr15c9_qb) v(xcore.xr15c10_q) v(xcore.xr15c10_qb) v(xcore.xr15c11_q) v(xcore.xr15c11_qb) v(xcore.xr15c12_q) v(xcore.xr15c12_qb) v(xcore.xr15c13_q) v(xcore.xr15c13_qb) v(xcore.xr15c14_q) v(xcore.xr15c14_qb) v(xcore.xr15c15_q) v(xcore.xr15c15_qb) v(xcore.vddr0) v(xcore.vddr1) v(xcore.vddr2) v(xcore.vddr3) v(xcore.vddr4) v(xcore.vddr5) v(xcore.vddr6) v(xcore.vddr7) v(xcore.vddr8) v(xcore.vddr9) v(xcore.vddr10) v(xcore.vddr11) v(xcore.vddr12) v(xcore.vddr13) v(xcore.vddr14) v(xcore.vddr15)
.endc
.end
