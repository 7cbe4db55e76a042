CINTA OTA open loop: DC gain over the output span, transconductance, supply current, unity-gain frequency
.include cells/cinta_ota.spice

Vsup vdd 0 {vdd}
Vsup_ref vdd_ref 0 {vdd}
Vsup_gm vdd_gm 0 {vdd}
Vinp inp 0 0.45

* nbias stand-in, kept on its own supply so that idd is the OTA alone
Iref vdd_ref nbias 200n
XMREF nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each copy holds its output at one level through a servo whose 1e9 s pole keeps the loop open
* above 1 uHz. The AC test signal rides on the servo output into inn.
.subckt servo out inn level=0.45
Rfilt out filt 1e12 noisy=0
Cfilt filt 0 1m
Eservo fb 0 value={v(filt) - level + 0.45}
Vac inn fb dc 0 ac 1
.ends servo

* gain and unity-gain frequency at the reset level, column and divider load
Xota vdd 0 inp inn out nbias cinta_ota
Xservo out inn servo level=0.45
Rsw out col 10k
Ccol col 0 2p
Cload out 0 0.35p

* gain across the output span
Xota2 vdd_gm 0 inp inn2 out2 nbias cinta_ota
Xservo2 out2 inn2 servo level=0.65
Xota3 vdd_gm 0 inp inn3 out3 nbias cinta_ota
Xservo3 out3 inn3 servo level=0.85
Xota4 vdd_gm 0 inp inn4 out4 nbias cinta_ota
Xservo4 out4 inn4 servo level=1.05
Xota5 vdd_gm 0 inp inn5 out5 nbias cinta_ota
Xservo5 out5 inn5 servo level=1.25

* transconductance into an AC short at the reset level
Xota6 vdd_gm 0 inp inn6 out6 nbias cinta_ota
Xservo6 out6 inn6 servo level=0.45
Cshort out6 sense 1
Vsense sense 0 0

.control
set num_threads=1

* take supply current from a transient
tran 0.1u 20u
meas tran idd_avg avg i(vsup) from=10u to=20u
let idd_ua = -idd_avg*1e6
print idd_ua

* gain, transconductance and unity-gain frequency
ac dec 20 1 100meg
let gain_045 = db(v(out)/v(inn))
let gain_065 = db(v(out2)/v(inn2))
let gain_085 = db(v(out3)/v(inn3))
let gain_105 = db(v(out4)/v(inn4))
let gain_125 = db(v(out5)/v(inn5))
let g045 = gain_045[0]
let g065 = gain_065[0]
let g085 = gain_085[0]
let g105 = gain_105[0]
let g125 = gain_125[0]
echo "gain at 0.45 0.65 0.85 1.05 1.25 V: $&g045 $&g065 $&g085 $&g105 $&g125 dB"
compose gains values $&g045 $&g065 $&g085 $&g105 $&g125
let dc_gain_db = vecmin(gains)
print dc_gain_db
let gm_us = mag(i(vsense)[0]/v(inn6)[0])*1e6
print gm_us
meas ac ugf_hz when gain_045=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
