Model bandwidth and wake-up against the transistors
===================================================

The first model read each stage as one pole from its own in-loop response, a1 = o1/sum and a2 = out/o1, and started its loop T_BIAS after ena's rise, with T_BIAS the time at which the supply current entered a 10% band around its final value for good. Its gain agreed with the transistors, but its bandwidth and wake-up did not. All figures here come from ``signoff sim signoff/dunlin_bridge.toml model --corner C -j 1`` with stage1 and rfb extracted, and each pair is model against transistors.

.. list-table::
   :header-rows: 1

   * - version
     - bandwidth tt, slow, fast (kHz)
     - wake-up tt, slow, fast (us)
   * - stage poles (P1 228 Hz, P2 20.2 kHz at tt)
     - 43.76/34.65, 33.96/27.10, 57.24/45.31
     - 43.59/30.98, 73.71/39.75, 30.65/23.74
   * - open-loop poles and CSUM
     - 33.93/34.65, 26.86/27.10, 43.88/45.31
     - 33.39/30.98, 44.87/39.75, 25.49/23.74
   * - bias start from the rise of the current
     - 33.93/34.65, 26.86/27.10, 43.88/45.31
     - 31.69/30.98, 40.17/39.75, 24.43/23.74

Cause of the bandwidth error. In the Miller-compensated pair the poles belong to the whole open loop. The stage deck's out/sum at tt stays within a degree of a single pole at 228 Hz from 1 Hz to 1.6 MHz, while a1 levels off near 8 V/V above 30 kHz and a2 has a corner at 20 kHz that is the Miller feedback, not a pole of the loop. The product of the two fitted poles added 45 degrees of lag at 20 kHz that the transistors' loop does not have, and the model's bandwidth read 26% high. The model also had no summing-node capacitance. With the KCL of the model's network applied to the stage deck's complex responses, each summing node reads about 15.5 pF at the closed-loop corner, and falls to about 8 pF at 1 MHz as the stage-1 gain falls, as the gate capacitance of the stage-1 pairs with their Miller capacitance to the stage-1 outputs would.

Fix of the bandwidth. POLE1_HZ and POLE2_HZ replace P1_HZ and P2_HZ. They are the open loop's -3 dB frequency and the frequency where its lag beyond the dominant pole reaches 45 degrees (9.7 MHz at tt), and A1 and A2 stay the stages' low-frequency gains. CSUM is the new parameter, read at the closed loop's own -3 dB frequency. The bandwidth then agrees within 3.2% at every corner (second row).

Cause of the wake-up error. With the bandwidth right, the wake-up was still 13% long at slow. The wakeup bench's deck from the same run folders, run again with the differential output written out, showed at tt and slow the transistors' output moving within 0.5 us of the release, while the model held its loop for T_BIAS (1.72 us at tt and 4.72 us at slow). The supply current reaches 70% of its final value within 0.2 us and then overshoots by up to 18% at slow, and the 10% band measured the decay of that overshoot, not the start of the bias.

Fix of the wake-up. T_BIAS is now the time after which the supply current stays above half its final value (0.011 us to 0.013 us at the three corners). The wake-up then agrees within 2.9% (third row). The gain error stayed at 0 dB to the bench's 0.0001 dB print at all three corners throughout.
