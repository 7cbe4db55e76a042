* Calibration logic port cells
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The routed cinta_cal has sky130_fd_sc_hd__clkdlybuf4s15_1 on each of these ports, so that cell
* drives the control lines and loads cmp and bias_ok.
.subckt cal_ports vdd vss
+ logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0
+ logic_rst logic_gsw logic_inj logic_caz logic_cclk logic_boost logic_cal_done
+ trim4 trim3 trim2 trim1 trim0 rst gsw inj caz cclk boost cal_done
+ cmp bias_ok logic_cmp logic_bias_ok

* outputs of the logic
Xtrim4 logic_trim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__clkdlybuf4s15_1
Xtrim3 logic_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__clkdlybuf4s15_1
Xtrim2 logic_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xtrim1 logic_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xtrim0 logic_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__clkdlybuf4s15_1
Xrst logic_rst vss vss vdd vdd rst sky130_fd_sc_hd__clkdlybuf4s15_1
Xgsw logic_gsw vss vss vdd vdd gsw sky130_fd_sc_hd__clkdlybuf4s15_1
Xinj logic_inj vss vss vdd vdd inj sky130_fd_sc_hd__clkdlybuf4s15_1
Xcaz logic_caz vss vss vdd vdd caz sky130_fd_sc_hd__clkdlybuf4s15_1
Xcclk logic_cclk vss vss vdd vdd cclk sky130_fd_sc_hd__clkdlybuf4s15_1
Xboost logic_boost vss vss vdd vdd boost sky130_fd_sc_hd__clkdlybuf4s15_1
Xcal_done logic_cal_done vss vss vdd vdd cal_done sky130_fd_sc_hd__clkdlybuf4s15_1

* inputs of the logic
Xcmp cmp vss vss vdd vdd logic_cmp sky130_fd_sc_hd__clkdlybuf4s15_1
Xbias_ok bias_ok vss vss vdd vdd logic_bias_ok sky130_fd_sc_hd__clkdlybuf4s15_1
.ends cal_ports
