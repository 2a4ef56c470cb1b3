Design review findings
======================

The plan of the channel was reviewed against the specification before any circuit was drawn, and again by a second reading of the plan and the specification. Each finding that held is listed with the fix taken and the run that covers it. Runs are named by the command that made them, at the corner given. The first two tables give the figures of the sign-off run ``signoff run signoff/dunlin_bridge.toml`` at commit f2ca93b (Cf of 17.7 um square), in which stage1 and rfb are extracted from their layouts (capacitance only) and the other leaves are simulated as netlisted from cells/.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - In power-down the stage-2 PMOS gates float, so the outputs are pulled up into Rf, Rin and the bridge (0.25 uA to 0.62 uA at tt, 3.3 V, 85 C).
     - serious
     - PMOS switches pull both stage-1 outputs to avdd and the stage-2 load gates are held at avss. CMFB1 senses with NMOS pairs, so it restarts from inputs at avdd.
     - idd at 85 C after 220 us of power-down: 0.33 nA, outputs at rest at 1.660 V. Wake-up 34.8 us at slow and 20.5 us at fast.
   * - R2
     - The PMOS tail runs out of headroom at slow (3.0 V, -20 C, PMOS threshold near 1.15 V) at the tone's crest, and goes into triode with input L of 8 um or more.
     - serious
     - PMOS inputs at L = 4 um, W/L = 100, well tied to the pair's source, tails sized for large W/L.
     - headroom at slow prints the margin of both tails and all four input devices at input common modes of 1.4 V, 1.5 V and 1.6 V. The least is 170 mV, on the fixed PMOS tail; the NMOS tail has 262 mV, the PMOS inputs 946 mV and the NMOS inputs 981 mV. The bench reads these margins on the stage1 schematic, whose operating point the capacitance-only extraction does not change. Channel and thd at slow read 40.01 dB and -91.0 dB.
   * - R3
     - The differential loop has 37 degrees of margin with a few pF of Cc, because gm2 is only 0.1 mS and the high-frequency feedback factor is set by Cin and Cf.
     - serious
     - Cc of about 9.9 pF per side with a 17 kohm nulling resistor, Cf of 0.64 pF (17.7 um square since case D2).
     - loops with the 2 pF loads and Cf in place: pm_dm_deg is 135.8 at tt, 141.6 at slow and 132.4 at fast.
   * - R4
     - CMFB1's loop gain stays above one out to tens of MHz when the whole PMOS tail is controlled.
     - serious
     - The PMOS tail is split into a fixed part and a smaller controlled part.
     - loops, broken at the stage-1 outputs so that both common-mode paths are cut: pm_cm1_deg is 119.7 at tt, 118.3 at slow and 122.4 at fast. The conditional stability of the same loop is case V2 below.
   * - R5
     - The wake-up budget closes only at typical, because Rf and Cf are both higher at slow.
     - serious
     - Closed-loop bandwidth of 35 kHz to 50 kHz at typical, every wake-up term budgeted at slow.
     - wakeup: 27.0 us at tt, 34.8 us at slow, 20.5 us at fast. The crossings, among them fast transistors with slow passives, are recorded in doc/crossings.rst.
   * - R6
     - The wakeup and duty benches can pass a dead macro, and a one-arm imbalance turns the tone into a differential error.
     - serious
     - Both benches print their figure only when the settled output is within 5% of 100 times the unloaded bridge voltage and the macro draws more than 40 uA. Imbalances move all four arms.
     - wakeup and duty print no figure when either check fails. The planted fault startup_kick_gate, which disables the start-up, makes the startup, wakeup, duty_cycle and powerdown_rails rows fail (faults check of the sign-off run). The wake check was later changed to allow for offset (case V3).
   * - R7
     - A single-unit Rin gives only about 80 dB of resistor CMRR at three sigma.
     - minor
     - Rin of each half is 8 by 8 units (about 5000 um2), Rf is 105 units.
     - cmrr with 40 samples at each corner: least 90.8 dB at tt, 89.2 dB at slow (sample 17) and 87.5 dB at fast (sample 4), so the 90 dB stretch row is missed by one sample at slow and one at fast.
   * - R8
     - CMFB2's sense resistors put a pole at 20 kHz to 60 kHz inside its loop.
     - minor
     - Each 3 Mohm sense string is bypassed by 0.52 pF.
     - loops: pm_cm2_deg is 97.0 at slow (104.0 at tt, 107.7 at fast).
   * - R9
     - The idd bench would read the bridge's 660 uA.
     - minor
     - The macro's avdd pin has its own 0 V source.
     - idd at tt reads 102.2 uA active against the 96 uA budget.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The cmrr bench linearises only at avdd/2, so a loss of CMRR at the tone's trough or crest, where the first stage has least headroom, would not be seen. The headroom bench ran only at slow with the crest.
     - serious
     - The cmrr bench repeats op and ac at avdd/2 and avdd/2 plus and minus 100 mV for every mismatch sample and prints the least CMRR. The headroom bench runs the same three common modes at every corner, as a row of the project's own.
     - cmrr and headroom at tt, slow and fast in the sign-off run. At fast the PMOS input pair keeps 417 mV of margin at the least of the three common modes, and the least CMRR at fast is 87.5 dB. At the crossing of fast transistors with high passives the same trough costs more (doc/crossings.rst).

