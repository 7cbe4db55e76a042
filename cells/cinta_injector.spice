* CINTA test-charge injector
.subckt cinta_injector vdd vss in inj inj_lo inj_hi

* inject drivers
XII1N inj_b inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum input load on the bridge
XII1P inj_b inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for a symmetric edge
XII2N inj_t inj_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives four small gates
XII2P inj_t inj_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for a symmetric edge

* plate rests on inj_hi
XHN plate inj_b inj_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 8 fF in well under a clock
XHP plate inj_t inj_hi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ keeps the gate on at any bench level

* plate falls to inj_lo while inj is asserted
XLN plate inj_t inj_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles 8 fF in well under a clock
XLP plate inj_b inj_lo vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ keeps the gate on at any bench level

* Cinj, one unit
* The driven bottom plate faces the switches, and only the top plate loads in.
XCINJ in plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ the same unit as the divider, so the ratios track

* estimated wire load, dropped once the injector is drawn
CWP plate vss 1f
.ends cinta_injector
