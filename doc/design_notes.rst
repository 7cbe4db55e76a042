Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.
Every figure here comes from a schematic simulation, never from an extracted layout. Each note
names its run: a project bench under ``signoff sim`` at the corner given, or a scratch deck that
held one block alone on the same corner models and was not kept.

Simulation set-up
-----------------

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

Calibration
-----------

Trial settling at the slow corner
   With 47-cycle trials the output had 24 us to settle before cclk. The OTA settles a 0.6 V
   high-gain step to 0.1% in 42 to 49 us (scratch settling deck, tt to ss_hot), so at ss_cold
   every trial saw too small a step, the
   search chose too high a code, and the calibrated gain came out 5.2% high with the reference
   shifted by +9 mV. The trials are now 64 cycles long with cclk at cycle 59, which leaves 42 us,
   and cal_done comes at about 424 us. The calgain bench's worst error at ss_cold fell to 1.7%.
