Open-loop gain at 100 Hz below its budget
=========================================

The Budgets section of the dunlin_bridge architecture asks 100 dB or more of open-loop gain at 100 Hz from the whole amplifier. benches/stage1_gain.spice reads the gain of each stage inside the closed channel (the bridge, rfb, stage 2 and bias around an extracted stage 1). ``signoff run signoff/stage1.toml`` gives, with the CMFB1 compensation of the design-failure note "First-stage common-mode loop conditionally stable" in place:

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 (a1_db)
     - stage 2 (a2_db)
     - sum
   * - tt
     - 56.2 dB
     - 33.4 dB
     - 89.6 dB
   * - slow
     - 56.1 dB
     - 34.4 dB
     - 90.4 dB
   * - fast
     - 54.7 dB
     - 31.8 dB
     - 86.5 dB

The schematic gives the same figures within 0.02 dB, so the shortfall does not come from the layout.

Cause. Stage 1 has no headroom for a cascode at the slow corner, and at 100 Hz it also sits above the pole that stage 2's Miller capacitance makes at its outputs (its phase there is -12 to -36 degrees). Stage 2 is a common-source stage whose outputs are loaded by Rf and by CMFB2's resistive sense.

Status. Not fixed. The closed-loop gain rows still hold because the loop gain at 100 Hz stays between 46 dB and 50 dB, which gives a gain error of 0.03 dB to 0.04 dB, and the cell's own row holds stage 1 to its share (54 dB). Reaching the budget needs about 10 dB to 14 dB more, most plausibly from stage 2. The shortfall is listed in signoff/pending.
