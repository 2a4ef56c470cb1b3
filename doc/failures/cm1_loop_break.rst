First-stage cm loop read as positive feedback
=============================================

The loops bench first broke the first-stage common-mode loop at CMFB1's sense inputs. Tian's method gave a loop gain of about -1e5 at low frequency (magnitude near 100 dB, phase -180 degrees) in `signoff sim signoff/dunlin_bridge.toml loops --corner tt` on the schematic, although the macro settled normally in the wakeup and duty benches. measure.tcl refused the figure because the loop gain at the lowest frequency was not near the positive real axis.

Cause. With CMFB1 cut, the stage-1 output common mode is still inside a second loop: from the stage-1 outputs through stage 2 and Rf back to the summing nodes, whose common mode moves the current balance of the two tails. That loop is positive and its gain is above one, because the common-mode resistance at the stage-1 outputs is very high when both tails are current sources. The system left after cutting only CMFB1 therefore had a right-half-plane pole, and a phase margin read from it means nothing.

Fix. The core now brings out the stage-1 outputs (o1p, o1n) apart from what they drive (cm1p, cm1n: the stage-2 gates and the CMFB1 sense inputs), and the loops bench breaks the common-mode loop there, where both paths are cut. The same run then gives a loop gain of +103 dB at low frequency and a margin of 112.2 degrees. The check in measure.tcl that rejects a low-frequency loop gain away from the positive real axis stays, so the same mistake gives no figure.
