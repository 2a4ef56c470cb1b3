Model THD with the nonlinearity at the stage-1 input
====================================================

The first model of the channel's static nonlinearity added the fitted excess e(y) to the stage-1 input u. The model then reproduced the transistors' dc sweep, but its THD at 100 Hz and 10 mV peak read -92.28 dB at tt against -88.39 dB from the thd bench on the same netlist (``signoff sim signoff/dunlin_bridge.toml model --corner tt --out build/runs/model_tt -j 1`` and ``signoff sim signoff/dunlin_bridge.toml thd --corner tt --out build/runs/thd_tt -j 1``, stage1 and rfb extracted). The static estimate from the sweep's polynomial was -92.26 dB, so the model gave the static figure and nothing more.

Cause. In the transistors the distortion comes from the swing of stage 2 and is suppressed by the loop gain at the frequency of each harmonic. The open loop's dominant pole is at 228 Hz at tt, so at 300 Hz the loop gain is 1.65 times lower than at dc and the third harmonic 4.4 dB higher than the dc sweep predicts. An excess at the stage-1 input sees the flat noise gain of the closed loop instead, and keeps the static figure at every frequency.

Fix. The model keeps e(y) as fitted, referred to the stage-1 input at dc, but places it at the output: the stage-2 state that holds the output difference y is y + A1 A2 e(y), so the loop suppresses it by its own gain at each harmonic, as it does in the circuit. The same run then gives -87.89 dB against the thd bench's -88.39 dB. The test case model_nonlinear_pole (dominant pole at 100 Hz, cubic term alone) checks that each harmonic rises by |1 + j h 100 Hz / 100 Hz| over the static figure.
