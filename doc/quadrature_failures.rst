Quadrature network design failures
==================================

Each entry is a failure met while the quadrature network was drawn and
judged, with its cause and the fix that is now in the design.

Open dummy bottom plates
   The first layout left the bottom plates of all ten dummy MIM units on
   nets of their own, and LVS found ten unmatched bottom-plate nets. The metal4
   stub from each dummy's strip to its outer metal5 track was drawn towards
   the wrong side of the track, so it stopped about 0.1 um short of the
   via4. The stub now ends past the via on the outer side.

Operating points in gmin stepping
   The first deck of the balance bench fell back to dynamic gmin stepping at
   four of its six operating points at tt. The deck now sets Newton guesses on the
   reference lines, preturn, the replica drains, and each transconductor
   unit's drains and control complements (on_b from its state, pol_b at
   VDD). Every operating point then converged directly at all five locked
   corners on the schematic and in all 30 runs of the sign-off.

Amplitudes lost across a reset
   ngspice keeps each analysis in its own plot, so after ``reset`` and a new
   ``ac`` the vectors of the previous state could no longer be read, and the
   final comparison failed with "RHS invalid". Each state's amplitude is now
   copied into a control variable before the next state is set.

Mismatch run at the typical corner only
   With ``samples`` and no ``corners`` list, the row ran its ten mismatch
   samples at tt alone, and the run noted that no corner had set the
   resistor or capacitor corner. The row now names tt, ss_hot and ff_cold,
   and every sample runs at each of them.
