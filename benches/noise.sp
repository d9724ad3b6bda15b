noise: input-referred noise at 5 MHz, states 1000, 1010, 0010 and 1110, at mid VT and at VT = VDD
.include ../spice/rotator_core.spice
.include fixture.spice
.param vicm=0.55 code1=1 code2=0 code3=0 code4=0
.include nodeset.spice

vdd vdd 0 {vdd}
xcore vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd en_path rst ref_ok rotator_core
xload outp outn load
vvt vt 0 0

* one differential source for .noise, with the 200 ohm source itself kept silent
vsignal signal 0 dc 0 ac 1
vcm cm 0 {vicm}
ep sp cm signal 0 0.5
en cm sn signal 0 0.5
rp sp inp 100 noisy=0
rn sn inn 100 noisy=0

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

.control
set num_threads=1
op

* newton start from this operating point
source $ROOT/benches/guesses.ctl
reset
let supply = v(vdd)
set vsup = "$&supply"

* mid VT, where the lattice phase lies halfway between its two ends
alter vvt dc = 0
ac lin 1 5e6 5e6
let lattice_deg = 180 / pi * ph((v(xcore.xfrontend.latp) - v(xcore.xfrontend.latn)) / v(signal))
set phase_low = "$&lattice_deg"
alter vvt dc = $vsup
ac lin 1 5e6 5e6
let lattice_deg = 180 / pi * ph((v(xcore.xfrontend.latp) - v(xcore.xfrontend.latn)) / v(signal))
let span = lattice_deg - $phase_low
let span = span - 360 * floor((span + 180) / 360)
set phase_span = "$&span"
set lower = 0
set upper = $vsup
repeat 12
  let middle = ($lower + $upper) / 2
  set vtm = "$&middle"
  alter vvt dc = $vtm
  ac lin 1 5e6 5e6
  let lattice_deg = 180 / pi * ph((v(xcore.xfrontend.latp) - v(xcore.xfrontend.latn)) / v(signal))
  let moved = lattice_deg - $phase_low
  let moved = moved - 360 * floor((moved + 180) / 360)
  let share = moved / $phase_span
  if share < 0.5
    set lower = $vtm
  else
    set upper = $vtm
  end
end
let vt_mid = ($lower + $upper) / 2
print vt_mid
set vtmid = "$&vt_mid"

* every state up to polarity, each at mid VT and at VT = VDD
set cases = ( state1000_mid state1000_vdd state1010_mid state1010_vdd state0010_mid state0010_vdd state1110_mid state1110_vdd )
set code1list = ( 1 1 1 1 0 0 1 1 )
set code2list = ( 0 0 0 0 0 0 1 1 )
set code3list = ( 0 0 1 1 1 1 1 1 )
set vtlist = ( $vtmid $vsup $vtmid $vsup $vtmid $vsup $vtmid $vsup )
set count = 0
foreach case $cases
  set number = $count
  let index = $count + 1
  set count = "$&index"
  alterparam code1 = $code1list[$&index]
  alterparam code2 = $code2list[$&index]
  alterparam code3 = $code3list[$&index]
  reset
  alter vvt dc = $vtlist[$&index]
  noise v(outp,outn) vsignal lin 1 5e6 5e6 1
  print all > breakdown_{$case}.txt
  let level = inoise_spectrum * 1e9
  set level_nv = "$&level"
  echo "case $number $level_nv"
end
.endc
.end
