Receive-channel phase rotator, SKY130
=====================================

The rotator places a 4 to 6 MHz differential ultrasound echo at any phase, so
that a small receive array can steer its beam. A digital vector modulator
gives eight coarse states 45 degrees apart, and a passive lattice all-pass,
tuned by one voltage VT, fills the steps between them. This split of coarse
digital and fine analog phase follows "A D-Band Phased-Array Chain Based on a
Tunable Branchline Coupler and a Digitally Controlled Vector Modulator"
(Bott, Vogelsang and Pohl, IEEE Journal of Microwaves, 2024), Sections II.A
and II.B, carried from the D-band down to 5 MHz.

The channel runs from 1.62 to 1.98 V over -20 to 85 C with no trim. Every
figure in this datasheet is untrimmed and names the run that made it. It
comes from ngspice, except in the sections on the real-number model and on
array steering, which say where a figure comes from the model. The OTA with
its output common-mode loop is drawn, and every bench of the channel that
holds it simulates the netlist extracted from its layout (capacitance only).
The lattice, the quadrature network and the transconductor unit are drawn as
well and signed off extracted on benches of their own, but the channel's
benches still simulate their schematics, because extracted they make the
channel's benches about three times slower (doc/failures.rst, Channel benches
on the extracted cells). Every other block is hand-written SPICE with junction
areas and estimated wire loads, and the sequencer is simulated as synthesised
sky130_fd_sc_hd cells from the kit's cell SPICE. A real-number SystemVerilog
model of the macro, with its parameters taken from block runs, serves chip
simulations, and the sequencer is routed by the kit's stock OpenROAD flow.

Block diagram
-------------

::

              VT                                     D1..D4
              |                                        |
   INP --+----v-----+   +----------+   +--------+   +--v-------+   +----------+
   INN --| lattice  |-->| follower |-->| RC-CR  |-->| decoder  |   | feedback |
   200 R | all-pass |   |  PMOS    |   | quadra-|I  | gm_unit  |-->|   ota    |--> OUTP
   diff  +----------+   +----------+   | ture   |Q  | 7 I, 7 Q |   |  + CMFB  |--> OUTN
                                       +--------+   +----------+   +----------+
   PD  --> bias (beta multiplier, start-up, VCM divider) --> ref_ok
   CLK --> clock gate (PD) --> sequencer --> en_path, rst, READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - Echo, differential, 200 mVpp at most, common mode 0.50 to 0.60 V
   * - OUTP, OUTN
     - output
     - Rotated echo, common mode 0.55 VDD, rated load 1 pF per side and
       20 kOhm differential
   * - VT
     - input
     - Tuning voltage, 0 V to VDD, gate load only
   * - D1, D2, D3, D4
     - input
     - I enable, I invert, Q enable, Q invert (static CMOS levels)
   * - PD
     - input
     - Power-down, active high, asynchronous. It also stops the clock
       inside the macro
   * - CLK
     - input
     - Sequencer clock, 20 MHz nominal
   * - READY
     - output
     - High once the channel has settled after PD release
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

VT drives gates only, but each shunt's gate is fed through 0.7 MOhm and
carries about 0.7 pF, so the lattice follows a change of VT with a time
constant near 0.5 us. After a step up from 0 V the phase hardly moves for the
first 0.6 us (tt) to 0.8 us (ss_cold), while the gates charge up to the
shunts' threshold. The settling time below runs from the step to the end of
the last one-cycle window (0.2 us) whose output phase lies more than 2 degrees
from the final phase, which is fitted over 5.8 to 6.0 us after the step. A
step whose phase does not then stay within 2 degrees for 1 us before that
window is reported as not settled. The figures come from ``make vtstep`` on
2026-12-21, in state 1000 without mismatch, with schematic blocks and the
extracted OTA. VT was driven through 100 Ohm with a 0.5 ns edge, and each step
started from the operating point at its first level.

.. list-table::
   :header-rows: 1

   * - VT step
     - Corner
     - Mid VT
     - Settling time to 2 deg
     - Final phase, source to output
   * - 0 V to mid VT
     - tt
     - 1.270 V
     - 2.4 us
     - 30.7 deg
   * - 0 V to mid VT
     - ss_cold
     - 1.301 V
     - 3.0 us
     - 15.1 deg
   * - Mid VT to VDD
     - tt
     - 1.270 V
     - 1.0 us
     - 80.6 deg
   * - Mid VT to VDD
     - ss_cold
     - 1.301 V
     - 1.4 us
     - 64.5 deg

Default conditions
------------------

Unless a table says otherwise, a figure is taken at the typical corner (tt,
1.8 V, 27 C) with a 200 Ohm differential source at 0.55 V common mode, an
echo of 200 mVpp differential at 5 MHz, the rated load, CLK at 20 MHz with
0.5 ns edges through 100 Ohm, and every control pin driven through 100 Ohm.
The corners are tt, ss_cold (ss, 1.62 V, -20 C, high resistors and
capacitors), ss_hot (ss, 1.62 V, 85 C, high), ff_cold (ff, 1.98 V, -20 C,
low) and ff_hot (ff, 1.98 V, 85 C, low).

States
------

.. list-table::
   :header-rows: 1

   * - D1 D2 D3 D4
     - I units
     - Q units
     - Nominal phase (deg)
   * - 1 0 0 0
     - +7
     - 0
     - 0
   * - 1 0 1 0
     - +5
     - +5
     - 45
   * - 0 0 1 0
     - 0
     - +7
     - 90
   * - 1 1 1 0
     - -5
     - +5
     - 135
   * - 1 1 0 0
     - -7
     - 0
     - 180
   * - 1 1 1 1
     - -5
     - -5
     - 225
   * - 0 0 1 1
     - 0
     - -7
     - 270
   * - 1 0 1 1
     - +5
     - -5
     - 315

With D1 and D3 both low the output is muted. A muted unit has its gates on
the quadrature common mode, and its commutator stays straight or crossed, so
every unit carries the same DC in every state and the summing nodes are never
joined. The diagonal states run five of seven units, because 5/7 times the
square root of two is 1.010. The table gives each state's phase relative to
state 1000. The absolute phase from the echo to the output also holds the
lattice's share, which VT sets, and the RC-CR network's, which moves with the
corner.

Leaving mute pulls the summing nodes' common mode down by 0.32 to 0.48 V, and
the summing-node loop brings it back within 50 mV of its level in mute after
0.05 to 0.43 us. No sample held the summing nodes at a rail. The output phase
is within 2 degrees of its final value after the first or second cycle. The
step is the largest distance of the common mode after the edge from its mean
over the cycle before it. The settling time is defined as for VT under Pins,
with the final phase fitted over 1.8 to 2.0 us after the edge, so 0 means
that the first cycle was already within 2 degrees. ``make unmute`` ran on
2026-12-21 with five mismatch samples at ss_cold and at ff_hot, and the tt row
is one run without mismatch (``signoff sim benches/settling.toml unmute
--corner tt --samples 0``). Each run releases PD with D1 and D3 low, switches
to state 1010 at 3 us with VT at mid VT, and holds schematic blocks with the
extracted OTA and the synthesised sequencer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Common-mode step
     - Common-mode recovery to 50 mV
     - Phase settling to 2 deg
     - Final phase, source to output
   * - tt
     - none
     - 0.38 V
     - 0.06 us
     - 0 us
     - 76.7 deg
   * - ss_cold
     - 5
     - 0.32 to 0.40 V
     - 0.11 to 0.43 us
     - 0 to 0.2 us
     - 66.0 to 67.3 deg
   * - ff_hot
     - 5
     - 0.36 to 0.48 V
     - 0.05 to 0.34 us
     - 0 us
     - 85.1 to 85.9 deg

Electrical characteristics
--------------------------

Every figure comes from the ``signoff run`` of signoff/rotator.toml that CI
made on 2026-12-21 in a clean clone (commit 2183c7a), after the revision for
linearity and noise and the power-down holds. That run ended SIGNOFF PASS and
gave the same figures as the earlier runs on commits 0374f1b, 6fd19c4 and 231dab2. Of the two stretch rows,
which gate nothing, HD3 was met and noise was missed. The source column says whether
the row's bench held the OTA extracted from its layout, with every other block
from its schematic, or held schematic blocks only. Typical is the range over the
typical-corner mismatch samples, or the one typical run of a row without
samples. Worst is over the five corners and their samples.

.. list-table::
   :header-rows: 1
   :widths: 34 13 14 12 12 15

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Where
     - Source
   * - Sector error, eight states at mid VT, transient with the sequencer
     - 22.5 deg max
     - 0.14 deg
     - 8.5 deg
     - ff_cold
     - OTA extracted
   * - Widest phase gap at 5 MHz, 8 states by 9 VT points
     - 5 deg max
     - 0 deg
     - 0 deg
     - all
     - OTA extracted
   * - Gain spread at 5 MHz, every state and VT point
     - 4 dB max
     - 0.56 to 0.64 dB
     - 3.17 dB
     - ff_cold
     - OTA extracted
   * - Lattice range, VT from 0 to VDD, input common mode 0.50 and 0.60 V
     - 60 deg min
     - 98.5 to 101.7 deg
     - 86.1 deg
     - ss_hot, 0.60 V
     - schematic
   * - Closed-loop -3 dB bandwidth
     - 30 MHz min
     - 52.8 to 54.0 MHz
     - 37.6 MHz
     - ss_hot
     - OTA extracted
   * - Differential loop phase margin, units' summing-node wiring not counted
     - 60 deg min
     - 75.0 to 77.8 deg
     - 74.7 deg
     - ff_hot
     - OTA extracted
   * - Output common-mode loop phase margin
     - 55 deg min
     - 76.5 to 77.0 deg
     - 75.1 deg
     - ff_cold
     - OTA extracted
   * - Summing-node common-mode loop phase margin
     - 55 deg min
     - 87.6 to 87.9 deg
     - 87.1 deg
     - ff_cold
     - OTA extracted
   * - Reference settling after PD release, a 10 us ramp and a dip to 0.9 V
     - 0.5 us max
     - 0.11 to 0.12 us
     - 0.17 us
     - ss_cold
     - schematic
   * - READY after PD release
     - 1 us max
     - 0.63 us
     - 0.73 us
     - ss_cold
     - OTA extracted
   * - Phase 1 us after PD release against its final value, mid VT
     - 2 deg max
     - 0.10 to 0.11 deg
     - 0.35 deg
     - ss_hot
     - OTA extracted
   * - Active power with the echo applied, state 1010
     - 7 mW max
     - 5.05 mW
     -
     - tt
     - OTA extracted
   * - Supply current with PD high and CLK running
     - 2 uA max
     -
     - 0.98 uA
     - ff_hot
     - OTA extracted
   * - Input-referred noise at 5 MHz, estimated from .noise (stretch)
     - 10 nV/rtHz max
     - 16.7 nV/rtHz
     - 20.6 nV/rtHz
     - ss_hot
     - OTA extracted
   * - HD3 at 200 mVpp differential input (stretch)
     - -50 dBc max
     - -64.0 dBc
     - -60.1 dBc
     - ss_cold
     - OTA extracted
   * - Model against the transistors, worst state at mid VT, lattice,
       quadrature network and units as schematics
     - 3 deg max
     - 0.046 deg
     -
     - tt
     - model and OTA extracted

