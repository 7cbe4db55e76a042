CINTA pixel channel
===================

CINTA is one channel of a linear photodiode array for a handheld fluorescence reader, on SKY130
at 1.8 V (1.7 to 1.9 V) and 0 to 70 C. A folded-cascode OTA integrates the photodiode charge on a
switched-capacitor divider. The 50 fF feedback capacitor Cf returns to the input from the
mid-node x of C1 (50 fF) and C2 (about 370 fF), so it acts as Cf·C1/(C1+C2+Cf), near 5.34 fF, and
the channel converts 30 uV per electron in high gain. In low gain the gain switch shorts x to the
output, and Cf alone gives 3.2 uV per electron. The technique follows the switched-capacitor
voltage divider feedback of Fowler, Balicki, How and Godfrey, "Low FPN High Gain Capacitive
Transimpedance Amplifier for Low Noise CMOS Image Sensors", section 2.1.

At every power-up the channel trims C2 itself. The calibration logic injects a known test charge
(one 8.3 fF unit stepped by 0.385 V), a StrongARM comparator judges the output step against a
reference step, and a 5-bit successive-approximation search sets the trim code. A beta-multiplier
bias with start-up feeds the OTA. Every capacitor is one MIM unit cell (w = l = 1.89 um, about
8.3 fF at the typical corner), so every gain ratio is a ratio of equal units.

Block diagram
-------------

::

               vref                                   clk rst_n
                |                                       |   |
     pd --+---[-]                            +--------------------------+
          |   [ OTA  ]---+---- out ------+-->| comparator (AC-coupled)  |--cmp--> cinta_cal
     Cpd  |   [+]    |   |               |   +--------------------------+        | trim[4:0],
    200fF |          |  C1 50f           |        ref_lo -> ref_hi (step up)    | rst, gsw, inj,
          |          |   |               +--> column sample switch + 2 pF MIM   | caz, cclk,
          +--Cf 50f--+---x---C2 (233 fF + 5-bit trim of 8 fF units)--vss         | cal_done
          |          S_rst (in-out)   S_gsw (x-out, gain and mid-node reset) <--+
          +--Cinj (one unit)--[inj_hi -> inj_lo (step down)]    bias (beta multiplier) --> OTA, bias_ok

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View
   * - ``cinta_ota``
     - PMOS-input folded cascode, single-ended, with a 45-unit output load behind 57 kOhm
     - drawn, ``layout/cinta_ota.py``
   * - ``cinta_divider``
     - Cf, C1, C2 (28 fixed units and a binary trim of 1 to 16 units), reset and gain switches
     - drawn, ``layout/cinta_divider.py``
   * - ``cinta_injector``
     - Cinj, one unit, with its plate switched from inj_hi to inj_lo
     - schematic
   * - ``cinta_comparator``
     - two coupling capacitors, StrongARM latch, SR latch
     - schematic
   * - ``cinta_bias``
     - beta multiplier on res_high_po, start-up, bias detector
     - schematic
   * - ``cinta_load``
     - 1.2 pF trial load, switched onto out by boost, its plate held at vss while off
     - schematic
   * - ``cinta_core``
     - the six blocks above, no devices of its own
     - schematic
   * - ``cinta_cal``
     - calibration state machine with its clock gate (SystemVerilog)
     - synthesised and routed on sky130hd by ``flow/``

Pins
----

