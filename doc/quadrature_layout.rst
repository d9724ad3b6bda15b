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
of wall time on two cores. The kit's KLayout deck and Magic's full rules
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

Not done
~~~~~~~~

The cell has no layout key in signoff/rotator.toml yet, so the channel's
benches still simulate its schematic. No fault is planted in the cell.
