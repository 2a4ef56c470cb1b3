Differential loop margin with a short nulling resistor
======================================================

In schematic block runs of stage 2 made while it was designed, whose decks are not among the project's benches (stage 1 replaced by a 0.9 mS transconductor with 20 Mohm and 3.5 pF on each output, inside the real feedback network with 2 pF loads), the differential loop's margin depended strongly on the nulling resistor in series with Cc. With the res_high_po strip at L = 22 um the worst of tt, slow and fast was 16 degrees.

Cause. A 22 um strip is about 10.6 kohm, below 1/gm2 (about 12.7 kohm for ten output units at 7.9 uS each), so the zero of Cc and the nulling resistor stayed in the right half plane and added lag near crossover.

Fix. The strip was swept. L = 30.7 um gave 59 degrees, L = 35 um (about 17 kohm) gave 67 degrees and L = 40 um gave 60 degrees at the worst corner, so L = 35 um is used. In the whole macro the loops bench reads 122.7 degrees at worst (fast) in the sign-off run on the schematic, because the real first stage and Cf put the crossover lower than in the block run.