The analog pins are those of ``cinta_core``. Every digital control enters an analog block through
an inverter made of the kit's transistors, so you drive it with full-swing logic levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - in
     - analog in
     - photodiode cathode, the integrating node
   * - out
     - analog out
     - OTA output, to the column sample switch
   * - vref
     - bias in
     - OTA non-inverting input and reset level
   * - vcm
     - bias in
     - comparator auto-zero level
   * - ref_lo, ref_hi
     - bias in
     - comparator reference before and after the step
   * - inj_lo, inj_hi
     - bias in
     - injector plate during and before injection
   * - rst
     - digital in
     - closes the reset switch from in to out
   * - gsw
     - digital in
     - closes the gain switch from x to out (low gain, and the mid-node reset)
   * - trim4 to trim0
     - digital in
     - C2 trim code, a set bit adds 16, 8, 4, 2 or 1 units
   * - inj
     - digital in
     - moves the injector plate from inj_hi to inj_lo
   * - caz
     - digital in
     - holds the comparator inputs at vcm (auto-zero)
   * - cclk
     - digital in
     - fires one comparator decision on its rising edge
   * - boost
     - digital in
     - connects the 1.2 pF trial load to out (the calibration trials' state)
   * - cmp
     - digital out
     - comparator decision, high when the output step exceeds the reference step
   * - bias_ok
     - digital out
     - high once the bias has started

The calibration logic ``cinta_cal`` sits between the host and the channel.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - reader clock, 0.98 to 1.02 MHz
   * - rst_n
     - in
     - asynchronous reset, low active; its release starts a calibration
   * - bias_ok, cmp
     - in
     - from the channel, synchronised by two flip-flops each
   * - host_rst, host_gsw, host_inj
     - in
     - your readout controls, passed to rst, gsw and inj once cal_done is high
   * - host_trim_en, host_trim[4:0]
     - in
     - while host_trim_en is high after cal_done, trim follows host_trim (ignored before)
   * - trim[4:0]
     - out
     - trim code, to trim4 to trim0
   * - rst, gsw, inj, caz, cclk, boost
     - out
     - channel controls
   * - cal_done
     - out
     - high once the trim code is latched
   * - cal_sat
     - out
     - high with cal_done when the search ended at code 0 or 31

Bench levels
------------

The levels reach the channel through 1 kOhm each in every bench, as from a shared reference buffer.

.. list-table::
   :header-rows: 1

   * - Level
     - Value
     - Use
   * - vref, vcm
     - 0.45 V
     - reset level and comparator auto-zero level
   * - inj_hi, inj_lo
     - 0.900 V, 0.515 V
     - a 0.385 V plate step, 3.204 fC test charge with Cinj at its design value of 8.3232 fF
   * - ref_lo, ref_hi
     - 0.500 V, 1.10536 V
     - reference step of 0.60536 V, the 0.6 V target plus half an LSB
   * - clk
     - 1 MHz, 5 ns edges (0.98 and 1.02 MHz at the ends of the range)
     - calibration clock

Operation
---------

Readout
~~~~~~~

In high gain you assert rst and gsw, release gsw and then rst, and sample the reset level on the
column capacitor once the reset pedestal has settled (the benches sample it 10 us after the
release of rst). The photocurrent then pulls charge from in, the output rises from the reset
level, and you sample the signal level at the end of the integration. The CDS output is the
difference of the two samples. In low gain gsw stays asserted through the integration.

The ``channel`` bench, which gives the gains under Gain accuracy against the capacitor corner,
holds rst for at least 4 us, with gsw asserted with it and released 2 us before it, and reads
them only after exposures within full scale. After an exposure far beyond full scale, a reset of
a few microseconds is seen to leave the reset level hundreds of millivolts low in both gains,
and the next frame is then wrong. Hold rst and gsw longer after such an exposure. No bench of
the project measures the reset level after one, so this datasheet names no hold time as enough.

::

    host_gsw  ‾‾‾‾‾‾‾\__________________________________________/‾‾‾‾‾
    host_rst  ‾‾‾‾‾‾‾‾‾‾\_______________________________________/‾‾‾‾‾
    samp      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾
    out       ___________/‾\____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                          pedestal    integration (rises with charge)
                       |  >=10 us |<---------- integration ---------->|
                                 reset sample                  signal sample

Power-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Calibration is shown for a supply that ramps up in 100 us, with rst_n held low through the ramp
and released at its end. That is the specification's start-up condition, and the only one that
the calibrating benches (``channel``, ``calgain``) run. With a faster ramp, such as 1 us or
10 us, and rst_n released at its end, the search is seen to latch a wrong code. bias_ok then
rises before the OTA has settled at vref, so the first trials start with out far from the reset
level and keep bits that they should drop.

After rst_n is released, the logic waits until it has seen bias_ok high at three clock edges in a
row, so a pulse shorter than two cycles starts nothing. It then asserts boost, which connects the
trial load to out, and runs five trials of 64 clock cycles, one for each trim bit from the most
significant down. Each trial sets the trial code (the bit under test set), asserts rst, gsw and
caz with inj low, and releases gsw at cycle 2, rst at cycle 3 and caz at cycle 13. inj rises at
cycle 14, which steps the injector plate down and draws the test charge from in, and the
comparator reference steps up at the same time. cclk fires once at cycle 60, which leaves the
output 46 cycles to settle (45.1 us at 1.02 MHz), and the decision is latched at cycle 63. A bit
is kept while the output step is still below the reference step, because a larger code gives a
larger gain. After the fifth trial the code is latched, boost falls, cal_done is asserted, and
rst, gsw and inj follow host_rst, host_gsw and host_inj. cal_sat is asserted with cal_done when
the code ends at 0 or 31, which a channel whose gain lies outside the trim range, or whose
comparator is stuck, gives. The kit's clock gate then stops the clock of every flip-flop, so the
logic draws only the gate's clock pin and leakage, and you need not stop clk. A low pulse on rst_n
at any time restarts the calibration from its start.

::

    cycle     0 2 3        13 14                                          60  63
    boost     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    rst       ‾‾‾‾‾\_________________________________________________________________
    gsw       ‾‾‾\___________________________________________________________________
    caz       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________________
    inj       ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    cclk      ____________________________________________________________/‾\________
    out       _______/‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ step ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                                                                     decision read at 63

cal_done comes 325 clock edges after the first edge that samples bias_ok high. With bias_ok at
93 us after the start of a 100 us supply ramp (slowest corner) and a 1 MHz clock, cal_done
follows at about 426 us, within the 500 us that the specification allows. With bias_ok at its
150 us limit the clock must stay above 0.93 MHz, and the step's settling at ss_cold sets the
top of the range, so the clock range is 0.98 to 1.02 MHz.

After cal_done you can replace the code: while host_trim_en is high, trim follows host_trim, and
when it falls trim returns to the channel's own code. In an array you can read every channel's
code and write one shared code, for example the median.

Interface rules during calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two rules hold until cal_done is asserted:

- The photodiode must stay dark, at most 0.2 pA. A photocurrent adds to the test charge during the
  47 us from the release of caz to cclk, and 0.2 pA moves the calibrated gain by about 0.29% (by
  calculation: 9.4 aC against the 3.2 fC test charge).
- The column sample switch must stay open. The trial's loop is set by the 1.2 pF trial load,
  which settles the step in time at the slow corners and keeps the decision noise under 3.6 mV.
  With the 2 pF column capacitor also on out, the step settles in about 52 us at ss_cold,
  longer than the 45 us that a trial gives. Close the switch after cal_done and before your
  first reset sample (the benches close it at 455 us).

Your host controls have no effect before cal_done.


Calibration
-----------

Gain against trim code
~~~~~~~~~~~~~~~~~~~~~~

The high-gain gain rises with the trim code from 22.6 uV/e- at code 0 to 38.9 uV/e- at code 31
(against the test charge, tt, ``trim`` bench). Each trim bit switches its units onto x through
one minimum series switch, and an open bit's plate is held at vref. A dummy channel on x for each
open bit keeps the switches' channel capacitance on x at every code, so the bits stay binary
within a fraction of a unit and the law is monotonic. From AC runs of the extracted divider at
all 32 codes the worst step lies 0.31 LSB from the mean step (ff_cold, at the 7-to-8 carry), and
near the calibrated codes (13 to 15) each step is 1.86% of gain at every corner
(``doc/records/trim_steps.csv``, ``make records``).

.. image:: plots/trim_law.png
   :width: 80%

The transistor points are one test-charge exposure at each code on the extracted OTA and divider
(``make records``, the ``exposure`` bench at tt). The model line is ``model/cinta.py`` with the
tt parameters of ``model/corner_params.csv``, which include a pair term for the coupling between
every two trim plates.

The power-up calibration at tt is shown below (``channel`` bench, extracted OTA and divider).

.. image:: plots/calibration.png
   :width: 80%

Calibration over channels
~~~~~~~~~~~~~~~~~~~~~~~~~

``make records`` runs the channel model over 10,000 channels at each corner. Each channel draws
its capacitor units from the kit's MIM mismatch (0.23% for one unit), its OTA gain with a 10%
sigma and its gm with a 4.8% sigma, and its comparator offset with a 2.32 mV sigma. The spreads
of the OTA and comparator are those of mismatch samples of their benches at tt. The figures
come from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Gain error, mean
     - Gain error, sigma
     - Gain error, worst
   * - tt
     - 13 to 15
     - 0.05%
     - 0.44%
     - 2.20%
   * - ss_hot
     - 13 to 15
     - -0.20%
     - 0.60%
     - 2.06%
   * - ss_cold
     - 13 to 16
     - -0.19%
     - 0.59%
     - 2.19%
   * - ff_cold
     - 13 to 14
     - 0.08%
     - 0.78%
     - 1.74%

.. image:: records/calibration_codes.png
   :width: 70%

Calibration quantises each channel's gain to one trim step, so it spreads the gains more than
the capacitor mismatch does. At a fixed code the gain spread over channels is 0.13% in the model
and 0.27% over 30 mismatch samples of the extracted channel at tt (``fpn`` bench, the CI run
named in the README). After each
channel's own calibration it is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 10,000 channels
     - Extracted channel, 24 samples
   * - tt
     - 0.44%
     - 0.68%
   * - ss_hot
     - 0.64%
     - 0.82%
   * - ss_cold
     - 0.62%
     - not run
   * - ff_cold
     - 0.84%
     - not run

The transistor figures come from ``make fpn-calibrated`` on commit b06ebc5, where the logic
calibrates each sample of the whole channel. The 0.82% at ss_hot misses the 0.7% aim. If your
application needs the untrimmed spread more than the absolute gain, read every channel's code
after cal_done (trim is a port) and correct each channel's gain in the reader from the trim law
above. At one shared code, the array's median (14 at every corner),
the model's spread is 0.13%.

.. image:: records/fpn.png
   :width: 70%

Gain accuracy against the capacitor corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Calibration holds the gain against the test charge counted with Cinj at its design value
(3.204 fC), 30 uV/e- within 4% with the comparator's 3-sigma offset included. Cinj is one MIM
unit, and the die's unit follows the kit's capacitor corner (about -19% to +22% for the 1.89 um
unit, density and edge growth together), so the charge that the injector delivers follows it
too. Per electron, whether from the test charge or the photodiode, the gain therefore follows
the capacitor corner, as the table's last column shows. By calculation it runs from about
24.6 uV/e- (30/1.22) at high capacitance to 37 uV/e- (30/0.81) at low capacitance. The channel
bench measures it after calibration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitors
     - Code
     - Against the test charge, Cinj at its design value
     - Against the photodiode charge
   * - tt
     - typical
     - 14
     - 29.85 uV/e-
     - 29.80 uV/e-
   * - ss_hot
     - high
     - 14
     - 29.74 uV/e-
     - 24.29 uV/e-
   * - ss_cold
     - high
     - 14
     - 29.64 uV/e-
     - 24.19 uV/e-
   * - ff_cold
     - low
     - 14
     - 29.97 uV/e-
     - 37.03 uV/e-

The figures come from the ``channel`` bench on the extracted OTA and divider (CI run of commit
3111c7e named in the README). The reset sample is held 10 us after the release of rst, while about
3 mV of the pedestal's tail is still to come, which lowers each figure by about 0.6%. If your reader needs an absolute gain in electrons, calibrate it once against a
known light level, or scale by the measured MIM capacitance of the die.

Performance
-----------

Conversion gain and linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/transfer_inl.png
   :width: 80%

The transfer and INL come from the ``linearity`` bench at tt on the extracted OTA and divider
(``make records``). Each gain is driven by a photocurrent ramp, and INL is the deviation from a
best-fit line over 0.8 V from the reset level. At tt the high-gain swing with INL within 1% is
1.155 V and the INL over 0.8 V is 0.79%. In low gain they are 1.225 V and 0.10%. The high-gain
INL is set by the first 20 mV of the ramp, where the output lags the line by the loop's time
constant; beyond them it is below 0.2%. The worst corner
figures are in the results table.

Noise
~~~~~

The read noise is an estimate from .noise, because ngspice's devices are silent in transient
and ngspice has no periodic noise analysis. The ``noise`` bench takes the output noise density of
the high-gain integrator at the column capacitor and weighs it by the CDS transfer
4 sin^2(pi f T) for T = 1 ms. At ss_hot it gives 34.13 e- rms, 24.2 e- thermal and 24.1 e- flicker
(``make records``, extracted OTA and divider).

.. image:: plots/noise_spectrum.png
   :width: 80%

The model's single-pole estimate, xi·kT·Cf_eff·Ctot/CL doubled by CDS with the flicker term,
gives 27.1 e- at tt, 31.9 e- at ss_hot, 29.9 e- at ss_cold and 23.4 e- at ff_cold at the
calibrated code 14, with xi about 2.0 from the OTA's own .noise (``model`` bench). It reads
2.2 e- below the noise bench at ss_hot, because it leaves out the switches, the bias and the column. Dark-current shot noise
is not in either figure. Over 1 ms it is 2.5 e- rms at 27 C and 16 e- rms at 70 C (model).

Dynamic range
~~~~~~~~~~~~~

Full scale is the specified 0.8 V linear swing. The noise floor is the model's read noise at the
calibrated code.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain, full scale
     - High gain, noise
     - High gain, range
     - Low gain, full scale
     - Low gain, noise
     - Low gain, range
   * - tt
     - 26,600 e-
     - 27.1 e-
     - 59.8 dB
     - 255,000 e-
     - 62.8 e-
     - 72.2 dB
   * - ss_hot
     - 32,700 e-
     - 31.9 e-
     - 60.2 dB
     - 311,000 e-
     - 74.4 e-
     - 72.4 dB
   * - ss_cold
     - 32,700 e-
     - 29.9 e-
     - 60.8 dB
     - 311,000 e-
     - 67.4 e-
     - 73.3 dB
   * - ff_cold
     - 21,400 e-
     - 23.4 e-
     - 59.2 dB
     - 208,000 e-
     - 53.7 e-
     - 71.8 dB

The figures come from the model (``doc/records/dynamic_range.csv``, ``make records``). Switching
between the gains on the same pixel would extend the range to about 79 dB (low-gain full scale
over the high-gain noise at tt), which a per-pixel gain-select bit would make possible.

Power
~~~~~

The channel draws 7.66 uW from 1.8 V at 27 C while it integrates: 7.63 uW in the transistors
(``channel`` bench at tt, mean supply power over the integration, extracted OTA and divider) and
0.031 uW in the calibration logic with its clock gated (``flow`` bench, the routed netlist's
gate-level activity over one 100 us readout frame at tt). The OTA takes about 3.5 uA of it
(``ota`` bench at tt). During the search the logic takes 3.19 uW, and 2.96 uW would flow in
integration with the clock left running. Each figure comes from the clean-clone CI run of commit
3111c7e.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - ``cinta_ota``
     - 21,893 um2 (112.5 x 194.6 um)
     - drawn, signoff's area figure
   * - ``cinta_divider``
     - 2,410 um2 (56.4 x 42.7 um)
     - drawn, signoff's area figure
   * - ``cinta_bias``
     - about 3,050 um2
     - estimate from the schematic
   * - ``cinta_comparator``
     - about 2,210 um2
     - estimate from the schematic
   * - ``cinta_injector``
     - about 80 um2
     - estimate from the schematic
   * - ``cinta_load``
     - about 2,580 um2 (its MIM alone is 640 um2)
     - estimate from the schematic
   * - ``cinta_cal``
     - 2,128 um2 of cells in a 5,172 um2 core
     - OpenROAD flow on sky130hd
   * - Channel
     - about 32,200 um2 of analog blocks and 2,100 um2 of logic
     - sum

The estimate for a schematic block is the footprint of its devices with their contacts, times
3.9, the ratio of the drawn divider's area to its device footprint
(``doc/plots/area_estimate.py``). About half of the OTA is its field of bias resistors.

Layout
------

The OTA and the divider are drawn. Each has a layout script (``layout/cinta_ota.py``,
``layout/cinta_divider.py``) that ``make gds`` runs, and its own sign-off configuration
(``signoff/cinta_ota.toml``, ``signoff/cinta_divider.toml``) with DRC in the KLayout and Magic
decks, LVS and a row on the block alone. Neither deck reports the kit's rule licon.15 (npc
0.1 um beyond every poly contact) on these layouts, so ``tests/test_layout_npc.py`` reads it from
both drawn GDS files, and both meet it. The channel's benches simulate their extracted netlists.
The injector, comparator and bias are simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching
   * - ``cinta_ota``
     - Input pair in 10 um fingers (XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1, twice) with dummies at both
       ends. Folding sinks in two facing rows of interleaved left and right units. Matched
       resistor pairs side by side with dummy segments. Guard rings.
   * - ``cinta_divider``
     - Cf, C1 and the 28 fixed C2 units in a point-symmetric common-centroid block inside a ring
       of dummy units, each Cf and C1 unit with one via pad. Cf and C1 units never touch. Each
       trim bit's units together on a flank of the block, above its own switch pair, so that
       its plate wiring grows with its unit count.

