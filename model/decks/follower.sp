follower gain and output impedance at 5 MHz, biased from the reference
.param vicm=0.55

vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias vcm ref_ok bias
xfollower vdd 0 inp inn outp outn pbias follower

* inputs at the lattice's common mode, outputs with their wire
vinp inp 0 dc {vicm} ac 0.5
vinn inn 0 dc {vicm} ac 0.5 180
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
cwoutp outp 0 20f
cwoutn outn 0 20f

.nodeset v(xbias.ncore)=0.7 v(xbias.pcore)=0.65

.control
set num_threads=1
op
let level = (v(outp) + v(outn)) / 2
echo "output_level $&level"

ac lin 1 5e6 5e6
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_magnitude = mag(gain)
let gain_degrees = 180 / pi * ph(gain)
echo "gain $&gain_magnitude $&gain_degrees"

* output admittance with the inputs held
alter vinp acmag = 0
alter vinn acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = 0.5
alter iproben acphase = 180
ac lin 1 5e6 5e6
let admittance = 1 / (v(outp) - v(outn))
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * 5e6)
echo "output $&conductance $&capacitance"
.endc
.end
