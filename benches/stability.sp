CINTA loop stability by a Tian probe at the OTA output: low gain, high gain, reset, and the trial's high gain and reset
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/trim_code.spice

.param rst_level=0
.param gsw_level=1
.param samp_level=1
.param boost_level=0
.param vprobe=1
.param iprobe=0

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* bench levels and a mid-range code
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels
Xcode trim4 trim3 trim2 trim1 trim0 trim_code code=16

* blocks, with the loop opened between the OTA and everything it drives
Xota vdd vss vref in out_ota nbias cinta_ota
Xdivider vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider
Xinjector vdd vss in inj inj_lo inj_hi cinta_injector
Xcomparator vdd vss out ref_lo ref_hi vcm caz inj cclk cmp cinta_comparator
Xbias vdd vss nbias bias_ok cinta_bias
Xload vdd vss out boost cinta_load
Xpd in vss photodiode
Xcol vdd vss out samp col column

* Tian probe
Vprobe out_ota out dc 0 ac {vprobe}
Iprobe 0 out dc 0 ac {iprobe}

* The inductors hold the reset operating point while in and x have no DC path of their own.
* They resonate near 1 Hz and are open across the measured band.
Lhold out in 5e12
Lholdx out x 5e12

* switch states
Vrst rst_src 0 {rst_level*vdd}
Rrst rst_src rst 1k
Vgsw gsw_src 0 {gsw_level*vdd}
Rgsw gsw_src gsw 1k
Vsamp samp_src 0 {samp_level*vdd}
Rsamp samp_src samp 1k
Vboost boost_src 0 {boost_level*vdd}
Rboost boost_src boost 1k

* injector and comparator idle
Vinj inj_src 0 0
Rinj inj_src inj 1k
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k

.control
set num_threads=1

* low gain: gsw closed, rst open, column closed
op
let lg_op_error_mv = (v(out) - v(vref))*1e3
print lg_op_error_mv
ac dec 20 100 1g
let tv = -v(out_ota)/v(out)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 100 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac lg_ugf_hz when loop_db=0 fall=1
meas ac lg_phase find loop_deg when loop_db=0 fall=1
let lg_pm_deg = 180 + lg_phase
print lg_pm_deg

* high gain: gsw open
alterparam gsw_level=0
alterparam vprobe=1
alterparam iprobe=0
reset
op
let hg_op_error_mv = (v(out) - v(vref))*1e3
print hg_op_error_mv
ac dec 20 100 1g
let tv = -v(out_ota)/v(out)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 100 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac hg_ugf_hz when loop_db=0 fall=1
meas ac hg_phase find loop_deg when loop_db=0 fall=1
let hg_pm_deg = 180 + hg_phase
print hg_pm_deg

* reset: rst and gsw closed, column open
alterparam rst_level=1
alterparam gsw_level=1
alterparam samp_level=0
alterparam vprobe=1
alterparam iprobe=0
reset
ac dec 20 100 1g
let tv = -v(out_ota)/v(out)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 100 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac reset_ugf_hz when loop_db=0 fall=1
meas ac reset_phase find loop_deg when loop_db=0 fall=1
let reset_pm_deg = 180 + reset_phase
print reset_pm_deg

* trial high gain: trial load on, column open
alterparam rst_level=0
alterparam gsw_level=0
alterparam samp_level=0
alterparam boost_level=1
alterparam vprobe=1
alterparam iprobe=0
reset
op
let trial_op_error_mv = (v(out) - v(vref))*1e3
print trial_op_error_mv
ac dec 20 100 1g
let tv = -v(out_ota)/v(out)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 100 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac trial_ugf_hz when loop_db=0 fall=1
meas ac trial_phase find loop_deg when loop_db=0 fall=1
let trial_pm_deg = 180 + trial_phase
print trial_pm_deg

* trial reset: rst and gsw closed, trial load on, column open
alterparam rst_level=1
alterparam gsw_level=1
alterparam vprobe=1
alterparam iprobe=0
reset
ac dec 20 100 1g
let tv = -v(out_ota)/v(out)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 100 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac trial_reset_ugf_hz when loop_db=0 fall=1
meas ac trial_reset_phase find loop_deg when loop_db=0 fall=1
let trial_reset_pm_deg = 180 + trial_reset_phase
print trial_reset_pm_deg

.endc
.end
