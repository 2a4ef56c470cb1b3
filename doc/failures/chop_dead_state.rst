First-stage cm loop unstable in the dead cycle
==============================================

In every dead cycle of chop_ctrl both phases are low for one clock cycle (500 ns at 2 MHz) and both choppers are open. The open output chopper takes stage 2's Cc off o1p and o1n, and CMFB1, which senses o1 ahead of that chopper and stays closed, is then left with o1's own capacitance. o1's common mode rang at about 2.4 MHz and grew within each dead cycle, and the stage-2 gates' common mode jumped when the next phase closed. chop_loops judged the loops only with the phases held at A or B, so no row saw it.

Cause. In phase A and phase B, Cc with its Miller gain sets the dominant pole of CMFB1's loop at o1. Without it the loop crosses one near 2.5 MHz, where its phase has already passed -180 degrees. chop_loops with its dead state added and o1cap's plates removed gave the first-stage cm loop a margin of -25.1 degrees and a clearance of 0 degrees in the dead state at tt (128.1 degrees in phases A and B, `signoff sim signoff/dunlin_bridge.toml chop_loops --corner tt`, stage1 and rfb extracted). With the clock stopped in a dead cycle for 20 us, o1's common mode swung from 1.42 V to 2.21 V, 430 mV from its value at the stop (`signoff sim signoff/dunlin_bridge.toml chop_stop --corner tt`, the same netlist).

Fix. A new leaf of the chopped variant, o1cap, puts a cap_mim_m3_1 of 5 pF (50 um square) in series with a res_high_po of 50 kohm (one rfb unit) from each of o1p and o1n to avdd. The capacitor makes o1 the dominant pole of CMFB1 while Cc is off, and the resistor's zero lies near the loop's crossover in the dead state, where it gives back the phase that the remaining poles take. The plain macro and stage1 are unchanged. The plates go to avdd because CMFB1 and the stage-2 PMOS set o1 from avdd, so a step on avdd leaves the stage-2 gate drive unchanged where CMFB1 is too slow to follow. Both rails gave the same loops.

The first fix was a bare capacitor. Its dead-state margin at tt grew with the capacitance as below, in the same bench with the plates set to each size, and 15 pF (86.5 um square) was taken because it held 45 degrees at every corner (51.5 degrees at tt, 52.9 degrees at slow and 51.3 degrees at fast).

+-----------------+--------------------------------+
| o1cap, per side | cm1 margin in the dead state   |
+=================+================================+
| 2 pF            | 6.5 deg                        |
+-----------------+--------------------------------+
| 5 pF            | 25.1 deg                       |
+-----------------+--------------------------------+
| 10 pF           | 42.0 deg                       |
+-----------------+--------------------------------+
| 15 pF           | 51.5 deg                       |
+-----------------+--------------------------------+
| 20 pF           | 58.0 deg                       |
+-----------------+--------------------------------+

The sign-off run with the 15 pF capacitors (``signoff run signoff/dunlin_bridge.toml``, on a fresh clone) then failed chop_wakeup at slow in sample 1: the first pair within 0.1% came only at 186.88 us with clk at 2 MHz and 177.98 us at 2.1 MHz, because the first phase A settled 47.38 us after the release, against 28.68 us in sample 2. In power-down o1p and o1n are pulled to avdd. On release their common mode must come down about 1.4 V, and only CMFB1's controlled part of the PMOS tail moves it, so with 15 pF on each side it fell from 2.47 V to 1.52 V over 19 us (about 0.7 uA per side). Stage 2 stayed off meanwhile, the differential loop wound up on the sample's offset, and the output overshot to 0.70 V against a final 0.553 V. A copy with the plates at 5 um square settled in 33.18 us to 34.98 us in the same two samples, so the capacitance, not the draw, set it.

The series resistor lets a smaller capacitor hold the margin. With the plates at 5 pF the dead-state margin at tt reads 25.2 degrees without a resistor, 47.0 degrees with 20 kohm, 56.7 degrees with 50 kohm, 36.0 degrees with 100 kohm and 9.9 degrees with 200 kohm, and 4 pF with 50 kohm gives 50.8 degrees (``signoff sim signoff/dunlin_bridge.toml chop_loops --corner tt`` on copies with o1cap's netlist set to each value). With 5 pF and 50 kohm the dead state keeps 56.7 degrees at tt, 60.8 degrees at slow and 54.0 degrees at fast, the held phases' cm1 margin rises to about 137 degrees, and in chop_wakeup at slow samples 1 and 2 settle their first phase A in 32.98 us to 34.43 us, as without o1cap, and every wake-up row is met (``signoff sim signoff/dunlin_bridge.toml chop_wakeup --corner slow --samples 2``). In chop_stop o1's common mode stays within 0.95 mV of its value at the stop at tt.

The capacitors also load o1 differentially, and o1's differential voltage reverses at every phase change, so the dead cycle's glitch grows with them. With 5 pF and 50 kohm the halves of chop_gain at slow settle to 0.5 mV in 16.45 us (21.30 us with 15 pF, ``signoff sim signoff/dunlin_bridge.toml chop_gain --corner slow``), well before the ADC's window opens.

chop_loops now judges phase A, phase B and the dead state, whose operating point is phase A's. In the dead state the differential loop is open and is not judged. The gates of both stages, which the open choppers leave floating, are tied through 1 Gohm to their phase-A voltages, which acts below 20 Hz, over four decades under the cm loops' crossovers. The rows chop_stability_cm1, chop_stability_cm2 and chop_stability_cm1_clearance take the worst of the three states, and the row chop_stop_o1_cm holds o1's excursion in chop_stop to 50 mV at every corner. The planted faults o1cap_plate_size (plates at 30 um) and o1cap_left_out (no o1cap) make chop_stability_cm1 and chop_stop_o1_cm fail.
