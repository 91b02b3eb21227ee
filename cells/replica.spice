* replica: read timing from a replica column, ends the read wordline and fires the sense latches
*
* RWL comes from the replica row driver in rowdec, which rises and falls with the selected row's
* wordline from the same enable. Four replica cells discharge RBL, and once RBL passes the trip
* inverter's threshold RDONE_N closes the wordlines. FIRE rises only once RWL is low as well, so SAE
* can't rise while a read wordline is still on. RBL stays low until the next precharge, which keeps
* RDONE_N low and FIRE high to the end of the read window RDEN.
*
* Junction areas: 0.34 um of contacted diffusion each side, 0.22 um uncontacted inside a stack.
* Wire: the extracted wordline (18.1 fF) and inner bitline (8.9 fF) of the drawn core, as
* estimates until the replica column is drawn.

.subckt replica RWL RDEN PRE_N RDONE_N FIRE VDD VSS

* replica row: four replica cells and 12 dummies, the 32 access gates of a real row
* Four cells trip RBL sooner than two, which took 0.64 ns from WL to the trip at slow, and the
* wordline's own fall after the trip still leaves a real bitline's split large.
* A replica cell is the bitcell with qb held at VDD, so it reads a 0 onto RBL through its own
* access device and pull-down. A dummy has q and BL on VSS and qb and BLB on VDD, so its access
* gates load RWL without carrying current.
xrep0 rbl rblb RWL VDD VDD VSS rq0 VDD bitcell
xrep1 rbl rblb RWL VDD VDD VSS rq1 VDD bitcell
xrep2 rbl rblb RWL VDD VDD VSS rq2 VDD bitcell
xrep3 rbl rblb RWL VDD VDD VSS rq3 VDD bitcell
xrow4 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow5 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow6 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow7 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow8 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow9 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow10 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow11 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow12 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow13 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow14 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
xrow15 VSS VDD RWL VDD VDD VSS VSS VDD bitcell
cwirerwl RWL VSS 18.1f

* replica column: 12 idle cells that each leak from RBL as a stored 0 would
xcol4 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol5 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol6 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol7 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol8 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol9 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol10 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol11 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol12 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol13 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol14 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
xcol15 rbl rblb VSS VDD VDD VSS VSS VDD bitcell
cwirerbl rbl VSS 8.9f
cwirerblb rblb VSS 8.9f

* the column's own precharge and write drivers, so RBL carries a real bitline's junctions. The
* sense latch is left out: its input devices sit near cut-off while SAE is low.
xio rbl rblb PRE_N VSS VSS VDD VSS colio
* keeper: holds RBL high while PRE_N floats it (retention, idle), so the trip inverter never
* sees a mid-level input. At L = 1 um it is far weaker than one replica cell.
xkp rbl trip VDD VDD sg13_lv_pmos w=0.15u l=1.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trip: the first stage sees RBL's slow ramp, so it is kept small
xtn trip rbl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp trip rbl VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* RDONE_N = not (RDEN and trip), into the enable NAND of rowdec (6.5 um of gate)
xdna RDONE_N RDEN dmid VSS sg13_lv_nmos w=1.0u l=0.13u as=0.22p ad=0.34p ps=0.44u pd=2.68u
xdnb dmid trip VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.22p ps=2.68u pd=0.44u
xdpa RDONE_N RDEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdpb RDONE_N trip VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RWL low detector at the far end of the replica row
* The PMOS is weak against the NMOS, so the output rises only once RWL is well below VDD/2,
* below the level where a real wordline's access devices still conduct.
xln rwl_low RWL VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp rwl_low RWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FIRE = RDEN and trip and rwl_low, into the SAE column buffer, the last input on top
xfna firen rwl_low fm1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.22p ad=0.306p ps=0.44u pd=2.48u
xfnb fm1 trip fm2 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.22p ad=0.22p ps=0.44u pd=0.44u
xfnc fm2 RDEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.22p ps=2.48u pd=0.44u
xfpa firen RDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfpb firen trip VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfpc firen rwl_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xon FIRE firen VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xop FIRE firen VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends replica