With the lattice, the quadrature network and the units extracted from their
drawn layouts, the model misses its row (see Agreement with the transistors)
and the differential margin is lower. No bench of the project simulates that
channel yet, so neither statement comes from the run above (signoff/pending,
extracted_channel).

The sequencer's rows come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Parameter
     - Limit
     - Figure
     - Source
   * - Failed checks of the sequencer's bench and reset test
     - 0 max
     - 0
     - Icarus
   * - Checks made
     - 1 min
     - 261
     - Icarus
   * - Outputs unknown after reset, RTL and synthesised cells
     - 0 max
     - 0
     - Icarus
   * - Worst setup slack, routed, slow and fast corners, 5% derate
     - 0 ns min
     - 17.87 ns
     - OpenROAD
   * - Worst hold slack, the same
     - 0 ns min
     - 0.104 ns
     - OpenROAD
   * - Detailed-routing violations
     - 0 max
     - 0
     - OpenROAD

Stretch rows
~~~~~~~~~~~~

The noise and hd3 benches take states 1000, 1010, 0010 and 1110, which cover
every state up to polarity, each at mid VT and at VT = VDD, and print the
worst of the eight cases. Noise is an estimate from .noise, because ngspice's
devices are silent in transient. The noise bench keeps the 200 Ohm source
silent, so the source's own 1.8 nV/rtHz is not part of its figure.

The table below gives every case at every corner from the CI run named
above (schematic blocks with the extracted OTA, no mismatch). Mid VT was
1.270 V at tt, 1.301 V at ss_cold, 1.274 V at ss_hot, 1.255 V at ff_cold and
1.234 V at ff_hot.

.. list-table::
   :header-rows: 1

   * - Case
     - HD3 tt (dBc)
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Noise tt (nV/rtHz)
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1000, mid VT
     - -80.7
     - -75.5
     - -77.1
     - -77.4
     - -75.4
     - 15.1
     - 16.1
     - 20.6
     - 11.4
     - 14.4
   * - 1000, VT = VDD
     - -78.5
     - -74.3
     - -85.1
     - -68.3
     - -94.8
     - 13.8
     - 15.1
     - 19.7
     - 10.0
     - 12.9
   * - 1010, mid VT
     - -64.5
     - -60.1
     - -63.4
     - -69.4
     - -69.6
     - 16.7
     - 16.2
     - 20.1
     - 13.8
     - 17.1
   * - 1010, VT = VDD
     - -69.9
     - -61.8
     - -68.5
     - -69.0
     - -89.5
     - 15.3
     - 15.1
     - 19.2
     - 12.3
     - 15.6
   * - 0010, mid VT
     - -64.0
     - -61.1
     - -65.1
     - -66.4
     - -66.5
     - 15.1
     - 13.4
     - 16.4
     - 14.5
     - 17.5
   * - 0010, VT = VDD
     - -71.6
     - -62.0
     - -74.3
     - -75.2
     - -91.6
     - 13.8
     - 12.5
     - 15.6
     - 13.1
     - 16.0
   * - 1110, mid VT
     - -68.2
     - -62.2
     - -70.1
     - -70.2
     - -69.9
     - 16.1
     - 15.6
     - 19.4
     - 13.3
     - 16.6
   * - 1110, VT = VDD
     - -70.4
     - -60.7
     - -67.8
     - -69.3
     - -91.4
     - 14.8
     - 14.6
     - 18.6
     - 11.9
     - 15.1

HD3 meets the -50 dBc row in every case at every corner, -60.1 dBc at worst
(ss_cold, state 1010, mid VT). Noise misses the 10 nV/rtHz row everywhere,
20.6 nV/rtHz at worst (ss_hot, state 1000, mid VT). The first design, whose
benches took states 1000 and 1010 only, read -44.8 dBc and 57.1 nV/rtHz.

The cases at tt were also run on their own with ``make breakdown`` (noise)
and ``signoff sim signoff/rotator.toml hd3 --corner tt --samples 0`` on
2026-12-20, with the same figures to the digits printed.

The third harmonic is made in the lattice at mid VT, where the triode shunts
conduct at small overdrive and their conductance follows the echo across them.
The I path's RC low-pass attenuates the 15 MHz harmonic while the Q path's CR
high-pass passes it nearly whole, so the states that use Q units read worst.
With one shunt per arm the first design read -44.8 dBc at ss_cold in state
1010. Each shunt is now six bootstrapped devices in series, and the worst case
at tt reads -64.0 dBc (state 0010, mid VT) against the -50 dBc row.

The noise row is missed. The table below splits the input-referred noise at
5 MHz, tt and mid VT by block, from the same ``make breakdown`` run (the noise
bench's per-device output of each .noise run, summed by block in
measure/breakdown.py). A row that groups several blocks gives the root sum of
their squares. The budget is the one the revision was designed to.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 12

   * - Block (nV/rtHz)
     - Budget at tt
     - 1000
     - 1010
     - 0010
     - 1110
   * - Source, 200 Ohm
     - 1.8
     - silent
     - silent
     - silent
     - silent
   * - Lattice
     - 4
     - 4.79
     - 4.79
     - 4.79
     - 4.79
   * - Quadrature network
     - 9
     - 8.05
     - 8.70
     - 8.17
     - 7.48
   * - Transconductors, I and Q
     - 12
     - 10.34
     - 12.11
     - 10.28
     - 12.11
   * - Follower, OTA and feedback
     - 8
     - 5.84
     - 5.86
     - 5.81
     - 5.86
   * - Bias, decoder, summing-node loop, load and pins
     -
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - Total
     - 18, and at most 25 at every corner
     - 15.13
     - 16.72
     - 15.14
     - 16.12

At VT = VDD every case is lower (13.81 to 15.35 nV/rtHz), and the lattice
gives 3.03. In state 1010 the follower gives 4.08, the OTA 3.15 and the
feedback 2.80. The lattice is over its share in every state at mid VT
and the transconductors are just over theirs in the diagonal states, while the
total, with the source added, stays under 18. A muted group adds only its
replica's two 80 kOhm feeds (0.57 nV/rtHz), because its tails and return
sources are switched off. Within the transconductors the shares are as
follows.

.. list-table::
   :header-rows: 1

   * - Part, I and Q together (nV/rtHz)
     - 1000, mid VT
     - 1010, mid VT
   * - Degeneration resistors
     - 6.50
     - 7.63
   * - Input pairs
     - 5.92
     - 6.92
   * - Return-source degeneration
     - 3.53
     - 4.13
   * - Cancellation pairs
     - 2.81
     - 3.29
   * - Gate switches
     - 2.16
     - 2.55
   * - Return sources
     - 2.01
     - 2.36
   * - Replica feeds
     - 0.81
     - 0.79
   * - Commutators
     - 0.10
     - 0.11

The common tails give less than 0.01 nV/rtHz, because their noise reaches both
summing nodes alike.

The 10 nV/rtHz row is out of reach within the 7 mW power row. The quadrature
network alone gives 7.5 to 8.7 nV/rtHz at tt, and more at ss_hot. A total of
10 at every corner would take a network of much lower impedance, driven by a
follower with several times its present current, and with the rest of the
channel that exceeds 7 mW at tt. The row therefore stays printed as missed
with its best figure. Design failures (Noise stretch row) records the
attempts behind it.

OTA alone
~~~~~~~~~

signoff/ota.toml judges the drawn OTA on its own bench (ota_loop): the
extracted cell with the feedback network, the rated load, 0.5 pF on each
summing node for the transconductor units and the wiring, and its bias lines
fed from fixed bench currents (20 uA into two nbias units, 40 uA out of four
pbias units). In the CI run above it ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Differential loop phase margin
     - 60 deg min
     - 83.3 deg
     - 95.1 deg
     - 72.0 deg
   * - Crossover
     -
     - 102.0 MHz
     - 125.4 MHz
     - 89.1 MHz
   * - Loop gain at 1 kHz
     -
     - 47.4 dB
     - 48.4 dB
     - 45.2 dB

The bench's fixed bias does not follow the corner as the reference does, and
its summing-node load is the budget's, so the margin there is lower than in
the channel at the same corner. The output common-mode loop is not judged on
this bench, because with the summing nodes fed only through the feedback
resistors it reads as positive feedback at low frequency (see the channel's
stability bench for that loop).

Crossed corners
~~~~~~~~~~~~~~~

Each short bench was run once without mismatch at fourteen corners that lie
within the specification's ranges and that the locked set leaves out
(benches/crossed.toml), with the OTA extracted, by ``make -j6 crossings`` on
2026-12-21 (14 minutes of wall time), on the design of the CI run above. Every
row was met at every crossing, and no block stopped working. The rotate bench ran at
the two crossings with the largest sector error estimated from the coverage
points. The last column is the worst of the CI run above, with mismatch, at
the locked corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at a crossing
     - Crossing
     - Worst at the locked corners
   * - Lattice range
     - 79.0 deg
     - ss, 1.62 V, 85 C, low passives, 0.60 V
     - 86.1 deg (ss_hot)
   * - Gain spread
     - 3.07 dB
     - ss, 1.62 V, -20 C, low passives
     - 3.17 dB (ff_cold)
   * - Bandwidth
     - 37.9 MHz
     - ff, 1.98 V, 85 C, high passives
     - 37.6 MHz (ss_hot)
   * - Differential margin
     - 69.2 deg
     - ss, 1.62 V, 85 C, low passives
     - 74.7 deg (ff_hot)
   * - Output common-mode margin
     - 71.2 deg
     - ss, 1.62 V, -20 C, low passives
     - 75.1 deg (ff_cold)
   * - Summing-node common-mode margin
     - 87.2 deg
     - fs, 1.98 V, -20 C
     - 87.1 deg (ff_cold)
   * - Reference settling
     - 0.141 us
     - fs, 1.62 V, -20 C
     - 0.171 us (ss_cold)
   * - READY after PD release
     - 0.681 us
     - fs, 1.62 V, -20 C
     - 0.731 us (ss_cold)
   * - Wake phase
     - 0.30 deg
     - fs, 1.62 V, 85 C
     - 0.35 deg (ss_hot)
   * - PD current
     - 0.95 uA
     - ff, 1.98 V, 85 C, high passives
     - 0.98 uA (ff_hot)
   * - Sector error
     - 8.7 deg
     - ss, 1.62 V, -20 C, low passives
     - 8.5 deg (ff_cold)

