Phase A held one edge late after a stop
=======================================

With both stages of the ena and chop_en synchronisers on the rising edge of clk, chop_ctrl reaches held phase A at the fourth rising edge after chop_en falls during phase B, one edge after clk may stop. In the logic bench (benches/logic_tb.sv) the checks stop_in_phase_b and clock_stop fail for that form, and so do first_phase_a, clock_gate and reset_in_phase_b, whose edge counts follow the synchroniser's latency.

Cause. The first edge loads the first stage and the second edge the second, so the phase registers can act only at the third edge. That edge starts the dead cycle, and phase A follows at the fourth.

Fix. The second stage takes the falling edge of clk. The phase registers then see the fall at the second rising edge, which starts the dead cycle, and phase A is held from the third. The first stage keeps half a period to resolve metastability (250 ns at 2 MHz, 238 ns at 2.1 MHz). The same latency sets the start: the first phase A begins at the second rising edge after ena or chop_en rises, so the first A and B pair after ena rises ends 2N + 1 to 2N + 2 clk cycles later (93.5 us to 94 us at 2 MHz with N = 93).
