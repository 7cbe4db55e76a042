* CINTA trial load
.subckt cinta_load vdd vss out boost

* boost drivers
* Static gates use hvt pfets, which leak far less than plain pfets when off.
XBI1N boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBI1P boost_b boost vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI2N boost_t boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBI2P boost_t boost_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* load switch
* Its on-resistance in series with the load leaves the trial's phase margin near 90 deg.
XLN out boost_t plate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP out boost_b plate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate hold
* The plate is held at vss while the load is off, because a floating plate leaves the operating
* point without a solution at the cold corners.
XLH plate boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trial load
* Sets the trial loop between settling and decision noise, with the column switch open.
XCL plate vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF at tt

CWL plate vss 20f
.ends cinta_load
