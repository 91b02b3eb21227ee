# One corner's timing of the routed sequencer, with that corner's Liberty alone
source [file dirname [info script]]/timer.tcl
set results $::env(RESULTS_DIR)

read_liberty $::env(CORNER_LIB)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 4 \
  > $::env(CORNER_REPORT)
write_sdc -no_timestamp $::env(CORNER_SDC)
