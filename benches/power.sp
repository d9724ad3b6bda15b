power: active supply power with the echo applied, after wake-up
.include ../spice/rotator.spice
.include fixture.spice
.param vicm=0.55
.param vt=0.9

vdd vdd 0 {vdd}
xsource inp inn echo vicm={vicm} peak=0.1
xchip vdd 0 inp inn outp outn vt d1 d2 d3 d4 pd clk ready rotator
xload outp outn load
vvt vt 0 {vt}

vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
vpd pds 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rclk clks clk 100
rpd pds pd 100

* diagonal state 1010, ten units on, the most of any state
vd1 d1s 0 {vdd}
vd2 d2s 0 0
vd3 d3s 0 {vdd}
vd4 d4s 0 0
rd1 d1s d1 100
rd2 d2s d2 100
rd3 d3s d3 100
rd4 d4s d4 100

.option klu
.control
set num_threads=1
save i(vdd) v(vdd)
tran 0.5n 1.42u 0 2n
meas tran supply_current avg i(vdd) from=1.02u to=1.42u
let active_mw = -supply_current * v(vdd)[0] * 1e3
print active_mw
.endc
.end
