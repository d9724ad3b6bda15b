unmute: PD release with the channel muted, then state 1010 at 3 us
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

* muted (D1 = D3 = 0) until 3 us, then state 1010
vd1 d1s 0 pwl(0 0 3u 0 3.0005u {vdd})
vd2 d2s 0 0
vd3 d3s 0 pwl(0 0 3u 0 3.0005u {vdd})
vd4 d4s 0 0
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
set vsup = "$&supply"

set lattice = xchip.xcore.xfrontend
source $ROOT/benches/midvt.ctl
print vt_mid
alter vvt dc = $vtmid

save v(outp) v(outn) v(xsource.sp) v(xsource.sn) v(xchip.xcore.sump) v(xchip.xcore.sumn)
tran 0.5n 5u 0 2n
let out = v(outp) - v(outn)
let src = v(xsource.sp) - v(xsource.sn)
let sump = v(xchip.xcore.sump)
let sumn = v(xchip.xcore.sumn)
wrdata step_state1010.txt out src sump sumn
echo "step state1010 3e-06 4.8e-06"
.endc
.end
