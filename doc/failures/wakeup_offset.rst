Wake check rejected samples with offset
=======================================

The wakeup bench printed its figure only when the settled output was within 5% of 0.5 V, 100 times the unloaded 5 mV input. In `signoff sim signoff/dunlin_bridge.toml wakeup --corner slow --samples 10` on the schematic, 6 of the 10 mismatch samples gave no figure although each settled, with settled outputs from 0.440 V to 0.536 V.

Cause. The channel has no trim, so a sample's input offset moves the settled output by 100 times that offset. An offset of 0.25 mV is enough to leave the 5% band, and the offset sigma is about 0.3 mV.

Fix. The bridge imbalance now steps from +5 mV to -5 mV 250 us after the release, and the check is made on the output's change across the step, which must be within 5% of 1 V. The offset cancels in the change, while a macro that never wakes shows almost none (3.6 mV in a copy of the slow deck with ena held low). The same command now gives ten figures, from 42.1 us to 45.5 us.
