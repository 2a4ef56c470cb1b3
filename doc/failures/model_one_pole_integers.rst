One-pole fit divided integers
=============================

The first version of extract::one_pole in benches/model_extract.tcl took the ratio of two magnitudes with Tcl's expr as written. Given whole numbers, as in the test case of a response that dips through its -3 dB level and recovers (magnitudes 10, 10, 6, 10), the ratio 10/6 was taken as an integer division and gave 1, its logarithm 0, and the fitted pole infinity. `tclsh tests/model_bench_test.tcl` failed one_pole_first_crossing_shallow_then_deep with "got inf, expected 47.6933".

Cause. Tcl's expr divides two integers as integers. ngspice's wrdata always writes floating-point text, so the bench itself had not met it, but any hand-written or rounded input would have.

Fix. Every procedure in benches/model_extract.tcl that divides one value of its input by another converts it with double() first. Both first-crossing cases and the rest of the tests pass.
