CINTA dark leakage: divider and injector held at the reset level, at every trim code
.include cells/cinta_divider.spice
.include cells/cinta_injector.spice
.include benches/lib/levels.spice

* The photodiode is left out, so its own dark current does not count. The OTA is left out
* too, because its input is a gate and adds no leakage to in.

* supply and levels
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vvref vref 0 {vref_level}
Vinjhi inj_hi 0 {inj_hi_level}
Vinjlo inj_lo 0 {inj_lo_level}

* switches open, injector resting on inj_hi
Vrst rst 0 0
Vgsw gsw 0 0
Vinj inj 0 0

* trim code, set by the control loop
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* leakage copy: in, x and out held at the reset level
* x carries the AC drive, so the same copy gives the referral to the input.
Xdivider vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider
Xinjector vdd vss in inj inj_lo inj_hi cinta_injector
Vin in 0 dc {vref_level}
Vx x 0 dc {vref_level} ac 1
Vout out 0 dc {vref_level}

* gain copy: out driven, in at AC ground, x held at its level through the inductor
Xgain vdd vss vref gain_in gain_x gain_out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider
Vgain_in gain_in 0 dc {vref_level}
Vgain_out gain_out 0 dc {vref_level} ac 1
Lgain gain_out gain_x 5e12

.csparam supply={vdd}

.control
set num_threads=1

* read the held currents and the AC capacitances at every code
* ngspice gives a source's current from its + node through the source, so the current
* that leaves the held node into the circuit is -i(V). The DC currents are kept as strings,
* because each analysis opens a plot of its own.
setplot const
let freq = 10e3
let code = 0
echo "# code, then Cf_eff in F, x-to-in and total capacitance at x in F, leakage into in and x in A" > dark.txt
while code < 32
  alter vtrim4 dc = supply*(floor(code/16))
  alter vtrim3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vtrim2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vtrim1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vtrim0 dc = supply*(code - 2*floor(code/2))
  op
  let leak_in = -i(vin)
  let leak_x = -i(vx)
  set leak_in_a = "$&leak_in"
  set leak_x_a = "$&leak_x"
  ac lin 1 $&freq $&freq
  let cf_eff = imag(i(vgain_in)/v(gain_out))/(2*pi*freq)
  let c_x_in = imag(i(vin)/v(x))/(2*pi*freq)
  let c_x = imag(-i(vx)/v(x))/(2*pi*freq)
  echo "$&code $&cf_eff $&c_x_in $&c_x $leak_in_a $leak_x_a" >> dark.txt
  setplot const
  let code = code + 1
end
echo "wrote dark.txt for 32 codes"
.endc
.end
