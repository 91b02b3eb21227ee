* column control buffers of a macro without its SAE buffer, for the model's deck test
.subckt lorgate VDD VSS
xbpre_n pre_n pre_n_seq VDD VSS sg13g2_buf_8
xbwen wen wen_seq VDD VSS sg13g2_buf_8
csae0 sae VSS 0.52f
.ends lorgate
