Arm-resistance formula lost after the ac analysis
=================================================

The first run of the arms bench, `signoff sim datasheet/dunlin_bridge_datasheet.toml arms --corner tt`, printed the simulated gain for every arm resistance but no formula figure. ngspice reported ``vector rf is not available`` and an invalid right-hand side for each formula line.

Cause. Rin and Rf are taken from the operating point of a spare rfb with every port on a source, and kept as vectors of the op plot. The ac analysis that follows opens a new plot, and a plain vector name then refers to that plot only.

Fix. Both resistances are copied into control variables right after the operating point, and the formula uses the variables. The same command then prints the formula beside each gain, 40.00 dB against 39.97 dB simulated for 5 kohm arms.
