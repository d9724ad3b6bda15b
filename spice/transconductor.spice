.subckt transconductor vdd vss inp inn cm outp outn on5 on2 pol nbias preturn

* five-unit group
xunit1 vdd vss inp inn cm outp outn on5 pol nbias preturn gm_unit
xunit2 vdd vss inp inn cm outp outn on5 pol nbias preturn gm_unit
xunit3 vdd vss inp inn cm outp outn on5 pol nbias preturn gm_unit
xunit4 vdd vss inp inn cm outp outn on5 pol nbias preturn gm_unit
xunit5 vdd vss inp inn cm outp outn on5 pol nbias preturn gm_unit

* two-unit group
xunit6 vdd vss inp inn cm outp outn on2 pol nbias preturn gm_unit
xunit7 vdd vss inp inn cm outp outn on2 pol nbias preturn gm_unit

* replica of one unit half
* it conducts in every state, mute included, so the summing-node loop always has a return source to
* steer and holds preturn where a unit that switches on is already balanced. its drain feeds both
* summing nodes through equal resistors, so its own noise stays in the common mode.
xreplica_pair replica_drain cm replica_source vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xreplica_degeneration replica_source replica_tail vss sky130_fd_pr__res_high_po w=1.41 l=5
xreplica_switch replica_tail vdd replica_tail_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_tail1 replica_tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xreplica_tail2 replica_tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xreplica_cancel_tail replica_source nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xreplica_return replica_drain preturn replica_return vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreplica_return_degeneration replica_return replica_return_enable vss sky130_fd_pr__res_high_po w=1.41 l=30
xreplica_return_switch replica_return_enable vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 80 kOhm each
xreplica_splitp replica_drain outp vss sky130_fd_pr__res_high_po w=0.35 l=78
xreplica_splitn replica_drain outn vss sky130_fd_pr__res_high_po w=0.35 l=78

.ends
