* CINTA divider feedback network
.subckt cinta_divider vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0

* reset switch drivers
XRI1N rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum input load on the bridge
XRI1P rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for a symmetric edge
XRI2N rst_t rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives three small gates
XRI2P rst_t rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for a symmetric edge

* gain switch drivers
XGI1N gsw_b gsw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum input load on the bridge
XGI1P gsw_b gsw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for a symmetric edge
XGI2N gsw_t gsw_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small gates
XGI2P gsw_t gsw_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the n width for a symmetric edge

* reset switch, in to out
* The dummies take back the channel charge that the switch leaves on in, because every
* 0.1 fC there is 19 mV of high-gain pedestal. Every diffusion on in is drawn at the contacted
* minimum except the pfet dummy's, whose 0.35 um ends make the p junctions on in leak as much
* as the n ones at ff, 1.7 V and 70 C.
XSRN in rst_t out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.39 pd=2.26 ps=2.62 $ about 3 kOhm at 0.45 V, twice the dummy
XSRP in rst_b out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.39 pd=2.26 ps=2.62 $ opposite charge partly cancels the n side
XDRN in rst_b in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy
XDRP in rst_t in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.54 ps=1.54 $ half-size dummy, longer ends for the leakage balance

* gain switch, x to out
XSGN x gsw_t out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.39 as=0.39 pd=2.62 ps=2.62 $ conducts near the reset level
XSGP x gsw_b out vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.79 as=0.79 pd=4.3 ps=4.3 $ conducts at the top of the low-gain swing

* leakage balance on x
* Each nfet diffusion on x leaks to the substrate and each pfet diffusion in an n-well at vdd
* leaks in. Every closed bit adds about 51 fA of n junction at ff, 1.7 V and 70 C, so this
* dummy is sized for about -90 fA on x at code 0 in the extracted layout. The input-referred
* leakage at code 0 and at code 31 then comes out about equal and opposite.
XLX x x x vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.0 as=1.0 pd=7.48 ps=7.48 $ gate on x too, because a gate at vdd adds drain leakage at high supply

* Cf, six units from x to in
XCF1 x in sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ bottom plate on in keeps x clean
XCF2 x in sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCF3 x in sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCF4 x in sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCF5 x in sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCF6 x in sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* C1, six units from x to out
XC11 x out sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ bottom plate on the driven output
XC12 x out sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC13 x out sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC14 x out sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC15 x out sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC16 x out sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* C2 fixed part, twenty-eight units from x to vss
XC201 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ bottom plate on vss
XC202 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC203 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC204 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC205 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC206 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC207 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC208 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC209 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC210 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC211 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC212 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC213 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC214 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC215 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC216 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC217 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC218 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC219 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC220 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC221 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC222 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC223 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC224 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC225 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC226 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC227 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XC228 x vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* trim bits
* An open bit's plate is held at vref, so its series switch sees about -0.45 V of gate-source
* voltage and almost no drain-source voltage, and only its drain junction leaks into x. The
* series source and the hold drain share one diffusion on the plate. Each bit's dummy shares
* the series drains' diffusions on x, in rows vref H4 p4 S4 x M4 x M1 x S1 p1 H1 vref,
* vref H3 p3 S3 x M3 x M2 x S2 p2 H2 vref and x M0 x S0 p0 H0 vref, and each diffusion is
* given to one device only.

* trim bit 4, 16 units
XT4I1N trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum input load on the bridge
XT4I1P trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT4I2N trim4_t trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4I2P trim4_t trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT4S x trim4_t p4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.059 pd=1.42 ps=0.7 $ minimum, one drain on x per bit
XT4M x trim4_b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0 pd=1.42 ps=0 $ channel on x while the bit is open, so each bit's switch channel is on x at every code
XT4H p4 trim4_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.059 as=0.12 pd=0.7 ps=1.42 $ minimum, holds the open plate at vref
XCT4_1 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_2 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_3 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_4 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_5 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_6 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_7 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_8 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_9 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_10 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_11 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_12 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_13 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_14 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_15 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT4_16 p4 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* trim bit 3, 8 units
XT3I1N trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3I1P trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT3I2N trim3_t trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3I2P trim3_t trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT3S x trim3_t p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.059 pd=1.42 ps=0.7
XT3M x trim3_b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0 pd=1.42 ps=0
XT3H p3 trim3_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.059 as=0.12 pd=0.7 ps=1.42
XCT3_1 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_2 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_4 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_5 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_6 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_7 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT3_8 p3 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* trim bit 2, 4 units
XT2I1N trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2I1P trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT2I2N trim2_t trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2I2P trim2_t trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT2S x trim2_t p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.059 pd=1.42 ps=0.7
XT2M x trim2_b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
XT2H p2 trim2_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.059 as=0.12 pd=0.7 ps=1.42
XCT2_1 p2 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT2_2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT2_3 p2 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT2_4 p2 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* trim bit 1, 2 units
XT1I1N trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1I1P trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT1I2N trim1_t trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1I2P trim1_t trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT1S x trim1_t p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.059 pd=1.42 ps=0.7
XT1M x trim1_b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
XT1H p1 trim1_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.059 as=0.12 pd=0.7 ps=1.42
XCT1_1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCT1_2 p1 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* trim bit 0, 1 unit
XT0I1N trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT0I1P trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT0I2N trim0_t trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT0I2P trim0_t trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT0S x trim0_t p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.059 pd=1.42 ps=0.7
XT0M x trim0_b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0 pd=1.42 ps=0
XT0H p0 trim0_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.059 as=0.12 pd=0.7 ps=1.42
XCT0_1 p0 vss sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
.ends cinta_divider
