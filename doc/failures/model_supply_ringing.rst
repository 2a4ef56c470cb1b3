Supply current ringing in the model bench's supply deck
=======================================================

The supply deck of the model bench (benches/model/supply.spice) reads the bias start time from the macro's supply current after ena rises. Its first version used ngspice's default trapezoidal integration. Run at tt with the header and cells of `signoff sim signoff/dunlin_bridge.toml model --corner tt` (stage1 and rfb extracted), the active current alternated between 98.6 uA and 105.7 uA from one time step to the next for the whole 80 us after the release, so the ringing alone used a third of the 10% band around the 102.2 uA final value. A corner that rang three times as hard would have put the start time at the end of the record.

Cause. The trapezoidal rule does not damp the stiff nodes of the supply path, which is the same step-to-step ringing that the idd bench averages out in power-down.

Fix. The deck uses gear integration. The current then rises smoothly to 102.16 uA, the averaged active current is unchanged at 102.159 uA, and the start time reads 1.72 us at tt.
