# elephasor receive-channel phase rotator

A SKY130 hard macro that puts a 4 to 6 MHz differential ultrasound echo at any
phase, so that a small receive array can steer its beam. A passive lattice
all-pass tuned by one voltage (VT) feeds a source follower and an RC-CR
quadrature network. Switched I and Q transconductors, enabled and inverted by
four pins, form an eight-state vector modulator whose currents sum into a
two-stage Miller OTA with resistive feedback and common-mode feedback. A
beta-multiplier reference biases the channel, PD powers it down, and a
SystemVerilog sequencer raises READY after wake-up. Every analog block is
hand-written SPICE on the kit's devices. The OTA with its output common-mode
loop is also drawn, by a Magic Tcl script from the kit's device generators,
and every bench that holds it simulates its extracted netlist. The lattice,
the quadrature network and the transconductor unit are drawn the same way and
signed off extracted on benches of their own, while the channel's benches
still simulate their schematics (signoff/pending, extracted_channel). The sequencer
is synthesised onto sky130_fd_sc_hd and simulated at transistor level, and
routed by the kit's stock OpenROAD flow. A real-number SystemVerilog model of
the macro, with its parameters from block runs, serves chip simulations. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
            VT                                   D1..D4
            |                                      |
 INP ---+---v----+    +--------+    +-------+   +--v------+   +-----------+
 INN ---| lattice|--->|follower|--->| RC-CR |-->| decoder |   | feedback  |
  200 R |all-pass|    |  PMOS  |    | quad- |I  | gm_unit |-->|   ota     |---> OUTP
 diff   +--------+    +--------+    | rature|Q  | 7 I 7 Q |   |  + CMFB   |---> OUTN
                                    +-------+   +---------+   +-----------+
 PD ---> bias (beta multiplier, start-up, VCM) ---> ref_ok
 CLK --> clock gate (PD) --> sequencer (SystemVerilog) ---> en_path, rst, READY
