*ng_script
* mid VT, where the lattice phase lies halfway between its two ends
* The first line makes source run this file as commands on the deck's circuit. Without it,
* ngspice would read the file as a new, empty circuit in place of the deck's.
* The deck names its tuning source vvt and its echo xsource, and sets vsup and lattice (the
* frontend's instance path) before it sources this file. The search leaves vt_mid and vtmid.
.control
alter vvt dc = 0
ac lin 1 5e6 5e6
let lattice_deg = 180 / pi * ph((v({$lattice}.latp) - v({$lattice}.latn)) / (v(xsource.sp) - v(xsource.sn)))
set phase_low = "$&lattice_deg"
alter vvt dc = $vsup
ac lin 1 5e6 5e6
let lattice_deg = 180 / pi * ph((v({$lattice}.latp) - v({$lattice}.latn)) / (v(xsource.sp) - v(xsource.sn)))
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
  let lattice_deg = 180 / pi * ph((v({$lattice}.latp) - v({$lattice}.latn)) / (v(xsource.sp) - v(xsource.sn)))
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
set vtmid = "$&vt_mid"
.endc
