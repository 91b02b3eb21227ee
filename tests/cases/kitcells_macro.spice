* a small macro for the kit-cell list: two kit cells, one of them on a continued line, and an own block
.subckt top A Y VDD VSS
xseq A n1 VDD VSS seq
xbuf n1 n2 VDD VSS sg13g2_buf_8
xinv n2
+ Y VDD VSS sg13g2_inv_1
.ends top
