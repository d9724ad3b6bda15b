vt steps of the channel in state 1000, from 0 V to mid VT at 0.5 us and on to VDD at 5.5 us
.include ../../spice/rotator_core.spice
.include ../../benches/fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.param vt_mid=1.2
.include ../../benches/nodeset.spice

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} peak=0.1
xcore vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd en_path rst ref_ok rotator_core
xload outp outn load
vvt vt 0 pwl(0 0 0.5u 0 0.501u {vt_mid} 5.5u {vt_mid} 5.501u {vdd})

* control pins
vd1 d1 0 {vdd}
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vpd pd 0 0
ven en_path 0 {vdd}
vrst rst 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xsource.sp) v(xsource.sn) v(xcore.xfrontend.xlattice.gatep3)
tran 0.5n 9u 0 2n
let out = v(outp) - v(outn)
let src = v(xsource.sp) - v(xsource.sn)
let gate = v(xcore.xfrontend.xlattice.gatep3)
wrdata vt_step.txt out src gate
.endc
.end
