follower admittances at 5 MHz, biased from the reference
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
cwinp inp 0 20f
cwinn inn 0 20f
cwoutp outp 0 20f
cwoutn outn 0 20f

.nodeset v(xbias.ncore)=0.7 v(xbias.pcore)=0.65

.control
set num_threads=1
op
let level = (v(outp) + v(outn)) / 2
echo "output_level $&level"

* inputs driven, outputs open
ac lin 1 5e6 5e6
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let input = -(vinp#branch - vinn#branch) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
let input_re = real(input)
let input_im = imag(input)
echo "forward $&gain_re $&gain_im $&input_re $&input_im"

* outputs driven, inputs held
alter vinp acmag = 0
alter vinn acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = 0.5
alter iproben acphase = 180
ac lin 1 5e6 5e6
let output = 1 / (v(outp) - v(outn))
let input = -(vinp#branch - vinn#branch) / (v(outp) - v(outn))
let output_re = real(output)
let output_im = imag(output)
let input_re = real(input)
let input_im = imag(input)
echo "reverse $&output_re $&output_im $&input_re $&input_im"
.endc
.end
