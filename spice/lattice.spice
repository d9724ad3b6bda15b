.subckt lattice inp inn outp outn vt vss

* straight arms, 3.6 kOhm in six segments
* each segment lies across its own shunt, so every middle node has a DC path when VT is low
xrp1 inp midp1 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrp2 midp1 midp2 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrp3 midp2 midp3 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrp4 midp3 midp4 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrp5 midp4 midp5 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrp6 midp5 outp vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrn1 inn midn1 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrn2 midn1 midn2 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrn3 midn2 midn3 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrn4 midn3 midn4 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrn5 midn4 midn5 vss sky130_fd_pr__res_high_po w=2.85 l=4.03
xrn6 midn5 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.03

* triode shunts, six in series per arm, about 350 Ohm at VT = VDD and tt
* Each device carries a sixth of the arm's swing, because the conductance of a single
* device at mid VT grows with its drain-source voltage and sets the third harmonic.
* The 0.5 um channel lowers the threshold enough for six in series.
xtp1 midp1 gatep1 inp vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtp2 midp2 gatep2 midp1 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtp3 midp3 gatep3 midp2 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtp4 midp4 gatep4 midp3 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtp5 midp5 gatep5 midp4 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtp6 outp gatep6 midp5 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74

* triode shunts, n arm
xtn1 midn1 gaten1 inn vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtn2 midn2 gaten2 midn1 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtn3 midn3 gaten3 midn2 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtn4 midn4 gaten4 midn3 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtn5 midn5 gaten5 midn4 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xtn6 outn gaten6 midn5 vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74

* gate bootstrap, 0.25 pF to each end of its own shunt
xcsp1 gatep1 inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp1 gatep1 midp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 gatep2 midp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp2 gatep2 midp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 gatep3 midp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp3 gatep3 midp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 gatep4 midp3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp4 gatep4 midp4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp5 gatep5 midp4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp5 gatep5 midp5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp6 gatep6 midp5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdp6 gatep6 outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* gate bootstrap, n arm
xcsn1 gaten1 inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn1 gaten1 midn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 gaten2 midn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn2 gaten2 midn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 gaten3 midn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn3 gaten3 midn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 gaten4 midn3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn4 gaten4 midn4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn5 gaten5 midn4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn5 gaten5 midn5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn6 gaten6 midn5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdn6 gaten6 outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* tuning feeds, 0.7 MOhm
* Each gate settles with a time constant of about 0.5 us and follows its channel at 5 MHz.
* A shorter resistor would add more of its noise current to the arms.
xrgp1 vt gatep1 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgp2 vt gatep2 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgp3 vt gatep3 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgp4 vt gatep4 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgp5 vt gatep5 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgp6 vt gatep6 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgn1 vt gaten1 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgn2 vt gaten2 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgn3 vt gaten3 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgn4 vt gaten4 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgn5 vt gaten5 vss sky130_fd_pr__res_high_po w=0.35 l=700
xrgn6 vt gaten6 vss sky130_fd_pr__res_high_po w=0.35 l=700

* cross arms, 16 x 1.315 pF units for a common centroid
xcp1 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp2 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp3 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp4 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp5 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp6 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp7 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp8 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp9 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp10 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp11 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp12 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp13 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp14 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp15 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcp16 inp outn sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn1 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn2 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn3 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn4 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn5 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn6 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn7 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn8 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn9 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn10 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn11 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn12 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn13 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn14 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn15 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
xcn16 inn outp sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45
.ends lattice
