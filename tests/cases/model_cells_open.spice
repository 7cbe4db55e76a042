* cells of a model bench case whose divider has no end
* cinta_divider, extracted by Magic
.subckt cinta_divider vdd vss in x out rst gsw trim4 trim3 trim2 trim1 trim0
X0 x in sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
C0 x vss 2f
