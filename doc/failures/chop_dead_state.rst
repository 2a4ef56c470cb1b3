First-stage cm loop unstable in the dead cycle
==============================================

In every dead cycle of chop_ctrl both phases are low for one clock cycle (500 ns at 2 MHz) and both choppers are open. The open output chopper takes stage 2's Cc off o1p and o1n, and CMFB1, which senses o1 ahead of that chopper and stays closed, is then left with o1's own capacitance. o1's common mode rang at about 2.4 MHz and grew within each dead cycle, and the stage-2 gates' common mode jumped when the next phase closed. chop_loops judged the loops only with the phases held at A or B, so no row saw it.

Cause. In phase A and phase B, Cc with its Miller gain sets the dominant pole of CMFB1's loop at o1. Without it the loop crosses one near 2.5 MHz, where its phase has already passed -180 degrees. chop_loops with its dead state added and o1cap's plates removed gave the first-stage cm loop a margin of -25.1 degrees and a clearance of 0 degrees in the dead state at tt (128.1 degrees in phases A and B, `signoff sim signoff/dunlin_bridge.toml chop_loops --corner tt`, stage1 and rfb extracted). With the clock stopped in a dead cycle for 20 us, o1's common mode swung from 1.42 V to 2.21 V, 430 mV from its value at the stop (`signoff sim signoff/dunlin_bridge.toml chop_stop --corner tt`, the same netlist).

Fix. A new leaf of the chopped variant, o1cap, puts one cap_mim_m3_1 of 15 pF (86.5 um square) from each of o1p and o1n to avdd, which makes o1 the dominant pole of CMFB1 while Cc is off. The plain macro and stage1 are unchanged. The dead-state margin at tt grew with the capacitance as follows, in the same bench with the plates set to each size.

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

10 pF misses 45 degrees at tt. 15 pF holds it at every corner, with 51.5 degrees at tt, 52.9 degrees at slow and 51.3 degrees at fast. The held phases keep 94.7 degrees or more for the first-stage cm loop (clearance 43.1 degrees at slow), 111.0 degrees for the differential loop and 84.8 degrees for the second-stage cm loop. The plates go to avdd because CMFB1 and the stage-2 PMOS set o1 from avdd, so a step on avdd leaves the stage-2 gate drive unchanged where CMFB1 is too slow to follow. Both rails give the same loops (51.5 degrees at tt to avss as well). In chop_stop o1's common mode then stays within 1.04 mV of its value at the stop at tt, 0.67 mV at slow and 1.24 mV at fast, and the first pair after the restart is within 0.002 uV (referred to the input) of the pair before the stop.

The capacitors also load o1 differentially, and o1's differential voltage reverses at every phase change, so the dead cycle's glitch grows with them. At tt with 0.498 V at the output the glitch reaches -18.5 mV, and the halves of chop_gain settle to 0.5 mV in 17.45 us, against 12.2 us without o1cap (`signoff sim signoff/dunlin_bridge.toml chop_gain --corner tt --samples 0`). At slow they settle in 21.30 us, still well before the ADC's window opens. The glitch scales with the output, so the square wave of chop_offset, a tenth of that level or less, hardly moves: its worst settle at slow over 10 samples is 32.51 us (sample 2, `signoff sim signoff/dunlin_bridge.toml chop_offset --corner slow`) against the 36 us of chop_step_settle.

chop_loops now judges phase A, phase B and the dead state, whose operating point is phase A's. In the dead state the differential loop is open and is not judged. The gates of both stages, which the open choppers leave floating, are tied through 1 Gohm to their phase-A voltages, which acts below 20 Hz, over four decades under the cm loops' crossovers. The rows chop_stability_cm1, chop_stability_cm2 and chop_stability_cm1_clearance take the worst of the three states, and the row chop_stop_o1_cm holds o1's excursion in chop_stop to 50 mV at every corner.
