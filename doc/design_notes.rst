Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.
Figures come from schematic simulations unless a note says that they come from an extracted
layout. Each note names its run: a project bench under ``signoff sim`` at the corner given, a
scratch deck that held one block alone on the same corner models and was not kept, or an
extraction by ``signoff extract``.

Simulation set-up
-----------------

Vectors of a finished analysis
   A ``.control`` loop keeps its counters in the const plot, because each AC run leaves its own
   plot behind. A vector of that AC plot is then out of sight from the const plot, so the trim
   bench saves the plot's name from ``$curplot`` and reads the vector as ``{$law_plot}.cf_eff``.

Bench wall times in CI
   The clean-clone CI run of commit 3111c7e took 14 min 31 s on 8 cores. ``make test`` prints
   each bench's longest run against its time-out (``measure/wall_times.py``, from the times of
   the files in each run folder: the launch's command line to the last write of the run's log or
   of its post script's log). In that run:

   =========== ========== ======== ========= ======
   Bench       Longest    Where    Time-out  Share
   =========== ========== ======== ========= ======
   calgain     406 s      ss_cold  30 min    23%
   model       83 s       ss_hot   10 min    14%
   flow        83 s       tt       10 min    14%
   channel     81 s       ff_cold  20 min    7%
   comparator  39 s       sample   30 min    2%
   trim        37 s       ff_cold  30 min    2%
   noise       26 s       tt       30 min    1%
   linearity   18 s       ss_hot   30 min    1%
   stability   14 s       ss_cold  30 min    1%
   fpn         7 s        sample   30 min    0%
   logic       7 s        tt       30 min    0%
   dark        2 s        ss_hot   30 min    0%
   bias        1 s        ff_cold  30 min    0%
   ota         58 s       ss_cold  30 min    3%
   =========== ========== ======== ========= ======

   The ota bench is the OTA configuration's; the divider configuration's two benches took under
   a second. The planted faults' runs took at most 150 s (the model bench under
   ``injector_unit_size``, 25% of its 10 minutes), and the flow bench under
   ``clock_gate_enable_held`` 99 s. The spec group took 494 s and the planted faults 296 s.
   calgain grew from 329 s in the CI run of commit 79df08a, mostly through the 39 logic port
   cells of its three channels (about 1.37 times, see Logic port cells in the channel benches),
   and the third exposure of the trim bench added a few seconds. The run before it, of commit
   13af123, took 13 min and failed on the model bench's exposure table and on the noise and
   stability operating points at ss_cold (see Floating trial plate at the cold corners); its
   calgain took 485 s at ff_cold. The second release's CI run (commit f66245b, 22 minutes) gave
   calgain 923 s, model 176 s and channel 163 s.

Calibrated-gain bench near its time-out
   On a machine of CI's kind about 1.4 times slower than CI's, the calgain bench of the second
   release took 22 min 10 s alone, three quarters of its 30-minute time-out, and a clean-clone CI
   with a small scratch job beside it timed out on it. ``rusage`` in scratch copies of the channel
   deck at tt found 160,000 Newton iterations over 65,000 accepted time points in 645 us, about
   100 points per microsecond. Two things set the step. The analog clock source put a breakpoint on
   each of its 1,290 edges, after which ngspice restarts with a short step, and ``tran 20n`` made
   20 ns the longest step, because ngspice takes the print step as the longest step when none is
   given. With the clock made on the digital side, the iterations halved (85,000); with the
   longest step also at 100 ns, the deck took 10,400 time points and 47 s. Its figures at tt moved
   by 0.003% in the test-charge gain (30.0305 to 30.0313 uV/e-), 0.01% in the photodiode gain
   (30.0245 to 30.0214 uV/e-) and 0.05 mV in the pedestal, and the calgain bench read 1.865% at
   tt before and after. The waveforms of out, col, the trim code and cal_done at tt lie on each
   other. Both decks now take the clock from a digital oscillator (``d_osc``) into the logic, and
   the longest step is 100 ns; the calgain bench keeps its three channels in one deck (205 s at
   tt under ``signoff sim``). The exposure runs of the model bench and of ``make records``, and the trim and fpn
   benches, also take a 100 ns longest step: the model bench's exposure at code 16 ran in 6.6 s
   instead of 22 s, and its step moved by 0.0016% (0.6201712 to 0.6201810 V at tt).
   The committed records (``doc/records/``, ``doc/plots/`` and ``model/corner_params.csv``) were
   made by ``make records`` on commit c9b2bb4, with the 20 ns step, and were not made again.

One Icarus engine per ngspice process
   A deck with two d_cosim instances stopped with "This VVP simulation has already run and can
   not be reused", even with two copies of the compiled design. ngspice loads one Icarus engine
   per process. The calibrated-gain bench therefore runs its three channels under one wrapper
   module (``benches/lib/cal_three.sv``) that holds three calibrators.

Parameter expressions in a netlist .meas
   A netlist ``.meas`` whose threshold was a parameter expression made ngspice parse the deck a
   second time, and the co-simulation then refused to start again. The benches pass levels to
   their ``.control`` blocks with ``.csparam`` and measure there.

Simulator leakage on the integrating node
   The first full ``signoff run`` integrated the 5 pA ramp of the linearity bench at about 55% of
   the expected slope at tt, and the channel bench's photodiode gain at tt sat 2.5% under its
   test-charge gain. A scratch DC deck of the divider alone (its input held at 0.45 V) found 2.7 pA flowing into in at every corner and every output level, with no temperature
   dependence. ngspice puts its gmin (1e-12 S) across every junction, and the reset switch and
   its dummies hang six junctions on in, two of them PMOS junctions biased 1.35 V to their well.
   The configuration sets gmin to 1e-15 S, which leaves 30 fA, the kit's own junction leakage.

Time reversal in the Icarus shim
   In the first release's 24-sample calibrated run at ss_hot, sample 8 logged "time reversal" from
   the Icarus shim at 552.004 us, beside the host's gsw release, and signoff counted the sample as
   failed. The shim reports it when ngspice asks Icarus for a time more than one Icarus tick
   before the time that Icarus has reached. The logic then moved to a 1 ns time precision, which
   did not remove the cause. With the digital clock and a 100 ns longest step (see above) the
   channel deck voided at ss_hot (six reversals) and ss_cold (four), each at an edge of the
   clock. The cause, read in ngspice's d_cosim code model as published: after ngspice accepts a
   step, the code model runs the logic to the step's end; when an output of the logic changes
   earlier than the step's end by more than the model's output delay (1 ns by default), the code
   model cuts the accepted step back to just after that change, and a retried step that lands
   short of it asks Icarus for an earlier time. The channel and calgain decks now give d_cosim an
   output delay of 120 ns, longer than the longest step, so the code model schedules each output
   directly and never cuts a step. The same ss_hot and ss_cold decks with an output delay of
   100 ns ran without a reversal. The logic's outputs now reach the analog side 120 ns after the
   clock edge, and cal_done comes 0.12 us later (423.62 us at tt). No reversal appeared in the
   eight channel and calgain runs of the clean-clone CI run or in the 50 runs of
   ``make fpn-calibrated`` (see Calibrated FPN below).

An inductor that stalls the transient
   The trim bench's copy of the divider for the AC law holds x at its DC level through a 5e12 H
   inductor to out. In the transient at ff_cold it stopped ngspice with "timestep too small" on
   the copy's gain switch driver. The deck sets the inductor to 1 uH for the transient and back to
   5e12 H before the AC loop.

Saved vectors and the AC loop
   The trim deck's ``save v(out)`` kept the law copy's vectors out of the AC plots, and the loop's
   expressions failed with "no such variable". The deck saves the copy's out and in current too.

OTA
---

