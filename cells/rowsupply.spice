* rowsupply: row supply VDDR, held at VDD by a PMOS header and lowered to a clamp level while WA is high
.subckt rowsupply WA VDDR VDD VSS
* Junction areas: 0.34 um of contacted diffusion at each end, 0.22 um uncontacted at x inside the stack

* header: brings 16 cells and the row wire back to 0.95 VDD within 2 ns at slow
xhead VDDR WA VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clamp: the diode sits on top and the switch below. With the switch on top its source rides on
* the diode's drain, so at slow, -40 C neither device leaves subthreshold and VDDR stays at VDD.
* diode: 0.3 um keeps the lowered level above 0.30 V through a 6 ns pulse at fast, 1.32 V, 85 C
* and near 0.6 V by 2 ns at slow
xdiode VDDR VDDR x VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.066p ps=0.44u
* switch: wide enough to drop little under the diode; off at idle, when only it blocks the path
xswitch x WA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.11p pd=0.44u as=0.17p ps=1.68u

.ends rowsupply
