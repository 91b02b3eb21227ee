lorgate model: read current of one cell and of the replica column, and the replica's trip level
* By hand: `signoff sim signoff/lorgate.toml model --corner slow --out RUN` leaves the copy of this
* deck that it ran, with the corner's models and cells, in RUN/spec/model/slow/cell/deck.sp. Rerun it
* in that folder with `SPICE_USERINIT_DIR=RUN/spice ngspice -b deck.sp`.

vsup vdd 0 {vdd}
vlow low 0 0

* one cell reading its 0 while BL falls from VDD to VDD/2, the span of a read's split
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd/2})
xcell bl blb wl vdd vdd 0 q qb bitcell
.ic v(q)=0 v(qb)={vdd}

* the replica column with RWL on and the precharge off, and the same column idle with its keeper
* held off, their inner bitlines forced along the same ramp. The difference of their currents is
* what the replica cells draw from RBL less what its keeper gives it, without RBL's own charge.
vrwl rwl 0 {vdd}
vrbl xrep.rbl 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd/2})
xrep rwl low vdd rdone_n fire vdd 0 replica
vidle xidle.rbl 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd/2})
vkeep xidle.trip 0 {vdd}
xidle low low vdd idle_done_n idle_fire vdd 0 replica

* a third replica for the DC sweep of its trip inverter
vtrip xtrip.rbl 0 {vdd}
xtrip low low vdd trip_done_n trip_fire vdd 0 replica

.control
tran 2p 1.2n
meas tran i_bl avg i(vbl) from=0.2n to=1.2n
meas tran i_rbl avg i(vrbl) from=0.2n to=1.2n
meas tran i_idle avg i(vidle) from=0.2n to=1.2n
meas tran q_end find v(q) at=1.2n
let i_read_ua = -1e6*i_bl
let i_replica_ua = 1e6*(i_idle - i_rbl)
let q_end_v = q_end
print i_read_ua i_replica_ua q_end_v

let supply = v(vdd)[0]
dc vtrip 0 $&supply 1m
let half = 0.5*v(vdd)[0]
meas dc v_trip when v(xtrip.trip)=$&half
let v_trip_v = v_trip
print v_trip_v
.endc
.end