Flicker noise of the folding sinks
   With the current mirror on the NMOS folding sinks, sink flicker noise alone gave about 44 e- of
   read noise (scratch noise deck of the OTA in high-gain feedback, ss_hot). The mirror was moved
   to the degenerated PMOS top sources, and the large sinks sit on a fixed bias with 0.13 V of
   degeneration. An earlier version of this note put the sinks' share at about 2 e-. The noise
   bench's split by device group (``signoff sim signoff/cinta.toml noise --corner ss_hot``, on
   the schematic of commit 4260075) contradicts it: the sinks with their degeneration resistors
   give 14.6 e- of thermal and 12.2 e- of flicker noise, second only to the input pair (17.8 e-
   and 17.1 e-). The top mirror adds 7.4 e- and 8.3 e-, and every other group stays under 4 e-.
   The resistors' own thermal noise (4kT/R) is most of the sinks' thermal share, because 0.13 V
   of degeneration makes gm·R only about 4.

Bias noise through the input pair's bulk
   With the input pair's bulk on its tail node the project's noise bench read 61 e- at tt, because tail
   current noise reached the integrating node through the gate-to-bulk capacitance. The pair's
   bulk is tied to vdd, and the read noise at tt fell to 29 e-.

DC gain
   Without cascodes under the input pair the OTA bench (``benches/ota.sp``, tt) read about 70 dB, below the 72 dB that high-gain
   INL needs at cap low. A pfet_01v8_lvt cascode (w=20, l=0.5, gate on vss) under each input
   device brought it to 76 to 83 dB over the corners.

Reset phase margin
   In reset the loop is widest and the sample switch is open, and the stability bench read about
   52 degrees at ff_cold. Thirty MIM units (0.25 pF) on the output held it at 57 degrees, and with
   estimated wire loads on the folding, cascode and mirror nodes the margin at ff_cold was 55.7
   degrees, which left almost nothing for the extracted layout. Scratch variants of the OTA in
   the project's stability bench (ff_cold, schematic) located the pole: doubling the estimated
   wire loads cost 1.3 degrees, a smaller top mirror gained 3.4 degrees, and wider NMOS cascodes
   lost 3.6 degrees. The degenerated top mirror has an effective gm of about 4 uS, which puts its
   pole near 13 MHz against a 5 MHz crossover. The output load is now 45 units behind a 57 kOhm
   res_high_po (l=63), whose zero near 7 MHz faces that pole. The reset margin on the schematic
   went from 55.7 to 64.6 degrees at ff_cold, and read noise at ss_hot from 33.8 to 33.2 e-.
   After the input cascodes were narrowed (next note) and both blocks were drawn, the extracted
   OTA and divider hold 62.1 degrees at ff_cold (CI run of commit fd310fb).

OTA gain at the fast crossings
   The first crossing run (``make crossings``, schematic) found the OTA bench's DC gain at the
   bottom of its span (out at 0.45 V) at 67.9 dB for ff at 1.7 V and 70 C, and 68.0 dB for ff
   transistors with high resistors at 1.9 V and 0 C, against the 72 dB of DR12. High-gain INL at
   the first of these read 0.994% against 1%. An operating-point copy of the OTA bench showed
   the lvt input cascode in triode (V_SD 51 mV against V_DSAT 65 mV), because the low lvt threshold
   left too little source-gate voltage to lift the pair drains above the fold node. The NMOS
   cascode then saw a low fold impedance with only 0.14 V across it. The input cascodes were
   narrowed from 20 to 10 um, and the cascode bias resistor shortened from 2925 to 2700 um (about
   0.1 V of drain-source margin for the sinks). The gain at those two crossings rose to 69.9 and
   75.0 dB, the INL at ff, 1.7 V and 70 C fell to 0.89%, and that case became the project row
   ``hg_inl_fast_hot``. The reset margin at ff_cold fell from 64.6 to 62.7 degrees, and read
   noise at ss_hot is 33.3 e-. A 5 um cascode with a 2600 um resistor gave 0.86% INL, at 61.8
   degrees and 33.5 e-.

Read noise before and after extraction
   The noise bench prints read noise at ss_hot by device group. On the schematic (``signoff sim
   signoff/cinta.toml noise --corner ss_hot --schematic``, commit fd310fb, no estimated wire
   loads) it reads 33.2 e-, and with the extracted OTA and divider (the same command without
   ``--schematic``) it reads 34.3 e- against the 35 e- row. Most of the rise is flicker noise of
   the input pair, which grows with the capacitance that the drawn in net and inn add to the
   integrating node (11.5 fF on in and 5.5 fF on inn).

   .. list-table::
      :header-rows: 1

      * - Group
        - Schematic, thermal / flicker (e-)
        - Extracted, thermal / flicker (e-)
      * - OTA input pair
        - 17.2 / 17.1
        - 17.5 / 17.8
      * - OTA folding sinks with their resistors
        - 14.2 / 12.0
        - 14.3 / 12.4
      * - OTA top mirror with its resistors
        - 7.2 / 8.3
        - 7.3 / 8.6
      * - OTA bias legs
        - 2.4 / 3.4
        - 2.8 / 4.1
      * - bias block
        - 2.9 / 3.1
        - 3.4 / 3.8
      * - OTA input cascodes
        - 1.0 / 2.3
        - 0.9 / 2.2
      * - OTA cascodes
        - 1.2 / 1.5
        - 1.3 / 1.6
      * - divider switches
        - 1.5 / 1.1
        - 1.4 / 1.0
      * - everything else
        - under 1 each
        - under 1 each

Width bins
   In a scratch DC deck at tt, the kit's width bins moved the current of one w=16 device 65% away
   from sixteen w=1 units, so
   every mirror is built from repeated unit devices.

Comparator
----------

StrongARM kickback on the coupling nodes
   In a scratch trip-point deck at tt, a StrongARM wired straight to the coupling capacitors drew
   tens of fC of gate charge at the clock edge. Its trip point then depended on how stiff sig looked at that instant: below -16 mV
   with sig behind 1 kOhm, above +16 mV with sig held on 60 fF. A preamplifier with a gain of about
   7 now shields the coupling nodes. It is enabled from caz to the fall of cclk, so it draws about
   0.6 uA during a trial and nothing during integration.

Common mode
   At a common mode of vdd/2 the preamplifier had no headroom and its gain fell to about 1 (scratch
   comparator deck, tt). The
   comparator's auto-zero level vcm is 0.45 V, the same as vref.

Latch convergence
   In the comparator bench at tt, with ngspice's default tolerances the latches flipped at clock edges and floating nodes drifted
   to impossible levels. Every run uses reltol=1e-4, and the comparator bench also sets trtol=1.
   Once the coupling nodes carried their estimated wire load, one of the 30 mismatch samples of the
   comparator bench
   stopped on a too-small timestep in a latch decision. The comparator bench integrates with the
   Gear method, and all 30 samples then ran.

Bias
----

Model bins at the slow corner
   In scratch decks of the bias and comparator, pfet_01v8 and nfet_01v8 at w=0.42 and l=20 stop
   ngspice at the ss corner with a fatal BSIM
   parameter error ("Pclm is not positive"). The long weak stacks use l=8 (and l=18 in the
   comparator).

Trim bench
----------

Unsettled trim steps
   The first trim bench sampled each step 23.5 us after inj. At ss_cold the high-gain loop time
   constant at code 31 is about 10 us, so the code-31 step read 0.721 V against 0.803 V settled
   and the upper trim range read 20.2% against a settled 33.8%. The first fix held each step
   130 us, and its settling figure then read 0.136% at ss_hot, where the baseline before the
   step drifted as fast as the sample did: junction leakage into the integrating node ramps the
   output by 61 mV/ms at ss_hot and by 184 mV/ms at ff, 1.7 V and 70 C. The pedestal was also
   still moving 11.5 us after the reset release. The bench now injects 60 us after the release,
   and the measurement reads each step against the ramp of the 10 us before it. The settling
   figure fell to 0.006% at ss_hot (``signoff sim signoff/cinta.toml trim --corner ss_hot``,
   schematic).

