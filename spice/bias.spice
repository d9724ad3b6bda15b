.subckt bias vdd vss pd nbias pbias vcm ref_ok

* power-down inverter
xpdip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, 10 uA per branch
* k=4 with xrs sets about 10 uA at tt
xn1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2a pcore ncore degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b pcore ncore degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c pcore ncore degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d pcore ncore degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=30.3
xp1 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* start-up
* l=20 keeps the standing pull-up current under 1 uA
xsupull kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsusense kick ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsuclamp kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuinject pcore kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xclnc ncore pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclpc pcore pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclnb nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclpb pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias line, two units
xnbs1 nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbs2 nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbd2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pbias line, four units
* four units slew the 4 pF of follower and ota mirrors within 0.2 us
xpbs1 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbs2 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbs3 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbs4 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reference monitor
* the copy is taken from pbias, the slowest line, so ref_ok also waits for the lines.
* xrsense trips near 2.5 uA of copy current, half its design value, and xokhyst adds a third once ref_ok is high.
xokcopy sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xokhyst hyst pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xokswitch sense okb hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsense sense vss vss sky130_fd_pr__res_high_po w=0.35 l=318
xokdet okb sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the weak pull-up's long gate sits on vss, because on pd it coupled the release edge into okb
* and pulsed ref_ok high for 8 ns before the reference had started
xokpull okb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokhold okb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokinvp ref_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokinvn ref_ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm divider, 3 uA
* switches that hold off the full supply in power-down use l=0.5, because l=0.15 leaks about 0.1 uA at ff_hot.
xvcmsw top pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrt1 top t1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrt9 t8 vcm vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb1 vcm b1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb10 b9 b10 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb11 b10 vss vss sky130_fd_pr__res_high_po w=0.35 l=30
.ends bias
