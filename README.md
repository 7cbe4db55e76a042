# CINTA

CINTA is one pixel channel of a linear photodiode array for a handheld fluorescence reader, on
SKY130 at 1.8 V. A folded-cascode OTA integrates the photodiode charge on a switched-capacitor
divider feedback: a 50 fF capacitor Cf returns to the input from the mid-node of C1 (50 fF) and
C2 (about 370 fF), acts as 5.34 fF, and gives 30 uV per electron in high gain (3.2 uV per
electron in low gain, Cf alone). At every power-up the channel injects a known test charge, and a
StrongARM comparator and a 5-bit successive-approximation search trim C2 until the output step
matches a reference step. A beta-multiplier bias with start-up feeds the OTA.

```
            vref                                   clk rst_n
             |                                       |   |
  pd --+---[-]                            +--------------------------+
       |   [ OTA  ]---+---- out ------+-->| comparator (AC-coupled)  |--cmp--> cinta_cal (SV)
  Cpd  |   [+]    |   |               |   +--------------------------+        | trim[4:0], rst,
 200fF |          |  C1 50f           |        ref_lo -> ref_hi (step up)    | gsw, inj, caz,
       |          |   |               +--> column sample switch + 2 pF MIM   | cclk, cal_done
       +--Cf 50f--+---X---C2 (250 fF + 5-bit trim of 8 fF units)--vss         |
       |          S_rst (in-out)   S_gsw (X-out, gain and mid-node reset) <--+
       +--Cinj (one unit)--[inj_hi -> inj_lo (step down)]    bias (beta multiplier) --> OTA, bias_ok
```

The datasheet is `doc/datasheet.rst`. The review of the plan is `doc/design_review.rst`, and
the failures met on the way are in `doc/design_notes.rst`.

## Results

Every figure below is from the schematic (made before any block was drawn), made by `make test` on
commit 4260075, run by `.ci/run` in a clean clone with an empty HOME; its `signoff run` ended
in SIGNOFF OPEN. Worst means the worst of the four CI
corners (tt, ss_hot, ss_cold, ff_cold) unless the row names its corners. Read noise is an estimate
from .noise, because ngspice transients carry no device noise.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain against photodiode charge, whole channel from power-up | 28.8 to 31.2 uV/e- | 29.55 uV/e- | tt | met |
| Gain against the test charge, whole channel from power-up | 28.8 to 31.2 uV/e- | 29.54 to 30.24 uV/e- | all | met |
| Bias start-up and latched trim code after the ramp's start | at most 500 us | 423.5 us | all | met |
| Power during integration | at most 11 uW | 7.65 uW | tt | met |
| Calibrated gain error, reference shifted by -9, 0, +9 mV | at most 4% | 1.76% | ss_cold | met |
| Comparator offset as an output step, 3 sigma of 30 | at most 9 mV | 6.96 mV | tt | met |
| Trim range above 30 uV/e- (code 31) | at least 20% | 20.17% | ss_cold | met |
| Trim range below 30 uV/e- (code 0) | at least 20% | 24.72% | ff_cold | met |
| Gain FPN before trim, sigma/mean of 30 | at most 1.5% (stretch 0.7%) | 0.21% | tt | met |
| Read noise with CDS over 1 ms | at most 35 e- (stretch 22 e-) | 33.8 e- | ss_hot | met, stretch missed |
| High-gain linear swing, INL within 1% | at least 0.8 V | 1.035 V | ss_hot | met |
| High-gain INL over 0.8 V | at most 1% FS | 0.50% | ff_cold | met |
| Low-gain linear swing, INL within 1% | at least 0.8 V | 1.115 V | ss_hot | met |
| Low-gain INL over 0.8 V | at most 1% FS | 0.10% | ss_cold | met |
| Phase margin, low gain | at least 55 deg | 88.2 deg | ss_cold | met |
| Phase margin, high gain | at least 55 deg | 90.1 deg | ss_cold | met |
| Phase margin, reset with the sample switch open | at least 55 deg | 55.7 deg | ff_cold | met |
| Bias start-up, 100 us ramp | at most 150 us | 93.0 us | ss_cold | met |
| Bias start-up, 10 ms ramp | at most 10050 us | 9135 us | ss_cold | met |
| High-gain reset pedestal | within 30 mV | 13.3 mV | ff_cold | met |
| Decision noise in a calibration trial, 3 sigma | at most 3.6 mV | 2.52 mV | ff_cold | met |
| Model agreement, logic bench and reset test, logic flow | see `signoff/pending` | not built | | open |

The divider is drawn by `layout/cinta_divider.py` (`make gds`), and the models configuration
now simulates its extracted netlist; the table above was not rerun on it. Its own configuration,
`signoff/cinta_divider.toml`, gives these figures on the extracted layout:

| Figure | Limit | Value | Status |
|---|---|---|---|
| Capacitance on x (Cx) | at most 10 fF | 20.8 fF | open |
| Capacitance from in to out, extracted | at most 0.1 fF | 0.082 fF | met |
| Capacitance from in to out, AC simulation | at most 0.1 fF | 0.082 fF | met at every corner |
| Area | | 2395 um2 | |

DRC in both decks and LVS are clean, and the planted island fault is caught. On the extracted
divider, `signoff sim signoff/cinta.toml trim` gave a trim range of 25.0% above and 26.5% below
30 uV/e- at tt, and 28.5% above and 26.7% below at ff_cold. `signoff sim signoff/cinta.toml noise
--corner ss_hot` read 34.6 e- rms against 35 (33.8 e- on the schematic). No other bench or corner
was run on the extracted divider. The OTA is not drawn yet. The open items, each
with its reason, are listed in `signoff/pending`, which `make test` prints.

## Commands

```
make          # compile the calibration logic and run the channel bench at tt
make test     # pytest, then signoff run on every configuration in signoff/
```

`make bench BENCH=noise CORNER=ss_hot` runs one bench at one corner while you work.

## Tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE and its d_cosim bridge to Icarus Verilog (`ivlng`).
- Icarus Verilog 13 (`iverilog -g2012`).
- The SKY130 PDK under `$PDK_ROOT` (sky130A, combined ngspice models).
- Python 3.11 with numpy and pytest (`requirements.txt`).

`.ci/run` installs the Python packages and runs `make test`.
