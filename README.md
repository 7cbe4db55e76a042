# CINTA

CINTA is one pixel channel of a linear photodiode array for a handheld fluorescence reader, on
SKY130 at 1.8 V. A folded-cascode OTA integrates the photodiode charge on a switched-capacitor
divider feedback: a 50 fF capacitor Cf returns to the input from the mid-node of C1 (50 fF) and
C2 (about 370 fF), acts as 5.34 fF, and gives 30 uV per electron in high gain (3.2 uV per
electron in low gain, Cf alone). At every power-up the channel injects a known test charge, and a
StrongARM comparator and a 5-bit successive-approximation search trim C2 until the output step
matches a reference step. During the trials a 1.2 pF trial load, switched by the logic's boost
output, sets the loop with the column switch open. A beta-multiplier bias with start-up feeds the
OTA. The calibration logic stops its own clock with the kit's clock gate once the code is latched.

```
            vref                                   clk rst_n
             |                                       |   |
  pd --+---[-]                            +--------------------------+
       |   [ OTA  ]---+---- out ------+-->| comparator (AC-coupled)  |--cmp--> cinta_cal (SV)
  Cpd  |   [+]    |   |               |   +--------------------------+        | trim[4:0], rst,
 200fF |          |  C1 50f           |        ref_lo -> ref_hi (step up)    | gsw, inj, caz,
       |          |   |               +--> column sample switch + 2 pF MIM   | cclk, cal_done
       +--Cf 50f--+---X---C2 (233 fF + 5-bit trim of 8 fF units)--vss         |
       |          S_rst (in-out)   S_gsw (X-out, gain and mid-node reset) <--+
       +--Cinj (one unit)--[inj_hi -> inj_lo (step down)]    bias (beta multiplier) --> OTA, bias_ok
```

The datasheet is `doc/datasheet.rst`. The review of the plan is `doc/design_review.rst`, and
the failures met on the way are in `doc/design_notes.rst`.

## Results

