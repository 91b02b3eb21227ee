* a replica cell with the inner nets that the model's decks drive, for the model's deck test
.subckt replica RWL RDEN PRE_N RDONE_N FIRE VDD VSS
xkp rbl trip VDD VDD sg13_lv_pmos w=0.15u l=1.0u
xtn trip rbl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends replica
