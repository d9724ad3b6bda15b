vtstep: output phase after a VT step from 0 V to mid VT and from mid VT to VDD, state 1000
.include ../spice/rotator_core.spice
.include fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.include nodeset.spice

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} peak=0.1 acmag=1
xcore vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd en_path rst ref_ok rotator_core
xload outp outn load

* tuning, stepped at 0.4 us
vvt vts 0 dc 0 pulse(0 0 4e-07 0.5n 0.5n 1 2)
rvt vts vt 100

* control pins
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
source $ROOT/benches/guesses.ctl
reset
let supply = v(vdd)
set vsup = "$&supply"

set lattice = xcore.xfrontend
source $ROOT/benches/midvt.ctl
print vt_mid

* each step starts from the operating point at its first level
save v(outp) v(outn) v(xsource.sp) v(xsource.sn)
alter vvt dc = 0
alter @vvt[pulse] = [ 0 $vtmid 4e-07 0.5e-09 0.5e-09 1 2 ]
tran 0.5n 6.4u 0 2n
let out = v(outp) - v(outn)
let src = v(xsource.sp) - v(xsource.sn)
wrdata step_mid.txt out src

alter vvt dc = $vtmid
alter @vvt[pulse] = [ $vtmid $vsup 4e-07 0.5e-09 0.5e-09 1 2 ]
tran 0.5n 6.4u 0 2n
let out = v(outp) - v(outn)
let src = v(xsource.sp) - v(xsource.sn)
wrdata step_vdd.txt out src

echo "step mid 4e-07 6.2e-06"
echo "step vdd 4e-07 6.2e-06"
.endc
.end
