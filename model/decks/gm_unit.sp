one transconductor unit at 5 MHz, inputs at the follower's level and outputs held at the summing-node level
.param level=1.2

vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias vcm ref_ok bias
xunit vdd 0 inp inn cm outp outn on pol nbias preturn gm_unit

* unit on, straight
von on 0 {vdd}
vpol pol 0 0

* inputs and cm at the follower's level
vinp inp 0 dc {level} ac 0.5
vinn inn 0 dc {level} ac 0.5 180
vcm cm 0 {level}

* outputs held at the reference's vcm, which the summing-node loop tracks
voutp outp 0 dc 1
voutn outn 0 dc 1

* return gate from a replica of one return source and its share of the tail
xtailcopyswitch preturn vdd tailcopy 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailcopy1 tailcopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtailcopy2 tailcopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcancelcopy tailcopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xreturncopy preturn preturn returncopy vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreturncopydegeneration returncopy returncopyswitch 0 sky130_fd_pr__res_high_po w=1.41 l=30
xreturncopyswitch returncopyswitch 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.nodeset v(xbias.ncore)=0.7 v(xbias.pcore)=0.65

.control
set num_threads=1
op
let level = v(vcm)
set sumlevel = "$&level"
let supply = v(vdd)
set vsup = "$&supply"
alter voutp dc = $sumlevel
alter voutn dc = $sumlevel
echo "summing_level $sumlevel"

* unit on (1) and muted (0), each with its inputs driven and then its outputs driven
foreach enable 1 0
  let enable_level = $enable * $vsup
  set enable_value = "$&enable_level"
  alter von dc = $enable_value
  op

  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter voutp acmag = 0
  alter voutn acmag = 0
  ac lin 1 5e6 5e6
  let omega = 2 * pi * 5e6
  let gm = voutp#branch - voutn#branch
  let gm_magnitude = mag(gm)
  let gm_degrees = 180 / pi * ph(gm)
  let input = -(vinp#branch - vinn#branch)
  let input_conductance = real(input)
  let input_capacitance = imag(input) / omega
  echo "transconductance $enable $&gm_magnitude $&gm_degrees"
  echo "input $enable $&input_conductance $&input_capacitance"

  alter vinp acmag = 0
  alter vinn acmag = 0
  alter voutp acmag = 0.5
  alter voutn acmag = 0.5
  alter voutn acphase = 180
  ac lin 1 5e6 5e6
  let omega = 2 * pi * 5e6
  let output = -(voutp#branch - voutn#branch)
  let output_conductance = real(output)
  let output_capacitance = imag(output) / omega
  echo "output $enable $&output_conductance $&output_capacitance"
end
.endc
.end
