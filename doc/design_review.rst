Design review
=============

The channel plan was reviewed against the specification before any circuit was drawn, by readers
who had no part in it and who worked concrete cases through it. A second reading of the plan
added cases R1 and R2. A reading of the first cut's netlists, benches and waveforms at tt and
ss_cold added cases R3 to R8, and the logic bench and the channel model added R9 and R10. The
second release's changes were reviewed in the same way (DR15 to DR18), and a reading of the first
release's extracted design, benches and model added R11 to R23, and a clean-clone run of the
second release on a slower machine added T1. A reading of the calibration logic, its benches
and the whole channel's power added L1 to L7, a reading of the datasheet added U1, and a
check of the divider's GDS against the kit's rules in KLayout, outside the sign-off, added K1.
Each finding below names its
failing case, its severity, the fix that the design carries, and the bench or run that covers
it. The figures in the failing cases of DR1 to DR18 are hand calculations from the plan, and
those of R11 onward come from the runs that they name. The covering rows are judged by ``make test``, and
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
   * - DR15
     - A trim bit built from 2^k cells, each with its own series and hold switch, puts 31 to 93
       diffusions on x, which leak 2.2 to 6.6 pA at 70 C against the 389 fA that x may leak.
     - serious
     - One minimum series nfet and one minimum hold nfet per bit, with an open bit's plate held
       at vref (``cells/cinta_divider.spice``). A pfet dummy on x balances the nfet diffusions.
     - Project row ``leakage`` (at most 41 fA input-referred, ff, 1.7 V, 70 C) on the extracted
       divider.
   * - DR16
     - 31 series drains on x would add about 11 fF of Cx, and every fF costs about 0.3 points of
       the range below the target at cap low.
     - serious
     - One switch per bit. Each bit's dummy channel shares the series drains' diffusions, so x
       carries eight nfet diffusions.
     - ``trim_range_down`` row at every corner on the extracted divider.
   * - DR17
     - RC filters on the bias lines either act in the CDS band, which starves the first trial or
       delays cal_done, or do nothing there.
     - medium
     - Not built in this release: the bias lines carry no filter.
     - none yet
   * - DR18
     - The noise basis "xi at most 2.8" accepts a design of 34.4 e- at ss_hot.
     - medium
     - Not built in this release. The noise bench prints its split by device group, and read
       noise stays at about 34 e- against the 35 e- row.
     - ``read_noise`` row at ss_hot on the extracted core.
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

   * - R11
     - R10 was left unfixed in the first release. The bits weighed 18.1, 25.9, 43.1, 87.2 and
       154.0 fF at tt, the law stepped back at five carries by up to 3.3% (4.3% at ff_cold), and
       calibration spread the gains: 0.97% (tt) and 1.57% (ss_hot) after it against 0.13%
       before (model), and 0.62% and 1.16% over 24 calibrated transistor samples.
     - serious
     - Minimum series switches, open plates held at vref, and each bit's units drawn together
       beside its own switch pair. A dummy channel on x for each open bit (R13) keeps the
       switch overhead on x at every code.
     - Project row ``trim_dnl`` (within 0.5 LSB, from AC runs of the extracted divider at all 32
       codes) at every corner. ``make records`` prints each step near the target and the
       calibrated FPN.
   * - R12
     - At ff, 1.7 V and 70 C the first release drew 7.27 pA into x at code 0 through the five
       open series switches (gate-source 0 V, drain-source 0.45 V), so a dark channel ramped
       about 160 mV/ms. The design notes had blamed the integrating node, which drew 0.019 pA.
     - serious
     - Open plates sit at vref, so an open switch has almost no drain-source voltage. The
       diffusions on in are drawn at the contacted minimum with the pfet dummies' ends sized to
       cancel the nfet ones, and a pfet dummy with its gate on x (XLX) balances x, so that the
       input-referred leakage at codes 0 and 31 comes out equal and opposite.
     - Project row ``leakage`` (``dark`` bench, at most 41 fA, ff, 1.7 V, 70 C) on the extracted
       divider, and the stretch row ``leakage_corners`` printed at the CI corners.
   * - R13
     - With minimum switches each closed bit still added about 1.1 fF beyond its units (0.84 fF
       of switch channel and overlap). At the 15-to-16 carry four overheads leave and one
       arrives, and the schematic's DNL read -0.41 LSB against the 0.5 LSB row.
     - moderate
     - A dummy nfet per bit on x, gated by the bit's inverted control, whose channel is on x
       while the bit is open. The schematic then read -0.23 LSB.
     - ``trim_dnl`` row at every corner on the extracted divider.
   * - R14
     - A pfet whose gate sits at vdd over a diffusion at 0.45 V adds gate-induced drain leakage
       that does not fall with temperature. The first leakage dummy drew 180 fA at ff, 1.9 V and
       0 C with its gate on vdd, and the reset switch's pfet draws about -100 fA into in there
       while reset is open.
     - moderate
     - The leakage dummy's gate is on x. The reset switch is unchanged in this release: an
       nfet-only input side of a T switch would remove the pfet from in, and is not built.
     - Stretch row ``leakage_corners`` (``dark`` bench at the CI corners), listed in
       ``signoff/pending`` with its figure.
   * - R15
     - The calibration had never been run at the crossings, where leakage and the OTA's gain
       are worst.
     - moderate
     - ``make crossings`` runs calgain with the other benches, one parallel job per crossing.
     - ``make crossings`` on the final design, figures in the design notes (Crossings).
   * - R16
     - The divider's placement tests read the layout script's own table. Swapping a C2 and a
       bit-4 unit in the table left all 13 tests passing and the drawing unchanged, because the
       top-plate routing hard-coded its chains by column.
     - moderate
     - The top-plate trees are built from the placement table. The tests rebuild each unit's
       nets from the drawn GDS by connectivity and check them against the table, with the
       centroids, neighbours and bit groups. Two tests draw mutated copies of the table and
       expect the checks to fail.
     - ``tests/test_layout_divider.py``.
   * - R17
     - Cf units carried two via pads each and C1 units one to three, a systematic ratio shift of
       about 0.4% in Magic's accounting.
     - minor
     - Cf and C1 units hang off fixed units as leaves of the x tree, one pad each.
     - ``tests/test_layout_divider.py`` counts the pads on every Cf and C1 unit from the GDS.
   * - R18
     - The model's agreement row agreed by construction: with the divider's own AC Cf_eff in
       place of the composed one the agreement was 0.005%, and the OTA term is 0.5% of gain.
     - moderate
     - The model bench also runs transistor exposures at codes 0 and 31 and at the code that
       the model's search picks, and the model takes pair terms of the trim plates' coupling
       from two-bit AC runs.
     - Project row ``model_law_agreement`` (at most 1% at codes 0 and 31) at every corner, and
       the bench's step error at the searched code (within 1 mV).
   * - R19
     - The model's FPN at a fixed code was 0.13% against the fpn bench's 0.29%, and dropping the
       square root of the unit count in the mismatch draw left every test passing.
     - moderate
     - The fpn bench read its output 22.5 us after the exposure, about 3.5 loop time constants,
       so the OTA's gm spread reached the gain. The bench now reads 100 us after the exposure.
       The model draws each group unit by unit and carries a gm spread and a settling term.
     - ``tests/test_model.py`` (unit-count dependence of the draw, mutation tried on a copy),
       ``tests/test_model_records.py``, and the fpn figures in the design notes (Channel model).
   * - R20
     - Cinj, the injection step and the reference step were retyped in the model from the
       bench levels, and the electron charge was defined in three places.
     - minor
     - The model reads them, and the electron charge, from ``benches/lib/levels.spice``, and the
       decks take the charge from the same file.
     - ``tests/test_model.py`` reads the levels file and fails on a missing or garbled value.
   * - R21
     - In low gain the model used the high-gain load, although x tied to out adds about 0.4 pF.
     - minor
     - The model bench measures the low-gain load with gsw closed (3.01 pF against 2.62 pF at
       tt, schematic), and the model uses it in low gain.
     - ``model`` bench, ``tests/test_model.py``.
   * - R22
     - In the first release's 24-sample calibrated run at ss_hot, sample 8 logged "time reversal"
       from the Icarus shim at 552.004 us, beside the host's gsw release, and that sample
       counted as failed.
     - moderate
     - The shim reports an error when SPICE steps back by more than one Icarus time tick after
       Icarus has advanced. The logic now runs at a 1 ns time precision instead of 1 ps, so a
       rejected SPICE step shorter than 1 ns no longer counts as a reversal. That did not remove
       the cause, which T1's longer steps reproduced and its reading of d_cosim found: the code
       model cuts an accepted step back when the logic's output changes more than its output
       delay before the step's end. The channel and calgain decks now give d_cosim an output
       delay of 120 ns, longer than their 100 ns longest step.
     - ``make fpn-calibrated`` (24 samples at tt and ss_hot), the channel and calgain runs of CI,
       figures in the design notes.
   * - R23
     - The redrawn divider ran out's channel track beside rst_b, 1.6 fF of coupling, and the
       reset pedestal read -46 mV at ff_cold against the 30 mV row.
     - serious
     - vref, which is still at the release of rst, takes the channel track between out and the
       reset lines. out's coupling to rst_b and rst_t is now 0.47 and 0.54 fF.
     - ``reset_pedestal`` row at every corner on the extracted divider.
   * - T1
     - On a machine of CI's kind about 1.4 times slower than CI's, the calgain bench took
       22 min 10 s alone, three quarters of its 30-minute time-out, and a clean-clone
       ``.ci/run`` with a scratch job beside it ended in SIGNOFF FAIL with no cal_gain value at
       any corner. In the second release's CI log calgain took 923 s of the spec group's 925 s,
       and the whole run 22 minutes.
     - serious
     - The reader clock of the channel and calgain decks comes from a digital oscillator into
       the logic instead of an analog source with a breakpoint on every edge, and the longest
       time step is 100 ns instead of the print step's 20 ns. d_cosim's output delay is 120 ns,
       longer than that step, so that the co-simulation never cuts an accepted step (the cause
       of R22's time reversal). The exposure runs of the model bench and the trim and fpn
       benches also take a 100 ns longest step. No time-out was raised. The figures moved by at
       most 0.01% in gain (design notes, Calibrated-gain bench near its time-out).
     - The clean-clone CI run named in the README: calgain's longest run and every other
       bench's against its time-out, printed by ``make test`` (``measure/wall_times.py``,
       ``tests/test_wall_times.py``) and recorded in the design notes.
   * - L1
     - The power row counted only the transistors. The logic ran in co-simulation and drew
       nothing, yet with its free-running 1 MHz clock the routed netlist took 2.69 uW at tt
       (OpenSTA with static activity), and the channel would then take 10.32 uW against 11.
       The plan's stopped clock was never built.
     - serious
     - Every flip-flop of ``rtl/cinta_cal.sv`` runs from the kit's clock gate
       (sky130_fd_sc_hd__dlclkp_1), whose enable falls with cal_done, and rst_n reopens it. The
       gate is simulated from the kit's Verilog model in the channel, calgain and logic runs and
       is kept through the flow. The flow bench simulates the routed netlist with the kit's cell
       models from power-up through cal_done and one 100 us readout frame, and OpenSTA reads
       that run's activity with the routed parasitics.
     - ``flow_power_integration`` (0.031 uW against 0.05 uW, 2.96 uW with the enable forced high
       in the testbench), the planted fault ``clock_gate_enable_held`` (2.95 uW), and the flow
       bench's check that every flip-flop's clock comes from a dlclkp cell.
   * - L2
     - The logic bench took the trial phases from the design's own parameters. Releasing rst
       before gsw, releasing caz after inj, or firing cclk one cycle after inj each left
       0 failures.
     - serious
     - The bench holds its own phase table and compares every output with it cycle by cycle. It
       also checks the order on the outputs in every trial (gsw, rst, caz, inj), cclk at least
       three edges before the edge that latches the bit, and enough cycles from inj to cclk to
       outlast the settling bound at the top of the clock range. It refuses a table of its own
       that breaks these rules.
     - ``logic_bench``, the planted fault ``cal_caz_after_inj`` (992 failures), and scratch
       mutations on copies (rst released before gsw: 992, cclk one cycle after inj: 2920).
   * - L3
     - The bench's comparator decided on the full step the instant cclk rose, so an early cclk
       gave the same code.
     - moderate
     - The comparator decides on the part of the step settled by cclk, step·(1 − exp(−t/tau)),
       with t timed in the simulation from inj to cclk and tau the one-pole time constant of
       each case's channel from the corner parameters. The case generator uses the same
       settling at the design's 46 cycles.
     - ``logic_bench``: cclk one cycle after inj moves the final code in 484 cases.
   * - L4
     - The reset test was blind to an unknown that reaches a decision, because
       ``if (cmp_sync[1])`` and ``if (bias_sync[1])`` read X as false. With bias_sync's reset
       removed it still reported 0 unknowns. It ran on the RTL only.
     - serious
     - Immediate assertions in the RTL fail on an unknown decision input or synchronised
       bias_ok where each is used, and the logic report counts them as failures and unknowns.
       The reset test also runs on the routed netlist with the kit's cell models.
     - ``logic_reset``, ``flow_reset``, and a scratch mutation on a copy (bias_sync's reset
       removed: 211 failures and 4 unknowns).
   * - L5
     - The cases never reached codes 3, 11, 15, 19 and 27, and the generator never checked that
       a search reached its target. No case restarted before bias_ok or after cal_done, bias_ok
       never glitched (a two-edge pulse ran a whole search), and a stuck comparator gave code
       0 or 31 with cal_done and no flag.
     - moderate
     - A search starts only on bias_ok seen high at three edges in a row. cal_sat is asserted
       with cal_done when the code ends at 0 or 31, and host_trim_en with host_trim replaces the
       code after cal_done. The generator aims the sweep between the settled steps of the
       search's own trials, sweeps all 32 codes at every corner, checks each target, and prints
       an unreachable code as a listed miss. Cases added: restarts before bias_ok and after
       cal_done, bias_ok glitches shorter than two cycles, a comparator stuck high and stuck low,
       and the host code before, after and across cal_done.
     - ``logic_bench`` over 496 cases, no code listed as unreachable, and the generator's tests.
   * - L6
     - The benches drove trim, rst, gsw, inj, caz and cclk from bridge outputs with no source
       impedance and 5 ns edges, and cmp drove 5 fF and an ideal bridge input.
     - moderate
     - In the channel and calgain benches every logic output reaches the analog inverters
       through the cell that the flow places on that port (sky130_fd_sc_hd__clkdlybuf4s15_1,
       from the kit's SPICE netlist), and cmp and bias_ok drive that cell's input. Its 0.1 ns
       edges move the reset pedestal from 0.2 to −11.9 mV at tt and to −15.8 mV at ff_cold.
     - ``channel`` and ``calgain`` rows at every corner, ``reset_pedestal``.
   * - L7
     - A trial gave the step 42 us from inj to cclk at 1 MHz, while the step settled to 0.3% in
       47.2 us at ss_hot and 51.8 us at ss_cold (trim bench, code 14). No clock range was
       stated, and with bias_ok at its 150 us limit the clock must stay above 0.93 MHz for
       cal_done by 500 us, so no trial length served both ends.
     - serious
     - The clock range is 0.98 to 1.02 MHz. The trial phases give 46 cycles from inj to cclk
       (45.1 us at 1.02 MHz). The logic's boost output selects the trial's state: a 1.2 pF trial
       load on out (``cells/cinta_load.spice``), switched in from the first trial to cal_done,
       while the column switch is held open. The step then settles in 36.4 us at ss_cold, and
       the decision noise, measured in that state, is 2.98 mV at ff_cold against 3.6 mV.
     - ``trim_settle`` (at most 45 us at every corner), ``decision_noise`` in the trial's
       state, ``trial_phase_margin`` and ``trial_reset_phase_margin``, and the calgain runs at
       both ends of the clock range outside CI (design notes, Clock range).
   * - U1
     - The datasheet omitted the 100 us ramp that calibration is shown for and the reset hold after
       over-range exposures, and read the test-charge gain as per electron.
     - moderate
     - The datasheet states each condition.
     - No bench. Documents only.
   * - K1
     - In the divider's trim switch rows, npc reached 0.09 um beyond the poly licon of the
       outermost gate contact at each end of a row (six contacts), against the 0.1 um of the
       kit's rule licon.15. The sign-off's DRC, in the kit's KLayout and Magic decks, passes
       that drawing.
     - moderate
     - The npc over each switch row reaches 0.1 um beyond every gate contact's licon. Only npc
       changed: the extracted netlist is the same line for line.
     - ``tests/test_layout_npc.py`` on both drawn layouts, and its planted short npc
       (``tests/cases/divider_npc_short.patch``), caught at its six contacts.
