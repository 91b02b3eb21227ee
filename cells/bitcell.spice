* bitcell: 6T cell, pull-up sources on the row supply VDDR, n-well on VDD
* Drawn in layout/core.py, 3.39 um along WL by 1.91 um along BL under the logic rules. Junction
* areas and perimeters are those of the drawing, as Magic extracts them for a cell inside the array:
* each diffusion shared with the next row's cell (VSS, BL) or with the other device on the node (q)
* is split between the two devices.
* The storage nets q and qb are ports, so that the core can give them names that a bench
* reaches alike in the schematic and in the flat extracted core.
.subckt bitcell BL BLB WL VDDR VDD VSS q qb

* Sized for read stability, with the write carried by the row-supply assist and the hold leakage
* bought back by the retention bias (cell sizing table in the design documents).

* pull-down: W = 0.40 at minimum length. Against the 0.20 access device it gives read SNM mean over
* sigma of 18 at fast, 1.0 V, 85 C; 0.30 gave 12.7 with a 0.15 access device
xpd1 q qb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.128p pd=1.075u as=0.224p ps=1.52u
xpd2 qb q VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.128p pd=1.075u as=0.224p ps=1.52u

* access: W = 0.20, wider than the least, because the write-trip spread at slow is set by the access
* device's mismatch. Mean over sigma of I_W at slow rises from 9.0 (W 0.15) to 9.7
xpa1 BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.1175p pd=1.13u as=0.128p ps=1.075u
xpa2 BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.1175p pd=1.13u as=0.128p ps=1.075u

* pull-up: minimum W and L. The strong pull-up raises the read SNM and fights the write at sf_cold,
* where the assist must restore I_W. It leaks three times more than L = 0.30, and the retention
* bias takes that back
xpu1 q qb VDDR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
xpu2 qb q VDDR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u

.ends bitcell
