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
and ended SIGNOFF PASS.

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
the level above must count in the summing-node capacitance.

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
