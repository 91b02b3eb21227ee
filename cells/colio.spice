* colio: bitline precharge, equalize and write drivers for one column

* Junction areas: 0.34 um of contacted diffusion each side, 0.22 um uncontacted inside a stack.

.subckt colio BL BLB PRE_N WEN D VDD VSS

* precharge and equalize
* PMOS at L = 0.2 um leak a quarter of L = 0.13 at fast, 1.32 V, 85 C (1.0 against 4.3 nA/um).
* 0.6 um restores a written bitline (sized for 40 fF, against about 18 fF with the latch in the
* drawn core) to 0.95 VDD well inside the 2.5 ns phase at slow.
* Wider devices would only leak more onto the floating bitlines in retention.
xpbl BL PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpblb BLB PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpeq BL PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* local data gates: dlow = WEN and not D, dhigh = WEN and D
* Every idle gate adds to the hold figure: minimum NMOS (longer NMOS leak more here) and PMOS at
* L = 0.2 um. Each output drives one 2 um gate.
xiwn wenb WEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xiwp wenb WEN VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidn db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xidp db D VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlna dlow D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlnb dlow wenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlpa lmid D VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.132p ps=1.88u pd=0.44u
xlpb dlow wenb lmid VDD sg13_lv_pmos w=0.6u l=0.2u as=0.132p ad=0.204p ps=0.44u pd=1.88u
xhna dhigh db VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhnb dhigh wenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhpa hmid db VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.132p ps=1.88u pd=0.44u
xhpb dhigh wenb hmid VDD sg13_lv_pmos w=0.6u l=0.2u as=0.132p ad=0.204p ps=0.44u pd=1.88u

* write drivers, enable device on the bitline, data device below
* Both devices are off at idle. 2 um each pulls a 40 fF bitline to 0.1 VDD against the cell in
* 0.5 ns at slow, a fifth of phase 1.
xwbl BL WEN wlmid VSS sg13_lv_nmos w=2.0u l=0.13u as=0.44p ad=0.68p ps=0.44u pd=4.68u
xdbl wlmid dlow VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.44p ps=4.68u pd=0.44u
xwblb BLB WEN whmid VSS sg13_lv_nmos w=2.0u l=0.13u as=0.44p ad=0.68p ps=0.44u pd=4.68u
xdblb whmid dhigh VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.44p ps=4.68u pd=0.44u
.ends
