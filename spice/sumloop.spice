.subckt sumloop vdd vss sump sumn vcm nbias preturn rst pd

* power-down complement
xpdbarp pdbar pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbarn pdbar pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* summing-node common-mode amplifier
xsumtail sumtail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsumsensep sumdiode sump sumsource vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsumsensen sumdiode sumn sumsource vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsumrefa sumrefdiode vcm refsource vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsumrefb sumrefdiode vcm refsource vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 90 kOhm each and the 1:3 mirrors set the transconductance near 1.3 uS
xsumdegp sumsource sumtail vss sky130_fd_pr__res_high_po w=0.35 l=88
xsumdegn refsource sumtail vss sky130_fd_pr__res_high_po w=0.35 l=88
xsumdiode sumdiode sumdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsumrefdiode sumrefdiode sumrefdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsumpush preturn sumdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsumcopy summirror sumrefdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsummirror summirror summirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsumpull preturn summirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* preturn is the integrating node, and the capacitor returns to vdd so that supply
* ripple does not reach the gate-source voltage of the return sources
xsumcap preturn vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* wake-up preset of preturn
* while rst is high preturn sits on a copy of one return source that carries the tail share of that
* return, because the integrator alone needs microseconds to leave the power-down clamp
xpresetdiode preset preset presetsource vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpresetdegeneration presetsource presetsupply vss sky130_fd_pr__res_high_po w=1.41 l=30
xpresetsupply presetsupply pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpresetsink1 presetsink nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpresetsink2 presetsink nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpresetcancel presetsink nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpresetenable preset rst presetsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetconnect preset rst preturn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamp
xpreturnoff preturn pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down level of the tail
* with nbias at vss the tail and both pairs' sources had no dc path in power-down, which sent
* every operating point there into gmin stepping. held at vdd, both pairs stay off
xsumtailoff sumtail pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* power-down level of the summing nodes
* every device on the summing nodes and the outputs is off in power-down, so at cold corners they sat
* at a level that leakage set (0.09 V or vdd). held at vss, the outputs follow through rf, and the
* commutators pass the level to every unit's drains, which an nfet could not do from vdd
xsumpoff sump pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsumnoff sumn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
