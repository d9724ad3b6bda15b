.subckt quadrature inp inn ip in qp qn cm vss

* i low-pass
* 1.2 kOhm keeps the resistors' noise low, and with 26.5 pF a side sets f0 = 5.0 MHz
xrip inp ip vss sky130_fd_pr__res_high_po w=2.85 l=9.28
xrin inn in vss sky130_fd_pr__res_high_po w=2.85 l=9.28

* i capacitor, 8 units of 1.66 pF
* one unit across ip and in acts as two units to ground on each side
* 28.64 um units stay under the generator's 30 um limit, and 8 i units with 16 q units a side fit one common-centroid array
xci1 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci2 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci3 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci4 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci5 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci6 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci7 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xci8 ip in sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64

* q high-pass, 16 units a side
xcqp1 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp2 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp3 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp4 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp5 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp6 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp7 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp8 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp9 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp10 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp11 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp12 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp13 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp14 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp15 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqp16 inp qp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn1 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn2 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn3 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn4 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn5 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn6 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn7 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn8 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn9 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn10 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn11 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn12 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn13 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn14 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn15 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xcqn16 inn qn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64
xrqp qp cm vss sky130_fd_pr__res_high_po w=2.85 l=9.28
xrqn qn cm vss sky130_fd_pr__res_high_po w=2.85 l=9.28

* common-mode tap
xrcp inp cm vss sky130_fd_pr__res_high_po w=0.69 l=43
xrcn inn cm vss sky130_fd_pr__res_high_po w=0.69 l=43
.ends quadrature
