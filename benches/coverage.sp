coverage: eight states by nine tuning points, AC at 5 MHz
.include ../spice/rotator_core.spice
.include fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.include nodeset.spice

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} acmag=1
xcore vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd en_path rst ref_ok rotator_core
xload outp outn load

* control pins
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
op

* newton start from this operating point
source $ROOT/benches/guesses.ctl
let supply = v(vdd)
set vsup = "$&supply"

* states 0 to 7 in 45-degree steps
set d1list = ( 1 1 0 1 1 1 0 1 )
set d2list = ( 0 0 0 1 1 1 0 0 )
set d3list = ( 0 1 1 1 0 1 1 1 )
set d4list = ( 0 0 0 0 0 1 1 1 )

foreach state 0 1 2 3 4 5 6 7
  let index = $state + 1
  alterparam code1 = $d1list[$&index]
  alterparam code2 = $d2list[$&index]
  alterparam code3 = $d3list[$&index]
  alterparam code4 = $d4list[$&index]
  reset
  foreach share 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1
    let tuning = $share * $vsup
    set vtv = "$&tuning"
    alter vvt dc = $vtv
    ac lin 1 5e6 5e6
    let gain = (v(outp) - v(outn)) / (v(xsource.sp) - v(xsource.sn))
    let phase_deg = 180 / pi * ph(gain)
    let gain_db = db(gain)
    echo "point $state $vtv $&phase_deg $&gain_db"
  end
end
.endc
.end
