* sa: StrongARM sense latch with an SR output latch

* Q = 1 when BL > BLB at SAE, which is a cell storing q = 1 (BL stays high).
* The latch node over the BL input (setn) falls when BL is higher and sets the SR latch.
* The SR latch's nets are Q itself and qbint: benches start them with .ic on both.

.subckt sa BL BLB SAE Q VDD VSS

* tail: 4 um decides a 300 mV split in about 115 ps at slow, and 6 um gains only 5 ps
xtail tail SAE VSS VSS sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair: 1.04 um2 a device for 5.4 mV of pair sigma, and L = 0.26 halves the weight of the
* kit's 2 nm length mismatch
xin1 x1 BL tail VSS sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin2 x2 BLB tail VSS sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled pair
* At 1 x 0.13 um the NMOS pair alone gave 16 mV of offset sigma at slow, the largest share, so it
* gets the input pair's area. The PMOS pair adds 0.6 mV and stays small.
xcn1 setn resetn x1 VSS sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcn2 resetn setn x2 VSS sg13_lv_nmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcp1 setn resetn VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 resetn setn VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to VDD while SAE is low, in well under the 2.5 ns phase; 1.3 mV of offset sigma
xrs1 setn SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs2 resetn SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrx1 x1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrx2 x2 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* isolation inverters
* setn and resetn each drive one small inverter, whose input sees the same load whatever the
* SR latch holds. A NAND SR latch on these nodes loaded them by its held state and gave a
* systematic offset of 6 mV with the sign of the stored Q (typical).
xisn set setn VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xisp set setn VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xirn rst resetn VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xirp rst resetn VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* set and reset: 2 um NMOS overpower the latch PMOS (0.8 and 0.4 um) about 3 to 1 at slow
xset qbint set VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst Q rst VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR latch: the Q side also drives the output load (one kit gate and wire)
xqn Q qbint VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp Q qbint VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbn qbint Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp qbint Q VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends
