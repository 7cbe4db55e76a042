Design review
=============

The channel plan was reviewed against the specification before any circuit was drawn, by readers
who had no part in it and who worked concrete cases through it. A second reading of the plan
added cases R1 and R2. A reading of the first cut's netlists, benches and waveforms at tt and
ss_cold added cases R3 to R8, and the logic bench and the channel model added R9 and R10. Each finding below names its failing case, its severity, the fix that the
design carries, and the bench or run that covers it. The figures in the failing cases are hand
calculations from the plan, not simulations. The covering rows are judged by ``make test``, and
the README gives their figures with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - The gain rises with C2, but the first plan let the search keep a bit while the step exceeded
       the reference. The code then latches at 31 (+30%) at every corner.
     - serious
     - A set trim bit adds its units. The search keeps a bit while the step is still below the
       reference, and the reference step is half an LSB above the target (``rtl/cinta_cal.sv``).
     - ``trim`` rows (code 0 low, code 31 high), ``calgain`` and ``channel`` at every corner.
       The logic bench checks every trial code and the final code against the model's search
       at the four corners, and its planted fault inverts the decision.
   * - DR2
     - An injector plate rising from inj_lo to inj_hi pushes charge into the input, the output
       falls below the reset level and clips, and every bit is dropped.
     - serious
     - The plate rests at inj_hi and falls to inj_lo while inj is asserted, and the comparator
       reference steps up.
     - ``trim`` and ``channel`` print the signed step. A step of the wrong sign gives a negative
       gain, and ``trim`` prints a range of -100%, so both fail.
   * - DR3
     - Ground-side trim switches leave floating bottom plates on x, about 12.8 fF, which erodes
       the lower trim range below 20% at cap low.
     - serious
     - Each bit's series switch sits on the x side, and a second switch holds an open bit's plate
       at vss. The drawn divider keeps x's wiring in the array and a short bar to the switches.
     - ``trim`` rows at every corner on the extracted divider (lower range at least 26.1% in the
       CI run of commit fd310fb). The extracted Cx is 20.6 fF against the 10 fF budget, a row of
       ``signoff/cinta_divider.toml`` that stays open in ``signoff/pending``: the design notes
       (Divider layout) record the layouts tried.
   * - DR4
     - Capacitance from in to out adds to the 5.34 fF effective feedback, and each 0.1 fF costs
       1.8% of gain.
     - serious
     - Cf and C1 units never touch in the array (C2 units or dummies lie between them), in leaves
       the array away from out, and the reset switch's in contacts are joined on li alone.
     - Rows ``c_io`` (extracted capacitors) and ``c_io_simulated`` (AC run of the extracted
       divider) of ``signoff/cinta_divider.toml``, both 0.085 fF against 0.1 fF. The channel
       model adds C_io to Cf_eff, and the model bench reads it from an AC run of the extracted
       divider at each corner.
   * - DR5
     - A bench that shifts the reference by a budget figure cannot see a comparator whose real
       offset is larger.
     - serious
     - The comparator's 3-sigma offset has its own row (30 samples), and ``calgain`` shifts the
       reference step by exactly that limit, -9 and +9 mV.
     - ``comparator_offset`` and ``cal_gain`` rows.
   * - DR6
     - The noise budget had no flicker term and used nominal capacitance.
     - serious
     - pfet_01v8_lvt input pair of about 30 um2 per device, degenerated folding sinks and top
       sources, a 1 ms CDS interval, and the budget 30 + 14 + 2 e- in quadrature.
     - ``read_noise`` row at ss_hot. The noise bench prints its thermal and flicker parts apart.
   * - DR7
     - With reset open the input has no DC path, gmin pulls it to a rail, and .noise and the
       loop-gain analysis describe a dead amplifier.
     - serious
     - The noise and stability benches hold the reset operating point with noiseless 5e12 H
       inductors from out to in and from out to x.
     - Project rows ``stability_operating_point`` and ``noise_operating_point`` (within 10 mV).
   * - DR8
     - Cinj drawn inside the divider's array gives the drawn divider one device more than its
       schematic, so LVS fails.
     - serious
     - Cinj stays in ``cinta_injector``, outside the divider's array of 73 units.
     - LVS of the drawn divider matches its schematic (``signoff run
       signoff/cinta_divider.toml``). The injector stays a schematic.
   * - DR9
     - Only low-gain phase margin was benched, though reset has the widest loop.
     - minor
     - The stability bench also measures high gain and reset, with the sample switch open in
       reset.
     - Project rows ``hg_phase_margin`` and ``reset_phase_margin``, at least 55 degrees.
   * - DR10
     - After calibration nothing could assert inj for a test-charge exposure.
     - minor
     - host_rst, host_gsw and host_inj pass through once cal_done is asserted.
     - ``channel`` (its test-charge exposure follows calibration).
   * - DR11
     - A bare minimum reset switch releases about 0.3 fC, a 55 mV pedestal at ff_cold.
     - minor
     - CMOS reset switch with half-size dummies on the input side.
     - ``channel`` prints the pedestal, project row ``reset_pedestal`` (30 mV), and the
       ``hg_swing`` row at ss_cold.
   * - DR12
     - 70 dB of OTA gain leaves a high-gain loop gain below the 50 that 1% INL needs at cap low.
     - minor
     - At least 72 dB over the 0.8 V span.
     - ``hg_inl`` row at ff_cold.
   * - DR13
     - Settling a trial within 50 us needs about 28 uS of input gm at the slow corners.
     - minor
     - Stated as a budget line for the OTA.
     - ``startup`` and ``cal_gain`` rows at ss_cold. The budget line itself is missed, see R7.
   * - DR14
     - The plan's prose overused one sentence pattern.
     - minor
     - Rewritten.
     - none
   * - R1
     - Light on the photodiode during power-up calibration is trimmed into the gain. At 4.3 pA the
       gain lands about 3% low, and at 40 pA the code stops near 1.
     - serious
     - The photodiode must stay dark until cal_done, at most 0.2 pA, which moves the gain by about
       0.27% over the 43 us that a trial integrates. The datasheet states the limit.
     - ``channel`` and ``calgain`` apply 0.2 pA through calibration.
   * - R2
     - With the column switch open during calibration the OTA drives about 0.2 pF, and its thermal
       noise grows by about 3.4 times, over the decision-noise budget.
     - serious
     - The column sample switch must stay closed on its 2 pF capacitor until cal_done. The
       datasheet states the rule.
     - ``channel`` and ``calgain`` keep the switch closed through calibration. The noise bench
       weights the same spectrum over the 43 us from caz release to cclk, project row
       ``decision_noise`` (3.6 mV, 3 sigma).
   * - R3
     - The trim bench sampled each step 23.5 us after inj. At ss_cold the code-31 step was then
       0.721 V against 0.803 V settled, so the printed upper range (20.17%) sat 13.6 points under
       the settled 33.8%, and the lower range 1.3 points over its settled value. An overstated
       lower range is the dangerous direction once Cx grows.
     - serious
     - Each step is injected 60 us after the reset release and held 130 us. The measurement
       (``measure/trim_steps.py``) reads each step against the leakage ramp of the 10 us before it,
       because junction leakage ramps the output by up to 61 mV/ms at ss_hot and would otherwise
       move a 130 us step by about 1.7%. It prints each step's settling, the change over the last
       10 us before the sample less that ramp, in % of the step.
     - Project row ``trim_settling`` (at most 0.1%) at every corner, with the trim range rows.
       ``tests/test_trim_steps.py``.
   * - R4
     - The comparator bench kept its own bench levels (vcm 0.45 V, ref_lo 0.5 V, a 0.605 V step)
       beside the shared ones, so vcm and the reference step could drift apart from the channel's.
     - minor
     - The bench instantiates the shared levels subcircuit, and the reference step is the
       channel's 0.60536 V.
     - ``comparator_offset`` row. ``signoff sim signoff/cinta.toml comparator --corner tt --samples
       30`` on the schematic reads 6.96 mV (3 sigma), unchanged from the first cut.
   * - R5
     - Reset phase margin was 55.7 degrees at ff_cold on the schematic with estimated wire loads,
       and the extracted fold, cascode and mirror nodes would lower it further.
     - serious
     - The degenerated top mirror puts a pole near 13 MHz against a 5 MHz crossover. The output
       load grew from 30 to 45 MIM units behind a 57 kOhm series resistor, whose zero sits near
       7 MHz. The schematic now holds at least 62.7 degrees at every corner.
     - ``reset_phase_margin`` row on the extracted OTA and divider: 62.1 degrees at ff_cold in
       the CI run of commit fd310fb.
   * - R6
     - Read noise was 33.8 e- at ss_hot against 35 e-, and a design note put the degenerated sinks'
       share at about 2 e-. Drawn input wiring adds capacitance and noise.
     - serious
     - The noise bench prints its split by device group, classified by each device's nets in the
       simulated netlist, and fails where the groups do not add up to the total. The note is
       corrected (sinks with their resistors 14.6 e- thermal and 12.2 e- flicker). The larger
       output load lowers the thermal part.
     - ``read_noise`` row on the extracted OTA and divider (34.3 e- at ss_hot, CI run of commit
       fd310fb).
       ``tests/test_noise_cds.py``. The split before and after extraction is in the design
       notes.
   * - R7
     - The OTA input gm at the slow corners is below the 28 uS budget line of DR13.
     - minor
     - None in the circuit. The budget line is missed: the OTA bench reads 24.8 uS at ss_cold on
       the schematic (``signoff sim signoff/cinta.toml ota --corner ss_cold``). The calibration
       trials were lengthened to 64 cycles, and cal_done comes at about 424 us.
     - ``cal_gain`` and ``startup`` rows at every corner.
   * - R8
     - The OTA cell repeated one identical comment on each of its 30 tail, 38 sink and 30 load
       units.
     - minor
     - One reason for each group, on its first device or above it.
     - none
   * - R9
     - The plan's power-up budget took five trials of at most 50 us, but the trials are 64 cycles
       long (R7), and cal_done comes 323 cycles after the first clock edge that samples bias_ok.
       A bias_ok later than about 176 us after the ramp's start would break the 500 us row.
     - minor
     - None in the circuit. bias_ok comes by 93 us at the slowest corner (``bias_startup_fast``
       row, at most 150 us), which leaves cal_done near 424 us.
     - ``startup`` row at every corner, and the logic bench's cal_done check in every case.
   * - R10
     - The trim bits weigh 18.1, 25.9, 43.1, 87.2 and 154.0 fF at x (tt) instead of 8.3 fF times
       1 to 16, because each series switch's channel and each plate's wiring add 10 to 21 fF. The
       step near the target is 3.2 to 3.8% of gain, twice the plan's 1.8%, the law steps back by
       2.5% from code 15 to 16, and the gain FPN after calibration (0.33 to 1.57%) exceeds the
       untrimmed 0.13%.
     - moderate
     - None in this release. No bit exceeds the bits below it plus the smallest one, so the search
       leaves no gap wider than one step, and the calibrated error stays within the 4% row: 2.69%
       worst on the transistors (calgain, ss_hot) and 2.94% worst over 10,000 model channels. The datasheet states the trim law and the
       calibrated FPN. A shorter series switch and plate routing inside the array would need a
       new divider layout.
     - ``cal_gain`` row at every corner, the ``exposure`` sweep of ``make records`` and
       ``doc/records/calibration.csv``.

