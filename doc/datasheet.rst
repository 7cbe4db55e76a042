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
bias with start-up feeds the OTA.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - ``cinta_ota``
     - vdd vss inp inn out nbias
     - PMOS-input folded cascode, single-ended
   * - ``cinta_divider``
     - vdd vss in x out rst gsw trim4..trim0
     - Cf, C1, C2 (30 fixed units and a binary trim of 1 to 16 units), reset and gain switches
   * - ``cinta_injector``
     - vdd vss in inj inj_lo inj_hi
     - Cinj, one unit, with its plate switched from inj_hi to inj_lo
   * - ``cinta_comparator``
     - vdd vss sig ref_lo ref_hi vcm caz inj cclk cmp
     - two coupling capacitors, StrongARM latch, SR latch
   * - ``cinta_bias``
     - vdd vss nbias bias_ok
     - beta multiplier on res_high_po, start-up, bias detector
   * - ``cinta_core``
     - all of the above
     - top level, no devices of its own
   * - ``cinta_cal`` (SystemVerilog)
     - clk rst_n bias_ok cmp host_rst host_gsw host_inj trim[4:0] rst gsw inj caz cclk cal_done
     - calibration state machine

Every capacitor is one MIM unit cell (w = l = 1.89 um, about 8.3 fF), so every gain ratio is a
ratio of equal units. Every digital control enters an analog block through an inverter made of the
kit's transistors.

Levels
------

.. list-table::
   :header-rows: 1

   * - Level
     - Value
     - Use
   * - vref
     - 0.45 V
     - OTA non-inverting input and reset level
   * - inj_hi, inj_lo
     - 0.900 V, 0.515 V
     - injector plate before and during injection (3.204 fC test charge)
   * - ref_lo, ref_hi
     - 0.500 V, 1.10536 V
     - comparator reference step, 0.60536 V (the 0.6 V target plus half an LSB)
   * - vcm
     - see the comparator
     - comparator auto-zero level
   * - clk
     - 1 MHz
     - calibration clock

Operation
---------

In high gain you assert rst and gsw, release gsw and then rst, and sample the reset level on the
column capacitor once the pedestal has settled. The channel integrates, and you sample the signal
level. The difference is the CDS output. In low gain gsw stays asserted.

After rst_n is released and bias_ok is asserted, the logic runs five trials of 64 clock cycles, one
for each trim bit from the most significant down. Each trial sets the trial code, resets the
integrator with caz asserted, releases gsw (cycle 4), rst (cycle 6) and caz (cycle 16), asserts inj
(cycle 17) and fires cclk once (cycle 59), which leaves the output 42 us to settle. A bit is
kept while the output step is still below the reference step, because a larger code gives a larger gain. The code is then latched, cal_done is
asserted, and rst, gsw and inj follow host_rst, host_gsw and host_inj. From then on no register
of the logic changes state, so you can stop clk. The logic has no clock gate of its own.

Two rules hold until cal_done is asserted:

- The photodiode must stay dark, at most 0.2 pA. A photocurrent adds to the test charge during the
  43 us that each trial integrates, and 0.2 pA moves the calibrated gain by about 0.27% (by
  calculation: 8.6 aC against the 3.2 fC test charge).
- The column sample switch must stay closed on its 2 pF capacitor. With the switch open the OTA
  drives about 0.2 pF, and the decision noise of a trial grows about threefold (by calculation,
  as the square root of the load ratio).

Layout
------

The OTA and the divider are drawn. Each has a layout script (``layout/cinta_ota.py``,
``layout/cinta_divider.py``) that ``make gds`` runs, and its own sign-off configuration
(``signoff/cinta_ota.toml``, ``signoff/cinta_divider.toml``) with DRC in the KLayout and Magic
decks, LVS and a row on the block alone. The channel's benches simulate their extracted netlists.
The injector, comparator and bias are simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Matching
   * - ``cinta_ota``
     - 112.5 x 194.6 um
     - 21893 um2
     - Input pair in 10 um fingers (XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1, twice) with dummies at both
       ends. Folding sinks in two facing rows of interleaved left and right units. Matched
       resistor pairs side by side with dummy segments. Guard rings.
   * - ``cinta_divider``
     - 44.9 x 53.4 um
     - 2395 um2
     - 73 MIM units in one point-symmetric common-centroid array inside a ring of dummy units.
       Cf and C1 units never touch. Trim switches on the x side.

The areas are signoff's figures from the drawn layouts (CI run of commit fd310fb). About half of
the OTA is its field of bias resistors.

.. image:: plots/cinta_ota_layout.png
   :width: 40%

.. image:: plots/cinta_divider_layout.png
   :width: 45%

The pictures are made from the GDS by ``make plots`` (``doc/plots/layout.py``).

Results
-------

The results table is in the README, with the run that made it.
