.subckt gm_unit vdd vss inp inn cm outp outn on pol nbias preturn

* control complements
xon_inv_n on_b on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_inv_p on_b on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpol_inv_n pol_b pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpol_inv_p pol_b pol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate switches
* low-vt and wide, because their channel resistance sits in series with the gates and adds its noise there
xselect_left left_gate on_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xselect_right right_gate on_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpass_left left_gate on inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpass_right right_gate on inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* mute to cm
xmute_left left_gate on cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmute_right right_gate on cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_left left_gate on_b cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_right right_gate on_b cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* low-vt for low flicker noise, weak inversion at 38 uA each
xpair_left left_drain left_gate left_source vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpair_right right_drain right_gate right_source vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* degeneration halves
* 1.4 kOhm each to the common tail, which leaves the tail's noise in the common mode
xdegeneration_left left_source tail vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegeneration_right right_source tail vss sky130_fd_pr__res_high_po w=1.41 l=5

* common tail
* 76 uA at tt
xtail1 tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtail2 tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtail3 tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtail4 tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* third-order cancellation
* an undegenerated pair of about 3 uA, crossed onto the drains, cancels the third-order term of the
* degenerated pair. its tail is long, so that its share of the nbias current grows at ss_cold, where
* the degenerated pair needs more of it.
xcancel_left right_drain left_gate cancel_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_right left_drain right_gate cancel_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_tail cancel_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=3 ad=0.754 as=0.754 pd=5.78 ps=5.78

* tail enable
* the switches sit on the drain side, so that the tail sources stay on vss and a state change does
* not kick nbias through the tails' gate-source capacitance
xtail_switch tail on tail_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcancel_switch cancel_tail on cancel_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* commutator
* low-vt and w/l 40, so each switch stays a cascode above the pair at ss_cold
xstraight_left outp pol_b left_drain vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xstraight_right outn pol_b right_drain vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xcross_left outn pol left_drain vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xcross_right outp pol right_drain vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* return sources
* 7.2 kOhm of degeneration lowers their noise, gate set by the summing-node loop
xreturn_left outp preturn return_left vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreturn_right outn preturn return_right vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xreturn_degeneration_left return_left return_enable vss sky130_fd_pr__res_high_po w=1.41 l=30
xreturn_degeneration_right return_right return_enable vss sky130_fd_pr__res_high_po w=1.41 l=30

* return enable
xreturn_switch return_enable on_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* preturn charge balance
* the return sources draw channel charge from preturn when they switch on and give it back when they
* switch off, which would kick preturn by about 30 mV at each state change. this device, source and
* drain on on_b, forms its channel in the opposite phase and cancels most of that charge.
xreturn_balance on_b preturn on_b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

.ends
