lattice_alone: phase range of the drawn lattice at 5 MHz over the tuning voltage
.include ../spice/follower.spice
.include ../spice/quadrature.spice
.include ../spice/bias.spice
.param vicm=0.55

vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias vcm ref_ok bias

* 200 ohm differential source
vinp srcp 0 dc {vicm} ac 0.5
vinn srcn 0 dc {vicm} ac 0.5 180
rsp srcp inp 100
rsn srcn inn 100

vvt vt 0 0
xlattice inp inn latp latn vt 0 lattice

* follower with the quadrature network and seven units' gates behind it
xfollower vdd 0 latp latn folp foln pbias follower
xquadrature folp foln ipos ineg qpos qneg cm 0 quadrature
cgipos ipos 0 0.1p
cgineg ineg 0 0.1p
cgqpos qpos 0 0.1p
cgqneg qneg 0 0.1p

* wiring between the lattice and the follower
cwlatp latp 0 20f
cwlatn latn 0 20f

* arm nodes
* no DC current flows in the arms, so every node sits at the input common mode
.nodeset v(xlattice.midp1)={vicm} v(xlattice.midp2)={vicm} v(xlattice.midp3)={vicm} v(xlattice.midp4)={vicm} v(xlattice.midp5)={vicm}
.nodeset v(xlattice.midn1)={vicm} v(xlattice.midn2)={vicm} v(xlattice.midn3)={vicm} v(xlattice.midn4)={vicm} v(xlattice.midn5)={vicm}
.nodeset v(latp)={vicm} v(latn)={vicm}

.control
set num_threads=1
save latp latn vdd

op
let points = 37
let step = v(vdd) / (points - 1)
set phaselist = ( )
set gainlist = ( )

* one ac point per tuning voltage
let k = 0
while k lt points
  let value = k * step
  alter vvt dc = $&value
  ac lin 1 5e6 5e6
  let response = v(latp) - v(latn)
  let phase = ph(response)
  let gain = db(response)
  set phaselist = ( $phaselist "($&phase)" )
  set gainlist = ( $gainlist "($&gain)" )
  destroy $curplot
  let k = k + 1
end
compose phases values $phaselist
compose gains values $gainlist

* unwrap and take the span
let degrees = phases * 180 / pi
let k = 1
while k lt length(degrees)
  while degrees[k] - degrees[k - 1] gt 180
    let degrees[k] = degrees[k] - 360
  end
  while degrees[k] - degrees[k - 1] lt -180
    let degrees[k] = degrees[k] + 360
  end
  let k = k + 1
end
let range_deg = vecmax(degrees) - vecmin(degrees)
let amp_spread_db = vecmax(gains) - vecmin(gains)
print range_deg amp_spread_db
.endc
.end
