* extracted netlist with a capacitor value that is not a number
.subckt cinta_divider vdd vss in x out
X0 x in sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
C0 x vss 1.5q5
C1 in out 0.03f
.ends cinta_divider
