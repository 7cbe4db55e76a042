* extracted netlist whose x was renamed, so no net is called x
.subckt cinta_divider vdd vss in n1 out
X0 n1 in sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
C0 n1 vss 1.5f
C1 in out 0.03f
.ends cinta_divider