Code nearest the target
   The first settling runs took the code nearest 30 uV/e- by the divider's absolute gain, which
   gave code 27 at ss and code 2 at ff_cold. Calibration aims at the test step, and the unit,
   and with it Cinj, is 22% larger at cap high and 19% smaller at cap low, so the search lands
   on codes 13 to 15 at every corner. The bench now weighs its injector with an AC run of a copy
   on the law copy's input and picks the code by the gain against the test charge, and the law's
   post script checks that the settling step is at that code.

Exposure table shared with the model bench
   The exposure table gained an injection time for the settling figure, and its reader now
   refuses a line with three fields. The model bench writes its own exposure tables and reads
   them with the same reader, so in the CI run of commit 13af123 both model rows gave no value.
   The model bench now writes the injection time too.

Crossings
---------

``make crossings`` runs each block's shortest bench, the linearity bench and the calibrated-gain
bench at the crossings that the specification's ranges allow beyond the CI corners, one parallel
job per crossing. The figures below come from the extracted OTA and binary-trim divider of
commit aef6f46, with the injector, comparator and bias on their schematics. Every row of the
channel's configuration held at every crossing, stretch rows apart.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (ss, 1.7 V, 0 C)
     - ff_hot_low (ff, 1.7 V, 70 C, passives low)
     - ss_rc_low (ss, 1.7 V, 70 C, passives low)
     - ff_rc_high (ff, 1.9 V, 0 C, passives high)
   * - bias_ok after a 100 us ramp
     - 93.0 us
     - 80.6 us
     - 83.0 us
     - 81.1 us
   * - OTA DC gain, worst over 0.45 to 1.25 V
     - 81.9 dB
     - 69.3 dB
     - 73.9 dB
     - 73.4 dB
   * - OTA input gm
     - 24.3 uS
     - 23.1 uS
     - 21.0 uS
     - 27.8 uS
   * - comparator trip point, no mismatch
     - -0.5 mV
     - 0.5 mV
     - -0.5 mV
     - 0.5 mV
   * - trim range above and below 30 uV/e-
     - 29.1%, 25.3%
     - 27.6%, 25.0%
     - 30.3%, 23.7%
     - 28.7%, 25.6%
   * - trim law DNL
     - -0.22 LSB
     - -0.31 LSB
     - -0.33 LSB
     - -0.21 LSB
   * - leakage ramp of the output at code 0
     - -0.5 mV/ms
     - 6.0 mV/ms
     - 6.0 mV/ms
     - -12.5 mV/ms
   * - calibrated gain error, reference shifted by -9, 0, +9 mV
     - 2.58%
     - 2.44%
     - 2.53%
     - 2.38%
   * - phase margin, low gain, high gain, reset
     - 88.2, 90.2, 67.1 deg
     - 88.7, 93.0, 63.9 deg
     - 87.9, 90.5, 57.6 deg
     - 88.5, 90.2, 71.7 deg
   * - read noise
     - 31.5 e-
     - 30.3 e-
     - 28.9 e-
     - 30.5 e-
   * - high-gain swing and INL
     - 1.085 V, 0.84%
     - 0.94 V, 0.96%
     - 1.02 V, 0.88%
     - 1.22 V, 0.52%

The first crossing run, on the schematic, found the OTA gain at the fast crossings and the trim
bench's leakage readings (see the notes above). The calibration holds at every crossing, with
2.58% at ss_cold the worst. The leakage ramp at ff, 1.7 V and 70 C fell from 189 mV/ms in the
first release to 6.0 mV/ms, because an open trim switch no longer has 0.45 V across it.

Three figures fall short of a budget line or a margin without failing a row. The OTA's DC gain at
ff, 1.7 V and 70 C is 69.3 dB against the 72 dB of its own row, which is judged at the CI corners
only, and stays in ``signoff/pending``. The high-gain INL there is 0.96% against 1% (0.75% in the
first release). A scratch analysis of the bench's waveform puts the whole residual in the first
20 mV of the ramp: the loop's time constant, about 6.7 us there, delays the start of the output
ramp by 8 mV against the fitted line, and beyond the first 20 mV the INL is 0.17%. The row
``hg_inl_fast_hot`` keeps the case in CI. Starting the ramp 76 us after the reset release instead
of 12 us read 1.005%, which shows that the pedestal's settling is not the cause; that bench
change was not kept. The reset phase margin at ss, 1.7 V and 70 C with low passives is 57.6
degrees, under the 60 degrees aimed for on the schematic and over the 55 degrees of the row.

Leakage at the hot corners
   The leakage ramp at ff, 1.7 V and 70 C is 189 mV/ms at code 0. If all of it enters in, that is
   about 1.4 pA on the 7.35 fF effective feedback, beside the bench photodiode's dark current of
   41 fA at 70 C.
   Over a 1 ms integration it takes about a quarter of the 0.8 V span. The linearity bench's
   5 pA ramp sees it as an offset current that changes with the output level, and the INL at that
   crossing moved from 0.94% to 0.75% between two divider layouts that differ in the route of in
   and in a few x links (models runs of commits 1e48375 and fd310fb). That note blamed the
   integrating node. A later operating-point run of the divider alone found 96% of the leakage in
   x, through the five open trim switches, and in drew 0.019 pA. The binary trim of the second
   release holds open plates at vref (see Binary trim).

Calibration
-----------

Trial settling at the slow corner
   With 47-cycle trials the output had 24 us to settle before cclk. The OTA settles a 0.6 V
   high-gain step to 0.1% in 42 to 49 us (scratch settling deck, tt to ss_hot), so at ss_cold
   every trial saw too small a step, the
   search chose too high a code, and the calibrated gain came out 5.2% high with the reference
   shifted by +9 mV. The trials are now 64 cycles long with cclk at cycle 59, which leaves 42 us,
   and cal_done comes at about 424 us. The calgain bench's worst error at ss_cold fell to 1.7%.
   The phases were rearranged again later (see Trial settling against the clock range).

Search length against the power-up budget
   The plan's power-up budget took five trials of at most 50 us. The trials are 64 cycles long
   (see above), and cal_done comes 323 clock cycles after the first edge that samples bias_ok
   high (logic bench, every case). The start-up row still holds because bias_ok comes by 93 us
   at the slowest corner, which leaves cal_done at 424 us against 500 us. A bias that started
   later than about 176 us after the ramp's start would break the row. Since bias_ok must be seen
   at three edges in a row before a search starts, cal_done comes 325 edges after that first
   edge, at 425.6 us in the channel bench.

