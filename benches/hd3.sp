hd3: third harmonic at 200 mVpp differential input, states 1000, 1010, 0010 and 1110, at mid VT and at VT = VDD
.include ../spice/rotator_core.spice
.include fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.include nodeset.spice

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} peak=0.1 acmag=1
xcore vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd en_path rst ref_ok rotator_core
xload outp outn load
vvt vt 0 0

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

* mid VT
set lattice = xcore.xfrontend
source $ROOT/benches/midvt.ctl
print vt_mid

* every state up to polarity, each at mid VT and at VT = VDD
save v(outp) v(outn)
set cases = ( state1000_mid state1000_vdd state1010_mid state1010_vdd state0010_mid state0010_vdd state1110_mid state1110_vdd )
set code1list = ( 1 1 1 1 0 0 1 1 )
set code2list = ( 0 0 0 0 0 0 1 1 )
set code3list = ( 0 0 1 1 1 1 1 1 )
set vtlist = ( $vtmid $vsup $vtmid $vsup $vtmid $vsup $vtmid $vsup )
set count = 0
foreach case $cases
  let index = $count + 1
  set count = "$&index"
  alterparam code1 = $code1list[$&index]
  alterparam code2 = $code2list[$&index]
  alterparam code3 = $code3list[$&index]
  reset
  alter vvt dc = $vtlist[$&index]
  tran 0.2n 1.4u 0 1n
  let out = v(outp) - v(outn)
  wrdata hd3_{$case}.txt out
end
echo "window 6e-07 4"
.endc
.end
