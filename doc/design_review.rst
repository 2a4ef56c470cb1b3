Design review findings
======================

The plan of the channel was reviewed against the specification before any circuit was drawn, and again by a second reading of the plan and the specification. Each finding that held is listed with the fix taken and the run that covers it. Runs are named by the command that made them, at the corner given. Figures are from the schematic, with the leaves as netlisted from cells/.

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
     - idd at 85 C after 220 us of power-down: 12.1 nA, outputs at rest at 1.699 V (``signoff sim signoff/dunlin_bridge.toml idd --corner tt``). Wake-up 41.2 us at slow and 27.4 us at fast (``signoff sim ... wakeup --corner slow`` and ``--corner fast``).
   * - R2
     - The PMOS tail runs out of headroom at slow (3.0 V, -20 C, PMOS threshold near 1.15 V) at the tone's crest, and goes into triode with input L of 8 um or more.
     - serious
     - PMOS inputs at L = 4 um, W/L = 100, well tied to the pair's source, tails sized for large W/L.
     - headroom at slow prints the margin of both tails and all four input devices at input common modes of 1.4 V, 1.5 V and 1.6 V. The least is 170 mV, on the fixed PMOS tail at 1.6 V; the NMOS tail has 262 mV, the PMOS inputs 927 mV and the NMOS inputs 1002 mV (``signoff sim signoff/dunlin_bridge.toml headroom --corner slow``). Channel and thd at slow in the sign-off run read 40.01 dB and -91.7 dB.
   * - R3
     - The differential loop has 37 degrees of margin with a few pF of Cc, because gm2 is only 0.1 mS and the high-frequency feedback factor is set by Cin and Cf.
     - serious
     - Cc of about 9.9 pF per side with a 17 kohm nulling resistor, Cf of about 0.74 pF.
     - loops with the 2 pF loads and Cf in place: pm_dm_deg is 125.6 at tt, 128.1 at slow and 122.7 at fast (``signoff sim signoff/dunlin_bridge.toml loops --corner tt``, ``slow`` and ``fast``).
   * - R4
     - CMFB1's loop gain stays above one out to tens of MHz when the whole PMOS tail is controlled.
     - serious
     - The PMOS tail is split into a fixed part and a smaller controlled part.
     - loops, broken at the stage-1 outputs so that both common-mode paths are cut: pm_cm1_deg is 112.2 at tt, 111.4 at slow and 114.4 at fast (the same three runs).
   * - R5
     - The wake-up budget closes only at typical, because Rf and Cf are both higher at slow.
     - serious
     - Closed-loop bandwidth of 35 kHz to 50 kHz at typical, every wake-up term budgeted at slow.
     - wakeup in the sign-off run: 34.1 us at tt, 41.2 us at slow, 27.4 us at fast. The crossing of fast transistors with slow passives has not been run yet and is on the pending list.
   * - R6
     - The wakeup and duty benches can pass a dead macro, and a one-arm imbalance turns the tone into a differential error.
     - serious
     - Both benches print their figure only when the settled output is within 5% of 100 times the unloaded bridge voltage and the macro draws more than 40 uA. Imbalances move all four arms.
     - wakeup and duty print no figure when either check fails. The planted fault that disables start-up on release of power-down has not been written yet and is on the pending list.
   * - R7
     - A single-unit Rin gives only about 80 dB of resistor CMRR at three sigma.
     - minor
     - Rin of each half is 8 by 8 units (about 5000 um2), Rf is 105 units.
     - cmrr with 40 samples at each corner in the sign-off run: least 93.1 dB at tt, 89.99 dB at slow and 91.5 dB at fast, so the 90 dB stretch row is missed by one sample at slow.
   * - R8
     - CMFB2's sense resistors put a pole at 20 kHz to 60 kHz inside its loop.
     - minor
     - Each 3 Mohm sense string is bypassed by 0.52 pF.
     - loops: pm_cm2_deg is 103.6 at slow (107.2 at tt, 109.8 at fast), in the same three runs.
   * - R9
     - The idd bench would read the bridge's 660 uA.
     - minor
     - The macro's avdd pin has its own 0 V source.
     - idd at tt reads 98.9 uA active against the 96 uA budget (``signoff sim signoff/dunlin_bridge.toml idd --corner tt``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 25 25

   * - #
     - failing case
     - fix
     - test or run
   * - S1
     - The cmrr bench linearises only at avdd/2, so a loss of CMRR at the tone's trough or crest, where the first stage has least headroom, would not be seen. The headroom bench ran only at slow with the crest.
     - The cmrr bench repeats op and ac at avdd/2 and avdd/2 plus and minus 100 mV for every mismatch sample and prints the least CMRR. The headroom bench runs the same three common modes at every corner, as a row of the project's own.
     - cmrr and headroom at tt, slow and fast in the sign-off run. In this design the case does not arise: at fast the PMOS input pair keeps 383 mV of margin at the least of the three common modes, and the least CMRR at fast is 91.5 dB.
