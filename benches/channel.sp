CINTA channel from power-up: calibration, test charge and photodiode exposure
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/cal_ports.spice

.param photo_current=100e-12
.param dark_light=0.2e-12

* supply ramp, 100 us
Vsup sup 0 pwl(0 0 100u {vdd})
Rsup sup vdd 10
Vgnd vss 0 0

* bench levels
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels

* channel
Xdut vdd vss vref in out vcm ref_lo ref_hi inj_lo inj_hi
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok boost cinta_core
Xpd in vss photodiode
Xcol vdd vss out samp col column

* Light stays at the datasheet's dark limit until calibration is over, then one exposure.
Iphoto in vss pwl(0 {dark_light} 450u {dark_light} 450.01u 0
+ 568u 0 568.01u {photo_current} 594u {photo_current} 594.01u 0)

* reader clock, 1 MHz with its first rising edge at 0.5 us, made on the digital side: an analog
* clock source put a breakpoint on every edge and those set the time step of the whole channel
Vosc osc_ctl 0 1
aosc osc_ctl d_clk reader_clock
.model reader_clock d_osc cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0

* power-on reset
Vrst_n rst_n_src 0 pwl(0 0 100u 0 100.005u {vdd})
Rrst_n rst_n_src rst_n 1k
Crst_n rst_n 0 5f

* host readout: test charge, then photodiode, both in high gain
Vhrst hrst_src 0 pwl(0 {vdd} 464u {vdd} 464.005u 0 550u 0 550.005u {vdd} 554u {vdd} 554.005u 0)
Rhrst hrst_src host_rst 1k
Vhgsw hgsw_src 0 pwl(0 {vdd} 462u {vdd} 462.005u 0 550u 0 550.005u {vdd} 552u {vdd} 552.005u 0)
Rhgsw hgsw_src host_gsw 1k
Vhinj hinj_src 0 pwl(0 0 478u 0 478.005u {vdd} 548u {vdd} 548.005u 0)
Rhinj hinj_src host_inj 1k

* The column switch stays open through calibration, closes for the readout and opens only to
* hold a sample.
Vsamp samp_src 0 pwl(0 0 455u 0 455.005u {vdd} 474u {vdd} 474.005u 0 476u 0 476.005u {vdd}
+ 540u {vdd} 540.005u 0 542u 0 542.005u {vdd}
+ 564u {vdd} 564.005u 0 566u 0 566.005u {vdd}
+ 640u {vdd} 640.005u 0)
Rsamp samp_src samp 1k

* calibration logic
* The host keeps the channel's own code (host_trim_en and host_trim held low).
aadc [rst_n logic_bias_ok logic_cmp host_rst host_gsw host_inj vss vss vss vss vss vss]
+ [d_rst_n d_bias_ok d_cmp d_host_rst d_host_gsw d_host_inj
+ d_host_trim_en d_host_trim4 d_host_trim3 d_host_trim2 d_host_trim1 d_host_trim0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
* The logic's outputs follow its clock by 120 ns, longer than the 100 ns longest time step, so
* the co-simulation never cuts back a step that ngspice has accepted; a cut step could land
* before Icarus's time and void the run ("time reversal" in the Icarus shim).
acal [d_clk d_rst_n d_bias_ok d_cmp d_host_rst d_host_gsw d_host_inj
+ d_host_trim_en d_host_trim4 d_host_trim3 d_host_trim2 d_host_trim1 d_host_trim0]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rst d_gsw d_inj d_caz d_cclk d_boost d_cal_done d_cal_sat] cal
.model cal d_cosim simulation="ivlng" delay=120n sim_args=["$ROOT/build/rtl/cinta_cal.vvp"]
adac [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rst d_gsw d_inj d_caz d_cclk d_boost d_cal_done d_cal_sat]
+ [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_rst logic_gsw logic_inj logic_caz logic_cclk
+ logic_boost logic_cal_done logic_cal_sat] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* logic port cells
Xports vdd vss logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0
+ logic_rst logic_gsw logic_inj logic_caz logic_cclk logic_boost logic_cal_done
+ trim4 trim3 trim2 trim1 trim0 rst gsw inj caz cclk boost cal_done
+ cmp bias_ok logic_cmp logic_bias_ok cal_ports
Xcal_sat logic_cal_sat vss vss vdd vdd cal_sat sky130_fd_sc_hd__clkdlybuf4s15_1
Ccal_done cal_done 0 5f
Ccal_sat cal_sat 0 5f

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam test_charge={cinj_design*(inj_hi_level-inj_lo_level)}
.csparam photo_charge={photo_current*26u}
.csparam electron={electron_charge}

.control
set num_threads=1
set filetype=ascii
save v(out) v(col) v(cal_done) i(vsup) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 645u 0 100n
write channel.raw v(out) v(col) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* calibration
meas tran cal_done_s when v(cal_done)=vhalf rise=1
let cal_done_us = cal_done_s*1e6
meas tran t4 find v(trim4) at=450u
meas tran t3 find v(trim3) at=450u
meas tran t2 find v(trim2) at=450u
meas tran t1 find v(trim1) at=450u
meas tran t0 find v(trim0) at=450u
let trim_code = 16*(t4 gt vhalf) + 8*(t3 gt vhalf) + 4*(t2 gt vhalf) + 2*(t1 gt vhalf) + (t0 gt vhalf)

* test charge through CDS
meas tran out_reset_on find v(out) at=463.9u
meas tran out_reset find v(out) at=473.9u
meas tran test_reset find v(col) at=475.5u
meas tran test_signal find v(col) at=541.5u
let pedestal_mv = (out_reset - out_reset_on)*1e3
let test_step_v = test_signal - test_reset
let test_gain_uv_e = test_step_v*electron/test_charge*1e6

* photodiode charge through CDS
meas tran photo_reset find v(col) at=565.5u
meas tran photo_signal find v(col) at=641.5u
let photo_step_v = photo_signal - photo_reset
let photo_gain_uv_e = photo_step_v*electron/photo_charge*1e6

* power while integrating
meas tran supply_current avg i(vsup) from=568u to=639u
let power_uw = -supply_current*vsupply*1e6

print cal_done_us trim_code pedestal_mv test_step_v test_gain_uv_e photo_step_v photo_gain_uv_e power_uw
.endc
.end
