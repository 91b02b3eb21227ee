# Sequencer constraints, 400 MHz phase clock
current_design sequencer

create_clock -name CLK -period 2.5 [get_ports CLK]

# 5 % on-chip variation on cell and net delays, seen by repair and by the reports
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# The flow times CE, WE and RST_N as moving between 1.0 ns and 2.0 ns after a rising CLK edge, at the
# kit's Liberty. That window is the flops' at 1.08 V, 125 C, not the macro's input timing: on
# transistors a setup of 0.5 ns fails at slow (ss, 1.0 V, -40 C), and the datasheet gives the 1.5 ns
# that every bench holds at every corner.
set inputs [get_ports {CE WE RST_N}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock CLK -max 2.0 $inputs
set_input_delay -clock CLK -min 1.0 $inputs

# Reset assertion is asynchronous and clears every flop at once, so nothing launched by a falling
# RST_N is timed. Its rise is timed against the rising edges alone, as the access rules place it.
# Whichever falling edge the falling-edge WAEN flop leaves reset at, the counter still holds phase 3
# there, so that flop takes 0, its reset value.
set_false_path -fall_from [get_ports RST_N]
set_false_path -rise_from [get_ports RST_N] -fall_to [get_clocks CLK]

# outputs
# PRE_N and WEN drive a buf_8 each. WLEN and WAEN drive the row decoder's enable NAND and inverter
# (6.5 um and 4.5 um of gate) and get a buf_16 load, more than either. Loads are the kit's fast
# Liberty input capacitance, about 1.65 fF per um of gate.
# RDEN drives the replica column's NAND2 and NAND3 (3.5 um of gate, 5.8 fF) with no buffer. Its
# wire is estimated as a run across the 16 column pitches of the array (41.6 um, 8.3 fF), at the
# column control lines' 0.2 fF per um.
set_load 0.0093 [get_ports {PRE_N WEN}]
set_load 0.0185 [get_ports {WLEN WAEN}]
set_load 0.0141 [get_ports RDEN]
# BIAS drives the array header's gate (6 um, about 10 fF) with no buffer, over an estimated 20 um of
# wire to the row-supply column (4 fF).
set_load 0.0140 [get_ports BIAS]

# Every output must settle within half a phase of the CLK edge that launches it, rising or falling.
set_output_delay -clock CLK 0 [all_outputs]
set_max_delay 1.25 -from [get_clocks CLK] -to [all_outputs]
