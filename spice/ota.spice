.subckt ota vdd vss inp inn outp outn vcm nbias pbias rst pd cmdrive cmgate

* control inverters
* l=0.5 keeps their leakage out of the power-down current
xpdbarp pdbar pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbarn pdbar pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstbarp rstbar rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstbarn rstbar rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* the tail is two stacked mirrors for output resistance, because a plain L=1 tail lets the
* summing-node common mode reach the first-stage current and upsets the output common-mode loop
xtailupper tail nbias tailmid vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xtaillower tailmid nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* 47 uA each in weak inversion, wide for tail headroom at ss_cold
xinputp stagep inp tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.18 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xinputn stagen inn tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.18 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* first-stage loads
* 2.5 times the common-mode diode, 59 uA each
xloadp stagep cmgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadn stagen cmgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 12 uA each keeps the second stage on while the input pair is starved, so the output
* common mode recovers on its own at wake-up and no dead operating point exists
xkeepp stagep nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkeepn stagen nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage
* 370 uA each, gm 3.7 mS at tt
xdrivep outp stagep vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xdriven outn stagen vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xsinkp outp sinkbias vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.5
xsinkn outn sinkbias vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.5

* second-stage bias
* a local 40 uA diode drives the sink gates, which would load nbias with about 2 pF
xsinksource sinkbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xsinkdiode sinkbias sinkbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* miller compensation
* 1.1 kOhm and 1 pF put the zero at about 2.4 times the loop crossover
xnullp stagep zerop vss sky130_fd_pr__res_high_po w=1.41 l=3.6
xnulln stagen zeron vss sky130_fd_pr__res_high_po w=1.41 l=3.6
xmillerp zerop outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmillern zeron outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output common-mode sense
xsensep outp sense vss sky130_fd_pr__res_high_po w=0.35 l=40
xsensen outn sense vss sky130_fd_pr__res_high_po w=0.35 l=40
xsensecp outp sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsensecn outn sense sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output common-mode amplifier
* split 20 uA tails, so the 20 kOhm degeneration costs no headroom
xcmtailp cmsource nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmtailn cmrefsource nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmsense cmdrive sense cmsource vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xcmreference cmreturn vcm cmrefsource vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xcmdegeneration cmsource cmrefsource vss sky130_fd_pr__res_high_po w=0.35 l=20
* 20 uA diodes keep the loop's break point low in impedance against the load gates
xcmdiode cmdrive cmdrive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmreturn cmreturn cmreturn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the loop closes outside the cell, where cmdrive and cmgate are joined,
* so a stability bench can break it there

* power-down clamp
xcmoff cmdrive pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first stage held at vdd, so both drivers stay off and the stage has a dc path
xstageoffp stagep pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstageoffn stagen pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
xresetoutn outp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xresetoutp outp rstbar outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xresetstagen stagep rst stagen vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetstagep stagep rstbar stagen vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
