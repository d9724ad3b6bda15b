*ng_script
* newton start from the deck's first operating point
* The first line makes source run this file as commands on the deck's circuit. A deck sources it
* right after its first op, and its nodesets (benches/nodeset.spice) take the guesses it sets.
.control
let guess = v(xcore.nbias)
set guess_nbias = "$&guess"
let guess = v(xcore.pbias)
set guess_pbias = "$&guess"
let guess = v(xcore.sump)
set guess_sum = "$&guess"
let guess = v(xcore.cmloop)
set guess_cmloop = "$&guess"
let guess = v(xcore.xfrontend.xgmi.xunit1.left_drain)
set guess_drain = "$&guess"
let guess = v(xcore.xota.stagep)
set guess_stage = "$&guess"
let guess = v(xcore.xota.cmsource)
set guess_cmsource = "$&guess"
let guess = v(xcore.xota.cmreturn)
set guess_cmreturn = "$&guess"
let guess = v(xcore.xfrontend.xgmi.replica_drain)
set guess_replica = "$&guess"
alterparam guess_nbias = $guess_nbias
alterparam guess_pbias = $guess_pbias
alterparam guess_sum = $guess_sum
alterparam guess_cmloop = $guess_cmloop
alterparam guess_drain = $guess_drain
alterparam guess_stage = $guess_stage
alterparam guess_cmsource = $guess_cmsource
alterparam guess_cmreturn = $guess_cmreturn
alterparam guess_replica = $guess_replica
.endc
