* CINTA AC-coupled StrongARM comparator
.subckt cinta_comparator vdd vss sig ref_lo ref_hi vcm caz inj cclk cmp

* control inputs
XMcaz1n caz_n caz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, light load on the driver
XMcaz1p caz_n caz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMcaz2n caz_p caz_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the reset switches and the enable latch
XMcaz2p caz_p caz_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMinj1n inj_n inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, light load on the driver
XMinj1p inj_n inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMinj2n inj_p inj_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the plate switches
XMinj2p inj_p inj_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMclk1n clk_n cclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, light load on the driver
XMclk1p clk_n cclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMclk2n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the StrongARM clock
XMclk2p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges

* reference plate switches
XMlon plate inj_n ref_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the plate within 10 ns
XMlop plate inj_p ref_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ partly cancels the nfet charge
XMhin plate inj_p ref_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ref_lo side
XMhip plate inj_n ref_hi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet carries ref_hi near 1.1 V

* input reset to vcm
XMcaza in_a caz_p vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch keeps its charge small and common
XMcazb in_b caz_p vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the a side

* signal coupling capacitor
XCs0 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs1 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs2 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs3 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs4 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs5 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs6 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs7 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs8 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs9 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs10 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs11 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs12 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs13 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs14 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling
XCs15 in_a sig sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 16 units against the preamplifier gate give about 0.65 coupling

* reference coupling capacitor
XCr0 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr1 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr2 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr3 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr4 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr5 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr6 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr7 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr8 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr9 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr10 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr11 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr12 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr13 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr14 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor
XCr15 in_b plate sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ matches the signal capacitor

* preamplifier enable
* The preamplifier is armed while caz is asserted and disarmed when cclk falls. Its turn-on kick then
* lands while the inputs are held at vcm, and the StrongARM kickback never reaches sig, which is the
* high-impedance OTA output during a decision.
XMfiren0 fired caz_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMfiren1 fired fired_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMfirep0 fired_stack0 caz_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMfirep1 fired fired_n fired_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMdly1n clk_late_n clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel delays the fired flag past the clock edge
XMdly1p clk_late_n clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMdly2n clk_late clk_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel delays the fired flag past the clock edge
XMdly2p clk_late clk_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMfirenn0 fired_n clk_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMfirenn1 fired_n fired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMfirenp0 fired_n_stack0 clk_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMfirenp1 fired_n fired fired_n_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMdisarmn0 disarm fired_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMdisarmn1 disarm clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMdisarmp0 disarm_stack0 fired_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMdisarmp1 disarm clk_p disarm_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMarmedn0 armed disarm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMarmedn1 armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMarmedp0 armed_stack0 disarm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMarmedp1 armed armed_n armed_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMarmednn0 armed_n caz_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMarmednn1 armed_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMarmednp0 armed_n_stack0 caz_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMarmednp1 armed_n armed armed_n_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMenable1n enable_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps preamplifier kickback off the latch
XMenable1p enable_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMenable2n enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the cascode gates and the tail switch
XMenable2p enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges

* preamplifier
XMprea pre_a in_a pre_tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 per device, about 1.3 mV of offset at sig
XMpreb pre_b in_b pre_tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the a side
XMcasa amp_n enable pre_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode keeps latch kickback off the pair
XMcasb amp_p enable pre_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the a side
XMloada0 amp_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode load, 0.25 V drop for a gain near 7
XMloadb0 amp_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode load, 0.25 V drop for a gain near 7
XMtailsw pre_tail enable tail_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the preamplifier off when disarmed
XMtail0 tail_0 vdd tail_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long triode tail sets about 0.6 uA
XMtail1 tail_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long triode tail sets about 0.6 uA

* StrongARM input pair and tail
XMsap drain_p amp_p sa_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide pair holds the latch offset near 5 mV
XMsan drain_n amp_n sa_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the p side
XMsatail sa_tail clk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked tail, off when idle

* regenerative latch
XMxp out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um width for matching
XMxn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the p side
XMpp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um width for matching
XMpn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the p side

* precharge
XMrop out_p clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small precharge keeps the load balanced
XMron out_n clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small precharge keeps the load balanced
XMrip drain_p clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small precharge keeps the load balanced
XMrin drain_n clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small precharge keeps the load balanced

* output buffers
XMbufpn set out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both latch outputs
XMbufpp set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges
XMbufnn reset out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on both latch outputs
XMbufnp reset out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges

* set-reset latch
XMqn0 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMqn1 q q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMqp0 q_stack0 reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMqp1 q q_n q_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMqnn0 q_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMqnn1 q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NOR
XMqnp0 q_n_stack0 set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR
XMqnp1 q_n q q_n_stack0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR

* output driver
XMoutn cmp q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the 5 fF bridge input
XMoutp cmp q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for balanced edges

* estimated wire loads on the coupling nodes
CWINA in_a vss 2f
CWINB in_b vss 2f
.ends cinta_comparator
