closed-loop transimpedance of the ota with its feedback network, summing nodes loaded by fourteen units and two replicas
.param units_on=7
.param on_conductance=1e-6
.param on_capacitance=10f
.param muted_conductance=1e-8
.param muted_capacitance=10f

vsup vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0
xbias vdd 0 pd nbias pbias vcm ref_ok bias
xota vdd 0 sump sumn outp outn vcm nbias pbias rst pd cmloop cmloop ota
xfeedback sump sumn outp outn 0 feedback
xload outp outn load

* the state's enabled and muted units and the wiring between blocks on each summing node
rsump sump vcm {1 / (units_on * on_conductance + (14 - units_on) * muted_conductance)}
rsumn sumn vcm {1 / (units_on * on_conductance + (14 - units_on) * muted_conductance)}
csump sump 0 {units_on * on_capacitance + (14 - units_on) * muted_capacitance + 100f}
csumn sumn 0 {units_on * on_capacitance + (14 - units_on) * muted_capacitance + 100f}

* each transconductor's replica drain between its two 80 kOhm resistors
xreplicaip sump replicai 0 sky130_fd_pr__res_high_po w=0.35 l=78
xreplicain sumn replicai 0 sky130_fd_pr__res_high_po w=0.35 l=78
xreplicaqp sump replicaq 0 sky130_fd_pr__res_high_po w=0.35 l=78
xreplicaqn sumn replicaq 0 sky130_fd_pr__res_high_po w=0.35 l=78

* summing-node common mode held at vcm, as the summing-node loop holds it in the channel
* the same current goes into both nodes, so the differential path does not see it; without it
* the output common-mode loop closes through the feedback resistors and can settle at a false
* operating point (0.55 V at ss_cold)
bholdp sump 0 i = 0.01 * ((v(sump) + v(sumn)) / 2 - v(vcm))
bholdn sumn 0 i = 0.01 * ((v(sump) + v(sumn)) / 2 - v(vcm))

* signal current into the summing nodes
isump 0 sump dc 0 ac 0.5
isumn 0 sumn dc 0 ac 0.5 180

* Newton guesses
* the reference's pcore is left free, because it lies at 0.41 V at ss_cold and 0.89 V at ff_hot, and
* a guess at its tt level sent every operating point there into gmin stepping
.nodeset v(xbias.ncore)=0.7
.nodeset v(vcm)={0.55*vdd} v(sump)={0.55*vdd} v(sumn)={0.55*vdd} v(outp)={0.55*vdd} v(outn)={0.55*vdd}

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
