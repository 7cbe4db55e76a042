CINTA trim range, law and settling: high-gain test-charge steps at codes 0, 31 and the code nearest 30 uV/e-, AC gain at every code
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
+ rst gsw inj caz cclk trim4 trim3 trim2 trim1 trim0 cmp bias_ok boost cinta_core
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
.param again2={inj1+hold+4u}
.param inj2={again2+12u+wait}
.csparam inj0={inj0}
.csparam inj1={inj1}
.csparam inj2={inj2}
.csparam hold={hold}

* Code 0 for the first exposure, code 31 for the second and the code nearest the target for the
* third, each changed under reset. The control block sets the third code's bits from the AC law.
Vcode code_src 0 pwl(0 0 {again+5u} 0 {again+5.005u} {vdd})
Vthird third 0 pwl(0 0 {again2+5u} 0 {again2+5.005u} 1)
Vbit4 bit4 0 0
Vbit3 bit3 0 0
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Bcode4 code4_src 0 v = v(code_src) + v(third)*(v(bit4) - v(code_src))
Bcode3 code3_src 0 v = v(code_src) + v(third)*(v(bit3) - v(code_src))
Bcode2 code2_src 0 v = v(code_src) + v(third)*(v(bit2) - v(code_src))
Bcode1 code1_src 0 v = v(code_src) + v(third)*(v(bit1) - v(code_src))
Bcode0 code0_src 0 v = v(code_src) + v(third)*(v(bit0) - v(code_src))
Rtrim4 code4_src trim4 1k
Rtrim3 code3_src trim3 1k
Rtrim2 code2_src trim2 1k
Rtrim1 code1_src trim1 1k
Rtrim0 code0_src trim0 1k

* three exposures: reset, release gsw then rst, inject after the wait
Vrst rst_src 0 pwl(0 {vdd} 64u {vdd} 64.005u 0 {again} 0 {again+5n} {vdd} {again+12u} {vdd} {again+12.005u} 0
+ {again2} 0 {again2+5n} {vdd} {again2+12u} {vdd} {again2+12.005u} 0)
Rrst rst_src rst 1k
Vgsw gsw_src 0 pwl(0 {vdd} 62u {vdd} 62.005u 0 {again} 0 {again+5n} {vdd} {again+10u} {vdd} {again+10.005u} 0
+ {again2} 0 {again2+5n} {vdd} {again2+10u} {vdd} {again2+10.005u} 0)
Rgsw gsw_src gsw 1k
Vinj inj_src 0 pwl(0 0 {inj0} 0 {inj0+5n} {vdd} {again} {vdd} {again+5n} 0 {inj1} 0 {inj1+5n} {vdd}
+ {again2} {vdd} {again2+5n} 0 {inj2} 0 {inj2+5n} {vdd})
Rinj inj_src inj 1k

* comparator held in auto-zero, column switch closed for codes 0 and 31
Vcaz caz_src 0 {vdd}
Rcaz caz_src caz 1k
Vcclk cclk_src 0 0
Rcclk cclk_src cclk 1k
Vsamp samp_src 0 pwl(0 {vdd} {again2} {vdd} {again2+5n} 0)
Rsamp samp_src samp 1k

* The third exposure is in the trial's state: trial load on, column switch open.
Vboost boost_src 0 pwl(0 0 {again2} 0 {again2+5n} {vdd})
Rboost boost_src boost 1k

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

* injector copy on the law copy's input, its plate held at inj_hi, to weigh the test charge
Vlaw_inj_hi law_inj_hi 0 dc {inj_hi_level} ac 0
Vlaw_inj_lo law_inj_lo 0 dc {inj_lo_level}
Xlaw_inj vdd_law vss law_in vss law_inj_lo law_inj_hi cinta_injector
.csparam supply={vdd}
.csparam electron={electron_charge}
.csparam cinj_design={cinj_design}

.control
set num_threads=1
set filetype=ascii
save v(out) v(law_out) v(law_inj_hi) i(vlaw_in)

* weigh the injector: the calibration aims at the test step, so the nearest code is by the test gain
setplot const
let freq = 10e3
alter @vlaw_out[acmag] = 0
alter @vlaw_inj_hi[acmag] = 1
ac lin 1 $&freq $&freq
let cinj = imag(i(vlaw_in)/v(law_inj_hi))/(2*pi*freq)
echo "cinj $&cinj" > injector.txt
echo "cinj_design $&cinj_design" >> injector.txt
set law_plot = $curplot
setplot const
let cinj_ratio = {$law_plot}.cinj/cinj_design
alter @vlaw_out[acmag] = 1
alter @vlaw_inj_hi[acmag] = 0

* step the law copy through every code
* Each AC plot is left behind, so the loop counter and the nearest code live in the const plot.
let code = 0
let nearest = 0
let nearest_error = 1e3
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
  set law_plot = $curplot
  setplot const
  let gain_error = abs(cinj_ratio*electron/{$law_plot}.cf_eff*1e6 - 30)
  if gain_error < nearest_error
    let nearest = code
    let nearest_error = gain_error
  end
  let code = code + 1
end
echo "wrote trim_law.txt for 32 codes and injector.txt, nearest code by the test gain $&nearest"

* set the third exposure's bits
alter vbit4 dc = supply*(floor(nearest/16))
alter vbit3 dc = supply*(floor(nearest/8) - 2*floor(nearest/16))
alter vbit2 dc = supply*(floor(nearest/4) - 2*floor(nearest/8))
alter vbit1 dc = supply*(floor(nearest/2) - 2*floor(nearest/4))
alter vbit0 dc = supply*(nearest - 2*floor(nearest/2))

* The law copy's inductor is cut to 1 uH for the transient, because at ff_cold its 5e12 H
* stalls the timestep on the copy's nodes.
alter llaw = 1u
let tstop = inj2 + hold + 2u
tran 20n $&tstop 0 100n
echo "simulated three exposures"

* write the waveform and the test charge, with each step's baseline, sample and injection times
let before0 = inj0 - 0.5u
let sample0 = inj0 + hold - 0.5u
let before1 = inj1 - 0.5u
let sample1 = inj1 + hold - 0.5u
let before2 = inj2 - 0.5u
let sample2 = inj2 + hold - 0.5u
write out.raw v(out)
echo "# test_charge in C, then name before_s sample_s inject_s" > exposures.txt
echo "test_charge $&test_charge" >> exposures.txt
echo "code0 $&before0 $&sample0 $&inj0" >> exposures.txt
echo "code31 $&before1 $&sample1 $&inj1" >> exposures.txt
echo "nearest$&nearest $&before2 $&sample2 $&inj2" >> exposures.txt
echo "wrote out.raw and exposures.txt"
.endc
.end
