CINTA linearity: photocurrent ramps in high gain, then in low gain
.include cells/cinta_core.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include benches/lib/levels.spice
.include benches/lib/trim_code.spice

* ramps that run the output into its rail in 1.6 ms
.param hg_current=5e-12
.param hg_start=76u
.param hg_stop=1676u
.param lg_current=50e-12
.param lg_start=1712u
.param lg_stop=3312u

* supply, settled before the first ramp
Vsup vdd 0 pwl(0 0 10u {vdd})
Vgnd vss 0 0

* bench levels and a mid-range code
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels
Xcode trim4 trim3 trim2 trim1 trim0 trim_code code=16

* channel
Xdut vdd vss vref in out vcm ref_lo ref_hi inj_lo inj_hi
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok boost cinta_core
Xpd in vss photodiode
Xcol vdd vss out samp col column

* photocurrent ramps
Iphoto in vss pwl(0 0 {hg_start} 0 {hg_start+10n} {hg_current} {hg_stop} {hg_current} {hg_stop+10n} 0
+ {lg_start} 0 {lg_start+10n} {lg_current} {lg_stop} {lg_current} {lg_stop+10n} 0)

* high gain, then reset and low gain with gsw held
Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0 1680u 0 1680.005u {vdd} 1700u {vdd} 1700.005u 0)
Rrst rst_src rst 1k
Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0 1680u 0 1680.005u {vdd})
Rgsw gsw_src gsw 1k

* injector and comparator idle, column closed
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

.csparam hg_current={hg_current}
.csparam hg_start={hg_start}
.csparam hg_stop={hg_stop}
.csparam lg_current={lg_current}
.csparam lg_start={lg_start}
.csparam lg_stop={lg_stop}

.control
set num_threads=1
set filetype=ascii
save v(out)
tran 0.5u 3320u
write linearity.raw v(out)
echo hg $&hg_start $&hg_stop $&hg_current > ramps.txt
echo lg $&lg_start $&lg_stop $&lg_current >> ramps.txt
.endc
.end
