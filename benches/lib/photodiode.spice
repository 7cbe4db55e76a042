* Photodiode bench model
.subckt photodiode in vss

* junction capacitance
XCPD in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF at tt

* dark current, 1 fA at 27 C doubling every 8 C
BDARK in vss I=1e-15*pow(2, (temper-27)/8)
.ends photodiode
