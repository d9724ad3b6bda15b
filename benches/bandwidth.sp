bandwidth: closed-loop transimpedance of the summing amplifier in states 1000, 1010 and mute
.include ../spice/frontend.spice
.include fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.include nodeset_flat.spice

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm}
xfrontend vdd 0 inp inn vt d1 d2 d3 d4 pd en_path sump sumn vcm nbias pbias preturn ref_ok frontend
xota vdd 0 sump sumn outp outn vcm nbias pbias rst pd cmloop cmloop ota
xsumloop vdd 0 sump sumn vcm nbias preturn rst pd sumloop
xfeedback sump sumn outp outn 0 feedback
xload outp outn load
vvt vt 0 0

* test current into the summing nodes
isignal sumn sump dc 0 ac 1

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
  ac dec 40 1e5 1e10
  let zdb = db((v(outp) - v(outn)) / 2)
  wrdata bandwidth_{$state}.txt zdb
end
.endc
.end
