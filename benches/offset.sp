* offset: sense latch input offset by bisection

.param vd=0
.param vcm={vdd-0.1}

vsup VDD 0 {vdd}

* bitline levels, set through precharge-like PMOS switches that open 0.5 ns before SAE
vbl lvbl 0 {vcm+vd/2}
vblb lvblb 0 {vcm-vd/2}
vsw sw_src 0 pwl(0 0 1n 0 1.05n {vdd})
vsae sae_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
xbsw swn sw_src VDD 0 sg13g2_buf_1
xbsae sae sae_src VDD 0 sg13g2_buf_4
xsbl bl swn lvbl VDD sg13_lv_pmos w=1u l=0.13u
xsblb blb swn lvblb VDD sg13_lv_pmos w=1u l=0.13u

* each bitline without the latch: 8.9 fF of extracted wire in the drawn core, with the 16 access
* junctions and the column circuits about 13 fF
cbl bl 0 13f
cblb blb 0 13f

xsa bl blb sae q VDD 0 sa
xload qn q VDD 0 sg13g2_inv_1

.ic v(q)=0 v(xsa.qbint)={vdd}

.control
set num_threads=1
save v(q) v(xsa.setn) v(xsa.resetn) v(VDD)

* The decision of one run is the side that the latch pulls down, 1 for set and -1 for reset, so an
* input close to the offset still counts while it resolves. A latch resolved 1 ns after SAE whose
* Q disagrees 0.4 ns later fails the bench. Plots are destroyed after each run, so results are
* kept in variables.
define decision(sf, rf) (rf gt sf) - (rf le sf)
define disagrees(qf, sf, rf, vs) (abs(rf - sf) gt 0.6*vs)*((rf gt sf)*(qf lt 0.8*vs) + (rf lt sf)*(qf gt 0.2*vs))

* A 20 ps step ceiling: 5 ps bound every step of a run and gave the same offsets (design review,
* run time).
let low = -0.08
let high = 0.08
let failed = 0

* the ends must decide each way
alterparam vd = $&high
reset
tran 20p 3n
let last = length(time) - 1
let dhigh = decision(v(xsa.setn)[last], v(xsa.resetn)[last])
let early = length(time)*mean(time lt 2.6n)
let bad = disagrees(v(q)[last], v(xsa.setn)[early], v(xsa.resetn)[early], v(VDD)[last])
set decided_high = $&dhigh
set bad_high = $&bad
destroy all
alterparam vd = $&low
reset
tran 20p 3n
let last = length(time) - 1
let dlow = decision(v(xsa.setn)[last], v(xsa.resetn)[last])
let early = length(time)*mean(time lt 2.6n)
let bad = disagrees(v(q)[last], v(xsa.setn)[early], v(xsa.resetn)[early], v(VDD)[last])
set decided_low = $&dlow
set bad_low = $&bad
destroy all
if $decided_high ne 1
  let failed = 1
end
if $decided_low ne -1
  let failed = 1
end
if $bad_high ne 0
  let failed = 1
end
if $bad_low ne 0
  let failed = 1
end

* 11 halvings of 160 mV reach 0.08 mV
let step = 0
while step lt 11
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 20p 3n
  let last = length(time) - 1
  let dmid = decision(v(xsa.setn)[last], v(xsa.resetn)[last])
  let early = length(time)*mean(time lt 2.6n)
  let bad = disagrees(v(q)[last], v(xsa.setn)[early], v(xsa.resetn)[early], v(VDD)[last])
  set decided = $&dmid
  set bad_mid = $&bad
  destroy all
  if $bad_mid ne 0
    let failed = 1
  end
  if $decided = 1
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if failed = 0
  let offset_mv = 1000*(low + high)/2
  print offset_mv
else
  echo "Error: the latch decided the wrong way at the ends or Q disagreed with it, no offset"
end
.endc
.end
