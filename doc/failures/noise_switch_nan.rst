Power-down switches missing from the noise total
================================================

In `signoff sim signoff/dunlin_bridge.toml noise --corner tt` on the schematic the noise summary gives nan for two devices, xbias.xm19 (the switch at the bottom of the vocm divider) and xenable.xm6 (the NMOS that holds pd low). ngspice leaves them out of inoise_total, so the printed 1.18 uVrms does not contain them.

Cause. Both are nfet_g5v0d10v5 devices that are fully on with almost no drain-source voltage, and the PDK's model gives such a device negative thermal noise. ngspice takes its square root and gets nan.

Fix. Neither device can be left out of the circuit, so the bench now reports them. It keeps each device's share of the noise, prints for both switches whether they read nan and were left out, and gives no figure when the total itself is nan. Their possible share is bounded in the design review's third table from their on-resistance (about 1.02 kohm) and its transfer to the differential output, at most 0.2 nVrms referred to the input. The new Miller switches in stage2 are PMOS devices, which read a normal value (0.28 pVrms for MS1).
