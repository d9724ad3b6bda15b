lattice arms against the tuning voltage, admittances at 5 MHz with the ports held
.param vicm=0.55

xlattice inp inn outp outn vt 0 lattice

* every port at the input common mode, inp driven
vinp inp 0 dc {vicm} ac 1
vinn inn 0 dc {vicm}
voutp outp 0 dc {vicm}
voutn outn 0 dc {vicm}
vvt vt 0 0
vsup vdd 0 {vdd}

.control
set num_threads=1
op
let supply = v(vdd)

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

foreach value $vtlist
  alter vvt dc = $value
  ac lin 1 5e6 5e6
  let arm = real(voutp#branch)
  let cross = imag(voutn#branch) / (2 * pi * 5e6)
  echo "arm $value $&arm $&cross"
end
.endc
.end
