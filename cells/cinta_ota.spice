* CINTA folded-cascode OTA
.subckt cinta_ota vdd vss inp inn out nbias

* Current-setting devices are repeated unit instances, never wider copies, because the kit's
* narrow-width bins move the current of a wider device by tens of percent.

* pbias leg, one unit from nbias
XMBN pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-width copy of the nbias reference, about 86 nA
XMBP pbias pbias pbias_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit diode
XRBP vdd pbias_src vss sky130_fd_pr__res_high_po w=0.35 l=1170 $ 0.1 V at one unit, matches the tail and leg sources

* tail, 30 units
XRT vdd tail_src vss sky130_fd_pr__res_high_po w=0.35 l=39 $ pbias degeneration scaled by 30
XMT1 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT2 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT3 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT4 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT5 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT6 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT7 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT8 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT9 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT10 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT11 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT12 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT13 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT14 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT15 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT16 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT17 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT18 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT19 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT20 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT21 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT22 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT23 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT24 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT25 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT26 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT27 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT28 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT29 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XMT30 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* sink bias leg
XRSP vdd nsink_psrc vss sky130_fd_pr__res_high_po w=0.35 l=1170 $ same drop as the pbias diode
XMSP nsink pbias nsink_psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit feeding the sink diode
XMSD nsink nsink nsink_src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit as diode
XRSD nsink_src vss vss sky130_fd_pr__res_high_po w=0.35 l=1521 $ 0.13 V at one unit, the sink degeneration

* nmos cascode bias leg
XRCP vdd ncasc_psrc vss sky130_fd_pr__res_high_po w=0.35 l=1170 $ same drop as the pbias diode
XMCP ncasc pbias ncasc_psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit feeding the cascode diode
XMCD ncasc ncasc ncasc_src vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit as diode
XRCD ncasc_src vss vss sky130_fd_pr__res_high_po w=0.35 l=2925 $ sink drop plus 0.12 V of sink drain-source margin

* pmos cascode bias leg
XRVP vdd pcasc_src vss sky130_fd_pr__res_high_po w=0.35 l=1872 $ mirror drop plus 0.1 V of drain-source margin
XMVD pcasc pcasc pcasc_src vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos cascode unit as diode
XMVN pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second nbias copy

* input pair
* The pair bulk sits on vdd, not on tail. A tail-tied bulk couples tail-current noise through
* the large weak-inversion gate-bulk capacitance into the integrating node.
XM1 pair_l inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 40 um2 lvt for flicker noise, wide for weak inversion
XM2 pair_r inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ matched to XM1

* The input cascodes have their gates on vss. Their source-gate voltage alone keeps the pair
* drains near 0.34 to 0.5 V, which lifts the fold node impedance above the pair's short-channel
* output resistance.
XMI1 fold_l vss pair_l pair_l sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low source-gate voltage at 1.3 uA
XMI2 fold_r vss pair_r pair_r sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMI1

* folding sinks, 19 units a side
XRSL sink_l vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sink diode degeneration scaled by 19
XRSR sink_r vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ matched to XRSL
XMSL1 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL2 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL3 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL4 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL5 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL6 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL7 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL8 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL9 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL10 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL11 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL12 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL13 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL14 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL15 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL16 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL17 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL18 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSL19 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR1 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR2 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR3 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR4 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR5 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR6 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR7 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR8 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR9 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR10 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR11 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR12 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR13 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR14 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR15 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR16 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR17 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR18 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise
XMSR19 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, large total area for flicker noise

* nmos cascodes, four units a side
XMNL1 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNL2 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNL3 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNL4 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNR1 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNR2 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNR3 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNR4 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance

* pmos cascodes, four units a side
XMPL1 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPL2 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPL3 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPL4 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPR1 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPR2 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPR3 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPR4 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole

* top mirror
XRML vdd top_l vss sky130_fd_pr__res_high_po w=0.35 l=175.5 $ 60 mV at the branch current
XRMR vdd top_r vss sky130_fd_pr__res_high_po w=0.35 l=175.5 $ matched to XRML
XMML casc_l mirror top_l vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area for a fast mirror pole
XMMR casc_r mirror top_r vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMML

* Thirty unit capacitors load the output by 0.25 pF. They hold the reset-state phase margin,
* where the column capacitor is switched away and the load drops to about 0.6 pF.
XCO1 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO2 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO3 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO4 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO5 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO6 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO7 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO8 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO9 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO10 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO11 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO12 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO13 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO14 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO15 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO16 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO17 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO18 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO19 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO20 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO21 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO22 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO23 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO24 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO25 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO26 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO27 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO28 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO29 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit
XCO30 out vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ output load unit

* estimated wire loads, dropped once the OTA is drawn
CWFOLDL fold_l vss 4f
CWFOLDR fold_r vss 4f
CWCASCL casc_l vss 2f
CWCASCR casc_r vss 2f
CWPAIRL pair_l vss 2f
CWPAIRR pair_r vss 2f
CWMIRROR mirror vss 3f
CWTAIL tail vss 3f
.ends cinta_ota
