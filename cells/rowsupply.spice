* rowsupply: row supply VDDR, held at the array rail VDDH by a PMOS header and lowered to a clamp level
* while WA is high, with a weak PMOS diode from VDD that gives the lowered level a DC point. VDDH is VDD
* through the array header (arrayhead) while an access runs, and floats while the macro is idle, so
* that the legs alone hold every row at the retention bias.
.subckt rowsupply WA VDDR VDDH VDD VSS
* Junction areas as drawn in layout/core.py. Header and switch share their VDDH and VSS diffusions
* with the next row's, header and leg share VDDR, and diode and switch share x.

* header: brings 16 cells and the row wire back to 0.95 VDD within 2 ns at slow, from VDDH
xhead VDDR WA VDDH VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.10725p pd=1.01u as=0.114p ps=0.98u

* clamp: the diode sits on top and the switch below. With the switch on top its source rides on
* the diode's drain, so at slow, -40 C neither device leaves subthreshold and VDDR stays at VDD.
* diode: 0.9 um sinks what the floating bitlines feed in through the written cells, and with WA
* 2.5 ns ahead of WL keeps VDDR of a whole-row write at 0.66 VDD or less from WL on to WA off at
* slow. With 0.3 um it reached 0.76 VDD there (model's write run on the extracted core)
xdiode VDDR VDDR x VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.3105p pd=2.49u as=0.21p ps=1.81u
* switch: wide enough to drop little under the diode; off at idle, when only it blocks the path
xswitch x WA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.21p pd=1.81u as=0.285p ps=1.88u

* leg: a PMOS diode from VDD (gate and drain on VDDR), the DC point of the lowered level. Without it
* the clamp keeps discharging VDDR while WA stays high: 0.205 V after 100 ns at fast. Its strength
* is set against the diode's, so L = 0.35 with the 0.9 um diode holds the least VDDR over 100 ns with
* WA high at 0.37 V at fs_hot, the weakest PMOS against the strongest clamp, and 0.44 V at fast. While
* the macro is idle it is the retention bias: the legs of all rows carry the array's leakage, and
* VDDR rests a diode drop below VDD
xleg VDDR VDDR VDD VDD sg13_lv_pmos w=0.15u l=0.35u ad=0.10725p pd=1.01u as=0.1095p ps=1.46u

.ends rowsupply
