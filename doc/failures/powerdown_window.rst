Power-down current read in windows too long for the transition
==============================================================

The first shutdown bench averaged the supply current in 10 us windows after ena falls. In `signoff sim datasheet/dunlin_bridge_datasheet.toml shutdown --corner tt` the current was already below 1 uA and 100 nA at the end of the first window, so the bench could only say that the transition takes less than 10 us.

Cause. The active current falls to leakage within a few microseconds, and a single time point cannot be read instead because the current of the powered-down macro swings by about 19 uA from one 0.1 us step to the next under the trapezoidal rule in this deck.

Fix. The windows are now 2 us long, 20 time steps each, which averages the swing out and still resolves the transition. The same command gives the current below 1 uA and 100 nA by the end of the first window (2 us) and below 10 nA after 12 us.
