* cells of a model bench case
* cinta_ota, extracted by Magic
.subckt cinta_ota vdd vss inp inn out nbias
C0 out vss 1f
.ends cinta_ota

* cinta_divider, extracted by Magic
.subckt cinta_divider vdd vss in x out rst gsw trim4 trim3 trim2 trim1 trim0
X0 x in sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
X1 x out sky130_fd_pr__cap_mim_m3_1 l=1.89 w=1.89
C0 x vss 2f
C1 in out 0.05f
.ends cinta_divider

* cinta_injector
.subckt cinta_injector vdd vss in inj inj_lo inj_hi
XCINJ in plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
CWP plate vss 1f
.ends cinta_injector
