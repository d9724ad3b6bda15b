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
SIGNOFF PASS in 52 s of wall time on two cores. The same bench on the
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
