Model bench stopped by a withheld wake-up figure
================================================

The model bench runs the channel's own gain, noise and wakeup benches to print the transistors' figures beside the model's. Its first version stopped as soon as any of them lacked its figure. On a copy of the project with tests/faults/rfb_short_rin_strap.patch applied, `signoff sim signoff/dunlin_bridge.toml model --corner tt` stopped before the model was compiled, because the wakeup bench gives no figure when the output change over its 10 mV step is not within 5% of 1 V, and the faulted channel has a gain of 88. The run therefore could not show whether the model's parameters follow the fault.

Fix. A withheld transistor figure no longer stops the bench. The parameters are still extracted and the model is still run, and every figure that exists is printed, but the bench then exits non-zero without gain_error_db and names the bench that gave no figure. A missing gain_db still stops it at once. On the same faulted copy the bench now prints rin_kohm = 57.1448, gain_db = 38.8687 and model_gain_db = 38.8687, and exits 1.
