Model rounding amplified by the loop gain
=========================================

With the near-ideal set tests/cases/model_ideal.svh (A1 A2 = 1e9), tests/cases/model_checks_tb.sv held the output at +5 mV and -5 mV with steps of 1 us, 50 us and 5 ms. The settled output moved by 0.25 uV from one step to the next at 50 us, and the 5 ms step settled 0.17 uV away from the 1 us one.

Cause. After the loop was solved for the stage-2 output, the stage-1 input was recomputed from the summing nodes. Both sit near avdd/2, so their difference carries about 4e-16 V of rounding, which the stage gains lift by 1e9 to tenths of a microvolt.

Fix. The stage-1 input is now taken back from the solved output as (x - held) / loop, which returns that output exactly. The three steps then give the same level with no spread, and the test cases long_step_* in tests/model_test.tcl cover it. The closed-form solution is used as long as both outputs are clear of the rails, and Newton's method takes over near them.
