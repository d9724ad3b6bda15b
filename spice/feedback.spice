.subckt feedback sump sumn outp outn vss
* 3.2 kOhm at tt
xresistorp outn sump vss sky130_fd_pr__res_high_po w=1.41 l=12.6
xresistorn outp sumn vss sky130_fd_pr__res_high_po w=1.41 l=12.6
* 0.83 pF at tt keeps the rf cf pole at 46 MHz at ss_hot
xcapacitorp outn sump sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcapacitorn outp sumn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