Third review
------------

These cases were found by running the whole channel on the schematic, after the leaves had landed. The figures before a fix come from the landed leaves and benches on the schematic. The figures after it come from the fixed ones, on the schematic unless a row names the sign-off run, in which stage1 and rfb are extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - When ena falls, the stage-1 pull-ups take o1p and o1n to avdd within about 1.5 us, and the step couples through Cc onto the outputs, which nothing drives in power-down. In a power-down entered 10 us after a wake-up, outp reached 3.516 V at tt (216 mV above avdd), 3.454 V at tt and 85 C, and 3.192 V at slow (192 mV above avdd). The supply current, averaged over 5 us, stayed above 100 nA for 110 us at tt and 115 us at slow, and idd_pd at tt and 85 C still read 12.1 nA after 220 us.
     - serious
     - A PMOS switch on pd (MS1, MS2, W = 20 um) opens each Miller path between the stage-1 output and the nulling resistor in power-down, and an NMOS switch (MS3, MS4) shorts Cc so that it holds no charge and no node floats. The outputs stay undriven. The series switch is a PMOS because a fully-on nfet_g5v0d10v5 reads negative thermal noise.
     - powerdown, a row of the project's own at every corner and at tt and 85 C (``signoff sim signoff/dunlin_bridge.toml powerdown --corner tt``, ``slow``, ``fast`` and ``--corner tt --at temp=85``). Least margin inside the rails 1310.5 mV at tt, 1198.7 mV at slow, 1421.4 mV at fast and 1297 mV at tt and 85 C, and the current is below 100 nA from the second 5 us window on. idd_pd at tt and 85 C is 0.28 nA. The locked rows after the fix, one bench at a time at tt, slow and fast: gain 39.97, 40.02 and 39.91 dB; pm_dm 127.2, 132.8 and 124.0 degrees; pm_cm1 116.1, 113.0 and 118.5; pm_cm2 106.1, 101.2 and 108.7; wakeup 34.6, 43.5 and 27.0 us; idd_active 98.9 uA at tt; thd -88.7, -91.7 and -79.0 dB.
   * - V2
     - The first-stage common-mode loop was conditionally stable. Its phase came within 12.3 degrees of -180 at 8.9 kHz, where its gain was still 39.6 dB, at tt, within 10.5 degrees at 5.6 kHz with 42.7 dB at slow, and within 12.4 degrees in the worst of 10 mismatch samples at fast (``signoff sim signoff/dunlin_bridge.toml loops --corner tt``, ``slow`` and ``fast``, with the clearance read from the written loop gains). The phase-margin row, 112.2 degrees at tt, could not see it. With a 30 mV imbalance that rails the outputs at slow, the stage-1 common mode sat 324 mV below its settled value and came back 13.5 us after the step to 5 mV.
     - serious
     - The integrator's pole at cmout and its zero (the 1/gm of M33 in series with C1) lay several hundred times apart. The CMFB1 loads M18 and M19 are now short (1/0.5), which lowers the resistance of cmout, and M33 is long and weak (0.42/20 on a 1/4 sink), which raises its 1/gm, so the zero sits close enough to the pole. The loop keeps 98 dB of gain at low frequency. The short loads give CMFB1 a systematic offset that lowers the stage-1 common mode by 20 mV to 37 mV and raises the active current at tt from 98.7 uA to 102.2 uA. Removing C1 was tried and refused, because the closed-loop common-mode impedance of the stage-1 outputs then peaked by 18 dB to 34 dB near 5 MHz at fast under mismatch.
     - measure.tcl prints the least clearance of the phase from -180 degrees wherever the gain is above one for all three loops, with tests of known answers, both orders and a loop that passes through -180. The row stability_cm1_clearance (a row of the project's own, at least 30 degrees at every corner with 10 mismatch samples) reads 36.6 degrees at slow sample 1, 42.5 at tt and 49.0 at fast, and the phase margin of the same loop is 118.2 degrees or more, in the sign-off run ``signoff run signoff/dunlin_bridge.toml``. The overload bench and its row overload_recovery (at most 100 us, 10 samples at every corner) read 53.85 us at worst, at slow, in the same run, and the stage-1 common mode returns within 4.35 us of the step at slow and 2.55 us at tt. The design-failure note "First-stage common-mode loop conditionally stable" gives the attempts.
   * - V3
     - The wakeup bench printed its figure only when the settled output was within 5% of 100 times the 5 mV input, and a sample's own offset moves that level by 100 times the offset. With 10 mismatch samples at slow, 6 samples gave no figure although they settled (``signoff sim signoff/dunlin_bridge.toml wakeup --corner slow --samples 10``), their settled outputs lying between 0.440 V and 0.536 V.
     - minor
     - The input steps from +5 mV to -5 mV 250 us after the release, and the check is made on the output's change across that step (within 5% of 1 V), which the offset does not move. A macro that never wakes shows no change and gives no figure.
     - The same command gives ten figures, 42.1 us to 45.5 us. A copy of the slow deck with ena held low reads a change of 3.6 mV and gives no figure, and the planted fault startup_kick_gate_wakeup makes the wakeup row fail at every corner.
   * - V4
     - The power-down switches xbias.xm19 (vocm divider) and xenable.xm6 (pd driver) are fully-on nfet_g5v0d10v5 devices, which the PDK gives negative thermal noise, so ngspice reads nan for them and leaves them out of noise_uvrms.
     - minor
     - The noise bench keeps each device's share and prints, for both switches, that they read nan and are not in the total. It gives no figure if the total itself is nan. Each switch is about 1.02 kohm when on (gds from the op at tt), which is 4.1 nV/rtHz or 41 nVrms from 0.5 Hz to 100 Hz. The ac transfer from a source in series with each switch to the differential output is at most 1.9e-4 (xm19) and 1.0e-7 (xm6) over five mismatch samples, and their common-mode transfers are 0.49 and 2.6e-4. Each switch therefore adds at most 0.08 pVrms referred to the input in the worst sample, and 0.2 nVrms even if its whole common-mode transfer appeared differentially, against a total of 1.18 uVrms.
     - ``signoff sim signoff/dunlin_bridge.toml noise --corner tt`` prints both lines and 1.18 uVrms. The transfers come from copies of the five sample decks of ``signoff sim signoff/dunlin_bridge.toml noise --corner tt --samples 5``, with a 0 V ac source in series with each switch. As a check, xbias.xm18, the PMOS switch at the other end of the same divider, reads 0.07 pVrms of thermal noise in the worst of those samples.
   * - V5
     - The startup figure watched the macro's supply current, which the stage currents dominate, so it did not show the bias itself.
     - minor
     - The startup bench watches the voltage across the beta multiplier's resistor (vres), and gives a figure only when it settles above 20 mV and the supply current above 40 uA.
     - startup reads 0 us at tt, slow and fast, with the reference at 84.5 mV, 64.6 mV and 114.9 mV (``signoff sim signoff/dunlin_bridge.toml startup --corner tt``, ``slow`` and ``fast``). With the start-up disabled by the planted fault startup_kick_gate the reference stays at 0.3 uV at tt and 4 nV at slow and the row fails (``signoff run signoff/dunlin_bridge.toml --only faults -j 2``).

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project and builds there. The faults check of the sign-off run (``signoff run signoff/dunlin_bridge.toml``, and the stage1 configuration for the layout fault) must see the named row fail.

.. list-table::
   :header-rows: 1
   :widths: 18 34 22 26

   * - fault
     - slip
     - row that fails
     - figures that move
   * - startup_kick_gate
     - The gate of the start-up kick device M10 in the bias cell is wired to avss instead of start, so the beta multiplier can stay at zero current.
     - startup, wakeup, duty_cycle and powerdown_rails, one entry each
     - startup.start_us, wakeup.wakeup_us, duty.settle_error_pct and powerdown.rail_margin_mv, each of which fails or gives no figure because the channel does not wake (case R6).
   * - stage1_finger_swap
     - One finger of the NMOS input pair is typed into the other half of the common-centroid pattern, so M1 gets three fingers and M2 five.
     - stage1's LVS (signoff/stage1.toml)
     - none; the netlists no longer match.
   * - rfb_short_rin_strap
     - The loop of the rfb layout script that straps the Rin strings to their input and summing taps stops one string short, so each Rin is 7 strings in parallel instead of 8.
     - gain (39.7 dB to 40.3 dB); rfb's own LVS refuses the layout as well
     - gain.gain_db falls by about 1.1 dB at every corner (38.81 dB at fast). The model's parameters follow the slip: in the model bench at tt on a patched copy, model.rin_kohm reads 57.14 instead of 50.00, and model.model_gain_db and model.gain_db both read 38.87 dB instead of 39.97 dB, so model_agreement still holds while the gain row fails.
   * - miller_plate_size
     - Every Miller plate of stage 2 (CC1a to CC2d) is entered at 73 um by 73 um instead of 35 um by 35 um, so Cc is about 4.3 times its design value on both sides.
     - model_wakeup (at most 100 us)
     - model.model_wakeup_us reads 104.89 us at slow, 80.71 us at tt and 60.41 us at fast, because the model's bandwidth follows the measured open loop down to 10.47 kHz at slow. The transistors' wakeup.wakeup_us follows it (105.36 us at slow), while the gain and model_agreement rows still hold (case W1).
   * - chopper_gate_phase
     - The gate of M6 in the chopper cell, the pfet of the crossed switch from in_p to out_n, is wired to phase_a_b instead of phase_b_b, so that switch conducts in phase A beside the straight one.
     - chopper_isolation (at most 0.1%)
     - chopper_ron.crossed_share_pct reads 11.04% at tt instead of 4e-5%, and chopper_ron.ron_kohm is withheld because a path no longer carries its whole current (case W1).
   * - bias_unit_ratio
     - The four unit copies of M4 in the bias cell's beta multiplier are entered at W = 1 um instead of 4 um, so the 4:1 ratio becomes 1:1 and the multiplier has no working current.
     - idd_active
     - idd.idd_active_ua is not given, because the voltage across the multiplier's resistor is 0.84 mV and the supply current 3.77 uA at tt (case W2).
   * - o1cap_plate_size
     - Both plates of o1cap are entered at 30 um square, the largest unit of the kit's MIM generator, instead of 50 um, so each stage-1 output carries about 1.8 pF behind its 50 kohm.
     - chop_stability_cm1 (at least 45 degrees)
     - chop_loops.pm_cm1_dead_deg falls to 23.8 degrees at fast and 30.4 degrees at most over the corners, in the faults check of the sign-off run.
   * - o1cap_left_out
     - The o1cap instance is left out of the chopped core.
     - chop_stop_o1_cm (at most 50 mV)
     - chop_stop.o1_cm_excursion_mv reads 289.57 mV to 542.39 mV over the corners, in the faults check of the sign-off run.
   * - lshift_fall_late_tie
     - fall_late of the phase-B shifter is tied to avss as in the phase-A one, so phase B turns on at once and off late.
     - lshift_break (at least 1 ns)
     - lshift.break_ns reads -0.69 ns to -0.71 ns over the corners, so the switches make before they break, in the faults check of the sign-off run.

Review of the drawn macro
-------------------------

These cases were found by a review of the macro as drawn and signed off. The figures come from ``signoff sim signoff/dunlin_bridge.toml BENCH --corner CORNER``, one bench at one corner, on the worktree or on a copy of it with the named fault's patch applied, with stage1 and rfb extracted as in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - No planted fault showed a figure of the real-number model moving. The circuit fault startup_kick_gate stops the channel and the layout fault rfb_short_rin_strap fails the transistors' gain row. model_agreement compares the model only with the transistors, so a slip that moves both would pass it, and no row held the model's own figures to the specification's limits.
     - serious
     - Two rows of the project's own on the model bench hold the model's own figures to the specification's limits at every corner: model_gain on model_gain_db (39.7 dB to 40.3 dB) and model_wakeup on model_wakeup_us (at most 100 us). The planted fault miller_plate_size makes the model's wake-up leave its limit. Note that a slip can move the model's wake-up only a little past 100 us before the wakeup bench withholds the transistors' figure, which stops the model bench. With the plates at 78 um the output change over its 10 mV step was 0.943 V at slow, outside 5% of 1 V, and with 70 um the model's wake-up was 98.09 us. At 73 um the model's wake-up is 4.89 us past its limit and the step check 9 mV inside its own. The chopper gets a wiring slip of its own, chopper_gate_phase, with a row of the project's own that it fails (chopper_isolation, the largest share of a path's current through a switch of the other phase, at most 0.1%).
     - The clean model bench at tt, slow and fast gives model_gain 39.974 dB, 40.015 dB and 39.912 dB and model_wakeup 31.69 us, 40.17 us and 24.43 us, all met. On a copy with miller_plate_size applied, model_wakeup is 80.71 us at tt, 104.89 us at slow (missed) and 60.41 us at fast, and the bench runs to its end at every corner. At slow the wakeup bench's step check reads 0.959 V, model_gain is 40.015 dB and model_agreement 0.0001 dB. The chopper wiring slip chopper_gate_phase is caught by the short chopper_ron bench: on a patched copy chopper_isolation reads 11.04% at tt against 4e-5% on the clean cell (``signoff sim signoff/dunlin_bridge.toml chopper_ron --corner tt``).
   * - W2
     - The idd bench printed idd_active_ua whether or not the macro woke, so a dead macro read a passing current. With the beta multiplier's ratio at one (fault bias_unit_ratio) it read 3.77 uA at tt, which met the 120 uA limit. The planted fault startup_kick_gate does not show this, because the bench starts active from an operating point, where the working bias is found without the start-up kick (102.17 uA, 84.5 mV across the multiplier's resistor).
     - serious
     - The bench averages the voltage across the beta multiplier's resistor (vres) over the same 60 us to 100 us window as the current, and prints idd_active_ua only when it is above 20 mV and the current above 40 uA. Otherwise it names the failed check and gives no active figure. idd_pd_na is printed as before.
     - idd at tt reads 102.17 uA with 84.5 mV across the resistor, and at tt and 85 C 122.3 uA (not judged) with 105.2 mV and idd_pd 0.33 nA. On a copy with bias_unit_ratio applied the reference is 0.84 mV and the current 3.77 uA, the bench gives no idd_active figure and the idd_active row fails. The same copy with the previous bench read 3.77 uA and met the row.

