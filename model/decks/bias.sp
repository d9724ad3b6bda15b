reference start-up from power-down release to ref_ok
vsup vdd 0 {vdd}
vpd pds 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pds pd 100
xbias vdd 0 pd nbias pbias vcm ref_ok bias

* gate loads of the consumers and the sequencer's input
cnbias nbias 0 2p
cpbias pbias 0 4p
cvcm vcm 0 0.2p
cref_ok ref_ok 0 10f

.control
set num_threads=1
save ref_ok vdd
tran 0.5n 3u
let half = vecmax(v(vdd)) / 2
set threshold = "$&half"
meas tran rising when v(ref_ok)=$threshold rise=last
let delay = rising - 100.25n
echo "ref_ok_delay $&delay"
.endc
.end
