Chopped residual offset set by stage 2
======================================

The sign-off run at commit 9f051e3 gives a residual offset sigma of 10.46 uV at fast over the 10 samples of chop_offset, against the 10 uV of the row, with 8.31 uV at tt and 7.71 uV at slow. The datasheet run of chop_offset at tt over 5 samples reads 9.49 uV at -20 C, 10.32 uV at 27 C and 11.88 uV at 85 C. The sign-off run at f2ca93b had read 8.01 uV at fast. The chopped path is the same in both. The bias cell between them has a different number of devices, and ngspice draws each device's mismatch in netlist order, so every device after the bias cell has a new draw. ``signoff sim signoff/dunlin_bridge.toml chop_offset --corner fast`` at commit 886ed61, before the fix, reads the same 8.01 uV. Copies of its ten runs with the new start-up added behind the last leaf, and the latch's devices left in place with their terminals on the rails so that every draw stays where it was, give the same residual in every sample to 1 nV.

Cause. The residual follows the mismatch of stage 2, which the choppers do not enclose, divided by the first stage's gain. In fast sample 5 of the run at 9f051e3 the residual is -19.91 uV with a square wave of only -3.29 mV. A copy of that run with the mismatch of stage 2 alone set to zero reads 0.29 uV, and copies without the mismatch of stage1, rfb, the chopper, the shifters and o1cap, or the bias and enable cells, read -20.23 uV to -19.74 uV. The row had about 20% of margin in one draw of 10 samples, and the sigma of 10 samples is itself uncertain by about 25%.

Fix. None yet. The row stands in signoff/pending with its figure. A smaller stage-2 offset or more first-stage gain would lower the residual, and either changes the plain macro as well.
