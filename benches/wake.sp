wake: PD release with the sequencer, flip-flops started in bad states
.include ../spice/rotator.spice
.include fixture.spice
.include nodeset_chip.spice
.param vicm=0.55

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} peak=0.1 acmag=1
xchip vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd clk ready rotator
xload outp outn load
vvt vt 0 0

* clock and power-down, released at 20 ns
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
vpd pds 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rclk clks clk 100
rpd pds pd 100

* diagonal state 1010
vd1 d1s 0 {vdd}
vd2 d2s 0 0
vd3 d3s 0 {vdd}
vd4 d4s 0 0
rd1 d1s d1 100
rd2 d2s d2 100
rd3 d3s d3 100
rd4 d4s d4 100

* bad power-up states (ready's flop set, synchroniser half released, illegal timeline code)
.ic v(xchip.xsequencer.steps_7)={vdd} v(xchip.xsequencer.steps_2)={vdd} v(xchip.xsequencer.sync_1)={vdd}

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set vsup = "$&supply"

* mid VT, where the lattice phase lies halfway between its two ends
alter vvt dc = 0
ac lin 1 5e6 5e6
let lattice_deg = 180 / pi * ph((v(xchip.xcore.xfrontend.latp) - v(xchip.xcore.xfrontend.latn)) / (v(xsource.sp) - v(xsource.sn)))
set phase_low = "$&lattice_deg"
alter vvt dc = $vsup
ac lin 1 5e6 5e6
let lattice_deg = 180 / pi * ph((v(xchip.xcore.xfrontend.latp) - v(xchip.xcore.xfrontend.latn)) / (v(xsource.sp) - v(xsource.sn)))
let span = lattice_deg - $phase_low
let span = span - 360 * floor((span + 180) / 360)
set phase_span = "$&span"
set lower = 0
set upper = $vsup
repeat 12
  let middle = ($lower + $upper) / 2
  set vtm = "$&middle"
  alter vvt dc = $vtm
  ac lin 1 5e6 5e6
  let lattice_deg = 180 / pi * ph((v(xchip.xcore.xfrontend.latp) - v(xchip.xcore.xfrontend.latn)) / (v(xsource.sp) - v(xsource.sn)))
  let moved = lattice_deg - $phase_low
  let moved = moved - 360 * floor((moved + 180) / 360)
  let share = moved / $phase_span
  if share < 0.5
    set lower = $vtm
  else
    set upper = $vtm
  end
end
let vt_mid = ($lower + $upper) / 2
print vt_mid
set vtfinal = "$&vt_mid"
alter vvt dc = $vtfinal

save v(outp) v(outn) v(xsource.sp) v(xsource.sn) v(ready) v(vdd)
tran 0.5n 2.0205u 0 2n
let half = v(vdd)[0] / 2
set vhalf = "$&half"
meas tran ready_at when v(ready)=$vhalf rise=1
let ready_us = (ready_at - 20.25n) * 1e6
print ready_us
let out = v(outp) - v(outn)
let src = v(xsource.sp) - v(xsource.sn)
wrdata wake.txt out src
echo "windows 2.025e-08 8.2025e-07 1.82025e-06"
.endc
.end
