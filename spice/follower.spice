.subckt follower vdd vss inp inn outp outn pbias

* source followers, body on source in their own n-wells
* l=1 gives 5.5 mS at 500 uA with the same vsg as l=0.5, so the i and q gates keep their level
xfp vss inp outp outp sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=40 ad=139.2 as=146.16 pd=971.6 ps=1020.18
xfn vss inn outn outn sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=40 ad=139.2 as=146.16 pd=971.6 ps=1020.18

* current sources, 50 pbias units each, one finger per unit
xsp outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=50 ad=87 as=90.48 pd=614.5 ps=639.08
xsn outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=50 ad=87 as=90.48 pd=614.5 ps=639.08
.ends follower
