stability: loop gains of the three loops in states 1000, 1010 and mute
.include ../spice/frontend.spice
.include fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.include nodeset_flat.spice

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm}
xfrontend vdd 0 inp inn vt d1 d2 d3 d4 pd en_path sump sumn vcm nbias pbias gates ref_ok frontend
xota vdd 0 sump sumn outp outn vcm nbias pbias rst pd cmdrive cmgate ota
xsumloop vdd 0 sump sumn vcm nbias preturn rst pd sumloop
xfeedback sump sumn loadp loadn 0 feedback
xload loadp loadn load
vvt vt 0 0

* differential break at the ota outputs
vbreakp loadp outp dc 0 ac 0
vbreakn loadn outn dc 0 ac 0
ibreak outn outp dc 0 ac 0

* output common-mode break between the ota's cmdrive and cmgate pins
vcmprobe cmgate cmdrive dc 0 ac 0

* summing-node common-mode break at preturn
vturn gates preturn dc 0 ac 0
iturn 0 preturn dc 0 ac 0

vd1 d1s 0 {code1*vdd}
vd2 d2s 0 {code2*vdd}
vd3 d3s 0 {code3*vdd}
vd4 d4s 0 {code4*vdd}
vpd pds 0 0
ven ens 0 {vdd}
vrst rsts 0 0
rd1 d1s d1 100
rd2 d2s d2 100
rd3 d3s d3 100
rd4 d4s d4 100
rpd pds pd 100
ren ens en_path 100
rrst rsts rst 100

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* newton start from this operating point
source $ROOT/benches/guesses_flat.ctl

* axis 1000, diagonal 1010, mute 0000
set states = ( axis diagonal mute )
set d1list = ( 1 1 0 )
set d3list = ( 0 1 0 )
set count = 0
foreach state $states
  let index = $count + 1
  set count = "$&index"
  alterparam code1 = $d1list[$&index]
  alterparam code3 = $d3list[$&index]
  reset

  * differential loop, double injection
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
  wrdata stability_diff_{$state}.txt tdb tph
  alter ibreak acmag = 0

  * summing-node common-mode loop, double injection
  alter vturn acmag = 1
  ac dec 40 1e3 1e10
  let tv = -v(preturn) / v(gates)
  set voltage_plot = $curplot
  alter vturn acmag = 0
  alter iturn acmag = 1
  ac dec 40 1e3 1e10
  let iy = -i(vturn)
  let ti = -(iy - 1) / iy
  let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  wrdata stability_sum_{$state}.txt tdb tph
  alter iturn acmag = 0

  * output common-mode loop, broken between cmdrive and cmgate
  alter vcmprobe acmag = 1
  ac dec 40 1e3 1e10
  let t = -v(cmdrive) / v(cmgate)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  wrdata stability_cm_{$state}.txt tdb tph
  alter vcmprobe acmag = 0
end
.endc
.end
