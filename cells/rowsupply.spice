* rowsupply: row supply VDDR, held at VDD by a PMOS header and lowered to a clamp level while WA is high
.subckt rowsupply WA VDDR VDD VSS
* Junction areas as drawn in layout/core.py. The header's VDD diffusion is shared with the next
* row's header, and x is split between diode and switch.

* header: brings 16 cells and the row wire back to 0.95 VDD within 2 ns at slow
xhead VDDR WA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u

* clamp: the diode sits on top and the switch below. With the switch on top its source rides on
* the diode's drain, so at slow, -40 C neither device leaves subthreshold and VDDR stays at VDD.
* diode: 0.3 um keeps the lowered level above 0.30 V through a 6 ns pulse at fast, 1.32 V, 85 C
* and near 0.6 V by 2 ns at slow
xdiode VDDR VDDR x VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1035p pd=1.29u as=0.07p ps=0.81u
* switch: wide enough to drop little under the diode; off at idle, when only it blocks the path
xswitch x WA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.07p pd=0.81u as=0.095p ps=0.88u

.ends rowsupply
