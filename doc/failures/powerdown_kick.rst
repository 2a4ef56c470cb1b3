Power-down kick through the Miller capacitors
=============================================

When ena fell, the stage-1 pull-ups (M24, M25) took o1p and o1n from about 1.9 V to avdd within about 1.5 us. Cc, about 9.8 pF per side, still joined each stage-1 output to its output, and in power-down nothing drives the outputs, so the step landed on them. In `signoff sim signoff/dunlin_bridge.toml powerdown --corner tt` on the schematic, with the power-down entered 10 us after a wake-up, outp rose to 3.516 V, 216 mV above avdd, and the supply current averaged over 5 us stayed above 100 nA for 110 us while the outputs relaxed through Rf. The same bench read 3.454 V at tt and 85 C and 3.192 V at slow. The idd row had passed at 12.1 nA only because it averages 220 us after the fall, when most of that tail has gone.

Cause. The outputs are undriven by design, so any charge coupled onto them is removed only through Rf and Rin, with a time constant of tens of microseconds. Cc is the largest capacitor on them and the stage-1 outputs make the largest step of any node at the power-down edge.

Fix. A PMOS switch with its gate on pd (MS1, MS2) now sits between each stage-1 output and its nulling resistor and opens the Miller path in power-down, and an NMOS switch (MS3, MS4) shorts each Cc from the nulling resistor's end to the output. Shorting an isolated capacitor moves neither of its ends, so the output does not step, and Cc wakes with no charge instead of the 1.65 V that it used to hold. The series switch is a PMOS because a fully-on nfet_g5v0d10v5 reads negative thermal noise in .noise. After the fix the same run keeps both outputs 1310.5 mV inside the rails at tt (1198.7 mV at slow, 1421.4 mV at fast), the current falls below 100 nA within the first 5 us window, and idd_pd at tt and 85 C reads 0.28 nA. Wake-up at slow moved from 41.2 us to 43.5 us.

The first version of the powerdown bench checked the active current only before its first power-down. With the start-up disabled the macro never woke for the second entry and the bench still printed a margin, so it now also requires 40 uA in the 5 us before the second entry.
