* CINTA bias start-up bench
.include cells/cinta_bias.spice

.param tramp=100u

* ramp the supply through a source impedance
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 10

Xbias vdd 0 nbias bias_ok cinta_bias

* load nbias with OTA mirror gates, about 100 fF
XMLOAD1 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOAD2 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOAD3 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load bias_ok like a logic input
Cok bias_ok 0 5f

.csparam vhalf={vdd/2}

.control
set num_threads=1
option noinit
save v(bias_ok) i(vsupply) @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[id]

* run the 100 us ramp
echo "bias: 100 us supply ramp"
tran 0.5u 300u

* A bias_ok that never rises keeps the 1 s placeholder, which fails every limit.
let ok_fast_s = 1
meas tran ok_fast_s when v(bias_ok)=vhalf rise=1
let ok_fast_us = ok_fast_s*1e6

* take the reference current and the cell's supply current at the end
let iref_na = 1e9*@m.xbias.xmnref.msky130_fd_pr__nfet_01v8[id][length(time) - 1]
let idd_ua = -1e6*mean(i(vsupply)[length(time) - 20, length(time) - 1])
print ok_fast_us iref_na idd_ua

* run the 10 ms ramp
echo "bias: 10 ms supply ramp"
alterparam tramp=10m
reset
tran 10u 11m
let ok_slow_s = 1
meas tran ok_slow_s when v(bias_ok)=vhalf rise=1
let ok_slow_us = ok_slow_s*1e6
print ok_slow_us
.endc
.end
