CMFB1 left the stage-1 outputs below the replica
================================================

The first CMFB1 fed its differential-difference pair into a diode that the controlled PMOS tail mirrored, with the loop's gain from output common mode to tail current held below gm2/2 as the plan asks. In schematic block runs of stage 1 made while it was designed (bias currents from ideal sources, an ideal stand-in for stage 2; those decks are not among the project's benches) the o1 common mode sat 73 mV below vrep at tt and 353 mV below at ss, 3.0 V, -20 C, with the input common mode at 1.6 V.

Cause. At the slow crest the fixed PMOS tail has only about 0.2 V across it and gives about 20 uA instead of 24 uA. With a proportional loop gain under 50 uS, that shortfall of current appears directly as an error in the o1 common mode, and the stage-2 current follows it.

Fix. CMFB1 now integrates. The pair's output (cmout) drives a long, narrow PMOS (M20) whose current reaches the controlled tail (M12) through two mirrors, and a 5 pF capacitor (C1) runs from cmout to a diode-connected copy of M20 (M33). The DC gain is high, so o1 sits within about 6 mV of vrep at tt, ss and ff, while the gain at high frequency is set by the 1/gm of M33 (about 20 uS, an estimate). In power-down both plates of C1 go to avdd, so cmout restarts near its working point.
