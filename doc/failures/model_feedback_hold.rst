Model bandwidth with the feedback network held over a step
==========================================================

In the first version of the model every pole was updated as x' = a x + (1 - a) K u', with its drive u' held at the value that it takes at the end of the step. With the near-ideal parameter set tests/cases/model_ideal.svh (Rf 4.8 Mohm, Cf 0.8 pF, 2.5 kohm source) the testbench gave a closed-loop bandwidth of 53.9 kHz, against 41.45 kHz for 1/(2 pi Rf Cf). The run was `iverilog -g2012 -I DIR -o model.vvp model/dunlin_bridge.sv model/dunlin_bridge_tb.sv` then `vvp -n model.vvp`, with that set copied to DIR/model_params.svh.

Cause. Cf alone sees Rf in parallel with Rin and the source, about 39 ns, which is of the order of the 20 ns step of the bandwidth search. The loop turns that fast pole into the slow closed-loop pole at Rf Cf (3.84 us), and a drive held at its end value over a step that is not short against 39 ns moves that closed-loop pole to 3.0 us.

Fix. The Cf network now takes its drive as a ramp from the previous step's value to the new one (first-order hold), which is exact for a ramped drive and still gives the algebraic network for a step much longer than 39 ns. The same run gives 41.44 kHz. The stage poles keep the end-value hold, because a ramped drive inside a loop of high gain rings at half the step rate. The test case bandwidth_known in tests/model_test.tcl covers it.
