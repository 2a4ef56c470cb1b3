Aliases counted in both phases
==============================

The first run of chop_noise at tt (`signoff sim signoff/dunlin_bridge.toml chop_noise --corner tt`) gave 0.877 uVrms as the adc sees it, over the 0.75 uVrms of the chopped budget, and 1.26 uVrms for one sample per half-period. Set against the 0.432 uVrms continuous-time figure, the fold came out at 2.03 in amplitude where the closed-loop response, a single pole at 34.6 kHz in the same records, gives 1.6.

Cause. The estimate adds the aliases of the output density at the even multiples of f_chop once for each static phase, and the sum over phase A and phase B was used as it stood, while the band itself is the mean of the two phases. The aliases were therefore counted twice.

Fix. The aliases are averaged over the two phases like the band. The same records then give 0.691 uVrms with the quarter window and 0.940 uVrms with one sample, a fold of 1.60 and 2.18. The test case chop_noise_known in tests/measure_test.tcl puts a single alias at 2 f_chop and expects 0.6659 uVrms, where the double count would read 0.847 uVrms.