Trial settling against the clock range
   The trim bench's third exposure measures the time from inj until the step at the code that
   calibration aims at stays within 0.3% of its value 130 us later, with the leakage ramp taken
   out. With the trial as it was, in the integration state (column switch closed, 2.7 pF on
   out), it read 39.5 us at tt, 47.2 us at ss_hot, 51.8 us at ss_cold and 32.3 us at ff_cold
   (code 14, 13 at ff_cold), against the 42 us that 42 cycles give at 1 MHz. The power-up budget
   fixes the bottom of the clock range: with bias_ok at its 150 us limit, 325 cycles must fit in
   350 us, so the clock must stay above 0.93 MHz. At ss_cold the step needs 52 us, which 42
   cycles give only below 0.81 MHz, so no trial length serves both ends. The trial loop was
   made faster instead.

   The first means was the column switch held open through the trials. The step then settled in
   12.9 us at ss_cold, but the decision noise rose from 2.6 to 4.07 mV at ss_hot against the
   3.6 mV row (``noise`` bench in a scratch copy with the switch open). An ideal load on out
   with the switch open gave 23.0 us and 3.15 mV at 0.6 pF, and 27.1 to 29.7 us at the slow
   corners and 2.55 to 3.05 mV over the four corners at 1.0 pF. The channel now carries a
   1.2 pF MIM trial load behind a transmission gate (``cells/cinta_load.spice``), which the
   logic's boost output switches onto out from the first trial to cal_done, and the column
   switch is held open until cal_done. The trial phases were also rearranged: gsw and rst are
   released at cycles 2 and 3 instead of 4 and 6, caz at 13, inj rises at 14 and cclk at 60,
   so the step has 46 cycles (45.1 us at 1.02 MHz) and the pedestal keeps its 10 cycles. With
   the trial load the step settles in 36.4 us at ss_cold and 33.2 us at ss_hot, and the
   decision noise in the trial's state is 2.98 mV at ff_cold, the worst corner (trim, noise and
   stability benches at the four corners on the extracted OTA and divider). The phase margin
   in the trial's state is 90 deg in high gain and at least 73 deg in reset. A copy with the
   trial load mutated to 3 pF read 70.18 us at ss_cold against the 45 us row, so the row fails
   on the cell that it guards.

Clock range
   The clock range is 0.98 to 1.02 MHz. Its ends were run outside CI on scratch copies of the
   calgain deck, with only the clock frequency, the release of rst_n and the host readout times
   changed (not kept). At 0.98 MHz and ss_cold, with rst_n released at 145 us so that the search
   starts at 150 us as with bias_ok at its limit, cal_done came at 477.2 us and the calibrated
   gains read 29.60, 29.60 and 30.14 uV/e- (worst 1.33%, as at 1 MHz). At 1.02 MHz and ss_hot
   cal_done came at 419.2 us and the gains read 29.17, 29.70 and 30.25 uV/e- (worst 2.78%). The
   runs took 511 s and 409 s of wall time with other runs beside them. No trial length served
   both ends with the column capacitor on out (see above), so the trial loop was made faster
   and the range was not narrowed further.

Floating trial plate at the cold corners
   With the trial load off, its plate first sat between the open switch and the MIM with no DC
   path. At ss_cold the noise and stability benches then found their operating point only by
   ngspice's transient fallback, 179 mV and 148 mV from the reset level against the 10 mV rows
   (CI run of commit 13af123). A minimum nfet driven by boost_b now holds the plate at vss while
   the load is off, and the operating point is within 0.03 mV at every corner.

