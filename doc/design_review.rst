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
     - idd at 85 C after 220 us of power-down prints idd_pd_na and the outputs' rest voltage (``signoff sim signoff/dunlin_bridge.toml idd --corner tt``); wakeup at slow and fast in the sign-off run.
   * - R2
     - The PMOS tail runs out of headroom at slow (3.0 V, -20 C, PMOS threshold near 1.15 V) at the tone's crest, and goes into triode with input L of 8 um or more.
     - serious
     - PMOS inputs at L = 4 um, W/L = 100, well tied to the pair's source, tails sized for large W/L.
     - headroom at slow, which prints the margin of both tails and all four input devices at input common modes of 1.4 V, 1.5 V and 1.6 V; channel and thd at slow in the sign-off run.
   * - R3
     - The differential loop has 37 degrees of margin with a few pF of Cc, because gm2 is only 0.1 mS and the high-frequency feedback factor is set by Cin and Cf.
     - serious
     - Cc of about 10 pF per side with a nulling resistor, Cf of about 0.74 pF.
     - loops at tt, slow and fast (pm_dm_deg), with the 2 pF loads and Cf in place.
   * - R4
     - CMFB1's loop gain stays above one out to tens of MHz when the whole PMOS tail is controlled.
     - serious
     - The PMOS tail is split into a fixed part and a smaller controlled part.
     - loops at tt, slow and fast (pm_cm1_deg).
   * - R5
     - The wake-up budget closes only at typical, because Rf and Cf are both higher at slow.
     - serious
     - Closed-loop bandwidth of 35 kHz to 50 kHz at typical, every wake-up term budgeted at slow.
     - wakeup at every corner in the sign-off run. The crossing of fast transistors with slow passives has not been run yet.
   * - R6
     - The wakeup and duty benches can pass a dead macro, and a one-arm imbalance turns the tone into a differential error.
     - serious
     - Both benches print their figure only when the settled output is within 5% of 100 times the unloaded bridge voltage and the macro draws more than 40 uA. Imbalances move all four arms.
     - wakeup and duty. The planted fault that disables start-up on release of power-down has not been written yet.
   * - R7
     - A single-unit Rin gives only about 80 dB of resistor CMRR at three sigma.
     - minor
     - Rin of each half is 8 by 8 units (about 5000 um2), Rf is 105 units.
     - cmrr with 40 samples at each corner in the sign-off run, printed against the 90 dB stretch row.
   * - R8
     - CMFB2's sense resistors put a pole at 20 kHz to 60 kHz inside its loop.
     - minor
     - Each 3 Mohm sense string is bypassed by 0.52 pF.
     - loops at slow (pm_cm2_deg).
   * - R9
     - The idd bench would read the bridge's 660 uA.
     - minor
     - The macro's avdd pin has its own 0 V source.
     - idd at tt, whose active figure is compared with the 96 uA budget.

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
     - cmrr and headroom at tt, slow and fast in the sign-off run.
