* Column sample switch and capacitor
.subckt column vdd vss out samp col

* sample drivers
XSI1N samp_b samp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI1P samp_b samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSI2N samp_t samp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI2P samp_t samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* transmission gate
XSN out samp_t col vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP out samp_b col vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sample capacitor
XCS col vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF at tt

* column wire
CWCOL col vss 50f
.ends column
