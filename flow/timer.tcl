# Time through the flops' asynchronous clear (off by default), so that a read's early WLEN fall,
# launched by read_off_n at the falling CLK edge, is checked against its half phase.
set sta_preset_clear_arcs_enabled 1
