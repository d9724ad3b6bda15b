.include frontend.spice

.subckt rotator_core vdd vss inp inn outp outn vt d1 d2 d3 d4 pd en_path rst ref_ok
xfrontend vdd vss inp inn vt d1 d2 d3 d4 pd en_path sump sumn vcm nbias pbias preturn ref_ok frontend
xota vdd vss sump sumn outp outn vcm nbias pbias rst pd cmloop cmloop ota
xsumloop vdd vss sump sumn vcm nbias preturn rst pd sumloop
xfeedback sump sumn outp outn vss feedback

* wire
cwoutp outp vss 50f
cwoutn outn vss 50f
cwvcm vcm vss 30f
.ends rotator_core
