CINTA exposure: one high-gain test-charge step at a fixed trim code
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/trim_code.spice

.param code=16

* supply, settled before the exposure
Vsup vdd 0 pwl(0 0 10u {vdd})
Vgnd vss 0 0

* bench levels and the code under test
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels
Xcode trim4 trim3 trim2 trim1 trim0 trim_code code={code}

* channel
Xdut vdd vss vref in out vcm ref_lo ref_hi inj_lo inj_hi
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok boost cinta_core
Xpd in vss photodiode
Xcol vdd vss out samp col column

* exposure timing as in the trim bench
.param wait=60u hold=130u
.param inj0={64u+wait}
.csparam inj0={inj0}
.csparam hold={hold}
.csparam code={code}

* reset, release gsw then rst, inject after the wait
Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0)
Rrst rst_src rst 1k
Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0)
Rgsw gsw_src gsw 1k
Vinj inj_src 0 pwl(0 0 {inj0} 0 {inj0+5n} {vdd})
Rinj inj_src inj 1k

* comparator held in auto-zero, column switch closed
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k
Vsamp samp_src 0 {vdd}
Rsamp samp_src samp 1k

* integration state: trial load off
Vboost boost_src 0 0
Rboost boost_src boost 1k

.csparam test_charge={cinj_design*(inj_hi_level-inj_lo_level)}

.control
set num_threads=1
set filetype=ascii
save v(out)
let tstop = inj0 + hold + 2u
tran 20n $&tstop 0 100n
echo "simulated one exposure at code $&code"

* write the waveform and the test charge with the step's baseline and sample times
let before = inj0 - 0.5u
let sample = inj0 + hold - 0.5u
write out.raw v(out)
echo "# test_charge in C, then name before_s sample_s" > exposures.txt
echo "test_charge $&test_charge" >> exposures.txt
echo "code $&before $&sample" >> exposures.txt
.endc
.end