Logic port cells in the channel benches
   The routed logic has sky130_fd_sc_hd__clkdlybuf4s15_1 on every port but rst_n (read from the
   flow's routed netlist), so in the channel and calgain benches each logic output drives the
   analog inverters through that cell from the kit's SPICE netlist, and cmp and bias_ok drive
   its input (``benches/lib/cal_ports.spice``). The cells draw from the channel's supply, 43 pA
   in integration and 2.5 nA on average during calibration. Their edges are 0.03 to 0.1 ns
   against the bridge's 5 ns, and the divider's reset drivers switch in 0.25 ns instead of 1 ns.
   The half-size dummies of the reset switch were balanced against the slower edge, so about
   0.06 fC now stays on in, and the pedestal moved from 0.2 to −12.1 mV at tt and from 8.2 to
   −16.0 mV at ff_cold (channel bench). The same deck with an ideal bridge of 0.1 ns edges gave
   −11.4 mV, so the edge rate is the cause, not the cell's drive. The pedestal's tail, about
   3.5 mV at tt, is still settling when the reset sample is held 10 us after the release, which
   lowers every CDS gain by about 0.6% at the same code. The fix belongs in the divider's reset
   switch and its dummies, which are not changed here, and the channel bench's 10 us reset wait
   is not lengthened either. With 39 port cells calgain runs about 1.37 times longer.

Calibration logic bench
-----------------------

The logic bench runs ``rtl/cinta_cal.sv`` with the kit's clock-gate model in Icarus inside a
self-checking testbench, ``benches/logic/cal_bench.sv``. A behavioural comparator decides every
trial from the channel model. At the rising edge of cclk its output goes high when the part of
the test-charge step settled by then, step·(1 − exp(−t/tau)), plus the photocurrent drift,
exceeds the reference step plus the comparator offset. t is timed in the simulation from the
rise of inj to the rise of cclk, and tau is the one-pole time constant 1/(2·pi·bandwidth) of the
case's channel at the trial code, from the corner parameters. That is the integration state's
loop, slower than the trial's, so the bench's decisions carry more settling error than the
channel's. The output becomes unknown when caz is asserted again, so that the search cannot use
it outside its decision window.

The bench holds its own table of the trial phases and never reads the design's parameters. In
every cycle it compares each output with that table and with the phase of the search. In every
trial it also checks the order on the outputs (gsw released before rst, rst before caz, caz
before inj), cclk at least three edges before the edge that latches the bit, and at least 46
cycles from inj to cclk, which at the 1.02 MHz top of the clock range outlast the 45 us bound
that the trim bench's ``trim_settle`` row holds the channel to. It refuses a table of its own
that breaks these rules. boost must be high from the first trial to cal_done, cal_sat must rise
with cal_done exactly when the code ends at 0 or 31, and after cal_done trim must follow
host_trim while host_trim_en is high and return to the code when it falls.

``model/logic_table.py`` writes the cases from the corner parameters with a fixed seed, 124 at
each of tt, ss_hot, ss_cold and ff_cold. Each case is its own mismatch draw.

================ ========== =============================================================
Group            Per corner What varies
================ ========== =============================================================
Offset ends      4          offset of -9 and +9 mV, with no photocurrent and at 0.2 pA
Plain            56         offset within 9 mV either way, photocurrent up to 0.2 pA
Late bias_ok     10         bias_ok 100 to 799 cycles after the release of rst_n
Restart          14         rst_n low for 4 cycles during the search (10), while waiting for
                            bias_ok (2) and after cal_done (2)
bias_ok glitch   3          pulses shorter than two cycles, sampled on 0, 1 and 2 edges
Stuck comparator 2          cmp stuck high (code 0) and stuck low (code 31), cal_sat set
Host code        3          host_trim_en during the search, after cal_done and across it
Reference sweep  32         reference midway between the settled steps of the search's own
                            trials on the way to each code
================ ========== =============================================================

The generator checks that every sweep case reaches its target and prints any code that no
reference reaches as a listed miss (``logic table: MISS code N``). None is listed at the four
corners. The 0.2 pA is the most that the datasheet allows on the photodiode until cal_done, and
the drift is that current over the 47 us from the release of caz to cclk, divided by Cf_eff at
code 14. The host controls come from a 16-bit LFSR seeded for each case and change in every cycle
before and after cal_done. The table holds each step in whole nanovolts and each time constant in
picoseconds, and the generator refuses any case whose rounding would flip a decision of the
model's own search.

The RTL's immediate assertions print an ``ASSERT`` line when cmp is unknown at a decision or the
synchronised bias_ok is unknown while the logic waits for it. ``measure/logic_report.py`` counts
each such line as a failure in the bench log and as an unknown in the reset log. The reset test,
``benches/logic/reset_test.sv``, starts from the power-up X state with every input unknown and
asserts rst_n. It then waits 40 cycles with bias_ok low, runs one calibration with cmp unknown
outside its decision window and the host controls unknown until cal_done, steps the host
controls, and integrates one readout frame. In each cycle it counts the outputs that are X or Z,
9 outputs over 538 cycles. The flow bench runs the same test on the routed netlist.

Three planted faults guard the logic. ``cal_keep_on_exceed`` inverts the comparator's sense,
``cal_caz_after_inj`` releases caz one cycle after inj (992 failures on a patched copy), and
``clock_gate_enable_held`` ties the clock gate's enable high, which the flow bench's power row
catches. Scratch mutations on copies gave 992 failures with rst released before gsw, 2920 with
cclk one cycle after inj (484 of them final codes moved by the settled comparator), and 211
failures and 4 unknowns with bias_sync's reset removed. Before these changes the bench gave 0 on
each of the first three.

Search start taken as a decision
   The first order check took trim's move from 00000 to 10000 at the first trial for a
   decision, and every case failed. The first change of trim after bias_ok now starts trial 0,
   and only the changes after it count as decisions.

Sweep reference on unsettled steps
   Placed midway between the unsettled steps of the target and the next code, the sweep's
   reference was crossed once the comparator decided on the settled step, and seven targets at
   ss_hot and ss_cold landed one code high. The reference now lies midway between the settled
   steps of the highest kept and the lowest dropped trial on the path to the target.

Unknown in the synchroniser
   With its reset removed, bias_sync is unknown after power-up, which the assertion now
   reports. It also carries the previous case's high across a rst_n pulse, so 69 searches
   started early in that mutation.

Icarus 13
   ``$isunknown`` of a concatenation that holds a bit-select returns true for known values, so
   each assertion tests its signals one at a time. ``string.atoi()`` returns 0 for a negative
   number and ``getc`` is not supported, so the bench splits each case line into integers with a
   character loop.

Logic flow
----------

The calibration logic is placed and routed by the kit's stock OpenROAD-flow-scripts on sky130hd
with ``make flow`` (``flow/run.sh``), which is also the ``flow`` bench of the models
configuration. The figures below come from one run of ``flow/run.sh`` in a clean clone of commit
b8ada0c. It took 115 s on 2 cores and printed the same figures in two earlier runs with the same
seed. They are the flow's own figures for the routed layout, with parasitics from its OpenRCX
extraction. Sign-off's own timing and layout checks were not run on this block.

The floorplan is set by a core utilisation of 30% and a placement density of 0.6. The die is
70.9 um square, and the core is 4444 um2. Synthesis gives 115 cells (1424 um2), of which 32 are
flip-flops, because the state register is recoded to one-hot. After timing repair and the clock
tree the block holds 198 cells and 1863 um2, 42% of the core. The 198 include 52 tap cells, 17
port buffers, 9 hold buffers and 8 clock-tree cells. Fill cells are not counted.

The SDC clocks ``clk`` at 1 MHz with 0.2 ns uncertainty, gives every input and output 100 ns
(10% of the period) for the analog side, and derates every cell and net by 5% early and late.
The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners in one session, with a hold margin of 0.1 ns.

==========================  =========  ================================================
Figure                      Value      Worst path
==========================  =========  ================================================
Setup slack                 798.43 ns  host_gsw to gsw at slow, 200 ns of port budget
Hold slack                  0.094 ns   cclk register to itself at fast
DRC, antenna, unrouted      0, 0, 0    detailed router, check_antennas, own count
Standard-cell area          1863 um2   fill cells excluded
==========================  =========  ================================================

The flow's final report gives one setup slack over both corners and no hold slack, so a hook
after it (``flow/corner_slack.tcl``) writes the worst setup and hold slack of each corner, and
the number of unrouted nets, to ``6_finish_corners.rpt``. ``measure/flow_report.py`` takes the
worst of both corners and adds the detailed router's final DRC count and the antenna count from
the routing log. It fails when a report is missing or unreadable, or when detailed routing did
not complete. The hold repair reached 0.1 ns with placement parasitics, and routing brought the
fast corner back to 0.094 ns, which is still met with the 0.2 ns uncertainty included. The
detailed router needed six passes to clear the 59 faults of its first pass.

The logic with its clock gate, cal_sat, the host code and boost (flow bench in the clean-clone CI
run of commit 3111c7e, 83 s) holds 2150 um2 of cells in a 5140 um2 core, with 36 flip-flops
behind the gate. Its worst setup slack is 797.92 ns and its worst hold slack 0.097 ns, and the
gate's enable check has 997.43 ns of setup and 0.494 ns of hold slack.

Logic power and the clock gate
   Every flip-flop of the logic runs from the kit's clock gate, sky130_fd_sc_hd__dlclkp_1, whose
   enable is the inverse of cal_done. The flow keeps the gate and builds the clock tree after
   it, and OpenSTA times its enable as a clock-gating check. After the flow, ``flow/run.sh``
   compiles the routed netlist with the kit's cell models and runs the reset test on it from
   power-up through cal_done and one 100 us readout frame. The host controls of that frame are
   those of a readout: rst and gsw start asserted, gsw is released at cycle 2 and rst at
   cycle 4, and both are asserted again at cycle 98, so the frame starts and ends in the same
   state. One VCD dump holds the whole run, and ``measure/flow_power.py`` cuts out the search
   (bias_ok to cal_done) and the frame, each with its values at the start and every change
   inside it. OpenSTA's ``read_vcd`` takes activity over a file's first to last time and does
   not count first values as transitions, so each cut gives that window's own activity.
   OpenSTA then reads the routed database and parasitics with the tt_025C_1v80 Liberty, and
   the bench fails unless every pin is annotated from the simulation, the power report has
   every section, and every flip-flop's clock comes from a dlclkp cell through buffers alone.

   The flow bench of the clean-clone CI run of commit 3111c7e gave 0.0309 uW over the frame,
   3.19 uW over the search, and 2.96 uW over the frame with the gate's enable forced high in the
   testbench, and the planted fault that ties the enable high gave 2.95 uW. In a working run of
   the same logic without boost the gate's own clock pin took 26.5 nW of the 30.9 nW (its Liberty
   energy at 2 million edges a second), the readout frame's edges and the output loads 4.0 nW,
   and leakage 0.9 nW. The clock wire from the port to the gate is powered by the host's driver
   and is not counted.

A tied enable stopped the bench
   With the enable tied high, as in the planted fault, the flow drives GATE from a tie cell and
   no timing path reaches it. The enable-slack reader then failed and the bench stopped before
   it printed power, which would have turned the fault into an error instead of a missed row.
   An enable held by a tie cell is now reported as tied, and any other enable without a path
   still fails the bench.

Flip-flops skipped by the netlist reader
   The first netlist reader dropped cells whose names hold ``$``, and counted one of two
   flip-flops in a test case without complaint. It now splits the netlist into statements and
   fails on any kit-cell statement that it cannot parse.

Search window with unknown outputs
   The search window first ended at the first host drive after cal_done, which took in 0.2 us
   in which trim and rst were unknown, because the reset test keeps the host controls unknown
   until cal_done. The window now closes on the rising edge of cal_done.

Icarus's dump note
   Icarus prints ``VCD info: dumpfile ... opened for output.`` on its standard output, which the
   reset-log parser rejects. The gate-level reader drops exactly that line and passes the rest
   to the parser.

Channel model
-------------

The ``model`` bench gives the channel model its parameters from block runs at one corner and
compares the model's high-gain gain against the test charge with transistor exposures at the
same corner: at trim code 16 (44 units, the locked agreement row), at codes 0 and 31 (the
project row ``model_law_agreement``), and at the code that the model's own search picks, where it
prints the step error in mV. You run it with ``signoff sim signoff/cinta.toml model --corner
tt``, and it takes about two minutes at each corner. The OTA and the divider are simulated as
their extracted layouts, and the injector, comparator and bias as their schematics.

The OTA is held open loop by a servo with a pole near 1e-10 Hz and is fed by the bias cell. Its
DC gain is read at 0.45, 0.65, 0.85 and 1.05 V and enters the model as the harmonic mean, because
the error of a step is set by the mean of 1/A across it. The input-referred noise from 100 Hz to
1 MHz is fitted with S_white + K/f, and xi is S_white·gm/(4kT). The capacitances come from AC runs
at 10 kHz. The unit is a lone cap_mim_m3_1 instance, which is exactly what Cinj is. The transistor
exposures use the trim bench's timing and are read against the leakage ramp.

