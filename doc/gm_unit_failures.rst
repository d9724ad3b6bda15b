Design failures of the transconductor unit layout
=================================================

Each entry is a failure met while the unit was drawn and given its own row,
with its cause and the fix that is now in the design.

Resistor ring too close
   The first layout gave 59 poly.9 errors in Magic's full rules (poly resistor
   to diffusion under 0.48 um) and none in the KLayout deck. The resistor
   ring's right side lay 0.39 um from the outer pair degeneration resistor.
   The ring now ends 1.5 um beyond the last resistor, as it starts 1.5 um
   before the first.

Worst-case gate swing at every corner
   The first testbench drove the unit at every corner with 130 mVpp, rounded
   up from the largest I line swing that an AC run of the echo path found for
   a 200 mVpp echo over the locked corners (128 mVpp at ff_cold, with one unit
   on the I lines). At ss_cold that gave -58.2 dBc against -60. A
   200 mVpp echo gives only 114 mVpp at ss_cold, so the testbench now runs the
   echo path in AC at each corner and drives the unit with that corner's
   largest I or Q swing, which gives -61.8 dBc on the schematic.

Newton at ss_cold
   With operating-point guesses taken as fractions of the supply from the
   typical corner, every operating point at ss_cold fell into gmin stepping.
   Runs on copies of the deck showed that the unit alone and the summing
   amplifier alone both converged, and that guesses for the reference core,
   the OTA's inner nodes and the top-level nets were needed together. Each
   guess now follows the kind of node it is (a gate-source drop below vdd, a
   fraction of vdd for a common mode, a fixed level for nbias), and every
   operating point at all five locked corners converges by Newton.

Transient window
   A transient that started saving at the window's start wrote its first
   point 12 ps late, and the post script refused the window as outside the
   run. The transient now saves from 10 ns before the window.
