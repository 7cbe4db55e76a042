CINTA calibrated gain with the reference step shifted by the comparator offset limit
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/cal_ports.spice

.param dark_light=0.2e-12
.param offset_limit=9m

* supply ramp, 100 us
Vsup sup 0 pwl(0 0 100u {vdd})
Rsup sup vdd 10
Vgnd vss 0 0

* reader clock, 1 MHz with its first rising edge at 0.5 us, made on the digital side: an analog
* clock source put a breakpoint on every edge and those set the time step of the whole channel
Vosc osc_ctl 0 1
aosc osc_ctl d_clk reader_clock
.model reader_clock d_osc cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0

* power-on reset
Vrst_n rst_n_src 0 pwl(0 0 100u 0 100.005u {vdd})
Rrst_n rst_n_src rst_n 1k
Crst_n rst_n 0 5f

* host readout of one test charge in high gain
Vhrst hrst_src 0 pwl(0 {vdd} 464u {vdd} 464.005u 0)
Rhrst hrst_src host_rst 1k
Vhgsw hgsw_src 0 pwl(0 {vdd} 462u {vdd} 462.005u 0)
Rhgsw hgsw_src host_gsw 1k
Vhinj hinj_src 0 pwl(0 0 478u 0 478.005u {vdd})
Rhinj hinj_src host_inj 1k
* column switch open through calibration, closed for the readout
Vsamp samp_src 0 pwl(0 0 455u 0 455.005u {vdd} 474u {vdd} 474.005u 0 476u 0 476.005u {vdd} 540u {vdd} 540.005u 0)
Rsamp samp_src samp 1k

* channel low, reference step shifted by -offset_limit
Xlevels_low vref_low vcm_low ref_lo_low ref_hi_low inj_lo_low inj_hi_low levels ref_shift={-offset_limit}
Xdut_low vdd vss vref_low in_low out_low vcm_low ref_lo_low ref_hi_low inj_lo_low inj_hi_low
+ rst_low gsw_low inj_low caz_low cclk_low trim4_low trim3_low trim2_low trim1_low trim0_low cmp_low bias_ok_low boost_low cinta_core
Xpd_low in_low vss photodiode
Xcol_low vdd vss out_low samp col_low column
Iphoto_low in_low vss pwl(0 {dark_light} 450u {dark_light} 450.01u 0)

* channel mid, reference step shifted by 0
Xlevels_mid vref_mid vcm_mid ref_lo_mid ref_hi_mid inj_lo_mid inj_hi_mid levels ref_shift={0}
Xdut_mid vdd vss vref_mid in_mid out_mid vcm_mid ref_lo_mid ref_hi_mid inj_lo_mid inj_hi_mid
+ rst_mid gsw_mid inj_mid caz_mid cclk_mid trim4_mid trim3_mid trim2_mid trim1_mid trim0_mid cmp_mid bias_ok_mid boost_mid cinta_core
Xpd_mid in_mid vss photodiode
Xcol_mid vdd vss out_mid samp col_mid column
Iphoto_mid in_mid vss pwl(0 {dark_light} 450u {dark_light} 450.01u 0)

* channel high, reference step shifted by offset_limit
Xlevels_high vref_high vcm_high ref_lo_high ref_hi_high inj_lo_high inj_hi_high levels ref_shift={offset_limit}
Xdut_high vdd vss vref_high in_high out_high vcm_high ref_lo_high ref_hi_high inj_lo_high inj_hi_high
+ rst_high gsw_high inj_high caz_high cclk_high trim4_high trim3_high trim2_high trim1_high trim0_high cmp_high bias_ok_high boost_high cinta_core
Xpd_high in_high vss photodiode
Xcol_high vdd vss out_high samp col_high column
Iphoto_high in_high vss pwl(0 {dark_light} 450u {dark_light} 450.01u 0)

