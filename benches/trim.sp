CINTA trim range and law: high-gain test-charge step at codes 0 and 31, AC gain at every code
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

* exposure timing
* Each step is held 130 us and injected 60 us after the reset release, because the high-gain
* loop settles with a time constant of about 10 us at code 31 and the slow corners. Both the
* pedestal before the step and the step itself must have settled where they are sampled.
.param wait=60u hold=130u
.param inj0={64u+wait}
.param again={inj0+hold+4u}
.param inj1={again+12u+wait}
.csparam inj0={inj0}
.csparam inj1={inj1}
.csparam hold={hold}

* Code 0 for the first exposure, code 31 for the second, changed under reset.
Vcode code_src 0 pwl(0 0 {again+5u} 0 {again+5.005u} {vdd})
Rtrim4 code_src trim4 1k
Rtrim3 code_src trim3 1k
Rtrim2 code_src trim2 1k
Rtrim1 code_src trim1 1k
Rtrim0 code_src trim0 1k

* two exposures: reset, release gsw then rst, inject after the wait
Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0 {again} 0 {again+5n} {vdd} {again+12u} {vdd} {again+12.005u} 0)
Rrst rst_src rst 1k
Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0 {again} 0 {again+5n} {vdd} {again+10u} {vdd} {again+10.005u} 0)
Rgsw gsw_src gsw 1k
Vinj inj_src 0 pwl(0 0 {inj0} 0 {inj0+5n} {vdd} {again} {vdd} {again+5n} 0 {inj1} 0 {inj1+5n} {vdd})
Rinj inj_src inj 1k

* comparator held in auto-zero, column switch closed
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k
Vsamp samp_src 0 {vdd}
Rsamp samp_src samp 1k

.csparam test_charge={cinj_design*(inj_hi_level-inj_lo_level)}

* trim law copy: the divider alone, out driven, in at AC ground
* The inductor gives x the reset level at DC and leaves it free at the 10 kHz test point.
Vsup_law vdd_law 0 {vdd}
Vvref_law vref_law 0 {vref_level}
Vlaw_t4 law_t4 0 0
Vlaw_t3 law_t3 0 0
Vlaw_t2 law_t2 0 0
Vlaw_t1 law_t1 0 0
Vlaw_t0 law_t0 0 0
Xlaw vdd_law vss vref_law law_in law_x law_out vss vss law_t4 law_t3 law_t2 law_t1 law_t0 cinta_divider
Vlaw_in law_in 0 dc {vref_level}
Vlaw_out law_out 0 dc {vref_level} ac 1
Llaw law_out law_x 5e12
.csparam supply={vdd}

.control
set num_threads=1
set filetype=ascii
save v(out) v(law_out) i(vlaw_in)
let tstop = inj1 + hold + 2u

* The law copy's inductor is cut to 1 uH for the transient, because at ff_cold its 5e12 H
* stalls the timestep on the copy's nodes. The law loop puts it back.
alter llaw = 1u
tran 20n $&tstop 0 100n
echo "simulated two exposures"

* write the waveform and the test charge, with each step's baseline and sample times
let before0 = inj0 - 0.5u
let sample0 = inj0 + hold - 0.5u
let before1 = inj1 - 0.5u
let sample1 = inj1 + hold - 0.5u
write out.raw v(out)
echo "# test_charge in C, then name before_s sample_s" > exposures.txt
echo "test_charge $&test_charge" >> exposures.txt
echo "code0 $&before0 $&sample0" >> exposures.txt
echo "code31 $&before1 $&sample1" >> exposures.txt
echo "wrote out.raw and exposures.txt"

* step the law copy through every code
* Each AC plot is left behind, so the loop counter lives in the const plot.
setplot const
alter llaw = 5e12
let freq = 10e3
let code = 0
echo "# code, then Cf_eff in F from out to in with x free" > trim_law.txt
while code < 32
  alter vlaw_t4 dc = supply*(floor(code/16))
  alter vlaw_t3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vlaw_t2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vlaw_t1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vlaw_t0 dc = supply*(code - 2*floor(code/2))
  ac lin 1 $&freq $&freq
  let cf_eff = imag(i(vlaw_in)/v(law_out))/(2*pi*freq)
  echo "$&code $&cf_eff" >> trim_law.txt
  setplot const
  let code = code + 1
end
echo "wrote trim_law.txt for 32 codes"
.endc
.end
