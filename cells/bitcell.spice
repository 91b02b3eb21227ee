* bitcell: 6T cell, pull-up sources on the row supply VDDR, n-well on VDD
* Drawn in layout/core.py, 3.19 um along WL by 1.91 um along BL under the logic rules. Junction
* areas and perimeters are those of the drawing, as Magic extracts them for a cell inside the array:
* each diffusion shared with the next row's cell (VSS, BL) or with the other device on the node (q)
* is split between the two devices.
* The storage nets q and qb are ports, so that the core can give them names that a bench
* reaches alike in the schematic and in the flat extracted core.
.subckt bitcell BL BLB WL VDDR VDD VSS q qb

* pull-down: minimum length, the least off-current of any NMOS length here. W = 0.30 is twice the
* access width but carries only 1.29 times its current at VGS = VDS = 1.0 V (1.19 at VDS = 0.1 V)
* at fast, 85 C, because the narrow access device carries more per um. It gives read SNM mean over
* sigma of 8 at fast, 1.0 V, 85 C, for 0.1 nA more leakage than W = 0.20 (mean over sigma 5.8)
xpd1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.096p pd=0.975u as=0.168p ps=1.42u
xpd2 qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.096p pd=0.975u as=0.168p ps=1.42u

* access: minimum width and length. Longer NMOS channels leak more in this process (reverse short
* channel). Read current with the pull-down is 21 uA at slow, against 10 uA needed
xpa1 BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.114p pd=1.13u as=0.096p ps=0.975u
xpa2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.114p pd=1.13u as=0.096p ps=0.975u

* pull-up: minimum width, and L = 0.30 cuts its off-current by three against L = 0.13
xpu1 q qb VDDR VDD sg13_lv_pmos w=0.15u l=0.30u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
xpu2 qb q VDDR VDD sg13_lv_pmos w=0.15u l=0.30u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u

.ends bitcell