Every figure below was made by `make test` on commit 3111c7e, run by `.ci/run` in a clean clone
with an empty HOME in 14 min 31 s on 8 cores. The models configuration (`signoff/cinta.toml`)
ended in SIGNOFF PASS, the OTA's in SIGNOFF PASS and the divider's in SIGNOFF OPEN on its Cx row
alone. Pytest gave 366 passed. The commits after it change documents only. The OTA and the
divider are drawn, and every channel row simulates their extracted netlists (Magic, capacitance
only) with the injector, comparator, bias and trial load on their schematics and the logic's
port cells from the kit's standard-cell netlist: the Source column calls this "extracted". Worst
means the worst of the four CI corners (tt, ss_hot, ss_cold, ff_cold) unless the row names its
corners. Read noise and decision noise are estimates from .noise, because ngspice transients
carry no device noise. `make test` also prints each bench's longest run against its time-out;
in that run the longest was calgain's, 406 s at ss_cold (23% of its 30 minutes), and no run took
more than a third of its time-out (design notes, Bench wall times in CI).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Gain against photodiode charge, whole channel from power-up | 28.8 to 31.2 uV/e- | 29.80 uV/e- | tt | extracted | met |
| Gain against the test charge counted with Cinj at its design value (3.204 fC), whole channel from power-up. Per electron it follows the capacitor corner. | 28.8 to 31.2 uV/e- | 29.64 to 29.97 uV/e- | all | extracted | met |
| Bias start-up and latched trim code after the start of a 100 us supply ramp, rst_n released at its end (a faster ramp is seen to latch a wrong code) | at most 500 us | 425.6 us | all | extracted | met |
| Power during integration, transistors | at most 11 uW | 7.63 uW | tt | extracted | met |
| Power of the routed logic over a 100 us readout frame, clock gated | at most 0.05 uW | 0.031 uW | tt | routed netlist, gate-level activity | met |
| Calibrated gain error, reference shifted by -9, 0, +9 mV | at most 4% | 2.78% | ss_hot | extracted | met |
| Comparator offset as an output step, 3 sigma of 30 | at most 9 mV | 6.96 mV | tt | schematic | met |
| Trim range above 30 uV/e- (code 31) | at least 20% | 29.07% | ss_cold | extracted | met |
| Trim range below 30 uV/e- (code 0) | at least 20% | 24.13% | ff_cold | extracted | met |
| Settling of each trim step, less the leakage ramp | at most 0.1% | 0.0024% | ss_hot | extracted | met |
| Settling of the step at the calibration code to 0.3%, trial's state | at most 45 us | 36.4 us | ss_cold | extracted | met |
| Trim law DNL, AC runs at all 32 codes | within 0.5 LSB | -0.31 LSB | ff_cold | extracted | met |
| Input-referred leakage into in and x, codes 0, 31 and nearest 30 uV/e- | within 41 fA | 12.6 fA | ff_cold at 1.7 V, 70 C | extracted | met |
| Same leakage at the CI corners (stretch) | within 41 fA | -110 fA | ff_cold | extracted | missed, in `signoff/pending` |
| Gain FPN before trim, sigma/mean of 30 | at most 1.5% (stretch 0.7%) | 0.28% | tt | extracted | met, stretch met |
| Read noise with CDS over 1 ms | at most 35 e- (stretch 22 e-) | 34.12 e- | ss_hot | extracted, .noise estimate | met, stretch missed |
| High-gain linear swing, INL within 1% | at least 0.8 V | 1.04 V | ss_hot | extracted | met |
| High-gain INL over 0.8 V | at most 1% FS | 0.84% | ss_hot | extracted | met |
| High-gain INL over 0.8 V at ff, 1.7 V and 70 C | at most 1% FS | 0.96% | ff_cold at 1.7 V, 70 C | extracted | met |
| Low-gain linear swing, INL within 1% | at least 0.8 V | 1.11 V | ss_hot | extracted | met |
| Low-gain INL over 0.8 V | at most 1% FS | 0.11% | ss_cold | extracted | met |
| Phase margin, low gain | at least 55 deg | 88.1 deg | ff_cold | extracted | met |
| Phase margin, high gain | at least 55 deg | 90.2 deg | ss_cold | extracted | met |
| Phase margin, reset with the sample switch open | at least 55 deg | 61.8 deg | ff_cold | extracted | met |
| Phase margin, trial's high gain and trial's reset (trial load on, column open) | at least 55 deg | 90.1 deg, 73.4 deg | ss_cold, ff_cold | extracted | met |
| Bias start-up, 100 us ramp | at most 150 us | 93.0 us | ss_cold | schematic | met |
| Bias start-up, 10 ms ramp | at most 10050 us | 9135 us | ss_cold | schematic | met |
| High-gain reset pedestal | within 30 mV | -15.8 mV | ff_cold | extracted | met |
| Decision noise in a calibration trial, 3 sigma, trial's state | at most 3.6 mV | 2.98 mV | ff_cold | extracted, .noise estimate | met |
| Model's gain against the test charge, against one transistor exposure at code 16 | at most 3% | 0.037% | ff_cold | model and extracted | met |
| Model's gain at codes 0 and 31 against transistor exposures | at most 1% | 0.078% | ff_cold | model and extracted | met |
| Logic bench failures, 496 cases around the model | 0 | 0 | RTL, Icarus | model | met |
| Outputs unknown after reset | 0 | 0 | RTL, Icarus | RTL | met |
| Outputs unknown after reset, routed netlist | 0 | 0 | kit cell models, Icarus | routed netlist | met |
| Worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 ns | 797.92 ns | sky130hd | routed layout (OpenROAD) | met |
| Worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 ns | 0.097 ns | sky130hd | routed layout (OpenROAD) | met |
| Detailed-route DRC, antenna and unrouted nets | 0 | 0 | sky130hd | routed layout (OpenROAD) | met |

The operating-point rows of the noise and stability benches (each within 0.03 mV of the reset
level against 10 mV) are met and not listed. The routed logic takes 3.19 uW during the search and
would take 2.96 uW in integration with its clock left running (flow bench). The logic bench's
generator reaches all 32 codes at every corner and lists no unreachable code.

The five planted faults of the models configuration are caught: `bias_startup_open` (the bias
start-up device left unconnected, fails the 100 us start-up row), `injector_unit_size` (Cinj drawn
1.98 um wide, fails the model agreement at 4.0 to 4.4%), `cal_keep_on_exceed` (the calibration
decision inverted, 1968 logic bench failures), `cal_caz_after_inj` (caz released one cycle after
inj, 992 failures) and `clock_gate_enable_held` (the clock gate's enable tied high, 2.95 uW
against the 0.05 uW row).