Wiring inside Cf and C1
   The first cut took Cx as the capacitance at x less the units that are on (63.6 fF at tt). The
   closed form then gave a Cf_eff of 4.79 fF against 5.19 fF from AC, and the model's gain came
   out 8.2% above the transistors. The extracted wiring from x to in (2.2 fF) and from x to out
   (1.9 fF) works as part of Cf and C1, not as a load on x. The divider's groups are now taken
   from AC runs with x driven and in and out held, at code 0 and at each lone bit: Cf and C1 are
   the transcapacitances from x at code 0, each bit is what it adds at x, and Cx is what stays at
   code 0 beyond Cf, C1 and the 30 fixed units (20.7 fF at tt, where the extracted capacitors
   give 20.6 fF).

Plate coupling to in and out
   With those groups the closed form still read 1.3% below the AC Cf_eff at code 14. The plates
   of bits 1 and 2 couple 0.24 and 0.26 fF to in, and those of bits 3 and 4 couple 0.16 and
   0.50 fF to out (extracted capacitors), which add to Cf and C1 while the bit is set. The model
   now takes each bit's coupling from the same AC runs. Its Cf_eff at code 14 is 0.18% below
   the AC figure, and its gain agrees with the transistor exposure within 0.16 to 0.21% at the
   four corners (``make records``, ``doc/records/runs.txt``).

Coupling between trim plates
   The first release's model left out the coupling between trim plates, which loads x while one
   of two coupled bits is set and drops out when both are, and it read up to 1.6% high at code
   31. The model now adds a pair term for every two bits, from AC runs of the divider at each
   pair of lone bits. On the binary-trim divider the pair terms are -0.35 fF (bits 0 and 2),
   -1.01 fF (1 and 4) and -1.21 fF (2 and 3), and the rest are below 1 aF (extracted, tt). The
   model then agrees with the transistor exposures at codes 0 and 31 within 0.05% and its step at
   the searched code (14) within 0.24 mV (``model`` bench, tt).

Load in low gain
   The model used the high-gain load in low gain. With gsw closed, x's capacitance hangs on out,
   and the model bench's AC run with gsw closed reads 3.13 pF against 2.71 pF in high gain (tt, extracted).
   The low-gain bandwidth and noise now use it.

The planted fault ``tests/faults/injector_unit_size.patch`` draws Cinj 1.98 um wide instead of
1.89 um. At tt the transistor gain rises to 32.08 uV/e- while the model, which takes Cinj as one
unit, stays at 30.78 uV/e-, so the agreement of 4.05% misses the 3% limit (``signoff sim
signoff/cinta.toml model --corner tt`` on a patched copy).

Couplings that the schematic lacks
   On the schematic the divider has no capacitor from in to out, and the AC reading there was
   -7.3e-20 F, which the bench refused as not positive. Couplings under 1 aF now read as zero.

Gain FPN at a fixed code
   The model's FPN at a fixed code was 0.13% against 0.29 to 0.31% from 30 samples of the fpn
   bench. Scratch runs of the fpn deck with mismatch on one kind of device at a time gave 0.100%
   with the MIM capacitors alone, which the model matches, and 0.227% with the transistors alone.
   Part of the transistor share was the bench's own reading: it read the output 22.5 us after the
   exposure, about 3.5 loop time constants, while the output was still rising by 0.6%, so the
   OTA's gm spread reached the gain. The bench now reads 100 us after the exposure, and gives
   0.263% at tt (``signoff sim signoff/cinta.toml fpn --corner tt --samples 30``, extracted OTA and
   divider). The model gives 0.129% at code 16 (``make records``). About 0.23% of the bench's
   spread comes from transistor mismatch that the model does not carry. Its source was not found:
   the model's OTA gain spread (10%) and gm spread (4.8%) account for under 0.06%.

Calibrated FPN on the transistors
   ``make fpn-calibrated`` calibrates 24 mismatch samples of the whole extracted channel by the
   logic. On the second release it found codes 13 (3) and 14 (21) at tt with a photodiode gain
   FPN of 0.61%, and codes 14 and 15 (about half each) at ss_hot with 0.83%, in 33 minutes on
   8 cores. Rerun on the decks with the digital clock, the 100 ns longest step and the 120 ns
   output delay (commit b06ebc5), it found codes 13 (4) and 14 (20) at tt with 0.68%, and 14 (12)
   and 15 (12) at ss_hot with 0.82%, in 8 minutes, with no time reversal in its 50 runs. One tt
   sample moved from code 14 to 13; with the calibration a mixture of two codes, a 24-sample
   sigma moves by that much when one channel changes its code. The model reads 0.44% and 0.64%
   over 10,000 channels at the same corners. The 0.7% aim is missed at ss_hot, and the miss
   stands in ``signoff/pending``.

Trim bit weights
   Each trim bit reaches x through a series switch of 0.42 by 1 um, whose channel adds about
   3.6 fF while it conducts, and through its plate wiring (5.6 to 17.9 fF on p0 to p4, extracted).
   At tt the bits add 18.1, 25.9, 43.1, 87.2 and 154.0 fF at x instead of 8.3 times 1, 2, 4, 8
   and 16 (``model`` bench). No bit exceeds the bits below it plus the smallest one, so the
   search leaves no gap wider than one step. The law steps back by 2.5% from code 15 to 16 on the
   transistors, and the step near the target is 3.2 to 3.8% instead of the planned 1.8%. Over 10,000 model channels the worst calibrated error is
   2.94% at tt against the 4% row, and the calgain bench reads 2.69% at ss_hot on the
   transistors. The gain FPN after calibration is 0.33 to 1.57% (model), larger than before it.
   A shorter series switch and plate routing that stays inside the array would bring the bits
   back towards their units. Neither was tried in the first release; the binary-trim divider of
   the second release does both (see Binary trim).

Binary trim
-----------

Each trim bit k holds 2^k units on its plate, one minimum series nfet from x to the plate and one
minimum hold nfet from the plate to vref. The notes below come from scratch decks of the divider
schematic alone on the kit's corner models (x, in and out held at 0.45 V by sources, one AC point
at 10 kHz for the capacitance at x), unless they name a project bench.

Switch overhead at the major carry
   With minimum switches the first schematic still added 1.09 fF at x for every closed bit beyond
   its units (tt), 0.84 fF of it the series switch's channel and overlap and 0.25 fF the plate
   junction. At the 15-to-16 carry four overheads leave and one arrives, so the step there was
   0.63 of a unit and the law's DNL read -0.41 LSB against the 0.5 LSB row. Each bit now has a
   dummy nfet on x (XTkM), gated by the bit's inverted control, whose channel is on x while the
   bit is open. The channel part of the overhead is then on x at every code, and the schematic's
   DNL fell to -0.23 LSB. The dummies share the series switches' diffusions on x in the drawn
   switch rows, so they add three diffusions on x rather than ten.

Leakage into x
   x carries the series drains, the dummies' diffusions and the gain switch, and every closed bit
   adds its plate diffusion: at ff, 1.7 V and 70 C about +87 fA a bit on the schematic. Referred to
   the input through Cf/(C1+C2+Cf), which falls from about 1/7 at code 0 to 1/12.5 at code 31, x
   alone gave about +44 fA at code 0 before any balance. A pfet dummy (XLX) with both diffusions
   on x and its body on vdd leaks the other way and sets x's own leakage so that codes 0 and 31
   come out about equal and opposite.

