* toggle: sg13g2_stdcell netlist from Yosys
.subckt toggle CLK RST_N Q VDD VSS
x0 Q count_1 CLK next RST_N VDD VSS sg13g2_dfrbp_1
x1 n7 count_1 n8 VDD VSS sg13g2_nand2_1
x2 next n7 VDD VSS sg13g2_inv_1
x3 n8 VDD VSS sg13g2_tiehi
.ends toggle