The phase gap was 0 at every crossing. The lattice range is smallest where slow
devices at 1.62 V and 85 C give the shunts the least overdrive while low
resistors shorten the arms, and the margins are smallest where low Miller and
feedback passives raise the crossover while slow devices keep the second pole
low. In these runs only the rotate deck at ff_hot_rc_high and the wake deck
at ff_hot_rc_high and sf_hot_1v62 fell into gmin stepping after their first
operating point, at their power-down operating points.

Curves
------

.. figure:: plots/phase_vs_vt.png

   Output phase at 5 MHz of the eight states against VT, typical corner
   (coverage bench, OTA extracted, ``make plots`` on 2026-12-21). Drawn by
   scripts/plots.py.

.. figure:: plots/gain_vs_vt.png

   Gain at 5 MHz from the echo source to the output of the eight states
   against VT, typical corner (coverage bench, OTA extracted, ``make plots``
   on 2026-12-21). Drawn by scripts/plots.py.

.. figure:: plots/transimpedance.png

   Closed-loop transimpedance from the summing nodes to the output in states
   1000, 1010 and mute, typical corner (bandwidth bench, OTA extracted,
   ``make plots`` on 2026-12-21). Drawn by scripts/plots.py.

.. figure:: plots/wake.png

   Output and echo source from power-down release, state 1010 at mid VT,
   typical corner (wake bench, OTA extracted, ``make plots`` on 2026-12-21).
   Drawn by scripts/plots.py.

Design
------

Lattice
   Each straight arm is 3.6 kOhm of res_high_po in six segments (W=2.85,
   L=4.03), and each segment is shunted by its own nfet_01v8_lvt triode
   device (W=52, L=0.5, four fingers), so six shunts in series carry the arm's
   swing and each sees a sixth of it. The shunts together give about 350 Ohm
   at VT = VDD and tt. Every shunt gate is fed from VT through 0.7 MOhm of
   res_high_po and held on its own channel by two 0.25 pF MIM capacitors, one
   to each end, so the gate follows the channel at 5 MHz and the echo does not
   modulate the overdrive. The cross arms are sixteen cap_mim_m3_1 units of
   25.45 um each (21.04 pF), so omega R C is about 2.4 with VT low. The
   lattice nodes sit at the input common mode, so the shunts conduct only
   above about 1.0 V of VT. Between 1.125 and 1.35 V the phase of state 1000
   moves 58.6 degrees at tt, 0.26 degrees per mV on average (coverage bench
   at tt on 2026-12-20, OTA extracted), so VT needs a quiet source. Mid VT is
   defined as the voltage that moves the lattice phase halfway between its
   values at VT = 0 and VT = VDD, and the benches find it by bisection at each
   corner from the lattice's AC phase (1.271 V on the lattice bench and
   1.272 V on the rotate bench, runs at tt on 2026-12-20). The gates settle
   with a time constant of about 0.5 us after a VT step.

Follower
   pfet_01v8_lvt source followers (W=960, L=1) in their own n-wells with the
   body on the source carry about 480 uA per side at tt from pfet_01v8 mirrors
   of 50 pbias units. At L=1 the device gives about 5.5 mS, against 4.6 mS at
   L=0.5 for the same current and source-gate voltage. The output sits at
   0.94 V (ff_hot, input 0.50 V) to 1.31 V (ss_cold, input 0.60 V), which is
   the DC level of every transconductor gate.

Quadrature network
   The I path is a series res_high_po of 1.2 kOhm with eight 1.66 pF MIM units
   across ip and in (26.5 pF per side in differential mode). The Q path is
   sixteen MIM units in series with each output and a 1.2 kOhm shunt to cm,
   the midpoint of two 20 kOhm resistors between the follower outputs, so I
   and Q gates share one DC level. Every unit is 28.64 um a side, and the 40
   units (32,800 um2) fit one common-centroid array. f0 is 5.0 MHz at tt and
   moves from 3.8 MHz (ss_hot) to 6.7 MHz (ff_cold) with the resistor and
   capacitor corners.

Transconductor unit
   A low-vt nfet_01v8_lvt pair (W=64, L=0.35) in weak inversion has two
   1.4 kOhm res_high_po degeneration halves to one common tail of 76 uA at tt
   (four nfet_01v8, W=7.5, L=1), so the tail's noise stays in the common mode.
   A crossed, undegenerated nfet_01v8_lvt pair (W=2, L=0.5) of about 3 uA on
   the drains cancels the degenerated pair's third-order term. Transmission
   gates (pfet_01v8_lvt W=24 and nfet_01v8_lvt W=8) connect the pair to its I
   or Q line, or to cm when the unit is muted. Four nfet_01v8_lvt commutator
   switches (W=6, L=0.15) steer the drains straight or crossed, and two
   pfet_01v8_lvt return sources (W=16, L=1) with 7.2 kOhm of degeneration
   return the unit's current into the summing nodes from preturn. A muted
   unit opens its tail on the drain side, so the tail sources stay on VSS and
   a state change does not kick nbias, and opens its return sources at their
   common source. A pfet_01v8_lvt (W=6, L=1) with source and drain on the
   inverted enable cancels most of the channel charge that the return sources
   take from preturn when they switch. Seven units make one transconductor,
   five on one enable and two on another, and each transconductor also holds
   a replica of one unit half, whose pair sits on cm and which conducts in
   every state, mute included, so the summing-node loop always has a return
   source to steer. The replica's drain feeds both summing nodes through
   80 kOhm each, which keeps its own noise in the common mode.

Decoder
   Static CMOS gates turn D1 to D4 and en_path into the enables of the
   five-unit and two-unit groups and the two polarities. With en_path low
   every unit is muted.

OTA and feedback
   A fully differential two-stage Miller OTA with an nfet_01v8_lvt input pair
   (W=64, L=0.18, 47 uA each) on a stacked tail, pfet_01v8_lvt first-stage
   loads driven by the output common-mode loop, and pfet_01v8 second stages
   of 370 uA each. A 1.1 kOhm nulling resistor in series with each 1 pF Miller
   capacitor puts the left-half-plane zero at about 2.4 times the crossover.
   The output common mode is sensed by two 41 kOhm resistors and compared with
   vcm. The output common-mode loop leaves the cell at cmdrive and returns at
   cmgate, and rotator_core joins the two pins, so a stability bench can break
   the loop there with no element inside the cell. The OTA draws 0.92 mA at
   tt.

   A second, slow loop (the sumloop cell, which stays schematic) compares the
   summing nodes with vcm and integrates on preturn, the gate line of the 28
   unit return sources and the two replica returns, so the summing nodes sit
   at VCM in every state and corner.
   While rst is high it presets preturn on a replica return source, and PD
   pulls preturn to VDD and holds the loop amplifier's tail at VDD. In the OTA, rst shorts the outputs and the first
   stage. The feedback is res_high_po of 3.2 kOhm (W=1.41, L=12.6) in
   parallel with a 20 um cap_mim_m3_1 (about 0.8 pF) per side, whose pole
   stays above 45 MHz at ss_hot, with the resistor bodies on the substrate.

Reference
   A beta multiplier (K = 4, a 7 kOhm res_high_po) runs 10 uA per branch at
   tt, and buffered mirrors drive nbias (10 uA into a W=4, L=1 diode per unit)
   and pbias (10 uA into a W=12, L=1 diode per unit), so every mirror follows
   the reference from PD release. The start-up senses the NMOS diode and
   injects into the PMOS diode, and PD opens both its pull-up and its
   injector. ref_ok compares a copy of the reference with half its design
   value, with a third of hysteresis. The weak pull-up of the comparator's
   output has its gate on VSS, because on PD its gate capacitance coupled the
   release edge into that node and pulsed ref_ok. The vcm divider (twenty res_high_po
   segments, 3 uA) is opened by a PMOS switch in power-down.

Sequencer
   rtl/sequencer.sv is cleared asynchronously while PD is high or ref_ok is
   low. CLK passes a latch clock gate that PD closes. The release is
   synchronised by two flip-flops, and an eight-stage thermometer code then
   raises en_path after two more cycles, releases rst two cycles later and
   raises READY four cycles after that. Any code that is not a thermometer
   code returns the register to zero. Yosys maps it onto 34 sky130_fd_sc_hd
   cells (ten dfrtp_1, one dlxtn_1), and scripts/spice_netlist.py writes the
   transistor netlist from the kit's cell SPICE. The kit's cell netlists carry
   no junction areas, unlike the project's own blocks.

OTA layout
----------

The OTA with its output common-mode loop is the drawn cell. layout/ota.tcl
places every device from the kit's Magic device generators and wires it by
coordinates, and ``make layout`` runs it in Magic in batch to write
build/gds/ota.gds, which is never committed. The summing-node loop, its
preset and its power-down clamps (preturn to vdd, the summing nodes to vss)
stay in the schematic cell sumloop.

.. figure:: plots/ota_layout.png

   Drawn layers of the OTA cell, 68.5 um wide and 86.8 um high. Drawn by
   scripts/layout_plot.py from the GDS that ``make layout`` writes.

