bias reference start-up after a supply ramp, a power-down release and a supply dip
.include ../spice/bias.spice

* supply ramp, then a dip to 0.9 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd} 20.5u {vdd} 20.6u 0.9 21.6u 0.9 21.7u {vdd} 25.7u {vdd})

* power-down pulse from 14 us to 16 us
vpd pd 0 dc 0 pwl(0 0 14u 0 14.0005u {vdd} 16u {vdd} 16.0005u 0)

xbias vdd 0 pd nbias pbias vcm ref_ok bias

* estimated gate loads of the consumers
cnbias nbias 0 2p
cpbias pbias 0 4p
cvcm vcm 0 0.2p
cref_ok ref_ok 0 10f

* bench copy of the reference, drain held
vcopy copy 0 0.9
xcopy copy nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* running state for the live current
* the live current comes from a started operating point, so a reference left dead by an event fails rather than settling on its own zero.
.nodeset v(xbias.ncore)=0.7 v(xbias.pcore)=0.65

.option klu
.control
set num_threads=1
save vcopy#branch ref_ok vdd

op
let i_live = -vcopy#branch
let i_live_ua = i_live * 1e6
print i_live_ua
set live = "$&i_live"
if i_live lt 5e-6
  echo "live reference current is below half its design value"
  let settle_us = 4
  print settle_us
  quit
end

* uic starts every node at 0 V, the true state with the supply at 0 V
tran 1n 25.7u uic
let i_live = $live
let window = 4e-6
let icopy = -vcopy#branch
let bad = abs(icopy - i_live) gt 0.05 * i_live
let vfinal = vecmax(v(vdd))
compose ends values 10e-6 16.0005e-6 21.7e-6
let settle = vector(3)

* last time out of the 5% band in each window
let k = 0
while k lt 3
  let start = ends[k]
  let stop = start + window
  let inside = (time ge start) * (time le stop)
  let last = vecmax(bad * inside * time)
  let tail = (time ge stop - 10e-9) * (time le stop)
  let ok_end = vecmin(v(ref_ok) + 10 * (1 - tail))
  let late = (last - start) * (last gt start)
  let settle[k] = abs(late)
  if ok_end lt vfinal / 2
    let settle[k] = window
  end
  let k = k + 1
end

let settle_ramp_us = settle[0] * 1e6
let settle_pd_us = settle[1] * 1e6
let settle_dip_us = settle[2] * 1e6
let settle_us = vecmax(settle) * 1e6
print settle_ramp_us settle_pd_us settle_dip_us settle_us
.endc
.end
