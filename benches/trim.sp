CINTA trim range: high-gain test-charge step at codes 0 and 31
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice

* supply, settled before the first exposure
Vsup vdd 0 pwl(0 0 10u {vdd})
Vgnd vss 0 0

* bench levels
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels

* channel
Xdut vdd vss vref in out vcm ref_lo ref_hi inj_lo inj_hi
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok cinta_core
Xpd in vss photodiode
Xcol vdd vss out samp col column

* Code 0 for the first exposure, code 31 for the second, changed under reset.
Vcode code_src 0 pwl(0 0 105u 0 105.005u {vdd})
Rtrim4 code_src trim4 1k
Rtrim3 code_src trim3 1k
Rtrim2 code_src trim2 1k
Rtrim1 code_src trim1 1k
Rtrim0 code_src trim0 1k

* two exposures: reset, release gsw then rst, inject 16 us later
Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0 100u 0 100.005u {vdd} 114u {vdd} 114.005u 0)
Rrst rst_src rst 1k
Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0 100u 0 100.005u {vdd} 112u {vdd} 112.005u 0)
Rgsw gsw_src gsw 1k
Vinj inj_src 0 pwl(0 0 76u 0 76.005u {vdd} 100u {vdd} 100.005u 0 126u 0 126.005u {vdd})
Rinj inj_src inj 1k

* comparator held in auto-zero, column switch closed
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k
Vsamp samp_src 0 {vdd}
Rsamp samp_src samp 1k

.csparam test_charge={cinj_design*(inj_hi_level-inj_lo_level)}

.control
set num_threads=1
save v(out)
tran 20n 150u

* steps against the test charge
meas tran low_before find v(out) at=75.5u
meas tran low_after find v(out) at=99.5u
meas tran high_before find v(out) at=125.5u
meas tran high_after find v(out) at=149.5u
let code0_step_v = low_after - low_before
let code31_step_v = high_after - high_before
let code0_gain_uv_e = code0_step_v*1.602177e-19/test_charge*1e6
let code31_gain_uv_e = code31_step_v*1.602177e-19/test_charge*1e6
let range_up_pct = (code31_gain_uv_e/30 - 1)*100
let range_down_pct = (1 - code0_gain_uv_e/30)*100

* A step of the wrong sign is no trim range at all
if code0_step_v le 0
  let range_down_pct = -100
end
if code31_step_v le 0
  let range_up_pct = -100
end
print code0_step_v code31_step_v code0_gain_uv_e code31_gain_uv_e range_up_pct range_down_pct
.endc
.end