From the bottom, the cell holds the passives, a row with the common-mode
amplifier, the second-stage sinks, the input row and the PMOS row in its own
n-well. Every NMOS row and the passive area sit in a substrate-tap ring on
vss, and the PMOS row in an n-tap ring on vdd. Sources drop on metal1 to the
ring below, drains and gates run on metal2 tracks, and metal3 trunks join the
tracks. The MIM plates are joined on metal4.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Placement
   * - Input pair (xinputp, xinputn)
     - Each side as two W=32, four-finger halves in A B B A order, common
       centroid along the row, between two lvt dummies
   * - First-stage loads (xloadp, xloadn)
     - W=10 pieces interdigitated A B B A, with dummies at both ends
   * - Common-mode pair (xcmsense, xcmreference)
     - W=12, two-finger pieces interdigitated A B B A, with dummies at both
       ends
   * - Miller capacitors and nulling resistors
     - Mirrored about the cell's axis, each bottom-plate strip facing it
   * - Tails, second stages, sense resistors
     - Split in halves or mirrored about the axis
   * - Power-down holds of the first stage (xstageoffp, xstageoffn)
     - One W=2 PMOS at each end of the PMOS row, drains on free tracks to the
       stage trunks
   * - Dummies
     - Gate, drain and source on their rail, so LVS drops them

Every port is labelled on metal in the top cell: vdd and vss on metal1, outp
and outn on metal3, and the others on metal2.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - Summing nodes
   * - outp, outn
     - output
     - Outputs
   * - vcm
     - input
     - Output common-mode reference
   * - nbias, pbias
     - input
     - Bias lines from the reference
   * - rst
     - input
     - Shorts the outputs and the first stage while high
   * - pd
     - input
     - Power-down, pulls cmdrive and the first stage to vdd
   * - cmdrive, cmgate
     - output, input
     - Output common-mode loop, joined by the level above
   * - vdd, vss
     - supply
     - vss is the substrate

In the CI run above, signoff/ota.toml found no error in the kit's KLayout DRC
deck or in Magic's full rules, LVS matched uniquely (53 devices on each side
as netgen counts them), and the extraction gave 727 fF of wiring
capacitance. Antenna and density rules were not run.
The cell is 68.5 um by 86.8 um (5950 um^2).

Lattice layout
--------------

The lattice all-pass is a drawn cell. layout/lattice.tcl places every device
from the kit's Magic device generators and wires it by coordinates, and
``make layout`` runs it in Magic in batch to write build/gds/lattice.gds,
which is never committed. The cell keeps the schematic's subcircuit, ports
and device names (spice/lattice.spice).

.. figure:: plots/lattice_layout.png

   Drawn layers of the lattice cell, 506.6 um wide and 115.9 um high. Drawn
   by scripts/layout_plot.py from the GDS that ``make layout`` writes.

The left 206 um of the cell hold the arms and the right 291 um the cross-arm
capacitors. The resistor row runs along the middle of the left part, with
the p arm's shunt row below it and the n arm's shunt row above it. The n side
is the mirror image of the p side about the resistor row, so both arms see
the same wiring. The gate feeds lie outside, below the p row and above the n
row. Between each shunt row and the resistor row, every chain node of that
arm (inp, midp1 to midp5 and outp on the p side) has its own metal2 track,
and an eighth track carries vss. Shunt stripes rise to the tracks on metal1,
resistor heads drop to them on metal3, and the bootstrap capacitors' bottom
plates reach them from metal4. The four signal nets leave the ends of their tracks on metal3
trunks to the capacitor array's buses.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Placement
   * - Cross arms (xcp1 to xcp16, xcn1 to xcn16)
     - 25.45 um units in eight columns of four, columns in A B B A A B B A
       order (A is xcp, inp to outn, and B is xcn, inn to outp), so both arms
       share one centroid. A dummy column at each end gives the outer A
       columns the same neighbours as the inner ones. Each column's top
       plates are joined on metal4 and taken to the inp and inn buses above
       the array, its bottom plates to the outn and outp buses below it
   * - Arm segments (xrp1 to xrp6, xrn1 to xrn6)
     - W=2.85 bars in one row at 4.45 um pitch, in the order dummy, p1 n1 n2
       p2 p3 n3 n4 p4 p5 n5 n6 p6, dummy, between the two shunt rows
   * - Triode shunts (xtp1 to xtp6, xtn1 to xtn6)
     - W=52, four-finger devices at 33 um pitch, one row for each arm, the n
       row the mirror image of the p row, with a one-finger W=13 dummy at
       each row end
   * - Bootstrap capacitors (xcsp, xcdp, xcsn, xcdn)
     - 11 um units on either side of their own shunt, the source capacitor to
       the left and the drain capacitor mirrored to the right, each
       bottom-plate strip facing the shunt. The two top plates and the gate
       are joined on metal4 along the row's outer edge
   * - Gate feeds (xrgp1 to xrgp6, xrgn1 to xrgn6)
     - W=0.35 bars, 31 of 22.58 um for each feed (699.98 um), joined
       alternately at their ends, each group in line with its own shunt and
       outside the guard ring, away from the arm segments. vt runs on a metal2 bus
       along each feed row's outer edge, and a metal3 trunk at the left edge
       joins the two buses
   * - Guard ring
     - One substrate-tap ring around both shunt rows and the resistor row,
       1 um from each shunt row, so that every point of the 13 um fingers
       lies within 15 um of a tap. Only its vertical sides carry metal1, so
       gate wiring crosses the horizontal sides on metal1. The cell has no
       n-well and therefore no well tap
   * - Dummies
     - Gate, drain and source, both resistor heads, or both capacitor plates
       on vss, so LVS drops them. The dummy capacitor columns reach vss on a
       metal2 line from the ring's right side and a metal4 strap through the
       gap between the middle rows of units

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 15 12 12 61

   * - Port
     - Direction
     - Layer
     - Description
   * - inp, inn
     - input
     - metal3
     - Echo from the 200 Ohm source
   * - outp, outn
     - output
     - metal3
     - All-pass outputs to the follower
   * - vt
     - input
     - metal3
     - Tuning voltage, gate load only
   * - vss
     - supply
     - metal1
     - Substrate, resistor bodies and dummies

Verification
~~~~~~~~~~~~

signoff/lattice.toml judges the drawn cell on its own bench
(lattice_alone). The bench simulates the extracted cell (capacitance only)
fed from 100 Ohm on each side of the differential source, loaded by the
follower as a schematic with the reference cell biasing it, the quadrature
network behind the follower, 0.1 pF on each I and Q line for the units'
gates and 20 fF of wiring on each lattice output. It sweeps VT from 0 V to
the supply at 37 points with one AC point at 5 MHz each, and prints the span
of the unwrapped phase. Each operating point converged by Newton, with no
gmin stepping in any of the six runs.

Besides tt, the configuration runs the two locked corners where the lattice
range is smallest. The main configuration's lattice bench on the schematic,
without mismatch and at 0.60 V input common mode, gave 86.1 deg at ss_hot,
93.9 deg at ff_hot, 95.7 deg at ss_cold and 98.5 deg at ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Input common mode
     - tt
     - ss_hot
     - ff_hot
   * - Lattice range, VT from 0 V to VDD
     - 60 deg min
     - 0.50 V
     - 101.8 deg
     - 92.4 deg
     - 96.5 deg
   * -
     -
     - 0.60 V
     - 98.7 deg
     - 85.4 deg
     - 94.7 deg

These figures come from ``signoff run signoff/lattice.toml --out
build/signoff-lattice -j 2`` on commit 4fa7eea, which ended
SIGNOFF PASS in 52 s of wall time on two cores. CI on commits 6fd19c4 and 231dab2 ran the
same configuration, ended SIGNOFF PASS and gave the same worst figure
(85.35 deg at ss_hot and 0.60 V), area and wiring capacitance. The same bench on the
schematic (``signoff sim`` with ``--schematic``) gave 86.1 deg at ss_hot and
0.60 V, so the drawn wiring costs 0.8 deg there. The configuration's row
runs no mismatch samples. Ten samples of the extracted cell at ss_hot and
0.60 V, run apart with ``signoff sim`` (``--samples 10``), gave 85.27 to
85.44 deg. The main configuration's lattice_range row runs ten
mismatch samples at every corner, and it still simulates the schematic,
because the cell has no layout key in signoff/rotator.toml yet.

In the same run the kit's KLayout DRC deck (one thread) and Magic's full
rules found no error, and LVS matched (92 devices and 6 ports). Antenna and
density rules were not run. The extraction gave 3428 fF of wiring
capacitance, of which most is the cross arms' own.

.. list-table::
   :header-rows: 1

   * - Extracted capacitance
     - Value
   * - Between inp and outn, and between inn and outp
     - 929 fF and 927 fF
   * - outn and outp to the substrate (cross-arm bottom plates and buses)
     - 204 fF and 200 fF
   * - Twelve gate nets, to all others
     - 411 fF
   * - Total
     - 3428 fF

A single 25.45 um unit extracted alone in Magic gave 57 fF between its own
plates beside the device, so about 916 fF of each of the two largest entries
is that figure for sixteen units, not wiring between the arms.

Quadrature network layout
-------------------------

The RC-CR quadrature network is drawn from the kit's Magic device generators.
layout/quadrature.tcl places forty MIM units, their ten dummies and the six
res_high_po resistors, and wires them by coordinates. ``make layout`` runs it
in Magic in batch and writes build/gds/quadrature.gds, which is never
committed. The cell keeps the schematic's subcircuit (spice/quadrature.spice),
its ports and its device names.

.. figure:: plots/quadrature_layout.png

   Drawn layers of the quadrature cell, 385.4 um wide and 192.1 um high
   (74,047 um^2). Drawn by scripts/layout_plot.py from the GDS that
   ``make layout`` writes. Metal5 is not shown.

The capacitor array fills the upper part of the cell. It holds ten columns of
five 28.64 um units, the eight middle columns for the network and one column
of dummies at each end. The columns face each other in pairs. Within a pair
the two bottom-plate strips share a 12 um channel, and between pairs the top
plates face each other across 2 um. Each top plate reaches a metal5 track
that runs over its column through a via4 at the plate's centre line. Each
bottom plate leaves its strip by a short metal4 stub into the channel, where
three metal5 tracks carry in, qp and qn. The tracks drop to six metal4 buses
under the array, one for each signal net. The resistor row lies under the
buses in a substrate-tap ring of its own, which shares one side with the ring
round the array.

Every unit of a group has the same plate order, because the schematic gives
every MIM's top plate first:

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16

   * - Group
     - Units
     - Top plate
     - Bottom plate
   * - I (xci1 to xci8)
     - 8
     - ip
     - in
   * - Q positive (xcqp1 to xcqp16)
     - 16
     - inp
     - qp
   * - Q negative (xcqn1 to xcqn16)
     - 16
     - inn
     - qn