The drawn blocks have configurations of their own, judged on their extracted layouts in the
same run. DRC is clean in the KLayout and Magic decks and LVS matches for both. Neither deck
reports the kit's rule licon.15 (npc 0.1 um beyond every poly contact) on these layouts, so
`tests/test_layout_npc.py` reads it from both drawn GDS files, and both meet it.

| Block and row | Limit | Figure | Status |
|---|---|---|---|
| OTA open-loop DC gain over 0.45 to 1.25 V | at least 72 dB | 76.8 dB (ss_hot) | met |
| Divider capacitance on x (Cx) | at most 10 fF | 23.03 fF | missed, out of reach after five layouts, in `signoff/pending` |
| Divider capacitance from in to out, extracted | at most 0.1 fF | 0.066 fF | met |
| Divider capacitance from in to out, AC run | at most 0.1 fF | 0.066 fF (all corners) | met |
| Planted layout fault (`tests/faults/divider_island_short.patch`) | caught by LVS | caught | met |
| Area of the OTA, of the divider | | 21893 um2, 2410 um2 | |

Cx misses its budget because Magic extracts each met4 link between x's top plates at about
0.37 fF and each via3 pad on a top plate as coupling to that unit's own bottom plate (about
7 fF of the 23 fF). The trim rows that the budget protects are met with at least 24.1% below and
29.1% above 30 uV/e-. The layouts tried are recorded in `doc/records/cx/` and
`doc/design_notes.rst`.

The records too long for CI are made by `make records` and committed: the model's parameters at
each corner (`model/corner_params.csv`), FPN, calibration and dynamic range over 10,000 model
channels and the trim law at each corner (`doc/records/`), and the datasheet's curves
(`doc/plots/`). They were not rerun after the trial load, the new trial phases and the port
cells were added. `make fpn-calibrated` calibrated 24 mismatch samples of the whole channel at tt and
ss_hot on commit b06ebc5 (gain FPN 0.68% and 0.82%; the 0.7% aim is missed at ss_hot and stands
in `signoff/pending`), before the trial's state and phases changed, and was not rerun. The
crossings outside CI (`make crossings`) were run once on the circuits and layouts of commit
aef6f46 and were not rerun with the trial load, the new trial phases or the port cells. Their
figures are in `doc/design_notes.rst`. The ends of the 0.98 to 1.02 MHz clock range were run
outside CI with the calgain deck (design notes, Clock range). The open items, each with its
reason, are listed in `signoff/pending`, which `make test` prints.

## Commands

```
make            # compile the calibration logic, draw the layouts, run the channel bench at tt
make test       # pytest, then signoff run on every configuration in signoff/
make logic      # the logic testbench and reset test around the channel model
make flow       # the calibration logic through the kit's OpenROAD flow, its gate-level reset test and power
make records    # block-run parameters of the model, records over channels and the datasheet curves
make fpn-calibrated  # 24 mismatch samples of the whole channel at tt and ss_hot, each calibrated by the logic
make crossings  # each block's shortest bench at the crossing corners, outside CI
make plots      # the layout pictures of the datasheet
```

`make bench BENCH=noise CORNER=ss_hot` runs one bench at one corner while you work.
`make records` takes about a quarter of an hour on 8 cores. Its results are committed in
`doc/records/`, `doc/plots/` and `model/corner_params.csv`, which the logic bench reads.

## Tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE and its d_cosim bridge to Icarus Verilog (`ivlng`).
- Icarus Verilog 13 (`iverilog -g2012`).
- The SKY130 PDK under `$PDK_ROOT` (sky130A, combined ngspice models, Magic and KLayout
  technology files, the sky130_fd_sc_hd library).
- Magic and Netgen, which `signoff` runs for extraction, DRC and LVS, and KLayout for the second
  DRC deck.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys, for the calibration logic.
- Python 3.11 with numpy, pytest, the klayout module, which draws the layouts, and matplotlib,
  which draws the records and curves (`requirements.txt`).
- GNU patch, which applies the planted layout fault of `tests/test_layout_npc.py` to a copy.

`.ci/run` installs make, patch and the Python packages, and runs `make test`.
