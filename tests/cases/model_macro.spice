* column control buffers of a macro whose SAE buffer is a buf_1, for the model's deck test
.subckt lorgate VDD VSS
xbpre_n pre_n pre_n_seq VDD VSS sg13g2_buf_8
xbwen wen wen_seq VDD VSS sg13g2_buf_4
xbsae sae fire VDD VSS sg13g2_buf_1
csae0 sae VSS 0.61f
.ends lorgate
