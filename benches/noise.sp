CINTA high-gain read noise: .noise of the integrator, weighted by CDS later
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/trim_code.spice

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* bench levels and a mid-range code
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels
Xcode trim4 trim3 trim2 trim1 trim0 trim_code code=16

* blocks in high gain, integrating onto the closed column with the trial load off
Xota vdd vss vref in out nbias cinta_ota
Xdivider vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider
Xinjector vdd vss in inj inj_lo inj_hi cinta_injector
Xcomparator vdd vss out ref_lo ref_hi vcm caz inj cclk cmp cinta_comparator
Xbias vdd vss nbias bias_ok cinta_bias
Xload vdd vss out boost cinta_load
Xpd in vss photodiode
Xcol vdd vss out samp col column

* The inductors hold the reset operating point while in and x have no DC path of their own.
* They are noiseless, resonate near 1 Hz and are open across the measured band.
Lhold out in 5e12
Lholdx out x 5e12

* photocurrent test input for the conversion gain
Iac in vss dc 0 ac 1

* switch states
Vrst rst_src 0 0
Rrst rst_src rst 1k
Vgsw gsw_src 0 0
Rgsw gsw_src gsw 1k
Vsamp samp_src 0 {vdd}
Rsamp samp_src samp 1k
Vboost boost_src 0 0
Rboost boost_src boost 1k
Vinj inj_src 0 0
Rinj inj_src inj 1k
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k

.csparam vsupply={vdd}

.control
set num_threads=1
set filetype=ascii

* operating point held within 10 mV of the reset level
op
let op_error_mv = abs(v(out) - v(vref))*1e3
print op_error_mv

* conversion gain from the input current
ac dec 20 10 10k
write gain.raw v(col)

* noise at the column, with each generator apart for the flicker share
noise v(col) Iac dec 200 10 100meg 1
setplot noise1
write noise.raw

* decision noise at the comparator input in the trial's state: trial load on, column switch open
alter vboost dc = vsupply
alter vsamp dc = 0
op
let trial_op_error_mv = abs(v(out) - v(vref))*1e3
print trial_op_error_mv
noise v(out) Iac dec 200 10 100meg 1
setplot noise3
write noise_trial.raw
.endc
.end
