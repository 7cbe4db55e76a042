* Fixed trim code from the bench
.subckt trim_code trim4 trim3 trim2 trim1 trim0 code=0
V4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
R4 t4 trim4 1k
V3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
R3 t3 trim3 1k
V2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
R2 t2 trim2 1k
V1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
R1 t1 trim1 1k
V0 t0 0 {vdd*(code - 2*floor(code/2))}
R0 t0 trim0 1k
.ends trim_code
