* CINTA beta-multiplier bias
.subckt cinta_bias vdd vss nbias bias_ok

* core mirror, two units a side
XMP1A vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for mirror accuracy
XMP1B vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit of the vn side
XMP2A vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode side of the core mirror
XMP2B vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit of the diode side

* core pair, ratio 4
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for near-weak inversion at 200 nA
XMN2A vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units matched to XMN1
XMN2B vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units matched to XMN1
XMN2C vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units matched to XMN1
XMN2D vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units matched to XMN1

* degeneration resistor
XR1 src r1 vss sky130_fd_pr__res_high_po w=0.35 l=35.7 $ sets IREF with the pair's gate-voltage difference
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=35.7 $ segment of the degeneration resistor
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=35.7 $ segment of the degeneration resistor
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=35.7 $ segment of the degeneration resistor
XR5 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=35.7 $ segment of the degeneration resistor

* nbias reference
XMP3A nbias vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the core current
XMP3B nbias vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit of the copy
XMNREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ geometry the OTA mirrors

* start-up
XMPS s vn vp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sourced from vp, off once vp drops below vn plus a threshold
XMNS s vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak copy of XMN1 clears s late, after vn passes the core's unstable point
XMST vp s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror gate down to start the loop

* current detector
* Hang no other pull-down on c. Through XMNDR it would ground src and lift IREF well above target on a starved supply.
XMPD c vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one mirror unit gives half the core current, same geometry keeps the ratio in subthreshold
XMNDR c vn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fifth unit on the resistor, sinks IREF at low current and IREF/4 once established
XMND c vp vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while vp sits a threshold above vn, in the zero state
XCD c vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ one unit against ramp coupling through XMPD
XMCP cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard threshold, because c rests a few tens of mV below vdd
XMCN cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the pull-up

* headroom check
XMPH1 g1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold keeps g high on a starved mirror at 1 V supply
XMPH2 g2 vp g1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack limits the running current
XMPH3 g3 vp g2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third device of the weak stack
XMPH4 g4 vp g3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fourth device of the weak stack
XMPH5 g vp g4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fifth device of the weak stack
XMNH g vp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so g falls once vp clears the pair's saturation

* ok gate
XMYP1 y1 cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak series stack lets any half-high input hold y low
XMYP2 y2 g y1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak series stack
XMYP3 y s y2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak series stack
XMYN1 y cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XMYN2 y g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XMYN3 y s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ slows the rise of y against short glitches

* output buffer
XMBP1 yb y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-threshold pull-up keeps yb high below 1 V supply
XMBN1 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, so leakage cannot flip yb at low supply
XMBP2 bias_ok yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic input
XMBN2 bias_ok yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the logic input
.ends
