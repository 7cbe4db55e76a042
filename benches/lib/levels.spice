* Bench reference levels
.param vref_level=0.45
.param inj_hi_level=0.9
.param inj_lo_level=0.515
.param cinj_design=8.3232e-15
.param ref_lo_level=0.5
.param ref_step=0.60536
.param electron_charge=1.602176634e-19

* Each level reaches the channel through 1 kOhm, as from a shared reference buffer.
* The resistors are noiseless because the reader's reference noise is not the channel's read noise.
.subckt levels vref vcm ref_lo ref_hi inj_lo inj_hi ref_shift=0
Vvref vref_src 0 {vref_level}
Rvref vref_src vref 1k noisy=0
Vvcm vcm_src 0 {vref_level}
Rvcm vcm_src vcm 1k noisy=0
Vreflo reflo_src 0 {ref_lo_level}
Rreflo reflo_src ref_lo 1k noisy=0
Vrefhi refhi_src 0 {ref_lo_level+ref_step+ref_shift}
Rrefhi refhi_src ref_hi 1k noisy=0
Vinjhi injhi_src 0 {inj_hi_level}
Rinjhi injhi_src inj_hi 1k noisy=0
Vinjlo injlo_src 0 {inj_lo_level}
Rinjlo injlo_src inj_lo 1k noisy=0
.ends levels
