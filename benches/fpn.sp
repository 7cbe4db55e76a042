CINTA gain FPN: high-gain gain against photodiode charge at a fixed code
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/trim_code.spice

.param photo_current=100e-12

* supply, settled before the exposure
Vsup vdd 0 pwl(0 0 10u {vdd})
Vgnd vss 0 0

* bench levels and the untrimmed code (56 units against the 56.2 target)
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels
Xcode trim4 trim3 trim2 trim1 trim0 trim_code code=16

* channel
Xdut vdd vss vref in out vcm ref_lo ref_hi inj_lo inj_hi
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok boost cinta_core
Xpd in vss photodiode
Xcol vdd vss out samp col column

* one exposure, 2.6 fC
Iphoto in vss pwl(0 0 76u 0 76.01u {photo_current} 102u {photo_current} 102.01u 0)
Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0)
Rrst rst_src rst 1k
Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0)
Rgsw gsw_src gsw 1k

* injector, comparator and column idle
Vinj inj_src 0 0
Rinj inj_src inj 1k
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k
Vsamp samp_src 0 {vdd}
Rsamp samp_src samp 1k

* integration state: trial load off
Vboost boost_src 0 0
Rboost boost_src boost 1k

.csparam photo_charge={photo_current*26u}
.csparam electron={electron_charge}

.control
set num_threads=1
save v(out)
* The high-gain loop settles with a time constant of up to 10 us, so the signal is read
* 100 us after the exposure ends.
tran 20n 203u 0 100n
meas tran before find v(out) at=75.5u
meas tran after find v(out) at=202u
let hg_step_v = after - before
let hg_gain_uv_e = hg_step_v*electron/photo_charge*1e6
print hg_step_v hg_gain_uv_e
.endc
.end
