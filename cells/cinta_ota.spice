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
XMT1 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long unit, copies the pbias diode
XMT2 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT10 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT11 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT12 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT13 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT14 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT15 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT16 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT17 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT18 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT19 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT20 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT21 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT22 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT23 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT24 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT25 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT26 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT27 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT28 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT29 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT30 tail pbias tail_src vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink bias leg
XRSP vdd nsink_psrc vss sky130_fd_pr__res_high_po w=0.35 l=1170 $ same drop as the pbias diode
XMSP nsink pbias nsink_psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit feeding the sink diode
XMSD nsink nsink nsink_src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit as diode
XRSD nsink_src vss vss sky130_fd_pr__res_high_po w=0.35 l=1521 $ 0.13 V at one unit, the sink degeneration

* nmos cascode bias leg
XRCP vdd ncasc_psrc vss sky130_fd_pr__res_high_po w=0.35 l=1170 $ same drop as the pbias diode
XMCP ncasc pbias ncasc_psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos unit feeding the cascode diode
XMCD ncasc ncasc ncasc_src vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit as diode
XRCD ncasc_src vss vss sky130_fd_pr__res_high_po w=0.35 l=2700 $ sink drop plus about 0.1 V of sink drain-source margin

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
* output resistance. At the fast corners the lvt threshold is low, and a wider cascode sat in
* triode there and cost the OTA up to 11 dB at the bottom of the span.
XMI1 fold_l vss pair_l pair_l sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow for source-gate voltage at ff
XMI2 fold_r vss pair_r pair_r sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XMI1

* folding sinks, 19 units a side
* Large total gate area and 0.13 V of degeneration lower their flicker noise at the output.
XRSL sink_l vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sink diode degeneration scaled by 19
XRSR sink_r vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ matched to XRSL
XMSL1 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL2 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL3 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL4 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL5 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL6 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL7 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL8 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL9 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL10 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL11 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL12 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL13 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL14 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL15 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL16 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL17 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL18 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL19 fold_l nsink sink_l vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR1 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR2 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR3 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR4 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR5 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR6 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR7 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR8 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR9 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR10 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR11 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR12 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR13 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR14 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR15 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR16 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR17 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR18 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR19 fold_r nsink sink_r vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascodes, four units a side
XMNL1 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, long for output resistance
XMNL2 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL3 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL4 mirror ncasc fold_l vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR1 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR4 out ncasc fold_r vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascodes, four units a side
XMPL1 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit, small for the mirror pole
XMPL2 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL3 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL4 mirror pcasc casc_l vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR3 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR4 out pcasc casc_r vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top mirror
XRML vdd top_l vss sky130_fd_pr__res_high_po w=0.35 l=175.5 $ 60 mV at the branch current
XRMR vdd top_r vss sky130_fd_pr__res_high_po w=0.35 l=175.5 $ matched to XRML
XMML casc_l mirror top_l vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area for a fast mirror pole
XMMR casc_r mirror top_r vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMML

* output load, 45 units behind 57 kOhm
* The load holds the reset-state phase margin, where the column capacitor is switched away and
* the OTA drives about 0.6 pF. The degenerated top mirror puts a pole near 13 MHz, close to the
* 5 MHz crossover at ff_cold, and the series resistor places a zero near 7 MHz against it.
XRZ out load vss sky130_fd_pr__res_high_po w=0.35 l=63 $ 57 kOhm with 0.375 pF
XCO1 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO2 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO3 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO4 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO5 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO6 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO7 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO8 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO9 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO10 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO11 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO12 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO13 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO14 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO15 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO16 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO17 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO18 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO19 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO20 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO21 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO22 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO23 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO24 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO25 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO26 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO27 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO28 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO29 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO30 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO31 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO32 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO33 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO34 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO35 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO36 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO37 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO38 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO39 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO40 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO41 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO42 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO43 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO44 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCO45 load vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

.ends cinta_ota
