Planted model fault between two limits
======================================

The planted fault for the model rows must move the model's own figure past its limit while every bench that the model bench runs still gives its figure. A crash or a withheld figure stops the bench and proves nothing about the model.

The closed-loop gain cannot be moved far enough from the leaves that are simulated from their schematics. The model's gain is G/(1 + (1 + G)/A), and it leaves 39.7 dB only when A1 A2 falls below about 69 dB, against 90.4 dB at tt. Two slips in stage 2 were tried on copies of the project with `signoff sim signoff/dunlin_bridge.toml model --corner slow`. With the NMOS loads MN1 and MN2 at L = 0.5 um the bench stopped on a2 = 9.07, below its plausible range of 10 to 1e4, and with the output PMOS units at L = 0.5 um it stopped on a2 = 0.28.

The wake-up follows Cc directly, but only within a narrow window. The wakeup bench checks the output change over its 10 mV step, averaged 40 us to 60 us after the step, against 5% of 1 V. A larger Cc slows that change as much as the wake-up, so the check fails soon after the model's wake-up passes 100 us. At slow, with every Miller plate at 70 um square, the model read 98.09 us and the transistors 98.46 us, both met. At 78 um the model read 116.63 us, but the step change was 0.943 V, the wakeup bench gave no figure and the model bench stopped without gain_error_db.

Fix. The fault miller_plate_size puts the plates at 73 um, which gives 104.89 us for the model at slow with a step change of 0.959 V. At 75 um the model read 109.49 us, but the step change of 0.953 V was only 3 mV inside the check.

The first choice for the idd bench's dead-macro fault was the existing startup_kick_gate. It does not stop the macro there, because the idd bench starts active from an operating point, where the working bias is found without the start-up kick (102.17 uA at tt). The fault bias_unit_ratio removes the working point itself by making the beta multiplier's ratio 1:1.
