First-stage common-mode loop conditionally stable
================================================

The loops bench gave the first-stage common-mode loop a phase margin of 112.2 degrees at tt, but its phase came within 12.3 degrees of -180 at 8.9 kHz, where the loop gain was still 39.6 dB (10.5 degrees at slow and 15.0 degrees at fast, nominal samples, ``signoff sim signoff/dunlin_bridge.toml loops --corner tt``, ``slow`` and ``fast``, schematic). When a 30 mV imbalance railed the outputs at slow, the stage-1 common mode sat 324 mV below its settled value and took 13.5 us to come back after the imbalance was stepped to 5 mV (overload bench at slow, the same netlist).

Cause. CMFB1 integrates on C1, which runs from cmout to the diode M33. The pole of cmout (its output resistance with C1) and the common-mode pole of the stage-1 outputs together give -180 degrees, and the zero that M33's 1/gm puts in series with C1 lay near 300 kHz, so the loop fell at 40 dB a decade through two decades where its gain was far above one. The ratio of that zero to the cmout pole is the output resistance of cmout times the gm of M33, and it was several hundred.

Attempts. C1 alone (25 um, 50 um and 100 um sides) moved the dip in frequency but not in depth (12.2 to 13.4 degrees at tt). Removing C1 left one pole below crossover and a clearance of 51.9 degrees or more at every corner with 10 mismatch samples, but the closed-loop common-mode impedance of the stage-1 outputs then peaked by 18 dB to 34 dB near 4 MHz to 6 MHz at fast under mismatch, against none with C1, because nothing limited the gain of cmout at high frequency. A sink of about 0.1 uA under the original M33 (0.42/8 in place of 5/4), with the short loads below, gave the clearance but slowed wake-up at slow from 41.5 us to 61.6 us, because cmref restarts from avdd through that sink.

Fix. The ratio is made small from both ends. The CMFB1 loads M18 and M19 are short (1/0.5), which lowers the resistance of cmout, and M33 is long and weak (0.42/20 on a 1/4 sink), which raises its 1/gm. The loop keeps 98 dB of gain at low frequency. The short loads see unequal drain voltages, which gives CMFB1 a systematic offset, so the stage-1 outputs sit 20 mV to 37 mV lower than before (1.870 V at tt, 1.558 V at slow, 2.139 V at fast in ``signoff sim signoff/stage1.toml stage1_gain --corner CORNER --schematic``) and the active current at tt rises from 98.7 uA to 102.3 uA. measure.tcl now prints, for every loop, the least distance of the phase from -180 degrees wherever the gain is above one, and the project's own row stability_cm1_clearance holds it at 30 degrees or more at every corner with 10 mismatch samples. The overload bench with its row overload_recovery is kept. The figures after the fix are in the design review table, case V2.
