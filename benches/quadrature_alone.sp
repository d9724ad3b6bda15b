quadrature_alone: i and q amplitudes of the rc-cr network at 5 MHz, driven by the follower and loaded by both transconductors
.include ../spice/bias.spice
.include ../spice/follower.spice
.include ../spice/gm_unit.spice
.include ../spice/transconductor.spice
.include ../spice/sumloop.spice
.include fixture.spice
.param vicm=0.55 i5=1 i2=0 q5=1 q2=0

vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias vcm ref_ok bias

* echo through the 200 ohm source into the follower, which drives the cell
xsource inp inn echo vicm={vicm} acmag=1
xfollower vdd 0 inp inn folp foln pbias follower
xdut folp foln ipos ineg qpos qneg cm 0 quadrature

* next stage, both transconductors
xgmi vdd 0 ipos ineg cm sump sumn i5on i2on ipol nbias preturn transconductor
xgmq vdd 0 qpos qneg cm sump sumn q5on q2on qpol nbias preturn transconductor

* summing nodes held at vcm as the ota's virtual ground holds them
* rst high puts preturn on the sumloop's preset, a copy of one return source
vsump sump 0 {0.55*vdd}
vsumn sumn 0 {0.55*vdd}
xsumloop vdd 0 sump sumn vcm nbias preturn rst pd sumloop
vrst rsts 0 {vdd}
rrst rsts rst 100

* unit controls
vi5 i5s 0 {i5*vdd}
vi2 i2s 0 {i2*vdd}
vq5 q5s 0 {q5*vdd}
vq2 q2s 0 {q2*vdd}
vpol pols 0 0
ri5 i5s i5on 100
ri2 i2s i2on 100
rq5 q5s q5on 100
rq2 q2s q2on 100
ripol pols ipol 100
rqpol pols qpol 100

* wire between blocks
cwfolp folp 0 20f
cwfoln foln 0 20f
cwipos ipos 0 50f
cwineg ineg 0 50f
cwqpos qpos 0 50f
cwqneg qneg 0 50f
cwcm cm 0 50f

.nodeset v(xbias.ncore)=0.7 v(xbias.pcore)=0.65

* newton guesses
* without these guesses on the units' control complements, drains and preturn every operating
* point fell back to gmin stepping
.param guess_drain={0.48*vdd} guess_replica={0.55*vdd} guess_preturn={0.5*vdd}
.nodeset v(nbias)={0.4*vdd} v(pbias)={0.36*vdd} v(preturn)={guess_preturn}
.nodeset v(xgmi.replica_drain)={guess_replica}
.nodeset v(xgmi.xunit1.on_b)={(1-i5)*vdd} v(xgmi.xunit1.pol_b)={vdd} v(xgmi.xunit1.left_drain)={guess_drain} v(xgmi.xunit1.right_drain)={guess_drain}
.nodeset v(xgmi.xunit2.on_b)={(1-i5)*vdd} v(xgmi.xunit2.pol_b)={vdd} v(xgmi.xunit2.left_drain)={guess_drain} v(xgmi.xunit2.right_drain)={guess_drain}
.nodeset v(xgmi.xunit3.on_b)={(1-i5)*vdd} v(xgmi.xunit3.pol_b)={vdd} v(xgmi.xunit3.left_drain)={guess_drain} v(xgmi.xunit3.right_drain)={guess_drain}
.nodeset v(xgmi.xunit4.on_b)={(1-i5)*vdd} v(xgmi.xunit4.pol_b)={vdd} v(xgmi.xunit4.left_drain)={guess_drain} v(xgmi.xunit4.right_drain)={guess_drain}
.nodeset v(xgmi.xunit5.on_b)={(1-i5)*vdd} v(xgmi.xunit5.pol_b)={vdd} v(xgmi.xunit5.left_drain)={guess_drain} v(xgmi.xunit5.right_drain)={guess_drain}
.nodeset v(xgmi.xunit6.on_b)={(1-i2)*vdd} v(xgmi.xunit6.pol_b)={vdd} v(xgmi.xunit6.left_drain)={guess_drain} v(xgmi.xunit6.right_drain)={guess_drain}
.nodeset v(xgmi.xunit7.on_b)={(1-i2)*vdd} v(xgmi.xunit7.pol_b)={vdd} v(xgmi.xunit7.left_drain)={guess_drain} v(xgmi.xunit7.right_drain)={guess_drain}
.nodeset v(xgmq.replica_drain)={guess_replica}
.nodeset v(xgmq.xunit1.on_b)={(1-q5)*vdd} v(xgmq.xunit1.pol_b)={vdd} v(xgmq.xunit1.left_drain)={guess_drain} v(xgmq.xunit1.right_drain)={guess_drain}
.nodeset v(xgmq.xunit2.on_b)={(1-q5)*vdd} v(xgmq.xunit2.pol_b)={vdd} v(xgmq.xunit2.left_drain)={guess_drain} v(xgmq.xunit2.right_drain)={guess_drain}
.nodeset v(xgmq.xunit3.on_b)={(1-q5)*vdd} v(xgmq.xunit3.pol_b)={vdd} v(xgmq.xunit3.left_drain)={guess_drain} v(xgmq.xunit3.right_drain)={guess_drain}
.nodeset v(xgmq.xunit4.on_b)={(1-q5)*vdd} v(xgmq.xunit4.pol_b)={vdd} v(xgmq.xunit4.left_drain)={guess_drain} v(xgmq.xunit4.right_drain)={guess_drain}
.nodeset v(xgmq.xunit5.on_b)={(1-q5)*vdd} v(xgmq.xunit5.pol_b)={vdd} v(xgmq.xunit5.left_drain)={guess_drain} v(xgmq.xunit5.right_drain)={guess_drain}
.nodeset v(xgmq.xunit6.on_b)={(1-q2)*vdd} v(xgmq.xunit6.pol_b)={vdd} v(xgmq.xunit6.left_drain)={guess_drain} v(xgmq.xunit6.right_drain)={guess_drain}
.nodeset v(xgmq.xunit7.on_b)={(1-q2)*vdd} v(xgmq.xunit7.pol_b)={vdd} v(xgmq.xunit7.left_drain)={guess_drain} v(xgmq.xunit7.right_drain)={guess_drain}

.control
set num_threads=1
save ipos ineg qpos qneg

* diagonal state 1010, five units of each group on
ac lin 1 5e6 5e6
let value = db(v(ipos) - v(ineg))
set i_diagonal = "$&value"
let value = db(v(qpos) - v(qneg))
set q_diagonal = "$&value"

* axis states 1000 and 0010, all seven units of one group on
alterparam i2 = 1
alterparam q5 = 0
reset
ac lin 1 5e6 5e6
let value = db(v(ipos) - v(ineg))
set i_axis = "$&value"
alterparam i5 = 0
alterparam i2 = 0
alterparam q5 = 1
alterparam q2 = 1
reset
ac lin 1 5e6 5e6
let value = db(v(qpos) - v(qneg))
set q_axis = "$&value"

let diagonal = abs($i_diagonal - $q_diagonal)
let axis = abs($i_axis - $q_axis)
let worst = diagonal
if axis gt diagonal
  let worst = axis
end
echo "i_diagonal_db = $i_diagonal"
echo "q_diagonal_db = $q_diagonal"
echo "i_axis_db = $i_axis"
echo "q_axis_db = $q_axis"
echo "iq_imbalance_db = $&worst"
.endc
.end
