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

* the forced outputs fight the asserted clear in the transient's operating point, which takes
* newton more than the default 100 iterations
.option itl1=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* newton start from this operating point
let guess = v(xchip.xcore.xota.stagep)
set guess_stage = "$&guess"
alterparam guess_stage = $guess_stage
reset
let supply = v(vdd)
set vsup = "$&supply"

* mid VT
set lattice = xchip.xcore.xfrontend
source $ROOT/benches/midvt.ctl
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
