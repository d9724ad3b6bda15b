Lattice layout failures
=======================

Each entry is a failure met while the lattice cell was drawn, with its cause
and the fix that is now in the layout script or its bench.

Arm drops against the capacitor via stacks
   The first layout had three metal3 spacing errors in the kit's KLayout deck
   (m3.2) and 22 in Magic's full rules (met3.2). Each resistor head reaches
   its track on a metal3 drop, and each bootstrap capacitor's bottom plate
   lands on its track through a via stack with a metal3 pad. With the
   resistor row centred, drops of segments n1 and n6 passed 0.035 um from
   pads of the third and fourth shunts' capacitors. The resistor row now sits
   2.2 um right of centre, where no drop centre comes within 0.78 um of a pad
   centre.

Shunt diffusion too far from a substrate tap
   Magic's full rules reported 60 latch-up errors (LU.2) on the far ends of
   the shunt fingers. With the guard ring 2 um from each shunt row, the far
   end of a 13 um finger lay 15.4 um from the nearest tap. The ring now runs
   1 um from each row, which puts every point of a finger within 14.5 um.

Phase range of zero on the lattice bench
   The first lattice_alone deck printed a range of 0 deg in every run. It
   gathered the phases as a word list for ``compose``, and a list of
   negative numbers such as ``-2.21 -1.98`` is read as one subtraction, so
   the vector held a single value. Each phase is now written in parentheses,
   and the deck on the schematic gives the main lattice bench's figures to
   0.01 deg (86.13 deg at ss_hot and 0.60 V).