Chopped variant
---------------

The chopped variant's plan was reviewed in the same way before its circuits were built. The figures come from ``signoff sim signoff/dunlin_bridge.toml BENCH --corner CORNER``, one bench at one corner, with stage1 and rfb extracted from their layouts and the other leaves, the chopper and lshift among them, simulated as netlisted from cells/. Rows with mismatch ran their 10 samples. chop_ctrl runs in Icarus through d_cosim in every transient, and the ac and noise benches hold the logic's four outputs static from dvdd-level sources through 1 kohm, once in each phase, because neither analysis can clock the logic. The figures of this table predate the review of the chopped landing below, which changed N to 93, Cf to 17.7 um square and the level shifters, and added o1cap.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The chopped wake-up could not meet 100 us. Every wake-up starts in phase A and the first offset-free datum is the first A and B pair, which ended at 128.5 us with N = 128 at 2 MHz. The raw output never settles to 0.1% either, because it carries the square wave.
     - serious
     - Wake-up is the time to the first pair average within 0.1% of the final one. N is 48, 96, 192 or 384 with 96 as the default, and the adc converts over the last quarter of each half-period.
     - chop_wakeup, 10 samples at each corner: 96.50 us at tt, slow and fast in every sample. The first pair is already within 0.1%. phase_settle_us reads 30.70 us at tt without mismatch, 35.77 us to 37.52 us at slow and 23.36 us to 24.61 us at fast, so at slow the raw output in phase A settles only after the window opens at 36 us, as the plan expected.
   * - C2
     - One adc sample per half-period folds the closed-loop band into the baseband, which would lift 0.44 uVrms to about 1.15 uVrms.
     - serious
     - The adc converts over the last quarter of each half-period. The budget is 0.45 uVrms continuous-time and 0.75 uVrms as that adc sees it.
     - chop_noise at tt (an estimate): 0.432 uVrms continuous-time, 0.691 uVrms with the quarter window and 0.940 uVrms with one sample per half-period. The static phase A alone gives 1.18 uVrms, the plain macro's figure. At fast the quarter window gives 0.755 uVrms and at slow 0.626 uVrms, where no row judges noise.
   * - C3
     - chop_noise would read nan or low, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
     - minor
     - Devices that read nan are named and left out, and any switch of the input chopper among them is replaced by 4kT gds / (gds_n + gds_p)^2 from the operating point, printed as a hand term.
     - chop_noise at tt prints each input chopper device's share. The conducting nfets read 16.8 nVrms in the band and the pfets 7.79 nVrms in each phase, and the open ones below 2e-6 nVrms. None of them reads nan, so the hand term is 0. The devices that read nan are xbias.xm19 and xenable.xm6, as in the plain macro, and two fully-on nfets of each shifter's gated drivers, which carry no signal.
   * - C4
     - idd on dvdd cannot see the logic, because chop_ctrl runs behind d_cosim's bridges, and a divider held in reset still clocks its flip-flops while the macro is powered down.
     - minor
     - The dvdd figure is taken from the routed block. chop_ctrl gates its own divider's clock with sky130_fd_sc_hd__dlclkp_1 while ena or chop_en is low, and only its six synchroniser flip-flops stay on the free clock.
     - chop_idd prints the avdd current only: 102.19 uA while chopping and 0.20 nA powered down with the clock running at tt. The logic bench (row logic_bench) checks that the gated clock stops while idle. The flow bench reads the routed block's dvdd power at 2 MHz as 5.23 uW at the tt Liberty corner (row dvdd_power, at most 9 uW, flow run).
   * - C5
     - A level shifter sized at the slow corner can fail to flip at slow transistors, -20 C, avdd 3.6 V and dvdd 1.62 V.
     - minor
     - lshift is sized at that crossing: 4/0.5 pull-downs against a 0.5/1 cross-coupled pair.
     - lshift at the crossing (``signoff sim crossings/dunlin_bridge_crossings.toml lshift --corner slow_cold_high``): delay 2.44 ns and a gap of 497.96 ns between the phases, before the non-overlap stage of case D4. In the sign-off run at commit f2ca93b the gap through the dead cycle is 503.27 ns at tt, 503.68 ns at slow and 503.06 ns at fast (row lshift_gap).
   * - C6
     - The phases are undefined when the logic cannot act. With dvdd off and avdd on each shifter's latch holds either state, a clock that stops in the dead time leaves the loop open, and ena and chop_en arrive asynchronously to clk.
     - minor
     - pd forces each shifter's out side to phase A. ena and chop_en pass two flip-flops each, the second on the falling edge so that held phase A is reached by the third rising edge after chop_en falls. A div change waits for the next phase change.
     - The logic bench (rows logic_bench and logic_reset, 0 failures and 0 unknown outputs in the logic run) drives reset in phase B, ena and chop_en falling and rising at every count, a div change at every count, and a clock that stops three cycles after chop_en falls and inside a dead cycle, and checks for overlap and unknowns. chop_wakeup starts powered down with both latches forced into phase B, and chop_pd_phase reads 2.5e-5 mV at tt against its 50 mV limit. The falling-edge stage is explained in doc/failures/chop_ctrl_stop_latency.rst.

