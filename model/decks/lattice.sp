lattice arms and ports at 5 MHz and the shunt gates' time constant, against the tuning voltage
.param vicm=0.55

xlattice inp inn outp outn vt 0 lattice

* every port at the input common mode
vinp inp 0 dc {vicm} ac 1
vinn inn 0 dc {vicm}
voutp outp 0 dc {vicm}
voutn outn 0 dc {vicm}
vvt vt 0 dc 0 ac 0 pwl(0 0 100n 0 101n {vdd})
vsup vdd 0 {vdd}

.nodeset v(xlattice.midp1)={vicm} v(xlattice.midp2)={vicm} v(xlattice.midp3)={vicm} v(xlattice.midp4)={vicm} v(xlattice.midp5)={vicm}
.nodeset v(xlattice.midn1)={vicm} v(xlattice.midn2)={vicm} v(xlattice.midn3)={vicm} v(xlattice.midn4)={vicm} v(xlattice.midn5)={vicm}

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* coarse below the triode threshold, 5 mV steps above 0.8 V
let points = 17 + floor((supply - 0.8) / 0.005)
let vtune = vector(points)
let k = 0
while k lt points
  if k lt 16
    let vtune[k] = 0.05 * k
  else
    let vtune[k] = 0.8 + 0.005 * (k - 16)
  end
  let k = k + 1
end
let vtune[points - 1] = supply
set vtlist = ( )
let k = 0
while k lt points
  let value = vtune[k]
  set vtlist = ( $vtlist "$&value" )
  let k = k + 1
end

* inp driven: straight arm, cross arm and the input port's own admittance
foreach value $vtlist
  alter vvt dc = $value
  ac lin 1 5e6 5e6
  let omega = 2 * pi * 5e6
  let arm_g = real(voutp#branch)
  let arm_c = imag(voutp#branch) / omega
  let cross_c = imag(voutn#branch) / omega
  let port_g = -real(vinp#branch)
  let port_c = -imag(vinp#branch) / omega
  echo "arm $value $&arm_g $&arm_c $&cross_c"
  echo "input_port $value $&port_g $&port_c"
end

* outp driven: the output port's own admittance
alter vinp acmag = 0
alter voutp acmag = 1
foreach value $vtlist
  alter vvt dc = $value
  ac lin 1 5e6 5e6
  let omega = 2 * pi * 5e6
  let port_g = -real(voutp#branch)
  let port_c = -imag(voutp#branch) / omega
  echo "output_port $value $&port_g $&port_c"
end

* gate time constant from VT to the third gate of the p arm at 100 kHz, where 1 / H = 1 + s R C
alter voutp acmag = 0
alter vvt acmag = 1
foreach value $vtlist
  alter vvt dc = $value
  ac lin 1 1e5 1e5
  let lag = imag(1 / v(xlattice.gatep3)) / (2 * pi * 1e5)
  echo "gate $value $&lag"
end

* the same gate's rise after a step of VT from 0 V to VDD at 100 ns
tran 2n 5u
meas tran gate_start find v(xlattice.gatep3) at=99n
meas tran gate_end find v(xlattice.gatep3) at=5u
let level = gate_start + 0.5 * (gate_end - gate_start)
set target = "$&level"
meas tran half when v(xlattice.gatep3)=$target rise=1
let level = gate_start + 0.99 * (gate_end - gate_start)
set target = "$&level"
meas tran settled when v(xlattice.gatep3)=$target rise=1
echo "gate_step $&gate_start $&gate_end $&half $&settled"
.endc
.end
