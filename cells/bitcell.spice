* bitcell: 6T cell, pull-up sources on the row supply VDDR, n-well on VDD
* Planned layout 2.6 um (along WL) by 1.8 um (along BL) under the logic rules. Every drain and
* source is shared with one neighbour (the other device on the node, or the mirrored cell), so each
* device gets half of a 0.48 um contacted diffusion: as = ad = W * 0.24 um, ps = pd = 0.48 um.
* The storage nets q and qb are ports, so that the core can give them names that a bench
* reaches alike in the schematic and in the flat extracted core.
.subckt bitcell BL BLB WL VDDR VDD VSS q qb

* pull-down: minimum length, the least off-current of any NMOS length here. W = 0.30 gives a beta
* ratio of 2 over the access device, so read SNM mean over sigma is 8 at fast, 1.0 V, 85 C, for
* 0.1 nA more leakage than W = 0.20 (mean over sigma 5.8)
xpd1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.072p ad=0.072p ps=0.48u pd=0.48u
xpd2 qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.072p ad=0.072p ps=0.48u pd=0.48u

* access: minimum width and length. Longer NMOS channels leak more in this process (reverse short
* channel). Read current with the pull-down is 21 uA at slow, against 10 uA needed
xpa1 BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.48u pd=0.48u
xpa2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.48u pd=0.48u

* pull-up: minimum width, and L = 0.30 cuts its off-current by three against L = 0.13
xpu1 q qb VDDR VDD sg13_lv_pmos w=0.15u l=0.30u as=0.036p ad=0.036p ps=0.48u pd=0.48u
xpu2 qb q VDDR VDD sg13_lv_pmos w=0.15u l=0.30u as=0.036p ad=0.036p ps=0.48u pd=0.48u

.ends bitcell