Left to the designers by the plan, and seen in the runs above: the dead cycle leaves a glitch that grows with the output, about -4.4 mV at 0.5 V output and of the same sign in both phases. In chop_gain, with the output near 0.5 V, every half settles within 0.5 mV of its window's mean in 12.2 us at tt, 13.9 us at slow and 10.7 us at fast (chop_gain.step_settle_us, printed and not judged). Without signal the square wave's own steps settle in at most 26.4 us at tt, 32.5 us at slow and 20.3 us at fast in the worst of 10 samples (chop_step_settle, at most 36 us). The first stage's common-mode loop stays closed through the dead cycle because CMFB1 senses ahead of the output chopper.

That loop did stay closed, but it was unstable there, which the review below found (case D1).

Review of the chopped landing
-----------------------------

The landed chopped variant was reviewed again from its netlists, its benches and the internal nodes of one transient, with runs outside CI of its mode changes, supply states and clock range. The figures after each fix come from the sign-off run ``signoff run signoff/dunlin_bridge.toml`` of the fixed design at commit f2ca93b, with stage1 and rfb extracted and the other leaves simulated as netlisted from cells/, unless a row names another run. The figures before a fix come from the runs named in the design-failure notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - In every dead cycle the open output chopper took Cc off o1p and o1n, and CMFB1, left with o1's own capacitance, rang at about 2.4 MHz and grew. In chop_loops with the dead state added its margin there was -25.1 degrees at tt, and with the clock stopped in a dead cycle for 20 us o1's common mode swung by 430 mV (design-failure note "First-stage cm loop unstable in the dead cycle"). chop_loops had judged only phases A and B.
     - serious
     - A new leaf of the chopped variant, o1cap, puts 5 pF in series with 50 kohm from each stage-1 output to avdd. A first fix of 15 pF alone held the loop but slowed o1's common mode on wake-up, so that chop_wakeup missed at slow in one sample of the sign-off run (186.88 us), and the series resistor let the capacitor shrink. chop_loops judges phase A, phase B and the dead state, and the stability rows take the worst state in which each loop is closed. A new bench, chop_stop, stops clk in a dead cycle for 20 us.
     - chop_loops: the first-stage cm loop keeps 56.7 degrees at tt, 60.8 degrees at slow and 54.0 degrees at fast in the dead state, its least over every state (row chop_stability_cm1), with a clearance of at least 43.5 degrees (slow, phase A). The second-stage cm loop keeps at least 93.8 degrees and the differential loop 133.1 degrees in phases A and B. chop_stop: o1's common mode moves at most 0.95 mV during the stop (tt, 0.30 mV at slow, 0.88 mV at fast, against 50 mV), and the first pair after the restart is within 0.001 uV of the pair before it, referred to the input. chop_wakeup holds in every sample (case D2). The planted faults o1cap_plate_size and o1cap_left_out make chop_stability_cm1 and chop_stop_o1_cm fail.
   * - D2
     - With N = 96 the first pair ended past 100 us at 1.9 MHz (101.98 us at slow with the count set back to 96), and at 2.1 MHz the ADC's window opened 33.8 us after a phase change while the three-sigma square wave needed 36 us at slow. N = 48 at 2 MHz was offered with no run (design-failure note "Chopped rows lost at the ends of the clock range").
     - serious
     - N = 93 for div = 1 (46, 186 and 372 for the other settings), and Cf of 17.7 um square for a closed-loop bandwidth of 39.4 kHz at tt and 30.6 kHz at slow, extracted. The benches take the clock from the parameter fclk. Rows of the project's own hold the wake-up at 1.9 MHz and 2.1 MHz, the square wave's settling at 2.1 MHz against the window's opening there, (0.75 N - 1) / 2.1 MHz = 32.7 us, and the ADC's noise at 1.9 MHz. Only div = 1 at 1.9 MHz to 2.1 MHz is offered.
     - chop_wakeup reads 98.82 us at 1.9 MHz, 93.88 us at 2 MHz and 89.41 us at 2.1 MHz at every corner and in every one of 10 samples, and the first phase A settles within 0.1% in at most 34.97 us (slow). The square wave settles within 0.5 mV in at most 28.67 us at 2.1 MHz (slow, sample 1) against 32.7 us, and 29.05 us at 2 MHz against 34.3 us. chop_noise gives 0.713 uVrms as the ADC's quarter windows see it at 1.9 MHz and 0.706 uVrms at 2 MHz (estimates, tt). The plain macro's closed-loop bandwidth is 39.39 kHz at tt, 30.62 kHz at slow and 51.84 kHz at fast, its wake-up 34.85 us at slow, and every plain row is met. With N set back to 96 chop_wakeup read 101.98 us at 1.9 MHz at slow (``signoff sim signoff/dunlin_bridge.toml chop_wakeup --corner slow --samples 0 --at fclk=1.9e6``).
   * - D3
     - With dvdd at 0 V and ena high both shifters' latches floated near mid-rail. chop_dvdd_off on the landed cell gave the pfets of both phases on, joining sump to sumn, and 179.36 uA at tt against 102.16 uA with the inputs driven (design-failure note "Shifter latches undecided with dvdd off").
     - minor
     - A 1/1 nfet keeper on each shifter's latch makes phase A the only state held actively with both inputs low, and pd resets the latch to phase A at no current. A latch that holds phase B when dvdd falls with ena high stays in phase B, unchopped at normal current, until ena next falls, because no circuit without static current can tell that case from a held phase.
     - chop_dvdd_off at every corner: the phases lie within 0.0003 mV of phase A (fast) against 50 mV, avdd draws 102.17 uA at tt against 120 uA, and the shifters add at most 0.0124 uA (slow) to the current of the same core with its inputs driven, against 1 uA. The bench's second core shows phase B held when dvdd falls in it and phase A after a 5 us power-down. chop_pd_phase reads 0.0003 mV at fast.
   * - D4
     - Where both phases changed on one logic edge the shifters made before they broke on the nfet switches: -1.83 ns to -3.03 ns at tt over the four cases (design-failure note "Switches made before they broke on one logic edge").
     - minor
     - Each shifter ends in a non-overlap stage on avdd whose pin fall_late picks the edge that waits, so every phase turns off at once and turns on about 3 ns later in both shifters, pd included. The lshift bench drives a second core's four logic lines on one edge both ways, lets ena fall in phase B and resets the logic in phase B, and the row lshift_break (at least 1 ns) judges the least gap.
     - lshift: the least one-edge gap is 3.27 ns at tt, 3.67 ns at slow and 3.06 ns at fast (row lshift_break, at least 1 ns), and the dead cycle's gap is 503.06 ns or more. At slow transistors, -20 C, avdd 3.6 V and dvdd 1.62 V the least gap was 2.79 ns (``signoff sim crossings/dunlin_bridge_crossings.toml lshift --corner slow_cold_high``, with o1cap and the present chop_ctrl in place). The planted fault lshift_fall_late_tie makes lshift_break fail.
   * - D5
     - o1p/o1n and sump/sumn had no wire estimate and no phase line coupled to a signal net. Each switch's pfet gate crossed mid-rail up to 1.39 ns away from its nfet gate, so their channel charge did not cancel, and o1 took a +53.9 mV kick as phase A opened at tt.
     - minor
     - Estimates of 25 fF on o1p and o1n and 15 fF on sump and sumn, and 0.3 fF from each phase line to each of those four nets, in netlist/dunlin_bridge_chop.spice. The non-overlap stage drives both gates of a switch from the same taps, within 0.23 ns of each other at mid-rail at tt. The note in cells/chopper.sch on M2 now says what remains.
     - lshift prints each switch's gate skew, 0.23 ns at tt and fast and 0.26 ns at slow, and the kick on o1 as phase A opens, 27.7 mV at tt, 20.7 mV at slow and 39.7 mV at fast, which is common mode and which the pair average does not see. With the estimates in place chop_offset gives a residual sigma of 8.01 uV at fast over 10 samples against 10 uV, and chop_gain 39.91 dB to 40.02 dB.
   * - D6
     - chop_en falling in phase B cuts that half to 4 us to 6 us in the review's runs. chop_phase's early fall is its only mark, and the pair that the cut half closes read -0.11% to -0.16% there.
     - minor
     - The datasheet tells the ADC to drop the pair that a cut half closes, and gives chop_phase's early fall as its mark (dunlin_bridge datasheet, section Cut half-periods).
     - The logic bench's cut_half check (row logic_bench, 0 failures in the logic run ``signoff sim signoff/dunlin_bridge.toml logic``) holds that chop_phase falls with phase_b at the dead cycle that ends every cut half, for a fall of ena or chop_en at every count of a pair. The bench also shows that a fall seen in the dead cycle ahead of a B half leaves chop_phase high for one cycle with no phase B, which the datasheet's rule drops as well.
   * - W3
     - README.md, signoff/pending and the sign-off configurations cited the dunlin_bridge architecture for the bandwidth window and the budgets, but no such document was in the project, so the basis of those limits could not be read there.
     - serious
     - The project's own design description, the dunlin_bridge architecture, gives both variants as built: the blocks and their ports, the budgets, the phase scheme, the level shifters, o1cap and the supplies and modes. Every citation names one of its sections by title.
     - The cited sections (Signal path, Budgets and Budgets of the chopped variant) are in that document. No simulation covers a citation.
   * - W4
     - benches/rfb_ratio.spice loaded the summing nodes with ideal 4.3 pF capacitors, about a quarter of what the input pairs present at 35 kHz.
     - minor
     - The load is the first stage's measured input admittance, 6.47 pF in parallel with 4.63 Mohm per side at tt, printed by a new bench stage1_input (stretch row stage1_input_cap, no limit).
     - ``signoff run signoff/rfb.toml``: rfb_gain 39.95 dB to 40.04 dB, and corner_khz 77.9 kHz at tt, 63.3 kHz at slow and 98.1 kHz at fast. corner_khz read the same 77.88 kHz at tt with the 4.3 pF loads, because the summing-node load divides out of it. stage1_input reads 6.28 pF to 6.76 pF over the corners.
   * - W5
     - The second review's table had no severity column, and V3 was marked moderate where the other tables use serious and minor.
     - minor
     - Every table of findings has a severity column with serious or minor. S1 is serious, because the cmrr bench could not see the worst common mode of a specification row, and V3 is minor, because a sample without a figure failed its row and could not pass it.
     - This document.
   * - W6
     - Magic counts the metal3 to metal4 overlap across each MIM in parallel with it, so the extracted Cf read 4.4% high and the bandwidth at tt sat at 34.6 kHz, under its 35 kHz to 50 kHz window.
     - minor
     - Cf is 17.7 um square, 0.640 pF drawn and 0.669 pF extracted, so both views lie inside the window. In stage1 the same term adds 230.4 fF (4.5%) across C1, CMFB1's integrator, and deleting it changes pm_cm1 by nothing and the clearance by 0.1 degree at most (stage1 layout, section on extraction).
     - The gain bench of the sign-off run gives 39.39 kHz at tt, extracted, and 40.99 kHz with the coupling across each Cf deleted from copies of its decks, both inside 35 kHz to 50 kHz. The pending row bandwidth is removed.
   * - W8
     - The model bench took every parameter from the nominal channel (acd1 = -4.8e-13, both halves' Rin and Rf equal), so the model's CMRR was unbounded in CI, no CMRR was printed, and the model carried no offset.
     - serious
     - The model gains the first stage's offset VOS1, measured at each corner by a new offset deck. A new bench, model_sample, runs the parameter decks and the cmrr deck on each of the first two fixed mismatch samples and gives the model that sample's Rf/Rin ratio of each half, first-stage conversion and offset. Rows of the project's own hold the model's offset within 1 uV of the transistors' and its CMRR within 1 dB.
     - ``signoff sim signoff/dunlin_bridge.toml model_sample --corner tt,slow,fast --samples 2``: the offsets agree within 0.0108 uV (fast, sample 2), and the model's CMRR lies from 0.561 dB below (fast, sample 1) to 0.027 dB above the transistors' (rows model_sample_offset and model_sample_cmrr). At tt the model reads 102.85 dB against 103.25 dB on sample 1 and 101.17 dB against 101.16 dB on sample 2 (Real-number model, section Mismatch samples).
   * - W9
     - The model's only nonlinearity was its output limit, so ``make linearity`` read 1.5e-12% and said nothing about the circuit.
     - minor
     - A dc sweep of the channel's transistors from -20 mV to +20 mV at the corner (benches/model/transfer.spice) is fitted with odd and even terms up to the fifth, which the model applies at its output so that the loop suppresses them by its own gain at each harmonic. The model bench prints the model's THD beside the static estimate.
     - ``signoff sim signoff/dunlin_bridge.toml model --corner tt,slow,fast``: the model's THD at 100 Hz reads -87.89 dB at tt against -88.39 dB for the thd bench of the sign-off run, and -86.97 dB and -86.74 dB at slow and fast against -91.01 dB and -79.66 dB, where the transistors' distortion has a part that the dc sweep does not give, so no row holds it. ``make linearity`` now reads a largest deviation of 6.36e-3% of full scale at tt, against 4.1e-3% for the transistors on the sweep's 2 mV points.
   * - W10
     - A power-down of 40 ns to 70 ns, or a core at zero current with ena high, left the bias off.
     - serious
     - The start-up senses the core whenever enabled.
     - Rows short_powerdown_wakeup and bias_restart.