Drain leakage of a gate at vdd
   XLX first had its gate on vdd. At ff, 1.9 V and 0 C it then drew 180 fA, against 3 fA with its
   gate on x, because a gate 1.45 V above a p+ diffusion adds gate-induced drain leakage that
   does not fall with temperature. Its gate is now on x. The reset switch's pfet has the same
   stress on in while reset is open, and draws about -100 fA there at 1.9 V and 0 C (``dark``
   bench, ff_cold). The leakage row at ff, 1.7 V and 70 C is met; the figure at the CI corners is
   printed as a stretch row and stays in ``signoff/pending`` until the input side of the reset
   switch is redesigned.

Dummy diffusions counted twice
   The first netlist with the dummies gave three of them both diffusions on x in ad and as, which
   are shared diffusions in the drawing. The scratch deck then read x's leakage at -10 fA at
   code 0 instead of about -220 fA, and XLX came out too small. Each shared diffusion is now given
   to one device only.

OTA layout
----------

The figures in this section come from the extracted OTA (``signoff extract signoff/cinta_ota.toml
cinta_ota``), simulated in the channel's benches with the divider still on its schematic, unless a
note says otherwise. They were made while the input cascodes were still 20 um wide.

Dummies kept by LVS
   Dummy transistors with their gate on a rail and drain and source on the neighbouring device's
   net were not dropped, because LVS drops only devices whose gate, drain and source are one net.
   Each dummy's gate is tied in li to its own outer diffusion.

Shorts of vss to the bias nets
   The met2 pad where the vss riser met the substrate ring sat on the first routing track below
   the sinks, and shorted vss to nsink, ncasc, nsink_src and ncasc_src. The ring's lower side now
   lies below the tracks, and the riser lies inside the ring.

Resistor lengths
   The long bias resistors are straight segments of about 80 um in series. Segments shortened to
   cancel their extra contact heads made the drawn length 1.1% short, and LVS refused it. The
   drawn length now equals the schematic's, and each chain simulates 1.1% to 2.4% above its
   schematic device at tt (scratch deck). The sink degeneration pair uses two segments a side, so
   that it tracks the sink bias resistor within 0.1%.

Capacitance on the integrating node
   Full-length contacts on the 10 um input-pair fingers put 9.5 fF on inn, 6.4 fF of it to tail
   and pair_r, and the noise bench read 34.6 e- at ss_hot. Contacts on 2 um of each finger next to
   its track leave 5.5 fF, and the bench read 33.6 e-. Diffusion resistance along the rest of each
   finger is not simulated, because extraction is capacitance only.

Coupling between the fold nodes
   With the 38 sink units in one row, the fold_l and fold_r tracks ran side by side for 100 um and
   coupled 10.9 fF. The sinks are now two facing rows with a vss track between the fold tracks,
   which leaves 3.4 fF, and the reset margin at ff_cold rose from 61.1 to 62.3 degrees. The fold
   nodes carry 26 and 33 fF, against the 4 fF that the schematic had estimated, most of it
   device fringe and tracks to the substrate. Deleting one net's capacitance at a time from a copy
   of the extracted netlist (stability bench, ff_cold) showed mirror costing 1.5 degrees, fold_l
   1.6 and fold_r 2.3 before the two-row change.

Smaller faults
   The script's own check of touching metal of different nets stopped the build several times
   (contact ends near gates, the mirror row, the nbias source and the upper sink row were moved).
   The KLayout deck found li spacing at ring corners (li.3), two vias of one net too close on a
   track (via.2) and implant and contact spacing at small substrate taps (psdm.1, licon.7). Magic
   found p-diffusion more than 15 um from an n-tap in the middle tail rows (LU.3), now mended with
   n-tap strips between those rows. LVS found the sink pattern drawn with 11 units a side instead
   of 19, and input-pair dummy gates left floating by a short li link.

Divider layout
--------------

The figures in this section come from the extracted layout of the divider: ``signoff extract
signoff/cinta_divider.toml cinta_divider`` with ``python3 -m measure.parasitics`` on its netlist,
or ``signoff run signoff/cinta_divider.toml``. Where a note names a scratch extraction, Magic
extracted a part of the layout alone with the same capacitance rules, and that part was not kept.

Capacitance on x
   The first layout gave Cx = 24.3 fF against the 10 fF row. Magic's SKY130 rules keep the MIM
   layers out of the order of the metal planes, so a met4 pad on a top plate is extracted as
   coupling to that unit's own bottom plate, as if the capm plate were not there. In scratch
   extractions one via3 pad on a top plate cost 0.106 fF, and two neighbouring units joined across
   a 1.5 um gap cost 0.37 fF. The 42 units on x need 41 such links, so the array alone holds
   15.5 fF (scratch extraction of the array with no devices) before any wire reaches the switches.
   Three layouts were extracted:

   * 24.3 fF: uniform vss sheet under every gap, x on the top track of the channel.
   * 22.2 fF: no sheet under the gaps that links cross between rows, and the channel row next to
     x left empty along it.
   * 19.8 fF: x kept out of the channel. Its device contacts meet on a met1 bar between the NMOS
     row and the vss rail, the PMOS gain switch sits in an n-well pocket in the NMOS row, and the
     long-gate trim switches have minimum contact ends.

   Two more cuts gave 21.3 fF (sheet also removed beside the islands) and 19.7 fF (sheet removed
   under the x exit), and both left metal3 pieces that Magic's met3.3c refuses. The layout kept
   gives 20.8 fF, because the trim switches then moved under the array's exits (next note), which
   lengthens the x bar. Taking the sheet out over the new route of in (see Capacitance on in)
   brought Cx to 20.6 fF (``signoff run signoff/cinta_divider.toml``), 14.2 fF of it to vss,
   1.8 fF to out, 1.6 fF to in and 2.6 fF to the trim plates. The link slots of the C2 column
   beside that route must be kept as they are. When they were dropped for being near the new
   slots, Cx rose to 21.1 fF. The row stays in ``signoff/pending`` with the 20.6 fF figure.

Wiring on the trim plates
   A set trim bit adds its plate's wiring to C2 along with its units. In the 19.8 fF layout the
   pull-downs sat in their bits' driver slices, far from the switches, and the plates carried
   10.3, 9.9, 10.3, 16.1 and 19.1 fF (p0 to p4). Counting each plate's capacitance to everything
   but x as part of its bit, the 32 codes then fell back by up to 2.05 units at seven steps
   (code 16 below code 15, code 8 below code 7, code 4 below code 3 and their repeats). This is
   an estimate from the extracted netlist; no calibration bench was run on it. Each bit's switch
   and pull-down now share one diffusion (x, switch gate, plate, pull-down gate, vss), placed under
   the exits of p2, p0 and p1, and the plates carry 5.7, 6.1, 7.5, 16.7 and 18.0 fF. One step is
   left, code 16 at 0.9 units below code 15. Most of p3's and p4's wiring joins their left and
   right halves, which the point-symmetric pattern places on opposite sides of the array.

Capacitance from in to out
   The first layout gave C_io = 0.116 fF, from the in and out contacts of the reset switches and
   the metal1 bars beside them. The in contacts of the reset switch and its dummies are now joined
   on li alone, which brought C_io to 0.081 fF (0.082 fF in the layout kept). An AC run of the
   extracted divider with x held at AC ground gives 0.082 fF at every corner.

