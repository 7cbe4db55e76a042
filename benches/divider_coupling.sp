CINTA divider: in-to-out coupling with every switch open and x held at AC ground
.include cells/cinta_divider.spice

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* reset and gain switches open, trim code 0
Vrst rst 0 0
Vgsw gsw 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* in driven at the reset level, x and out held at AC ground through their ports
Vin in 0 dc 0.45 ac 1
Vx x 0 0.45
Vout out 0 0.9
Vvref vref 0 0.45

Xdut vdd vss vref in x out rst gsw trim4 trim3 trim2 trim1 trim0 cinta_divider

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_io_sim_ff = abs(imag(i(vout)))/(2*pi*1e6)*1e15
print c_io_sim_ff
.endc
.end