The network's columns hold the groups in this order, row 0 at the bottom
(i for the I group, p and n for the two Q groups). Every group is symmetric
under a half turn about the array's centre, so each has its centroid there,
and the two Q groups alternate along every row.

::

   row 4   n p i n p i n p
   row 3   p n p n p n p n
   row 2   p i n i i n i p
   row 1   n p n p n p n p
   row 0   p n i p n i p n

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Placement
   * - I and Q capacitor units
     - Common centroid in the 8 by 5 array above. Each group has half its
       units in each of the two column orientations
   * - Dummy capacitor units
     - A column of five at each end of the array, both plates on vss through
       their own metal5 tracks
   * - I and Q resistors (xrip, xrqp, xrqn, xrin)
     - One row of W=2.85 bars at a 6 um pitch, interleaved in I Q Q I order,
       so the two pairs share one centroid
   * - Dummy resistors
     - One W=2.85 bar at each end of that row, both heads tied to the ring
       on metal1
   * - Common-mode tap resistors (xrcp, xrcn)
     - W=0.69 bars laid horizontally, side by side 3 um apart, to the right
       of the row. Their cm heads are joined on metal2 to the Q resistors'
       lower heads
   * - Guard rings
     - Substrate-tap rings on vss round the array and round the resistors.
       The cell holds no n-well, so there is no well tap

Every port is labelled on metal in the top cell: the six signal nets on their
metal4 buses, cm on metal2 and vss on the metal1 ring.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - Follower outputs
   * - ip, in
     - output
     - I lines, RC low-pass
   * - qp, qn
     - output
     - Q lines, CR high-pass
   * - cm
     - output
     - Common mode of inp and inn, which the Q resistors and the muted
       transconductor units return to
   * - vss
     - supply
     - Substrate, resistor bodies and dummies

Checks and extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/quadrature.toml --out build/signoff-quadrature -j 2``
was run at commit 95e6d66 and ended SIGNOFF PASS in 2 min 23 s
of wall time on two cores. CI on commits 6fd19c4 and 231dab2 ended SIGNOFF PASS on the same
configuration with the same worst figure (2.726 dB at ss_hot, sample 3),
area and wiring capacitance. The kit's KLayout deck and Magic's full rules
found no error, and LVS matched 46 devices and 8 ports. Antenna and density
rules were not run. The extraction (capacitance only) gave 4391 fF of wiring
capacitance. The largest parts are these:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Between
     - fF
     - Source
   * - inp and qp, inn and qn
     - 1158 each
     - About 72 fF for every unit, across its plates
   * - ip and in
     - 580
     - The same, for the eight I units
   * - qp, qn and in to vss
     - 272, 285 and 149
     - Bottom plates and their tracks over the substrate
   * - inp and inn
     - 217
     - Metal5 tracks crossing the other side's top plates
   * - ip to inp and to inn
     - 116 and 108
     - The same, for the ip tracks

The 72 fF across each unit is the overlap of the unit's metal4 with its own
metal3 bottom plate, which Magic's extraction counts as wiring although the
MIM plate lies between the two. It adds 4.4% to every unit alike, which lowers
the network's centre frequency by the same fraction and moves the I to Q
ratio by about 0.36 dB towards Q. The figures below carry it.

I and Q balance
~~~~~~~~~~~~~~~

The row is judged on the cell alone (benches/quadrature_alone.sp). The echo
enters through the 200 Ohm source of the common testbench fixture at an input
common mode of 0.55 V, passes the follower's schematic, biased by the
reference's schematic, and drives the extracted cell. Both transconductors
load the I and Q lines as schematics, with the summing nodes held at
0.55 VDD in place of the OTA's virtual ground and preturn on the summing-node
loop's preset. The figure is the larger of two differences at 5 MHz: the I
and Q amplitudes in state 1010 (five units of each group on), and the I
amplitude in state 1000 against the Q amplitude in state 0010 (seven units
on). Every operating point converged by Newton, with no gmin stepping in any
run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Worst, dB
     - Least, dB
     - Note
   * - tt
     - 0.415
     - 0.362
     -
   * - ss_hot
     - 2.726
     - 2.657
     - Worst of the row, sample 3, Q larger
   * - ff_cold
     - 2.203
     - 2.156
     - I larger

Each corner ran ten mismatch samples with signoff's fixed seeds, all in the
run named above, against a limit of 3.0 dB. The corners are the two of the
lock where the row was tightest on the schematic. A run of all five locked
corners on the schematic without mismatch
(``signoff sim signoff/quadrature.toml quadrature_alone --schematic
--samples 0``, with ss_cold and ff_hot added for that run only) gave
0.05 dB at tt, 1.97 at ss_cold, 2.40 at ss_hot, 2.57 at ff_cold and 2.14 at
ff_hot, so the extraction's 4.4% moves the tightest corner from ff_cold to
ss_hot.

Transconductor unit layout
--------------------------

The transconductor unit (gm_unit) is drawn as a leaf cell, and transconductor
stays its schematic parent with seven units per group. layout/gm_unit.tcl
places every device from the kit's Magic device generators and wires it by
coordinates, and ``make layout`` runs it in Magic in batch to write
build/gds/gm_unit.gds, which is never committed. The layout keeps the
schematic's subcircuit, ports and net names, so the extracted netlist carries
left_drain, on_b, pol_b and the other inner nets under the names that the
model's unit run and the benches' Newton guesses use.

.. figure:: plots/gm_unit_layout.png

   Drawn layers of the unit, 76.3 um wide and 66.4 um high (5066 um^2).
   Drawn by scripts/layout_plot.py from the GDS that ``make layout`` writes.

From the bottom, the cell holds the tail row, the input row, the switch row
and the PMOS row in its own n-well. Each NMOS row sits in a substrate-tap ring
on vss and the PMOS row in an n-tap ring on vdd. The four res_high_po
resistors stand in a substrate-tap ring of their own to the right of the NMOS
rows. Every row has a field of metal2 tracks under its devices, one track for
each net of that row, and every source and drain stripe is carried down on
metal1 to its track. Gates run on metal2 tracks above the row, metal3 trunks
in two channels beside the rows join the tracks of different rows, and
sources on a supply drop on metal1 to the ring below. The track field costs
area, but the narrow switches (W = 0.42) with two signal terminals can then
reach their tracks without crossing the gate strap.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Placement
   * - Input pair (xpair_left, xpair_right)
     - Each side as two W=32, four-finger halves in A B B A order, common
       centroid along the input row, between two nfet_01v8_lvt dummies
   * - Cancellation pair (xcancel_left, xcancel_right)
     - Side by side beside the input pair in the same row, between two
       W=2, L=0.5 dummies
   * - Tails (xtail1 to xtail4, xcancel_tail)
     - One row, the cancellation tail in the middle and two unit tails on
       either side, between two W=7.5, L=1 dummies. The tail and
       cancellation switches sit at the two ends
   * - Return sources (xreturn_left, xreturn_right)
     - Each as two W=8 halves in A B B A order, common centroid in the PMOS
       row, between two pfet_01v8_lvt dummies
   * - Degeneration (xdegeneration_left, xdegeneration_right,
       xreturn_degeneration_left, xreturn_degeneration_right)
     - Each matched pair side by side in the resistor ring, W=1.41, between
       two dummies of its own length
   * - Commutator (xstraight_left, xcross_left, xcross_right,
       xstraight_right)
     - Centred in the switch row in that order, so that the right half
       mirrors the left with outp and outn exchanged, between two dummies
   * - Gate switches (xpass, xhold, xselect, xmute)
     - Mirrored about the cell's axis, NMOS in the switch row and PMOS in
       the PMOS row, each side's devices beside its own half of the
       commutator or of the return array
   * - Control inverters, return switch, charge balance
     - At the row ends (on at the left, pol at the right)
   * - Dummies
     - Gate, drain and source on their ring, and both heads of a dummy
       resistor strapped to the ring, so LVS drops them

Every port is labelled on metal in the top
cell: vdd and vss on metal1, nbias and preturn on metal2, and the others on
metal3 trunks. The inner nets carry labels with their schematic names.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - I or Q line, gates of the pair while on is high
   * - cm
     - input
     - Quadrature common mode, gates of the pair while on is low
   * - outp, outn
     - output
     - Summing nodes
   * - on
     - input
     - Unit enable (high: gates on the lines, tails and returns on)
   * - pol
     - input
     - Polarity (low: straight, high: crossed)
   * - nbias
     - input
     - Tail bias from the reference
   * - preturn
     - input
     - Return-source gate from the summing-node loop
   * - vdd, vss
     - supply
     - vss is the substrate and the resistor bodies

Verification
~~~~~~~~~~~~

The unit has its own configuration, signoff/gm_unit.toml, of kind analog.
The checks below and the extracted figures of the third harmonic come from one
run of ``signoff run signoff/gm_unit.toml
--out build/signoff-gm_unit -j 2`` on the layout script, bench and
configuration of commit 95ae7aa, which took 35 s of wall time on two cores
and ended SIGNOFF PASS. CI on commits 6fd19c4 and 231dab2 ended SIGNOFF PASS on the same
configuration with the same worst figure (-61.68 dBc at ss_cold), area and
wiring capacitance.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, kit's KLayout deck (sky130A_mr.drc, one thread)
     - 0 errors
   * - DRC, Magic's full rules
     - 0 errors
   * - LVS (Magic and netgen)
     - Match, 35 devices and 11 ports (43 devices as netgen counts them)
   * - Extracted wiring capacitance (capacitance only)
     - 408.2 fF in all. On signal nets: outp 15.7 fF, outn 16.4 fF,
       left_gate 24.3 fF, right_gate 23.8 fF, left_drain 23.7 fF,
       right_drain 23.5 fF
   * - Area
     - 5066 um^2

Antenna and density rules were not run. Fourteen units side by side would
add about 0.22 pF of this wiring to each summing node (outp and outn), which
the level above must count in the summing-node capacitance. The channel's
stability bench does not count it yet.

Third harmonic
~~~~~~~~~~~~~~

