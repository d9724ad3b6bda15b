ota_loop: differential loop gain of the ota with its feedback network
.include ../spice/feedback.spice
.include fixture.spice

vdd vdd 0 {vdd}
xota vdd 0 sump sumn outp outn vcm nbias pbias rst pd cmloop cmloop ota
xfeedback sump sumn loadp loadn 0 feedback
xload loadp loadn load

* summing-node load of the 14 transconductor units and the wiring between blocks
csump sump 0 0.5p
csumn sumn 0 0.5p

* bias lines as the reference drives them, 20 uA into two nbias units and 40 uA out of four pbias units
inbias vdd nbias 20u
xnbias1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbias2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipbias pbias 0 40u
xpbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbias3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbias4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vvcm vcm 0 {0.55 * vdd}
vrst rst 0 0
vpd pd 0 0

* differential break at the outputs
vbreakp loadp outp dc 0 ac 0
vbreakn loadn outn dc 0 ac 0
ibreak outn outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vbreakp acmag = 0.5
alter vbreakn acmag = 0.5
alter vbreakn acphase = 180
ac dec 40 1e3 1e10
let tv = -(v(outp) - v(outn)) / (v(loadp) - v(loadn))
set voltage_plot = $curplot
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter ibreak acmag = 1
ac dec 40 1e3 1e10
let iy = -i(vbreakp) + i(vbreakn)
let ti = -(iy - 2) / iy
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
wrdata ota_loop_diff.txt tdb tph
.endc
.end