Capacitance on in
   The first route gave 14.6 fF on the extracted in net, against the 2 fF that the schematic
   estimated. About 4.7 fF sits on the Cf islands (scratch extraction of the array alone). The
   rest was on the met2 route that ran under the vss sheet from the middle of the array to the
   reset switches at the right end of the device rows, on the spine and on the switch contacts
   (split below). On the extracted divider the project's noise bench at ss_hot read 34.6 e- rms against
   the 35 e- row, where the schematic read 33.8 e-; how much of the rise comes from in was not
   separated.
   Drawing the route at minimum width saved 0.3 fF. Bringing in down on met3 beside the gain
   switch instead saved nothing, because the met3 line gained as much on the channel it crosses.

   In a scratch extraction with the route cut into named pieces, the islands and the link between
   them held 5.9 fF, the drop down the middle column 2.9 fF, the run along the bottom dummy row
   3.5 fF, and the spine with the switch contacts 2.3 fF. Extracted minimum-width met2 costs about
   0.165 fF/um under the vss sheet, 0.13 fF/um in a gap whose sheet is taken out, and 0.08 fF/um
   over bare substrate (scratch extractions of both layouts), where Magic's fringe to substrate sets
   the floor. Length therefore counts for more than the distance to vss metal.

   The layout kept takes in from a second tab on the right Cf island down the column gap beside
   it and along the gap below row 2 (counting the bottom dummy row as row 0) to the array's right
   edge, and then down the spine to the reset switches. The sheet is taken out over both gaps,
   leaving 0.14 um around every unit, and over the row gap where the two islands are linked. The
   in net now carries 11.5 fF, 8.8 fF of it to vss, 1.6 fF to x, 0.5 fF to the p1 and p2
   plates and 0.3 fF to vdd (``signoff extract signoff/cinta_divider.toml cinta_divider``).
   C_io is 0.085 fF, and the AC run gives the same. With both blocks extracted, the project's
   noise bench at ss_hot reads 34.26 e- rms, where the layout before read 34.42 e-, and the trim
   bench at tt gives 31.7% up and 26.3% down (31.9% and 26.2% before). Leaving along the gap
   below row 3 gave 11.6 fF but C_io = 0.092 fF, because that route passes nearer the right C1
   island.

   The spine still reaches the PMOS reset switch and its dummy at the bottom of the device rows,
   which is about 11 um of met2 and the 0.3 fF to vdd. Putting them in an n-well pocket in the
   NMOS row, as is done for the gain switch, was not tried.

Fixed part of C2
   With 30 fixed units the extracted divider gave 34.19% above and 20.39% below 30 uV/e- at tt,
   so the lower margin was nearly gone. The fixed part now has 28 units, which moves the whole
   trim law down by about 2.9%. The two freed places of the centred block are dummies in its
   opposite corners (top left and bottom right of the seven middle columns), so the centroids of
   Cf, C1 and C2 stay at the array centre. The trim bench at tt then gave 30.75% up and 23.85% down
   before the leakage changes below.

Leakage on in and x
   The dark bench holds in, x and out at 0.45 V. In a scratch deck at ff, 1.7 V and 70 C, an nfet
   diffusion at 0.45 V leaks about 200 fA/um2 of area and 45 fA/um of edge into the substrate,
   and a pfet diffusion in a well at vdd about 64 fA/um of edge and almost nothing by area.
   Magic writes a node's whole diffusion on one terminal of a dummy whose source and drain are on
   that node, and the other terminals keep their own, so the simulated junctions on in and x are
   1.6 to 1.8 times the drawn ones. The schematic carries the drawn values, which is why its dark
   run reads x about 180 fA higher than the extracted one.

   On in, every diffusion but the switches' out ends is drawn at the contacted minimum of 0.29 um.
   The out ends keep 0.47 um, because the out contact's met1 must clear the gate contact beside
   it. The pfet dummy's ends are 0.35 um, which adds just enough p edge to cancel the n side.
   On x, the pfet dummy XLX went from 6.4 to 3.45 um, so that the input-referred leakage at
   codes 0 and 31 comes out about equal and opposite. Dark bench at ff, 1.7 V and 70 C on the
   extracted divider, in fA:

   ===============================================  =======  ==========  ===========  ==========  ===========
   Layout                                           in       x, code 0   x, code 31   in-ref. 0   in-ref. 31
   ===============================================  =======  ==========  ===========  ==========  ===========
   28 fixed units, layout before                    +97.6    -867        -612         -18.0       +50.3
   minimum ends on in, XLX 3.9 um                   +23.4    -209        +46          -4.8        +27.0
   pfet dummy ends 0.35 um, XLX 3.45 um (kept)      -0.3     -91         +165         -12.5       +12.6
   ===============================================  =======  ==========  ===========  ==========  ===========

   The schematic of the kept design reads +3.1 fA on in, +89 and +344 fA on x and +31.4 fA
   input-referred at code 31. Cx fell to 23.03 fF.

   The first drawing of the smaller XLX moved every device to its right 2.95 um to the left, and
   the reset pedestal went from -46.2 to -58.8 mV at ff_cold. In a scratch deck of the channel at
   fixed codes 14 and 15, swapping only the XLX device line between the two extracted netlists
   left each pedestal where it was (-57.6 and -44.1 mV), so the shift came from the wiring. The
   reset drivers and their lines had moved, and the coupling from rst_t to vref and from rst_b to
   rst_t and out each rose by 0.22 to 0.25 fF. XLX now keeps its old 6.4 um slot, and the pedestal
   is back at -45.9 mV (ff_cold, code 14). That row was already missed before this change, and
   the channel bench reads it 10 us after the release, while out is still settling with a time
   constant of about 5.5 us.

Reset pedestal from out's track
   The -46 mV pedestal came from the channel's tracks. The first drawing gave out the bottom
   track and rst_b the one above it over 15 um, 1.57 fF of coupling against 0.60 fF to rst_t. At
   the release of rst, rst_b rises while the reset switch is still partly on, and the kick on out
   reaches in. In a scratch copy of the fpn deck on the extracted netlist, deleting every
   capacitor of the divider brought the output 11.5 us after the release back to +9 mV, as on the
   schematic, and deleting the out-to-rst_b capacitor alone gave +23 mV. Moving out to the top
   track gave -8 mV but raised C_io to 0.098 fF, because the XSRP drain's riser then crossed the
   whole channel beside in. vref, which is still at the release, now takes the track between out
   and the reset lines. out couples 0.47 fF to rst_b and 0.54 fF to rst_t, C_io is 0.066 fF, and
   the channel bench reads a pedestal of +8.5 mV at ff_cold (``signoff sim signoff/cinta.toml
   channel --corner ff_cold``, extracted divider). out couples 3.6 fF to vref, which the bench's
   1 kOhm reference source holds.

Binary-trim drawing
   The first drawing for the binary trim met these faults on its way to a clean DRC and LVS. The
   vss sheet's tie to the rail stopped short of its via2, so the substrate and every nfet body
   floated in LVS. The narrower leakage dummy landed on the gap kept free for out's crossing of
   the x bar and shorted x to out, because the placement loop checked its reserved ranges
   unsorted. With minimum ends on both sides of the reset switches, out's contact met1 overlapped
   the gate contact's. The bit rows first paired bits 4 and 3, whose 24 units do not fit one
   18-unit flank, and now pair bits 4 and 1 and bits 3 and 2. KLayout's and Magic's rules on met3
   beside a MIM plate (capm.2b, capm.11 at 1.2 and 1.34 um) ruled out notching the sheet near the
   switch rows, so the via stacks sit 1.36 um below it.

Shapes that meet at a corner
   One island of C1 bottom plates came out unconnected in LVS, though KLayout merged its met2.
   Two segments of its route met only at a corner, because each box had been widened on the
   assumption that its points ran left to right. Magic does not join shapes that touch at a
   corner. Every route now goes through one path helper that widens each segment on all sides.

Implants and small pads
   Implant boxes drawn per device, with devices of different widths side by side, left notches
   that the KLayout deck refuses (nsdm.1, psdm.1). Each transistor row now has one implant band.
   The metal3 landing pads of the via stacks were under the 0.24 um2 minimum (m3.6), and are now
   0.5 um squares.

Via2 beside a MIM plate
   Via2 at exactly 0.1 um from capm passes the KLayout deck but fails Magic's capm.8. The tabs
   that take each island's bottom plate down to met2 put via2 0.15 um from capm, and the columns
   are 3.67 um apart, so that a tab stays 1.34 um from the next unit's capm.
