closed-loop transimpedance of the ota with its feedback network, summing nodes loaded by fourteen units
.param unit_conductance=1e-6
.param unit_capacitance=10f

vsup vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0
xbias vdd 0 pd nbias pbias vcm ref_ok bias
xota vdd 0 sump sumn outp outn vcm nbias pbias rst pd cmloop cmloop ota
xfeedback sump sumn outp outn 0 feedback
xload outp outn load

* fourteen units and the wiring between blocks on each summing node
rsump sump vcm {1 / (14 * unit_conductance)}
rsumn sumn vcm {1 / (14 * unit_conductance)}
csump sump 0 {14 * unit_capacitance + 100f}
csumn sumn 0 {14 * unit_capacitance + 100f}

* summing-node common mode held at vcm, as the summing-node loop holds it in the channel
* the same current goes into both nodes, so the differential path does not see it; without it
* the output common-mode loop closes through the feedback resistors and can settle at a false
* operating point (0.55 V at ss_cold)
bholdp sump 0 i = 0.01 * ((v(sump) + v(sumn)) / 2 - v(vcm))
bholdn sumn 0 i = 0.01 * ((v(sump) + v(sumn)) / 2 - v(vcm))

* signal current into the summing nodes
isump 0 sump dc 0 ac 0.5
isumn 0 sumn dc 0 ac 0.5 180

.nodeset v(xbias.ncore)=0.7 v(xbias.pcore)=0.65

.subckt load inp inn
cp inp 0 1p
cn inn 0 1p
rd inp inn 20k
.ends load

.control
set num_threads=1
op
let level = (v(outp) + v(outn)) / 2
let reference = v(vcm)
echo "output_level $&level $&reference"

ac dec 100 1e5 1e9
let impedance = v(outp) - v(outn)
let magnitude = mag(impedance)
let low = magnitude[0]
let half = low / sqrt(2)
set target = "$&half"
meas ac corner when magnitude=$target fall=1
echo "transimpedance $&low $&corner"
ac lin 1 5e6 5e6
let impedance = v(outp) - v(outn)
let magnitude = mag(impedance)
let degrees = 180 / pi * ph(impedance)
echo "at_frequency $&magnitude $&degrees"
.endc
.end