The unit's own row holds the third harmonic of its differential output current
to at most -60 dBc with the gate swing that a 200 mVpp echo gives. The
testbench (benches/gm_unit_alone.sp) first runs the echo path (200 Ohm
source, lattice, follower and quadrature network, all schematic) in AC at
5 MHz with VT at 0 V and at VDD, and takes the largest differential swing of
the I and Q lines. It then drives the unit with a clean sine of that swing on
the follower's output level, through 1.2 kOhm per side (the quadrature
resistors), so that the harmonic is the unit's own. The I and Q lines carry no
unit in that AC run, so the swing is a few percent larger than in the channel,
where seven units load each pair of lines. The unit is on, straight
and then crossed, and its outputs feed the summing amplifier (ota, sumloop and
feedback as schematics, the rated load) through a 0 V probe each. The
harmonic is taken over four 5 MHz periods from 0.6 us by
measure/gm_unit_alone.py, and the worse of the two polarities is the figure.
Every operating point converges by Newton, with no gmin stepping, at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 24

   * - Corner
     - Gate swing (mVpp)
     - Current (uA peak)
     - HD3, extracted (dBc)
     - HD3, schematic (dBc)
   * - tt
     - 109.9
     - 17.8
     - -72.1
     - -72.3
   * - ss_cold
     - 114.2
     - 16.2
     - -61.7
     - -61.8
   * - ff_cold
     - 133.4
     - 26.0
     - -66.2
     - -66.3

The extracted column is the signoff run above. The schematic column comes from
``signoff sim signoff/gm_unit.toml gm_unit_alone --corner CORNER --samples 0
--schematic``. The same bench on the schematic at the other two locked corners,
run from a copy of the configuration that lists all five, gave -69.8 dBc at
ss_hot (116.6 mVpp) and -84.4 dBc at ff_hot (128.9 mVpp), so ss_cold and
ff_cold are the configuration's corners besides tt. Straight and crossed
differ by less than 0.01 dB at every corner.

The row has no mismatch samples. A run with five fixed-seed samples at ss_cold
on the extracted unit (``signoff sim signoff/gm_unit.toml gm_unit_alone
--corner ss_cold --samples 5``, every block of the testbench drawing its own
mismatch) gave -68.6 to -57.4 dBc, and two samples missed -60 dBc (-59.1 and
-57.4). The sample at -57.4 dBc also had the lowest output current (15.3 uA
against 16.2 uA nominal).

Wake-up
-------

.. list-table::
   :header-rows: 1

   * - Time after PD release (CLK at 20 MHz)
     - Event
   * - 0
     - Reference starts and every mirror follows it
   * - about 0.03 to 0.13 us
     - ref_ok (READY less ten cycles in the wake runs)
   * - ref_ok plus 2 cycles
     - Release synchronised
   * - ref_ok plus 4 cycles
     - en_path unmutes the units, outputs still held by rst
   * - ref_ok plus 6 cycles
     - rst released
   * - ref_ok plus 10 cycles
     - READY, 0.53 to 0.63 us over the corners and samples

PD high, or ref_ok falling during a supply dip, clears the sequencer at once
and drops READY.

Real-number model
-----------------

model/rotator.sv is a behavioural SystemVerilog model of the macro for chip
simulations in Icarus Verilog (``iverilog -g2012``). It has the macro's pins,
carries the echo as real values, instantiates rtl/sequencer.sv as it is, and
runs the echo path in the time domain on a fixed step. Every value it uses
comes from a parameter file, and it stops with ``$fatal`` when the file is
missing, cannot be read, lacks a parameter, names an unknown one or holds a
line it cannot read.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Type
     - Description
   * - vdd, vss
     - real
     - Supply and ground in volts. Outputs are referred to vss
   * - inp, inn
     - real
     - Open-circuit voltage of the upstream amplifier. The model holds its
       200 Ohm differential source resistance
   * - outp, outn
     - real
     - Rotated echo about the output common mode, both at vss in power-down
   * - vt
     - real
     - Tuning voltage, which reaches the lattice through the shunt gates' lag
   * - d1, d2, d3, d4
     - logic
     - State, as on the macro
   * - pd, clk
     - logic
     - Power-down and sequencer clock, as on the macro
   * - ready
     - logic
     - From the sequencer

Echo path
~~~~~~~~~

The source, the lattice, the follower and the RC-CR network are solved
together as five nodal equations in the differential voltages of the lattice
input (v1), the lattice output (v2), the follower output (v3) and the I and
Q nodes (vI, vQ). Every admittance is a half-circuit value measured at 5 MHz
and written as a conductance in parallel with a capacitance, Y = G + sC::

   (Gs + Ya + Yb + Yi) v1 + (Yb - Ya) v2                       = Gs vs
   (Yb - Ya) v1 + (Ya + Yb + Yo + y11) v2 + y12 v3             = 0
   y21 v2 + (y22 + GI + Gt + s Cq) v3 - GI vI - s Cq vQ        = 0
   -GI v3 + (GI + s CI + YgI) vI                               = 0
   -s Cq v3 + (GQ + s (Cq + CQ) + YgQ) vQ                      = 0

Gs is 2 / Rs with Rs the 200 Ohm differential source resistance and vs the
echo. Ya is the straight arm, poly in parallel with six shunts in series, Yb
is the cross arm's capacitance, and Yi and Yo are the input and output ports'
shunts to ground (the resistors' substrate capacitance and the gate
bootstrap). Ya, Yi and Yo are taken from a table against VT, interpolated
linearly between points 5 mV apart above 0.8 V, because the lattice phase
moves about 0.25 degrees per mV at mid VT. The cross arm enters with the
opposite sign of the straight arm because it joins opposite sides.

y11 to y22 are the follower's admittance matrix with its wiring. The
follower's gate-source capacitance (3.2 pF at tt) is bootstrapped only by its
loaded gain of about 0.84, so y12 carries the RC-CR network's load back onto
the lattice output, which sees about 0.57 pF and -11 uS per side at tt. GI, CI, Cq, GQ, CQ and Gt are the I resistor, the I node's
capacitance, the Q capacitor, the Q resistor, the Q node's capacitance and
the common-mode tap. YgI and YgQ are the unit gates on each node, the enabled
units of the state plus the muted rest of its seven, since a muted unit
loads its line with about 14 fF against 195 fF enabled.

The equations are integrated by the trapezoidal rule on a 0.5 ns step and
solved again whenever the state or the gates' VT changes. The transconductor
current is the unit transconductance times the state's unit weights (7 on one
axis, or 5 on each, with the inversions) on vI and vQ, through one pole for
the unit's lag, and is zero while en_path is low. The closed-loop
transimpedance is a second-order low-pass,
Z = R / (1 + s / (w0 Q) + s^2 / w0^2), with one set of R, w0 and Q for the
axis states and one for the diagonal states, because the muted units and the
two replicas load the summing nodes differently. It is held at zero while rst
is high.

ref_ok rises a fixed delay after PD falls and drops with PD. PD clears every
state of the path and puts both outputs at vss. For the first step after
power-up the sequencer sees PD and ref_ok unknown, so that its clear has a
falling edge as on a supply ramp.

The table below gives what four of these elements are worth. Each row is the
worst state's difference from the transistors at mid VT and tt with that
element left out, against 0.046 degrees and 0.011 dB with every element. The
model was run by hand in Icarus on 2026-12-20 with edited copies of the tt
parameter file of the model bench's run.

.. list-table::
   :header-rows: 1

   * - Left out
     - Worst phase difference
     - Worst gain difference
   * - Follower input admittance (y11 and y12)
     - 1.11 deg
     - 0.029 dB
   * - Muted unit gates, counted as enabled
     - 0.33 deg
     - 0.071 dB
   * - Lattice port shunts and arm capacitance
     - 0.20 deg
     - 0.044 dB
   * - Muted units and replicas on the summing nodes, with fourteen enabled
       units in their place
     - 0.12 deg
     - 0.025 dB

VT lag
~~~~~~

Each shunt gate follows VT through its 0.7 MOhm feed resistor, and its
capacitance grows by the channel's once the gate passes the shunt's
threshold. The model therefore lets an internal gate voltage follow VT as
dVg/dt = (VT - Vg) / tau(Vg), with tau from the same table, and uses Vg for
the lattice. At time zero Vg starts at VT, as for a VT applied long before.
A step of VT from 0 V therefore shows a dead time while the gates charge to
the threshold, then an exponential approach. The phase follows the gates with
the path's own delay of about 20 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau at VT = 0
     - tau at mid VT
     - tau at VDD
   * - tt
     - 0.40 us
     - 0.49 us
     - 0.50 us
   * - ss_cold
     - 0.49 us
     - 0.58 us
     - 0.59 us
   * - ff_hot
     - 0.33 us
     - 0.40 us
     - 0.42 us

