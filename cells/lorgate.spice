* lorgate: typed out by cells/gen_lorgate.py, do not edit
.subckt lorgate CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* sequencer: PRE_N, WLEN and BIAS straight from flops, WEN, RDEN and WAEN from gates
xseq CLK RST_N CE WE pre_n_seq wlen waen wen_seq rden bias VDD VSS sequencer

* array header: the rail of the row supplies' headers, off at idle (retention bias)
xah bias vddh VDD arrayhead
cbias bias VSS 4f
cvddh vddh VSS 1f

* row decoder with its own enable buffers
xdec A0 A1 A2 A3 wlen rdone_n waen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 rwl VDD VSS rowdec

* read timing: the replica column closes the read wordline and fires the sense latches
xrep rwl rden pre_n rdone_n fire VDD VSS replica

* array
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13 wa14 wa15 vddh VDD VSS core

* column control buffers
xbpre_n pre_n pre_n_seq VDD VSS sg13g2_buf_8
xbwen wen wen_seq VDD VSS sg13g2_buf_8
xbsae sae fire VDD VSS sg13g2_buf_16

* column 0
xcol0 bl0 blb0 pre_n wen D0 VDD VSS colio
xsa0 bl0 blb0 sae Q0 VDD VSS sa
cpre_n0 pre_n VSS 0.52f
cwen0 wen VSS 0.52f
csae0 sae VSS 0.52f

* column 1
xcol1 bl1 blb1 pre_n wen D1 VDD VSS colio
xsa1 bl1 blb1 sae Q1 VDD VSS sa
cpre_n1 pre_n VSS 0.52f
cwen1 wen VSS 0.52f
csae1 sae VSS 0.52f

* column 2
xcol2 bl2 blb2 pre_n wen D2 VDD VSS colio
xsa2 bl2 blb2 sae Q2 VDD VSS sa
cpre_n2 pre_n VSS 0.52f
cwen2 wen VSS 0.52f
csae2 sae VSS 0.52f

* column 3
xcol3 bl3 blb3 pre_n wen D3 VDD VSS colio
xsa3 bl3 blb3 sae Q3 VDD VSS sa
cpre_n3 pre_n VSS 0.52f
cwen3 wen VSS 0.52f
csae3 sae VSS 0.52f

* column 4
xcol4 bl4 blb4 pre_n wen D4 VDD VSS colio
xsa4 bl4 blb4 sae Q4 VDD VSS sa
cpre_n4 pre_n VSS 0.52f
cwen4 wen VSS 0.52f
csae4 sae VSS 0.52f

* column 5
xcol5 bl5 blb5 pre_n wen D5 VDD VSS colio
xsa5 bl5 blb5 sae Q5 VDD VSS sa
cpre_n5 pre_n VSS 0.52f
cwen5 wen VSS 0.52f
csae5 sae VSS 0.52f

* column 6
xcol6 bl6 blb6 pre_n wen D6 VDD VSS colio
xsa6 bl6 blb6 sae Q6 VDD VSS sa
cpre_n6 pre_n VSS 0.52f
cwen6 wen VSS 0.52f
csae6 sae VSS 0.52f

* column 7
xcol7 bl7 blb7 pre_n wen D7 VDD VSS colio
xsa7 bl7 blb7 sae Q7 VDD VSS sa
cpre_n7 pre_n VSS 0.52f
cwen7 wen VSS 0.52f
csae7 sae VSS 0.52f

* column 8
xcol8 bl8 blb8 pre_n wen D8 VDD VSS colio
xsa8 bl8 blb8 sae Q8 VDD VSS sa
cpre_n8 pre_n VSS 0.52f
cwen8 wen VSS 0.52f
csae8 sae VSS 0.52f

* column 9
xcol9 bl9 blb9 pre_n wen D9 VDD VSS colio
xsa9 bl9 blb9 sae Q9 VDD VSS sa
cpre_n9 pre_n VSS 0.52f
cwen9 wen VSS 0.52f
csae9 sae VSS 0.52f

* column 10
xcol10 bl10 blb10 pre_n wen D10 VDD VSS colio
xsa10 bl10 blb10 sae Q10 VDD VSS sa
cpre_n10 pre_n VSS 0.52f
cwen10 wen VSS 0.52f
csae10 sae VSS 0.52f

* column 11
xcol11 bl11 blb11 pre_n wen D11 VDD VSS colio
xsa11 bl11 blb11 sae Q11 VDD VSS sa
cpre_n11 pre_n VSS 0.52f
cwen11 wen VSS 0.52f
csae11 sae VSS 0.52f

* column 12
xcol12 bl12 blb12 pre_n wen D12 VDD VSS colio
xsa12 bl12 blb12 sae Q12 VDD VSS sa
cpre_n12 pre_n VSS 0.52f
cwen12 wen VSS 0.52f
csae12 sae VSS 0.52f

* column 13
xcol13 bl13 blb13 pre_n wen D13 VDD VSS colio
xsa13 bl13 blb13 sae Q13 VDD VSS sa
cpre_n13 pre_n VSS 0.52f
cwen13 wen VSS 0.52f
csae13 sae VSS 0.52f

* column 14
xcol14 bl14 blb14 pre_n wen D14 VDD VSS colio
xsa14 bl14 blb14 sae Q14 VDD VSS sa
cpre_n14 pre_n VSS 0.52f
cwen14 wen VSS 0.52f
csae14 sae VSS 0.52f

* column 15
xcol15 bl15 blb15 pre_n wen D15 VDD VSS colio
xsa15 bl15 blb15 sae Q15 VDD VSS sa
cpre_n15 pre_n VSS 0.52f
cwen15 wen VSS 0.52f
csae15 sae VSS 0.52f

.ends lorgate
