* CINTA comparator trip point over 33 trials
.include cells/cinta_comparator.spice
.include benches/lib/levels.spice

* trial timing and the output's rest level, the reset level plus a 20 mV pedestal
.param trial=8u caz_off=2u step_on=3u clk_on=5u step_off=7.5u
.param sig_rest={vref_level+0.02}
.csparam trial={trial}
.csparam clk_on={clk_on}

* supply and the channel's bench levels
Vdd vdd 0 {vdd}
Xlevels vref vcm ref_lo ref_hi inj_lo inj_hi levels

* signal step, ref_step plus d_k with d_k from -16 mV to +16 mV in 1 mV steps
Vshape shape 0 PULSE(0 1 {step_on} 50n 50n {step_off-step_on-50n} {trial})
Bsig sig_src 0 V = {sig_rest} + v(shape)*({ref_step} + 1m*(floor(time/{trial}) - 16))
Rsig sig_src sig 1k

* control inputs
Vcaz caz_src 0 PULSE({vdd} 0 {caz_off} 5n 5n {step_off-caz_off-0.5u} {trial})
Rcaz caz_src caz 1k
Vinj inj_src 0 PULSE(0 {vdd} {step_on} 5n 5n {step_off-step_on} {trial})
Rinj inj_src inj 1k
Vclk clk_src 0 PULSE(0 {vdd} {clk_on} 5n 5n 1u {trial})
Rclk clk_src cclk 1k

Xdut vdd 0 sig ref_lo ref_hi vcm caz inj cclk cmp cinta_comparator
Cload cmp 0 5f

* Start with the output latch cleared, because its operating point is metastable.
.ic v(xdut.q)=0

* Tighten the tolerances, because the defaults let latches flip and floating nodes
* reach nonphysical levels at the clock edges. Gear integration, because one mismatch
* sample stopped on a too-small timestep under the trapezoidal rule.
.option reltol=1e-4 trtol=1 method=gear

.control
set num_threads=1
save v(cmp)

* run the trials
let tstop = 33*trial
tran 5n $&tstop
echo "simulated 33 trials"

* write the decisions
* trials.txt: a header line starting with #, then one row per trial with d_k in mV and the decision (1 when the signal step exceeds the reference step)
echo "# d_mv decision" > trials.txt
let k = 0
while k < 33
  let start = k*trial + clk_on + 1.2u
  let stop = k*trial + clk_on + 1.9u
  let window = (time ge start) * (time le stop)
  let high = vecmax(v(cmp)*window)
  let decision = high gt 0.9
  let d_mv = k - 16
  echo "$&d_mv $&decision" >> trials.txt
  let k = k + 1
end
echo "wrote trials.txt"
.endc

.end
