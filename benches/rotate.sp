rotate: whole channel with the sequencer, eight states at mid VT
.include ../spice/rotator.spice
.include fixture.spice
.include nodeset_chip.spice
.param vicm=0.55

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} peak=0.1 acmag=1
xchip vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd clk ready rotator
xload outp outn load
vvt vt 0 0

* clock and power-down
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rclk clks clk 100
rpd pds pd 100

* states 0 to 7, one every 0.6 us from 1.5 us
vd1 d1s 0 pwl(0 {vdd} 2.1u {vdd} 2.1005u 0 2.7u 0 2.7005u {vdd} 4.5u {vdd} 4.5005u 0 5.1u 0 5.1005u {vdd})
vd2 d2s 0 pwl(0 0 2.7u 0 2.7005u {vdd} 4.5u {vdd} 4.5005u 0)
vd3 d3s 0 pwl(0 0 1.5u 0 1.5005u {vdd} 3.3u {vdd} 3.3005u 0 3.9u 0 3.9005u {vdd})
vd4 d4s 0 pwl(0 0 3.9u 0 3.9005u {vdd})
rd1 d1s d1 100
rd2 d2s d2 100
rd3 d3s d3 100
rd4 d4s d4 100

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
let half = supply / 2
set vsup = "$&supply"
set vhalf = "$&half"

* mid VT
set lattice = xchip.xcore.xfrontend
source $ROOT/benches/midvt.ctl
let lattice_span_deg = $phase_span
print vt_mid lattice_span_deg
set vtfinal = "$&vt_mid"
alter vvt dc = $vtfinal

save v(outp) v(outn) v(xsource.sp) v(xsource.sn) v(ready)
tran 0.5n 5.7u 0 2n
meas tran ready_at when v(ready)=$vhalf rise=1
let ready_us = (ready_at - 100.25n) * 1e6
print ready_us
let out = v(outp) - v(outn)
let src = v(xsource.sp) - v(xsource.sn)
wrdata rotate.txt out src
echo "window 0 1.3e-06"
echo "window 1 1.9e-06"
echo "window 2 2.5e-06"
echo "window 3 3.1e-06"
echo "window 4 3.7e-06"
echo "window 5 4.3e-06"
echo "window 6 4.9e-06"
echo "window 7 5.5e-06"
.endc
.end
