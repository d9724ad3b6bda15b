gm_unit_alone: third harmonic of one unit's differential output current, straight and crossed, into the summing amplifier
.include ../spice/bias.spice
.include ../spice/lattice.spice
.include ../spice/follower.spice
.include ../spice/quadrature.spice
.include ../spice/ota.spice
.include ../spice/sumloop.spice
.include ../spice/feedback.spice
.include fixture.spice
.param vicm=0.55 swing=0.0325 pol_level=0

vdd vdd 0 {vdd}
xbias vdd 0 pd nbias pbias vcm ref_ok bias
xunit vdd 0 inp inn cm outp outn on pol nbias preturn gm_unit

* echo path up to the I and Q lines
* it gives the gate swing of a 200 mVpp echo at this corner (AC only) and, with the echo held, the
* follower level and quadrature common mode that the unit sits on in the transient
xsource echop echon echo vicm={vicm} peak=0 acmag=0.1
xlattice echop echon latp latn vt 0 lattice
xfollower vdd 0 latp latn folp foln pbias follower
xquadrature folp foln ipos ineg qpos qneg cm 0 quadrature
vvt vt 0 0

* gate drive
* a clean sine of that swing on the follower level, through the 1.2 kOhm of the quadrature resistors,
* so that the harmonic is the unit's own and not the lattice's or the follower's
vswingp swingp folp dc 0 sin(0 {swing} 5e6 0 0 0)
vswingn foln swingn dc 0 sin(0 {swing} 5e6 0 0 0)
rgatep swingp inp 1.2k
rgaten swingn inn 1.2k

* summing amplifier as the next stage, each output current through its own probe
vprobep outp sump 0
vproben outn sumn 0
xota vdd 0 sump sumn outp_amp outn_amp vcm nbias pbias rst pd cmloop cmloop ota
xsumloop vdd 0 sump sumn vcm nbias preturn rst pd sumloop
xfeedback sump sumn outp_amp outn_amp 0 feedback
xload outp_amp outn_amp load
cwsump sump 0 100f
cwsumn sumn 0 100f

* controls through their drivers' resistance
von ons 0 {vdd}
vpol pols 0 {pol_level * vdd}
vpd pds 0 0
vrst rsts 0 0
ron ons on 100
rpol pols pol 100
rpd pds pd 100
rrst rsts rst 100

* newton guesses
* from a cold start every operating point fell into gmin stepping. each guess follows the kind of
* node (a gate-source drop below vdd, a fraction of vdd for the common modes), so that one set holds
* at every corner, and no DC current flows in the lattice.
.nodeset v(nbias)=0.72 v(xbias.ncore)=0.72 v(xota.sinkbias)=0.72
.nodeset v(pbias)={vdd-1.18} v(xbias.pcore)={vdd-1.18} v(preturn)={vdd-1.18}
.nodeset v(xbias.hyst)={vdd-0.09} v(xbias.sense)={vdd-0.1} v(xbias.degen)=0.065 v(xbias.kick)=0 v(xbias.okb)=0
.nodeset v(vcm)={0.55*vdd} v(sump)={0.55*vdd} v(sumn)={0.55*vdd} v(outp_amp)={0.55*vdd} v(outn_amp)={0.55*vdd}
.nodeset v(xota.sense)={0.55*vdd} v(cmloop)={vdd-0.65} v(xota.cmreturn)={vdd-0.65}
.nodeset v(xota.tail)={0.55*vdd-0.6} v(xota.cmsource)={0.55*vdd-0.6} v(xota.cmrefsource)={0.55*vdd-0.6}
.nodeset v(xota.stagep)={vdd-1.08} v(xota.stagen)={vdd-1.08}
.nodeset v(xunit.left_drain)={0.55*vdd-0.05} v(xunit.right_drain)={0.55*vdd-0.05} v(xunit.tail)=0.5
.nodeset v(xunit.tail_drain)=0.48 v(xunit.cancel_tail)=0.54 v(xunit.left_source)=0.56 v(xunit.right_source)=0.56
.nodeset v(xunit.return_left)={vdd-0.31} v(xunit.return_right)={vdd-0.31} v(xunit.return_enable)={vdd-0.03}
.nodeset v(xunit.on_b)=0 v(xunit.pol_b)={(1-pol_level)*vdd}
.nodeset v(folp)={vicm+0.6} v(foln)={vicm+0.6} v(cm)={vicm+0.6} v(inp)={vicm+0.6} v(inn)={vicm+0.6}
.nodeset v(ipos)={vicm+0.6} v(ineg)={vicm+0.6} v(qpos)={vicm+0.6} v(qneg)={vicm+0.6}
.nodeset v(echop)={vicm} v(echon)={vicm} v(latp)={vicm} v(latn)={vicm}
.nodeset v(xlattice.midp1)={vicm} v(xlattice.midp2)={vicm} v(xlattice.midp3)={vicm} v(xlattice.midp4)={vicm} v(xlattice.midp5)={vicm}
.nodeset v(xlattice.midn1)={vicm} v(xlattice.midn2)={vicm} v(xlattice.midn3)={vicm} v(xlattice.midn4)={vicm} v(xlattice.midn5)={vicm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* largest I or Q line swing at either end of the tuning range
op
let supply = v(vdd)
set vsup = "$&supply"
set largest = 0
foreach vt 0 $vsup
  alter vvt dc = $vt
  ac lin 1 5e6 5e6
  let best = $largest
  let swing_i = mag(v(ipos) - v(ineg))
  let swing_q = mag(v(qpos) - v(qneg))
  if swing_i > best
    let best = swing_i
  end
  if swing_q > best
    let best = swing_q
  end
  set largest = "$&best"
end
let gate_mvpp = 2000 * $largest
print gate_mvpp
let half = $largest / 2
set half_swing = "$&half"

save vprobep#branch vproben#branch v(inp) v(inn)
set cases = ( straight crossed )
set levels = ( 0 1 )
set count = 0
foreach case $cases
  let index = $count + 1
  set count = "$&index"
  alterparam swing = $half_swing
  alterparam pol_level = $levels[$&index]
  reset
  alter vvt dc = 0
  tran 0.1n 1.41u 0.59u 0.5n
  let current = vprobep#branch - vproben#branch
  let gate = v(inp) - v(inn)
  wrdata gm_unit_{$case}.txt current gate
end
echo "window 6e-07 4"
.endc
.end