The time below runs from the VT step to the middle of the first 5 MHz cycle
after which the output phase of state 1000 stays within 2 degrees of its
final value, the phase being fitted over one cycle every 10 ns. The model's
figures come from the model bench (benches/model_vt_step_tb.sv), and the
transistors' from a transient of rotator_core with the OTA extracted
(model/decks/vt_step.sp, run by ``python3 measure/vt_step.py`` on the model
bench's run folder) on 2026-12-20. The transient was not run at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 V to mid VT, model
     - 0 V to mid VT, transistors
     - Mid VT to VDD, model
     - Mid VT to VDD, transistors
   * - tt
     - 2.40 us
     - 2.40 us
     - 1.06 us
     - 1.06 us
   * - ss_cold
     - 2.98 us
     - 2.99 us
     - 1.37 us
     - 1.36 us
   * - ff_hot
     - 1.89 us
     - not run
     - 0.79 us
     - not run

Parameters
~~~~~~~~~~

model/params.py writes the parameter file from the block runs of model/decks
at the corner that signoff gives it, with every cell from the netlist that
the benches simulate (the OTA extracted from its layout). The model bench and
the logic bench each run it, and ``make model`` runs it at tt and leaves the
file in build/model/rotator.tt.params. ngspice's output and its notes go to
separate files (NAME.log and NAME.err), so that a note can never split an
echoed line. The values below are from the model bench at tt
(``signoff sim signoff/rotator.toml model --corner tt --samples 0``,
2026-12-20). Admittances are half-circuit values at 5 MHz.

.. list-table::
   :header-rows: 1
   :widths: 32 34 18 16

   * - Parameter
     - Meaning
     - Block run
     - tt
   * - source_resistance_ohm
     - Differential source resistance of the echo
     - the benches' source
     - 200 Ohm
   * - lattice_capacitor_f
     - Cross-arm capacitance
     - lattice
     - 20.97 pF
   * - lattice_point
     - Against VT, 217 points: straight arm (G, C), input and output port
       shunts (G, C) and the gates' time constant. The arm is held with every
       port at the input common mode, and tau is Im(1 / H) / w of the gate's
       response to VT at 100 kHz
     - lattice
     - arm 0.276 mS at VT = 0 and 0.80 mS at 1.27 V, arm C -44 fF, port
       shunts 4 uS and 0.23 pF
   * - follower_input_conductance_s, follower_input_capacitance_f
     - y11, the input with the output held, with the wiring
     - follower
     - 37 nS, 3.28 pF
   * - follower_reverse_conductance_s, follower_reverse_capacitance_f
     - y12, input current per volt at the output
     - follower
     - -41 nS, -3.24 pF
   * - follower_forward_conductance_s, follower_forward_capacitance_f
     - y21, output current per volt at the input
     - follower
     - -5.571 mS, -2.50 pF
   * - follower_output_conductance_s, follower_output_capacitance_f
     - y22, the output with the input held, with the wiring
     - follower
     - 5.666 mS, 2.94 pF
   * - quadrature_i_resistor_ohm, quadrature_i_capacitance_f
     - I series resistor, I node capacitance per side
     - quadrature
     - 1200 Ohm, 26.58 pF
   * - quadrature_q_capacitor_f, quadrature_q_resistor_ohm
     - Q series capacitor and shunt resistor
     - quadrature
     - 26.52 pF, 1200 Ohm
   * - quadrature_q_capacitance_f
     - Q node capacitance to ground besides the series capacitor
     - quadrature
     - 0.05 pF
   * - quadrature_tap_resistor_ohm
     - Common-mode tap, per side
     - quadrature
     - 20.8 kOhm
   * - unit_transconductance_s, unit_bandwidth_hz
     - Unit's differential current into the summing nodes, and its lag at
       5 MHz as one pole
     - gm_unit
     - -324 uS, 843 MHz
   * - unit_input_conductance_s, unit_input_capacitance_f
     - Gate load of one enabled unit
     - gm_unit
     - 8 nS, 195 fF
   * - unit_muted_input_conductance_s, unit_muted_input_capacitance_f
     - Gate load of one muted unit
     - gm_unit
     - 5 pS, 14 fF
   * - transimpedance_axis_ohm, _natural_hz, _q
     - OTA with its feedback network and the rated load, the summing nodes
       loaded by 7 enabled and 7 muted units, both replicas' 80 kOhm
       resistors and 100 fF of wiring, their common mode held at vcm
     - transimpedance
     - 3140 Ohm, 60.5 MHz, 0.64
   * - transimpedance_diagonal_ohm, _natural_hz, _q
     - The same with 10 enabled and 4 muted units
     - transimpedance
     - 3138 Ohm, 61.3 MHz, 0.62
   * - output_common_mode_v
     - Output common mode
     - transimpedance
     - 0.984 V
   * - ref_ok_delay_s
     - PD release to ref_ok, with estimated loads on the bias lines
     - bias
     - 152 ns
   * - step_s
     - Model step
     - fixed
     - 0.5 ns

The follower is measured with its input at the input common mode (0.55 V),
and the quadrature network and the unit with their inputs at the follower's
output level. The unit run measures the enabled and the muted unit, each with
its inputs driven and then its outputs driven, and refuses a muted unit that
still passes a thousandth of the enabled transconductance. The
transimpedance's w0 and Q follow from its value at 100 kHz and at 5 MHz,
which fixes its phase at 5 MHz exactly. The lattice run also steps VT from
0 V to VDD and refuses a table whose time constants miss the gate's measured
rise to 50% or to 99% of the step by more than 5%.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench finds three VT points on the channel's own lattice, as the
rotate bench finds mid VT: mid VT, where the lattice phase lies halfway
between its values at VT = 0 and VT = VDD, and the quarter and three-quarter
points of that range. At each it takes every state's phase and gain at
5 MHz from an AC run of rotator_core with the OTA extracted, runs the model
in Icarus at the same VT with a 200 mVpp echo, fits the last 5 MHz cycle of
each state against the echo, and prints the worst phase and gain difference
over the states. The model_phase row judges the phase at mid VT and tt, and
no row judges the other figures. The AC runs hold the lattice, the quadrature
network and the transconductor units as schematics, from which the model's
block runs also take its parameters. Against the channel with those three
drawn cells extracted, the model's phase at tt and mid VT misses the 3 degree
limit; no bench of the project runs that comparison yet (signoff/pending,
extracted_channel). The tt, ss_cold and ff_hot rows below
are from ``signoff sim signoff/rotator.toml model --corner C --samples 0`` on
2026-12-20, and the ss_hot and ff_cold rows from the same bench as
``make -j5 array`` ran it on 2026-12-21 (commit 194d990), which gave the other
three corners again within 0.001 degree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - VT
     - Worst phase difference
     - Worst gain difference
   * - tt
     - mid VT
     - 1.270 V
     - 0.046 deg
     - 0.011 dB
   * - tt
     - quarter
     - 1.188 V
     - 0.053 deg
     - 0.015 dB
   * - tt
     - three-quarter
     - 1.393 V
     - 0.044 deg
     - 0.007 dB
   * - ss_cold
     - mid VT
     - 1.301 V
     - 0.035 deg
     - 0.010 dB
   * - ss_cold
     - quarter
     - 1.233 V
     - 0.040 deg
     - 0.013 dB
   * - ss_cold
     - three-quarter
     - 1.392 V
     - 0.031 deg
     - 0.006 dB
   * - ff_hot
     - mid VT
     - 1.234 V
     - 0.027 deg
     - 0.013 dB
   * - ff_hot
     - quarter
     - 1.138 V
     - 0.033 deg
     - 0.018 dB
   * - ff_hot
     - three-quarter
     - 1.389 V
     - 0.023 deg
     - 0.009 dB
   * - ss_hot
     - mid VT
     - 1.274 V
     - 0.073 deg
     - 0.009 dB
   * - ss_hot
     - quarter
     - 1.186 V
     - 0.075 deg
     - 0.012 dB
   * - ss_hot
     - three-quarter
     - 1.388 V
     - 0.072 deg
     - 0.005 dB
   * - ff_cold
     - mid VT
     - 1.255 V
     - 0.039 deg
     - 0.010 dB
   * - ff_cold
     - quarter
     - 1.183 V
     - 0.051 deg
     - 0.014 dB
   * - ff_cold
     - three-quarter
     - 1.372 V
     - 0.036 deg
     - 0.005 dB

.. figure:: plots/model_error.png

   Model phase minus transistor phase for each state, solid at mid VT and
   dotted and dashed at the quarter and three-quarter points, at tt, ss_cold
   and ff_hot (model bench, OTA extracted, the runs of the table above).
   Drawn by scripts/plots.py.

To use the model, write the parameter file and compile the model with the
sequencer and a testbench::

   make model
   iverilog -g2012 -o rotator.vvp model/rotator.sv rtl/sequencer.sv testbench.sv
   vvp -n rotator.vvp +params=build/model/rotator.tt.params

benches/model_phase_tb.sv and benches/model_vt_step_tb.sv are the model
bench's own testbenches. The echo should not change in the same time slot as
the model's step, because the model then reads it one step early or late.

Array steering
--------------

Four macros behind four elements of a receive array, at half-wavelength
pitch for 5 MHz in tissue (1540 m/s, so 154 um), steer the receive beam from
-60 to +60 degrees in 1-degree steps. Each channel is set by its state and by
the code of an 8-bit VT DAC referred to VDD (VT = code / 255 x VDD). The
settings are chosen from the typical corner's table alone, as an untrimmed
product would hold them in a lookup, and the array factor of equation (1) in
"A D-Band Phased-Array Chain Based on a Tunable Branchline Coupler and a
Digitally Controlled Vector Modulator", Section IV, is then evaluated with each
corner's table at the same states and codes. Every figure in this section
comes from the real-number model, not from the transistors, and from
``make -j5 array``, run on 2026-12-21 in a clean clone (commit 194d990) for
the model's parameters and tables, and again on commit a396bab for the
steering, the time-domain check and the plots, whose inputs were unchanged.
The model's parameters at each corner come from the model bench's block runs,
and the model agreed with the transistors at every corner in the same runs
(see Agreement with the transistors).

Tables
~~~~~~

measure/array_table.py runs benches/model_phase_tb.sv in Icarus at each code,
so that the model is driven by a 200 mVpp sine through its pins, and fits each
state's phase and gain at 5 MHz over its last cycle against the echo. It first
takes every eighth code and then every half code (3.2 to 3.9 mV) across each
interval where a state's phase moves by more than 0.5 degree or its gain by
more than 0.05 dB. At tt the lattice moves the phase from about code 130
(0.9 V) to full scale, by up to 2.2 degrees a code. Between the points of an
interval that does not move, phase and gain are interpolated linearly. A table
holds 196 to 286 codes of eight states.

Figures
~~~~~~~

The main-lobe angle is the peak of the array factor over -90 to +90 degrees,
found on a 0.01-degree grid and refined by a parabola. The pointing error is
that angle less the target. The main-lobe level is the peak against the sum of
the four channels' magnitudes, which an array with the same gains and exact
phases would reach. The highest sidelobe is the largest array factor outside
the main lobe, which runs down to the first minimum on each side, against the
peak. Four equal elements at this pitch have a sidelobe of -11.3 dB when
steered to broadside, which rises to -0.9 dB at 60 degrees, where the skirt
of the next grating lobe enters the visible range. The tables therefore also
give the sidelobe over that of the ideal array at the same target.

One VT per channel
~~~~~~~~~~~~~~~~~~

Element m needs a phase of -180 sin(target) x m degrees less a common phase.
Each channel takes the state and code whose phase at tt is nearest its share,
with the common phase searched in 0.05-degree steps for the least worst
channel error. At tt every target is then reached within 0.02 degree.

.. list-table:: One VT per channel, DAC referred to each corner's VDD
   :header-rows: 1

   * - Corner
     - Targets within 0.5 deg (of 121)
     - Worst pointing error
     - Lowest main-lobe level
     - Highest sidelobe
     - Worst sidelobe over the ideal's
   * - tt
     - 121
     - -0.02 deg at -59
     - -0.00 dB
     - -1.00 dB at 60
     - 0.36 dB at -10
   * - ss_cold
     - 14
     - 9.56 deg at 55
     - -0.80 dB at -18
     - -0.51 dB at 55
     - 6.57 dB at -23
   * - ss_hot
     - 27
     - -7.53 deg at -53
     - -0.51 dB at 17
     - -0.69 dB at 55
     - 5.82 dB at 1
   * - ff_cold
     - 25
     - -6.76 deg at -43
     - -0.50 dB at 12
     - -0.91 dB at -60
     - 5.73 dB at -37
   * - ff_hot
     - 20
     - -8.62 deg at -43
     - -0.57 dB at -48
     - -0.87 dB at 55
     - 5.41 dB at 12

A DAC referred to VDD moves every VT with the supply, by -10% at the ss
corners and +10% at the ff corners, on top of the corner's own shift of the
lattice curve. The table below takes the same codes from a DAC with a fixed
1.8 V reference, whose output cannot pass VDD at 1.62 V.

.. list-table:: One VT per channel, DAC with a fixed 1.8 V reference
   :header-rows: 1

   * - Corner
     - Targets within 0.5 deg (of 121)
     - Worst pointing error
     - Lowest main-lobe level
     - Highest sidelobe
     - Worst sidelobe over the ideal's
   * - ss_cold
     - 33
     - 4.29 deg at 59
     - -0.16 dB at -25
     - -0.61 dB at 59
     - 3.63 dB at 1
   * - ss_hot
     - 39
     - 3.48 deg at 41
     - -0.08 dB at 17
     - -1.05 dB at 59
     - 3.20 dB at 17
   * - ff_cold
     - 33
     - -3.10 deg at -56
     - -0.11 dB at -18
     - -0.77 dB at -60
     - 2.74 dB at -35
   * - ff_hot
     - 31
     - -4.84 deg at -43
     - -0.18 dB at 12
     - -0.83 dB at -60
     - 3.45 dB at 27

Untrimmed, the beam lands within 0.5 degree of its target at only 14 to 39
of the 121 targets away from tt, and within 9.6 degrees at worst. The
channel's phase at a given state and code moves with the corner by an amount
that differs from state to state and from code to code. The states move
against each other by the vector modulator's own error at the corner (the
function row's sector error, up to 8.5 degrees at ff_cold), and the lattice
curve shifts along VT. A pointing error grows toward the ends of the range,
because the main lobe moves by the phase error over cos(angle). The main lobe
stays within 0.8 dB of the ideal array's. A fixed DAC reference halves the
worst pointing error. Sub-degree pointing over temperature and supply needs
settings per corner or a calibration, which the channel does not hold.

.. figure:: plots/array_factor.png

   Array factor against angle with one VT per channel, settings for -45, 0 and
   30 degrees from the tt table, evaluated at tt (solid) and at ss_cold
   (dashed), the corner of the largest pointing error, DAC referred to VDD.
   Model figures from ``make array``. Drawn by scripts/array_plots.py.

.. figure:: plots/pointing_error.png

   Pointing error against target at every corner with one VT per channel and
   settings from the tt table, DAC referred to VDD. Model figures from
   ``make array``. Drawn by scripts/array_plots.py.

Shared VTs
~~~~~~~~~~

As in the D-band array's Section IV, the four channels can also share fewer
tuning voltages: two, each shared by a pair of channels, or one shared by all
four. The study takes the reference's pairs (channels 0 and 1, and 2 and 3),
interleaved pairs (0 and 2, and 1 and 3) and one common VT. Every state
combination (8^4 = 4096) is searched with every code of each shared VT
(256 x 256 for two VTs) at tt. A combination's main lobe is found by Newton's
method on the array factor, started from the phase of the neighbouring
elements' coupling, and must top a 32-point grid over every angle. At each
target the setting that points within 0.1 degree with the highest main-lobe
level is taken, or else the best within 0.5 degree, and its full array factor
is checked.

.. list-table:: Shared VTs, settings from tt
   :header-rows: 1

   * - VTs
     - Targets reached at tt (of 121)
     - Lowest main-lobe level at tt
     - Worst sidelobe over the ideal's at tt
     - Within 0.5 deg at ss_cold, ss_hot, ff_cold, ff_hot, DAC on VDD
     - Worst pointing error, DAC on VDD
     - Within 0.5 deg, fixed reference
     - Worst pointing error, fixed reference
   * - Two, pairs 0+1 and 2+3
     - 121
     - -0.17 dB
     - 3.68 dB
     - 19, 15, 3, 10
     - 14.14 deg (ss_cold, 55)
     - 27, 53, 53, 21
     - -5.34 deg (ss_cold, -60)
   * - Two, pairs 0+2 and 1+3
     - 121
     - -0.26 dB
     - 4.61 dB
     - 7, 13, 17, 13
     - -6.52 deg (ff_cold, -45)
     - 40, 43, 31, 38
     - 4.07 deg (ff_hot, 45)
   * - One, common
     - 91
     - -3.14 dB
     - 10.29 dB
     - 29, 25, 23, 39
     - 56.6 deg (ss_hot, 20)
     - 29, 25, 23, 39
     - -56.6 deg (ss_hot, -20)

Two shared VTs reach every target at tt, with sidelobes up to 4.6 dB above
the ideal array's, because the two channels of a pair can differ only by the
45-degree steps of their states. One common VT misses -59, -57, -54, -52,
-50, -40, -36, -31, -29, -26, -23, -21, -8, -5, -2, 2, 5, 8, 21, 23, 26, 29,
31, 36, 40, 50, 52, 54, 57 and 59 degrees. It reaches the others only with
uneven state patterns whose main lobe is up to 3.1 dB below the ideal's, and
at the ss corners the beam set for +20 or -20 degrees jumps to a former
sidelobe 56 degrees away.

Time-domain check
~~~~~~~~~~~~~~~~~

benches/array_echo_tb.sv places four model instances behind a plane-wave
echo. Element m, at m pitches, hears the 5 MHz echo m x 154 um x sin(arrival)
/ 1540 m/s earlier than element 0, and the bench sums the four differential
outputs. measure/steering.py fits the sum's amplitude over two cycles
from 3 us into the run against the echo's, and compares it
with the magnitude of the array factor of the same settings from the tt table.
A case agrees when the two differ by at most 1% of the sum of the channels'
magnitudes. Every case agreed.

.. list-table:: Plane-wave echo through four model instances, tt, one VT per channel
   :header-rows: 1

   * - Target
     - Arrival
     - States (D1 D2 D3 D4) and codes
     - Summed amplitude / echo
     - Array factor
   * - -40 deg
     - -40 deg
     - 1011 at 209, 0010 at 189, 0011 at 145, 1000 at 169
     - 14.658
     - 14.658
   * - -40 deg
     - -15 deg
     - the same
     - 4.296
     - 4.296
   * - 0 deg
     - 0 deg
     - 1110 at 96 on every channel
     - 14.979
     - 14.979
   * - 0 deg
     - 15 deg
     - the same
     - 9.455
     - 9.455
   * - 25 deg
     - 25 deg
     - 1110 at 254, 0010 at 192, 1000 at 207, 1000 at 157
     - 14.830
     - 14.830
   * - 25 deg
     - 10 deg
     - the same
     - 9.678
     - 9.678

``make -j5 array`` runs the model bench at the five corners side by side, then
builds one table at a time on JOBS cores (8 by default), searches the shared
VTs and runs the time-domain check. It took 19 minutes on 8 cores in a clean
clone and writes its tables and results into build/array (steering.txt,
echo.txt, and one file of every target and corner for each arrangement).

Sequencer verification
----------------------

benches/logic_tb.sv is a self-checking testbench around the model, with the
sequencer inside, run in Icarus at VT = 1.35 V from a parameter file written
at tt. It counts each check and each miss.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checked
   * - Wake-up
     - en_path, rst and READY after each clock edge counted from ref_ok's
       rise: en_path on the 4th, rst released on the 6th, READY on the 10th,
       and not one edge earlier. Outputs stay at zero while rst is high
   * - PD mid-sequence
     - PD between the 5th and 6th edge drops en_path and READY at once, puts
       the outputs at vss, and the count restarts from the next ref_ok
   * - ref_ok lost
     - ref_ok held low with PD low clears the sequencer at once, and the count
       restarts when it returns
   * - ref_ok pulses
     - An 8 ns pulse at once after PD release, and one across a clock edge,
       clear again, and the count runs from the real rise
   * - Clock stopped
     - CLK held low, then high, for microseconds while READY is high leaves
       READY steady, and during the count the count waits and resumes
   * - States
     - Each D code's output phase against the echo lies within 22.5 degrees of
       its 45-degree step from state 1000, every state has output, and the
       two muted codes give none
   * - Illegal codes
     - A timeline register forced to a code that is not a thermometer returns
       to zero on the next edge and counts up again

benches/reset_tb.sv is the reset test. It starts every flip-flop unknown,
asserts PD with the clock running, releases it and then ref_ok, and counts
the outputs that are unknown or at the wrong level at ten points. It runs
on the RTL and on the synthesised netlist (build/sequencer.v) with the kit's
Verilog cell models. In the CI run the two benches made 261 checks with no
miss and no unknown output, and the planted fault that removes the
synchroniser's asynchronous clear was caught by the logic bench.

The flow script (flow/run.sh) takes rtl/sequencer.sv through the kit's stock
OpenROAD flow on sky130hd to a routed and filled layout, from its own
configuration (flow/config.mk) and constraints (flow/constraint.sdc).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Value
   * - Clock
     - 50 ns on CLK (20 MHz), 0.2 ns uncertainty
   * - Corners
     - slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, timed together
   * - Derate
     - 0.95 early, 1.05 late
   * - Hold margin
     - 0.1 ns
   * - Inputs and outputs
     - PD and ref_ok 5 ns after CLK, outputs 10 ns before the next edge,
       buf_2 drive and 10 fF load
   * - Die
     - 60 um by 60 um, seed 42

In the CI run the routed sequencer held 96 cells (11 sequential, 747 um^2,
31% of the core) with 17.87 ns of setup slack, 0.104 ns of hold slack and no
routing violation. The worst setup path runs from PD into the clock gate's
latch, which has half a cycle. The flow's own LVS (``make lvs``) fails as
installed and was not run, and no DRC was run on the routed layout.
