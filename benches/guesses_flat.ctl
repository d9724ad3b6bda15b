*ng_script
* newton start from the deck's first operating point
* The first line makes source run this file as commands on the deck's circuit. A deck sources it
* right after its first op, and its nodesets (benches/nodeset_flat.spice) take the guesses it sets.
.control
let guess = v(nbias)
set guess_nbias = "$&guess"
let guess = v(pbias)
set guess_pbias = "$&guess"
let guess = v(sump)
set guess_sum = "$&guess"
let guess = v(outp)
set guess_out = "$&guess"
let guess = v(xfrontend.xgmi.xunit1.left_drain)
set guess_drain = "$&guess"
let guess = v(xota.stagep)
set guess_stage = "$&guess"
let guess = v(xota.cmsource)
set guess_cmsource = "$&guess"
let guess = v(xota.cmreturn)
set guess_cmreturn = "$&guess"
let guess = v(xfrontend.xgmi.replica_drain)
set guess_replica = "$&guess"
alterparam guess_nbias = $guess_nbias
alterparam guess_pbias = $guess_pbias
alterparam guess_sum = $guess_sum
alterparam guess_out = $guess_out
alterparam guess_drain = $guess_drain
alterparam guess_stage = $guess_stage
alterparam guess_cmsource = $guess_cmsource
alterparam guess_cmreturn = $guess_cmreturn
alterparam guess_replica = $guess_replica
.endc
