* rowdec: row decoder with wordline and assist drivers

* Junction areas: a single finger has 0.34 um of contacted diffusion each side.
* A node shared inside a series stack is uncontacted, 0.22 um long.

.subckt rowdec_inv A Y VDD VSS wn=0.3u wp=0.6u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt rowdec_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.22u} ad={wn*0.34u} ps={2*0.22u} pd={2*(wn+0.34u)}
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.22u} ps={2*(wn+0.34u)} pd={2*0.22u}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* The enable input E sits at the output end of the PMOS stack, so the upper stack nodes are
* already charged by the selected row's predecode lines when the enable arrives.
.subckt rowdec_nor3 A B E Y VDD VSS wn=0.3u wp=1.6u wpe=1.2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xne Y E VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa upper A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.22u} ps={2*(wp+0.34u)} pd={2*0.22u}
xpb lower B upper VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.22u} ad={wp*0.22u} ps={2*0.22u} pd={2*0.22u}
xpe Y E lower VDD sg13_lv_pmos w={wpe} l=0.13u as={wpe*0.22u} ad={wpe*0.34u} ps={2*0.22u} pd={2*(wpe+0.34u)}
.ends

* One row: select gate and a two-stage driver each for WL and WA. The rising edge sets the
* access time, so the stages are skewed towards it and the falling edge is about 1.5 times slower.
.subckt rowdec_row PLO PHI ENB EAB WL WA VDD VSS
* select: the enable PMOS is 1.2 um to keep the load on enb at 16 x 1.5 um; the predecode PMOS
* are wider because their lines have the whole phase 0 to settle
xwlsel PLO PHI ENB wlsel VDD VSS rowdec_nor3 wn=0.3u wp=1.6u wpe=1.2u
* predriver: NMOS-heavy for the falling wlb, fan-out about 4 into the driver
xwlpre wlsel wlb VDD VSS rowdec_inv wn=0.8u wp=0.8u
* driver: 3 um PMOS raises 32 access gates and 8 fF of wire (16 fF) in under 80 ps at slow
xwldrv wlb WL VDD VSS rowdec_inv wn=1.0u wp=3.0u
xwasel PLO PHI EAB wasel VDD VSS rowdec_nor3 wn=0.3u wp=1.6u wpe=1.2u
xwapre wasel wab VDD VSS rowdec_inv wn=0.5u wp=0.5u
* WA loads only one header and one switch gate (1.1 um), so half the WL driver gives the same edge
xwadrv wab WA VDD VSS rowdec_inv wn=0.5u wp=1.5u
.ends

.subckt rowdec A0 A1 A2 A3 WLEN RDONE_N WAEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 WA0 WA1 WA2 WA3 WA4 WA5 WA6 WA7 WA8 WA9 WA10 WA11 WA12 WA13 WA14 WA15 RWL VDD VSS

* address complements, minimum drive: addresses settle 1.5 ns before phase 0
xia0 A0 a0b VDD VSS rowdec_inv wn=0.3u wp=0.6u
xia1 A1 a1b VDD VSS rowdec_inv wn=0.3u wp=0.6u
xia2 A2 a2b VDD VSS rowdec_inv wn=0.3u wp=0.6u
xia3 A3 a3b VDD VSS rowdec_inv wn=0.3u wp=0.6u

* predecoders, outputs low when selected, 0.6 um each side for 8 select gates and the wire
xlo0 a1b a0b plo0 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xlo1 a1b A0 plo1 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xlo2 A1 a0b plo2 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xlo3 A1 A0 plo3 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xhi0 a3b a2b phi0 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xhi1 a3b A2 phi1 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xhi2 A3 a2b phi2 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u
xhi3 A3 A2 phi3 VDD VSS rowdec_nand2 wn=0.6u wp=0.6u

* enable buffers, outputs low when enabled
* One stage only: three stages cost 0.62 ns from WLEN to WL at slow. The wordline enable is a
* NAND of WLEN and the replica column's RDONE_N, which closes a read's wordline early. Its 4 um
* NMOS stack pulls 17 select gates and 6 fF of wire low as fast as the single 2 um device did.
xen WLEN RDONE_N enb VDD VSS rowdec_nand2 wn=4.0u wp=2.5u
xea WAEN eab VDD VSS rowdec_inv wn=2.0u wp=2.5u

* wire along the 16 rows, estimated
cwenb enb VSS 6f
cweab eab VSS 6f
cwlo0 plo0 VSS 6f
cwlo1 plo1 VSS 6f
cwlo2 plo2 VSS 6f
cwlo3 plo3 VSS 6f
cwhi0 phi0 VSS 6f
cwhi1 phi1 VSS 6f
cwhi2 phi2 VSS 6f
cwhi3 phi3 VSS 6f

* rows
xrow0 plo0 phi0 enb eab WL0 WA0 VDD VSS rowdec_row
xrow1 plo1 phi0 enb eab WL1 WA1 VDD VSS rowdec_row
xrow2 plo2 phi0 enb eab WL2 WA2 VDD VSS rowdec_row
xrow3 plo3 phi0 enb eab WL3 WA3 VDD VSS rowdec_row
xrow4 plo0 phi1 enb eab WL4 WA4 VDD VSS rowdec_row
xrow5 plo1 phi1 enb eab WL5 WA5 VDD VSS rowdec_row
xrow6 plo2 phi1 enb eab WL6 WA6 VDD VSS rowdec_row
xrow7 plo3 phi1 enb eab WL7 WA7 VDD VSS rowdec_row
xrow8 plo0 phi2 enb eab WL8 WA8 VDD VSS rowdec_row
xrow9 plo1 phi2 enb eab WL9 WA9 VDD VSS rowdec_row
xrow10 plo2 phi2 enb eab WL10 WA10 VDD VSS rowdec_row
xrow11 plo3 phi2 enb eab WL11 WA11 VDD VSS rowdec_row
xrow12 plo0 phi3 enb eab WL12 WA12 VDD VSS rowdec_row
xrow13 plo1 phi3 enb eab WL13 WA13 VDD VSS rowdec_row
xrow14 plo2 phi3 enb eab WL14 WA14 VDD VSS rowdec_row
xrow15 plo3 phi3 enb eab WL15 WA15 VDD VSS rowdec_row

* replica row driver: a row's wordline path, always selected, so RWL moves with the selected WL
xrwlsel VSS VSS enb rwlsel VDD VSS rowdec_nor3 wn=0.3u wp=1.6u wpe=1.2u
xrwlpre rwlsel rwlb VDD VSS rowdec_inv wn=0.8u wp=0.8u
xrwldrv rwlb RWL VDD VSS rowdec_inv wn=1.0u wp=3.0u
.ends
