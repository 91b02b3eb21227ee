lorgate read access and bitline split
* W and its complement sit in rows 5 and 10; the second read (row 5) is timed.
* The check after it covers every cell of the 16 read columns, so it is run at fs_hot too,
* where the access devices leak most into the sense latches' kickback.

.include cells/core.spice
.include cells/lorgate.spice
.include build/seq/sequencer.spice
.include build/stim/read.spice

* Default tolerances and the KLU solver: the whole macro at reltol 1e-4 runs about ten times
* slower, and a typical transient would no longer fit the sign-off's time.
* The 0.1 ns step ceiling: without it the run at slow stopped with "timestep too small" in the
* idle access after the timed read.
.options reltol=1e-3 klu

* CLK high time as a fraction of the 2.5 ns period; rows at 40 % and 60 % set it
.param clk_high=0.5

vmem vddm 0 {vdd}
xmem clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 lorgate

.tran 0.25n {tstop} 0 0.1n

.control
* the read's own nodes, and both nodes of every cell of the read columns
set probes = ( v(vddm) v(clk) v(xmem.pre_n) v(xmem.wl5) v(xmem.sae) v(xmem.rdone_n) v(xmem.fire) )
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set probes = ( $probes v(q{$bit}) v(xmem.bl{$bit}) v(xmem.blb{$bit}) )
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set probes = ( $probes v(xmem.xcore.xr{$row}c{$column}_q) v(xmem.xcore.xr{$row}c{$column}_qb) )
  end
end
save $probes
run
set wr_singlescale
set wr_vecnames
wrdata read.txt $probes
.endc

.end
