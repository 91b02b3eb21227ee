* a replica cell whose trip node is renamed, for the model's deck test
.subckt replica RWL RDEN PRE_N RDONE_N FIRE VDD VSS
xkp rbl rbl_trip VDD VDD sg13_lv_pmos w=0.15u l=1.0u
xtn rbl_trip rbl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends replica
