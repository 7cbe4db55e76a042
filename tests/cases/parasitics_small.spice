* small extracted divider with known parasitics
.subckt cinta_divider vdd vss in x out
X0 x in sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
X1 x out sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
C0 x vss 1.5f
C1 vss x 1.5e-15
C2 in x 0.25fF
C3 out x
+ 2f
C4 in out 0.03f
C5 out in 3e-17
C6 in vss 4f
C7 x x 9f
.ends cinta_divider