* three calibrators in one co-simulation
aadc [rst_n host_rst host_gsw host_inj logic_bias_ok_low logic_cmp_low logic_bias_ok_mid logic_cmp_mid
+ logic_bias_ok_high logic_cmp_high]
+ [d_rst_n d_host_rst d_host_gsw d_host_inj d_bias_ok_low d_cmp_low d_bias_ok_mid d_cmp_mid
+ d_bias_ok_high d_cmp_high] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
* The logic's outputs follow its clock by 120 ns, longer than the 100 ns longest time step, so
* the co-simulation never cuts back a step that ngspice has accepted; a cut step could land
* before Icarus's time and void the run ("time reversal" in the Icarus shim).
acal [d_clk d_rst_n d_host_rst d_host_gsw d_host_inj d_bias_ok_low d_cmp_low d_bias_ok_mid d_cmp_mid
+ d_bias_ok_high d_cmp_high]
+ [d_trim4_low d_trim3_low d_trim2_low d_trim1_low d_trim0_low d_rst_low d_gsw_low d_inj_low d_caz_low d_cclk_low d_boost_low d_cal_done_low
+ d_trim4_mid d_trim3_mid d_trim2_mid d_trim1_mid d_trim0_mid d_rst_mid d_gsw_mid d_inj_mid d_caz_mid d_cclk_mid d_boost_mid d_cal_done_mid
+ d_trim4_high d_trim3_high d_trim2_high d_trim1_high d_trim0_high d_rst_high d_gsw_high d_inj_high d_caz_high d_cclk_high d_boost_high d_cal_done_high] cal
.model cal d_cosim simulation="ivlng" delay=120n sim_args=["$ROOT/build/rtl/cal_three.vvp"]
adac [d_trim4_low d_trim3_low d_trim2_low d_trim1_low d_trim0_low d_rst_low d_gsw_low d_inj_low d_caz_low d_cclk_low d_boost_low d_cal_done_low
+ d_trim4_mid d_trim3_mid d_trim2_mid d_trim1_mid d_trim0_mid d_rst_mid d_gsw_mid d_inj_mid d_caz_mid d_cclk_mid d_boost_mid d_cal_done_mid
+ d_trim4_high d_trim3_high d_trim2_high d_trim1_high d_trim0_high d_rst_high d_gsw_high d_inj_high d_caz_high d_cclk_high d_boost_high d_cal_done_high]
+ [logic_trim4_low logic_trim3_low logic_trim2_low logic_trim1_low logic_trim0_low
+ logic_rst_low logic_gsw_low logic_inj_low logic_caz_low logic_cclk_low logic_boost_low logic_cal_done_low
+ logic_trim4_mid logic_trim3_mid logic_trim2_mid logic_trim1_mid logic_trim0_mid
+ logic_rst_mid logic_gsw_mid logic_inj_mid logic_caz_mid logic_cclk_mid logic_boost_mid logic_cal_done_mid
+ logic_trim4_high logic_trim3_high logic_trim2_high logic_trim1_high logic_trim0_high
+ logic_rst_high logic_gsw_high logic_inj_high logic_caz_high logic_cclk_high logic_boost_high logic_cal_done_high] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* logic port cells
Xports_low vdd vss logic_trim4_low logic_trim3_low logic_trim2_low logic_trim1_low logic_trim0_low
+ logic_rst_low logic_gsw_low logic_inj_low logic_caz_low logic_cclk_low logic_boost_low logic_cal_done_low
+ trim4_low trim3_low trim2_low trim1_low trim0_low rst_low gsw_low inj_low caz_low cclk_low boost_low cal_done_low
+ cmp_low bias_ok_low logic_cmp_low logic_bias_ok_low cal_ports
Xports_mid vdd vss logic_trim4_mid logic_trim3_mid logic_trim2_mid logic_trim1_mid logic_trim0_mid
+ logic_rst_mid logic_gsw_mid logic_inj_mid logic_caz_mid logic_cclk_mid logic_boost_mid logic_cal_done_mid
+ trim4_mid trim3_mid trim2_mid trim1_mid trim0_mid rst_mid gsw_mid inj_mid caz_mid cclk_mid boost_mid cal_done_mid
+ cmp_mid bias_ok_mid logic_cmp_mid logic_bias_ok_mid cal_ports
Xports_high vdd vss logic_trim4_high logic_trim3_high logic_trim2_high logic_trim1_high logic_trim0_high
+ logic_rst_high logic_gsw_high logic_inj_high logic_caz_high logic_cclk_high logic_boost_high logic_cal_done_high
+ trim4_high trim3_high trim2_high trim1_high trim0_high rst_high gsw_high inj_high caz_high cclk_high boost_high cal_done_high
+ cmp_high bias_ok_high logic_cmp_high logic_bias_ok_high cal_ports

.csparam test_charge={cinj_design*(inj_hi_level-inj_lo_level)}
.csparam electron={electron_charge}

.control
set num_threads=1
save v(col_low) v(col_mid) v(col_high) v(cal_done_low) v(cal_done_mid) v(cal_done_high)
tran 20n 545u 0 100n

* channel low
meas tran reset_low find v(col_low) at=475.5u
meas tran signal_low find v(col_low) at=541.5u
let low_gain_uv_e = (signal_low - reset_low)*electron/test_charge*1e6
print low_gain_uv_e

* channel mid
meas tran reset_mid find v(col_mid) at=475.5u
meas tran signal_mid find v(col_mid) at=541.5u
let mid_gain_uv_e = (signal_mid - reset_mid)*electron/test_charge*1e6
print mid_gain_uv_e

* channel high
meas tran reset_high find v(col_high) at=475.5u
meas tran signal_high find v(col_high) at=541.5u
let high_gain_uv_e = (signal_high - reset_high)*electron/test_charge*1e6
print high_gain_uv_e
.endc
.end