.. image:: plots/cinta_ota_layout.png
   :width: 40%

.. image:: plots/cinta_divider_layout.png
   :width: 45%

The pictures are made from the GDS by ``make plots`` (``doc/plots/layout.py``). The extracted
divider has 23.0 fF on x against its 10 fF budget. That budget protects the trim range, which is
met with 24.1% below and 29.1% above 30 uV/e- at the worst corner.

The calibration logic is placed and routed by the kit's stock OpenROAD flow on sky130hd
(``make flow``). At the slow and fast corners with a 5% derate its worst setup slack is 798 ns
and its worst hold slack 0.094 ns, with no routing, DRC or antenna violation.

Channel model
-------------

``model/cinta.py`` states the channel as equations. The high-gain conversion gain is
q/Cf_eff with Cf_eff = Cf·C1/(C1+C2+Cf+Cx) + C_io, divided by 1 + 1/(A·beta) for the OTA's
finite gain A and the feedback factor beta = Cf_eff/Ctot. Each trim bit adds its capacitance at
x, the coupling of its plate to in and out adds to Cf and C1, and every pair of set bits adds a
pair term for the coupling between their plates. In low gain the load includes x's capacitance,
which gsw hangs on out. Read noise is the single-pole
form xi·kT·Cf_eff·Ctot/CL, doubled by CDS, with a flicker term K/f weighted by the CDS transfer.
The model also gives the gain FPN under uniform capacitor spread in closed form for the divider
and for a plain CTIA, which pytest checks against direct numerical integration.

The ``model`` bench takes every parameter from block runs at the corner: the OTA's DC gain
across the step, gm, input capacitance and noise from the extracted OTA, the unit and each
capacitor group from AC runs of the extracted divider, and Ctot and CL from AC runs of the blocks
together, each pair term from an AC run with two bits set. It then compares the model's gain
against the test charge with transistor exposures at code 16 (the agreement row allows 3%), at
codes 0 and 31 (the law agreement row allows 1%), and at the code that the model's search picks,
where it prints the step error in mV. The results table gives the figures.

Results
-------

The results table of every row of the specification and the project's own rows, from ``make
test`` on commit 3111c7e run by ``.ci/run`` in a clean clone, is in the README. The open items,
each with its reason, are listed in ``signoff/pending``.