```

## Results

Every figure below but the array steering line comes from the `signoff run` of signoff/rotator.toml that
`.ci/run` made on 2026-12-21 in a clean clone (commit 2183c7a) with an empty
HOME. In every bench that holds the OTA, the OTA was simulated from the
netlist extracted from its drawn layout (capacitance only), and every other
block from its schematic. The lattice and start-up benches hold no OTA, so
their rows are schematic alone. The model row compares the real-number model
with the transistors, the logic rows come from Icarus, and the flow rows from
the kit's stock OpenROAD flow. The verdict was SIGNOFF PASS: every locked row
was met at every corner and sample. Of the two stretch rows, which gate
nothing, HD3 was met in every case and noise was missed (signoff/pending
lists it). The typical column is the range over the typical-corner samples,
or the one typical run where a row has no samples. That CI run, which also
ran the four drawn cells' configurations, took 1488 s of wall time on 8 cores
with nothing else of this project running. The same checks took 1662 s on
commit 6fd19c4 and 1935 s, over the 30-minute aim, on commit 231dab2, with
every step slower in the slowest run (the channel's rows 1270, 1462 and
1696 s); the cause on the machine was not traced (signoff/pending,
ci_wall_time). The table is the same to every digit shown in these three
runs and in the earlier clean-clone runs on commits 0374f1b (1595 s) and
74dc4d7 (1743 s), which ran the OTA's configuration only.

| Row | Limit | Typical | Worst over corners and samples | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, sector error of the eight states at mid VT, whole channel with the sequencer | at most 22.5 deg | 0.14 deg | 0.14 deg | tt | extracted OTA | met |
| function, the same at every corner | at most 22.5 deg | 0.14 deg | 8.5 deg | ff_cold | extracted OTA | met |
| phase_gap, widest gap at 5 MHz over 8 states by 9 VT points | at most 5 deg | 0 deg | 0 deg | every sample | extracted OTA | met |
| gain_spread at 5 MHz over every state and VT point | at most 4 dB | 0.56 to 0.64 dB | 3.17 dB | ff_cold, sample 1 | extracted OTA | met |
| lattice_range, input common mode 0.50 and 0.60 V | at least 60 deg | 98.5 to 101.7 deg | 86.1 deg | ss_hot, 0.60 V, sample 3 | schematic | met |
| bandwidth, closed-loop -3 dB, states 1000, 1010 and mute | at least 30 MHz | 52.8 to 54.0 MHz | 37.6 MHz | ss_hot, sample 1 | extracted OTA | met |
| pm_differential, units' summing-node wiring not counted | at least 60 deg | 75.0 to 77.8 deg | 74.7 deg | ff_hot, sample 4 | extracted OTA | met |
| pm_common_mode, output common-mode loop | at least 55 deg | 76.5 to 77.0 deg | 75.1 deg | ff_cold, sample 4 | extracted OTA | met |
| pm_summing_cm, summing-node common-mode loop | at least 55 deg | 87.6 to 87.9 deg | 87.1 deg | ff_cold, sample 4 | extracted OTA | met |
| bias_startup, settling after PD release, a 10 us ramp and a dip to 0.9 V | at most 0.5 us | 0.11 to 0.12 us | 0.17 us | ss_cold, sample 4 | schematic | met |
| ready_time, READY after PD release | at most 1 us | 0.63 us | 0.73 us | ss_cold, sample 3 | extracted OTA | met |
| wake_phase, phase 1 us after PD release against its final value, at mid VT | at most 2 deg | 0.10 to 0.11 deg | 0.35 deg | ss_hot, sample 5 | extracted OTA | met |
| active_power, typical corner, state 1010 | at most 7 mW | 5.05 mW | | tt | extracted OTA | met |
| pd_current, PD high and CLK running, ff_hot | at most 2 uA | | 0.98 uA | ff_hot, sample 4 | extracted OTA | met |
| model_phase, model against the transistors, worst state at mid VT, lattice, quadrature network and units as schematics | at most 3 deg | 0.046 deg | | tt | model, extracted OTA | met |
| logic_bench, failed checks of the sequencer's bench and reset test | 0 | 0 | | | Icarus | met |
| logic_checks, checks made | at least 1 | 261 | | | Icarus | met |
| logic_reset, outputs unknown after reset, RTL and synthesised cells | 0 | 0 | | | Icarus | met |
| flow_setup, worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 ns | 17.87 ns | | | OpenROAD | met |
| flow_hold, worst hold slack, the same | at least 0 ns | 0.104 ns | | | OpenROAD | met |
| flow_routing, detailed-routing violations | 0 | 0 | | | OpenROAD | met |
| input_noise at 5 MHz, estimated from .noise, worst of states 1000, 1010, 0010 and 1110 at mid VT and VT = VDD (stretch) | at most 10 nV/rtHz | 16.7 nV/rtHz | 20.6 nV/rtHz | ss_hot, state 1000, mid VT | extracted OTA | missed |
| hd3 at 200 mVpp differential input, the same eight cases (stretch) | at most -50 dBc | -64.0 dBc | -60.1 dBc | ss_cold, state 1010, mid VT | extracted OTA | met |
| array steering study, four channels at half-wavelength pitch, one VT per channel from an 8-bit DAC on VDD, settings from the tt table, worst pointing error over -60 to +60 deg (study, no row) | none | 0.02 deg | 9.6 deg | ss_cold, 55 deg target | model | printed |

The model takes its parameters from the same schematics of the lattice,
quadrature network and units. With those three cells extracted from their
drawn layouts, the model's phase at tt and mid VT misses the 3 degree limit
and the differential margin is lower. No bench of the project simulates that
channel yet, so neither statement comes from the CI run (signoff/pending,
extracted_channel).

The array steering line is a model figure from `make -j5 array` on
2026-12-21 (commit a396bab, tables from a clean clone on commit 194d990), not
from the CI run. Untrimmed, 14 to 27 of the 121 targets stay within
0.5 degree away from tt, and a DAC with a fixed reference halves the worst
error. Two VTs shared by pairs of channels reach every target at tt, and one
VT shared by all four reaches 91. The datasheet's section Array steering gives
the tables.

The drawn OTA has its own configuration, signoff/ota.toml, which ended
SIGNOFF PASS in the same CI run. Its layout is 68.5 um by 86.8 um
(5950 um^2) with 727 fF of extracted wiring capacitance, has no error in the
kit's KLayout deck or in Magic's full rules, and matches its schematic in
LVS. Its own row, the differential margin of the extracted OTA alone with its
feedback network, the rated load, 0.5 pF on each summing node and a fixed
bias from the bench, was 83.3 deg at tt, 95.1 deg at ss_cold and 72.0 deg at
ff_hot, against the specification's 60 deg.

The lattice, the quadrature network and the transconductor unit are drawn
too, each with its own configuration of kind analog, and all three ended
SIGNOFF PASS in the same CI run, with no error in either DRC deck and an LVS
match. Their own rows, on the extracted cell with its neighbours as
schematics, were met at worst as follows. The channel's benches still
simulate these three cells' schematics (signoff/pending, extracted_channel).

| Cell | Size | Extracted wiring | Own row | Limit | Worst | Where |
|---|---|---|---|---|---|---|
| lattice | 506.6 x 115.9 um (58,709 um^2) | 3428 fF | phase range with source and follower, vicm 0.50 and 0.60 V | at least 60 deg | 85.4 deg | ss_hot, 0.60 V |
| quadrature | 385.4 x 192.1 um (74,047 um^2) | 4391 fF | I and Q amplitude difference at 5 MHz, ten mismatch samples | at most 3 dB | 2.73 dB | ss_hot, sample 3 |
| gm_unit | 76.3 x 66.4 um (5066 um^2) | 408 fF | HD3 of the unit's output current at the gate swing of a 200 mVpp echo | at most -60 dBc | -61.7 dBc | ss_cold |

The four planted faults were caught in the same run: the Miller capacitors
drawn a tenth of their area by the layout script fail LVS of the OTA, a
miswired start-up injector fails bias_startup, a decoder enable taken from
the wrong pin fails model_phase (9.7 deg when the model bench was run by hand
on a patched copy), and a synchroniser without its asynchronous clear fails
logic_bench.

In that CI run no bench fell into gmin stepping after its first operating
point at tt, ss_cold or ss_hot, in any sample. At ff_cold and ff_hot the wake
bench still stepped at every operating point after its first in six of its
ten samples, and only at its transient's operating point in two more, and
rotate stepped at ff_cold, because the follower's outputs, cm and the units'
tails still float in power-down. The CI run of 2026-12-20 (commit 8dc98a6)
had taken 1964 s. doc/failures.rst (Gmin stepping after every tuning point)
gives the guesses and the power-down holds of the summing nodes and the OTA's
first stage that brought the time down.

Every transistor row also held at fourteen crossed corners within the
specification's ranges (slow devices at 1.98 V, fast devices at 1.62 V, fast
devices with high passives, slow devices with low passives, sf and fs), each
bench run once without mismatch on 2026-12-21 with the extracted OTA by
`make -j6 crossings`, on the design of that CI run. The datasheet lists the
worst crossing of each row.

## Commands

| Command | What it does |
|---|---|
| `make rotate` | Synthesises the sequencer, writes its transistor netlist, draws the OTA, and runs the main bench (the whole channel with the sequencer, eight states at mid VT) at the typical corner |
| `make check` | Runs `signoff run` on every configuration in signoff/ (the drawn cells side by side, then the channel with the measurement tests beside it), then prints signoff/pending. This is what `.ci/run` calls |

`make model` writes the real-number model's parameter file at tt into
build/model/rotator.tt.params and compares the model with the transistors,
`make logic` runs the sequencer's bench and reset test, and `make flow` routes
the sequencer. `make sim BENCH=coverage CORNER=ss_hot SAMPLES=10` runs any bench at any corner,
`make layout` draws the four drawn cells into build/gds, `make plots` redraws the
datasheet's curves from typical-corner runs and the layout plot, and
`make crossings` runs each short bench at the fourteen crossed corners of
benches/crossed.toml (about 61 core-minutes, 14 minutes with `make -j6`,
outside CI).
`make -j5 array` runs the four-channel steering study on the model outside
CI (about 19 minutes on 8 cores): the model bench at the five locked corners,
a table of every state against the VT DAC's code at each, the settings from
the tt table with one, two and one shared VT, and four model instances
behind a plane-wave echo.
`make vtstep` and `make unmute` run the settling benches of
benches/settling.toml outside CI and print their figures. The first steps VT
at tt and ss_cold (about 2 minutes each), and the second leaves mute with five
mismatch samples at ss_cold and at ff_hot (about 26 minutes for both with
`make -j2`).

## Tools

The project needs `signoff`, the project's sign-off command, which judges what
the project builds against the locked limits in signoff/rotator.limits.toml.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints. It also needs ngspice 45, Yosys with
read_slang, Magic, Netgen and KLayout (signoff runs the drawn cell's DRC, LVS
and extraction with them), Icarus Verilog 13 for the model and the sequencer's
benches, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default
/opt/orfs/flow), the sky130A kit under PDK_ROOT, GNU make and
Python 3.11 with the packages of requirements.txt (requirements-plots.txt for
`make plots`, and the klayout module of $PYTHON_EXE for the layout plot).
`.ci/run` installs the Python packages into build/venv and checks that the
other tools are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file (bias, lattice, follower, quadrature, gm_unit, decoder, ota, sumloop, feedback) and the parents transconductor, frontend, rotator_core and rotator |
| layout/ | One Magic Tcl script for each drawn cell: ota, lattice, quadrature and gm_unit |
| rtl/ | The wake-up sequencer |
| model/ | The real-number SystemVerilog model, its parameter script, the block decks that script runs, and a VT-step deck of the channel that `python3 measure/vt_step.py` runs by hand to check the model's VT lag |
| flow/ | The OpenROAD flow configuration, constraints and script for the sequencer |
| scripts/ | Synthesis script, the netlister that writes the sequencer's transistor netlist from the kit's cell SPICE, and the plot scripts |
| benches/ | One ngspice deck a bench, named as the figures' prefix, with the source and load fixture, the Newton starting points (nodeset.spice, nodeset_flat.spice, nodeset_chip.spice, and guesses.ctl and guesses_flat.ctl, which take them from a deck's first operating point), the mid-VT search that several decks source (midvt.ctl), the crossed corners (crossed.toml), the settling benches outside CI (settling.toml), and the SystemVerilog testbenches of the model, the four-channel array and the sequencer |
| measure/ | Post scripts for the phase fit, gap, spread, loop margins, bandwidth, harmonics and settling, the commands of the model, logic and flow benches, and the array steering study (array_table.py, steering.py) |
| tests/ | Tests of the measurements, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | The channel's configuration (kind models), one of kind analog for each drawn cell (ota, lattice, quadrature, gm_unit), the locked limits and the pending list |
| doc/ | Datasheet, design review table, design failures and the datasheet's plots |
