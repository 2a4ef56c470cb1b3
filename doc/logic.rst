Chopper logic
=============

chop_ctrl (rtl/chop_ctrl.sv) makes the two non-overlapping phases of the chopped variant from the chip's clock. It runs on dvdd from sky130_fd_sc_hd cells and divides clk into half-periods of N cycles. Every half-period begins with one dead cycle in which phase_a and phase_b are both low, and chop_phase is high from the dead cycle that starts a phase B half to the dead cycle that ends it. The chip's ADC converts over the last quarter of each half-period and averages each A and B pair, so the first stage's offset, which reaches the output as a square wave, cancels in the pair.

Ports
-----

============ ========= ==========================================================================
port         direction description
============ ========= ==========================================================================
clk          input     chip clock, 1.9 MHz to 2.1 MHz with div = 1
rst_n        input     asynchronous reset, active low, released through two flip-flops
ena          input     macro enable, asynchronous, two flip-flops
chop_en      input     high to chop, low to hold phase A, asynchronous, two flip-flops
div[1:0]     input     selects N, asynchronous, two flip-flops
phase_a      output    phase A to its level shifter, with phase_a_n
phase_b      output    phase B to its level shifter, with phase_b_n
chop_phase   output    high during phase B and the dead cycle ahead of it, for the ADC
============ ========= ==========================================================================

======== ===== ===================================
div      N     clock served
======== ===== ===================================
0        46    near 1 MHz
1        93    1.9 MHz to 2.1 MHz (the only one offered)
2        186   near 4 MHz
3        372   near 8 MHz
======== ===== ===================================

Operation
---------

The first stage of each synchroniser takes the rising edge of clk and the second the falling edge, so a fall of ena or chop_en reaches the phase registers at the second rising edge. That edge starts the dead cycle, and phase A is held from the third, after which clk may stop. While ena or chop_en is low the block holds phase A with its divider at zero and stops the divider's clock with the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1). When both are high again the first phase A ends N + 2 rising edges after the later of the two rose.

A fall of ena or chop_en in phase B cuts that half short. chop_phase then falls at the same edge as phase_b, and that early fall is the only mark of the cut half, so the ADC must drop that pair. A fall seen in the dead cycle ahead of phase B leaves chop_phase high for that one cycle, a cut half with no phase B in it.

div passes the same two stages as ena and chop_en, and the count is loaded at every phase change. A change of div therefore takes effect at the first phase change at least two rising edges after it. The two bits are synchronised separately, so a change of both bits that straddles a loading edge can load, once, the count of one new bit and one old one.

Logic bench
-----------

The logic bench (``tclsh benches/logic.tcl``, bench logic) runs three Icarus testbenches against the kit's functional cell models and prints ``failures`` (row logic_bench) and ``reset_unknowns`` (row logic_reset). It exits non-zero, with no figures, when a testbench does not compile, does not run to its end or prints a count that disagrees with its own case lines.

benches/logic_tb.sv drives the block alone at 2 MHz. Each check below counts as one failure when any of its instances misses.

============================= ===================================================================================
check                         what must hold
============================= ===================================================================================
overlap                       phase_a and phase_b never high together
complements                   phase_a_n and phase_b_n are the complements of phase_a and phase_b
unknown_outputs               no output unknown after reset
dead_time                     exactly one dead cycle at every change of phase
chop_phase                    chop_phase high in phase B, low in phase A, set in the dead cycle ahead of its phase
half_period                   every half-period N cycles for each div (46, 93, 186, 372)
first_phase_a                 the first phase A ends N + 2 edges after ena or chop_en rises
hold                          phase A held, chop_phase low and the count at zero while ena or chop_en is low
clock_gate                    no edge of the gated clock while idle
stop_in_phase_b               a fall in phase B gives the dead cycle at the second edge and phase A at the third
cut_half                      chop_phase falls with phase_b on a cut half
clock_stop                    ena or chop_en falling at every count of a pair, clk stopped high or low three edges later: phase A held, no gated edge
restart                       ena or chop_en low for one to four cycles from every count of a pair: chop_phase rises again within N + 2 edges, and the halves after it are full
clock_stop_in_dead_cycle      clk stopped high and low for 40 cycles in the dead cycle after each phase: outputs unchanged, then full halves
reset_in_phase_b              reset in phase B with clk running and stopped: phase A at once, N + 4 edges to the first change after release
div_change                    div changed at every count of a pair and part-way through a cycle: the new count starts at the first dead edge two or more edges after the change
============================= ===================================================================================

benches/logic_model_tb.sv puts chop_ctrl in front of three noiseless copies of the real-number model (model/dunlin_bridge.sv) with the parameters of tests/cases/logic_model.svh, which is the tt set of tests/cases/model_tt.svh with a first-stage offset VOS1 of 100 uV. Two copies are chopped (CHOPPED = 1), one with the offset and one with the offset taken out by a defparam, and the third is unchopped with the offset. With 2 mV on the bridge the bench takes the mean of each output over the last quarter of each half-period, as the ADC does, and from the second pair on it checks the following.

============================= ===================================================================================
check                         what must hold
============================= ===================================================================================
pair_offset                   every pair average of the copy with the offset within 0.5 uV of the offset-free copy's, referred to the input (a twentieth of the 10 uV budget of the chopped variant's residual offset)
square_wave                   every half of the copy with the offset differs from the offset-free copy by the unchopped copy's offset response (about 10 mV), with the sign of its phase, within 2%
model_half_period             every half-period seen by the ADC is 93 cycles
model_phases                  the model never stops on phases that are both high or unknown
============================= ===================================================================================

The bench also prints pair_error_uv, the worst pair's distance from the offset-free copy at the input.

benches/logic_reset_tb.sv is the reset test. It starts with every flip-flop, clk, rst_n and the inputs unknown, asserts rst_n with clk stopped and then running while ena, chop_en and div are unknown and then toggle at random, releases rst_n part-way through a cycle while they go on toggling for 3000 cycles, stops clk high and low, and finally resets again while chopping. Every output bit that is unknown at any sample of a case counts once. The test runs on the RTL and on the netlist that the stock flow's synthesis writes from the same configuration (1_2_yosys.v, synthesised in the bench's own folder), and ``reset_unknowns`` is the sum of both.

Stock flow
----------

The flow bench (``tclsh benches/flow.tcl``, bench flow) takes rtl/chop_ctrl.sv through the kit's stock OpenROAD flow for sky130hd with flow/config.mk and flow/chop_ctrl.sdc, from synthesis through detailed routing and the final report, in a fresh folder under its run folder. It repairs the slow and fast Liberty corners together (CORNERS = slow fast) with a hold margin of 0.1 ns. The slow corner is ss at 100 C and 1.60 V and the fast corner ff at -40 C and 1.95 V, which bound dvdd's 1.62 V to 1.98 V. The core is sized at 40% utilisation.

The constraints are the following:

- clk at 476 ns (2.1 MHz), with 1 ns of setup uncertainty and 0.1 ns of hold uncertainty.
- Derates of 5% on every cell and net, early and late.
- rst_n, ena, chop_en and div are asynchronous. Each is bounded to its first flip-flop by set_max_delay of 20 ns with -ignore_clock_latency and has no hold check. The bound also keeps the skew between the two div bits well inside a cycle.
- Every output is given 95 ns (20% of the period) after clk for the ADC and the level shifters.

After routing, a session of its own (flow/timing.tcl) reads the routed database and the flow's OpenRCX parasitics with both Liberty corners and the same SDC, with clocks propagated, and fails when check_setup finds anything. setup_slack_ns and hold_slack_ns are the worst over both corners and every path group. route_violations is the detailed router's count after its last pass. dvdd_power_uw is read in another session (flow/power.tcl) at the tt Liberty corner (25 C, 1.8 V) with clk at 2 MHz. Its activity comes from a record of the routed netlist in Icarus (flow/power_tb.sv) that chops with div = 1 for four chopping periods after the first pair, and the bench fails when fewer than 100 pins are annotated from it. The reports are read by benches/flow_reports.tcl, which tests/flow_reports_test.tcl (``make test``) checks on known, reordered, garbled and missing reports. The script stops with a non-zero exit and no figures when a step of the flow fails or a report is missing or unreadable.

Results
-------

The figures come from ``signoff sim signoff/dunlin_bridge.toml logic --out build/runs/logic`` and ``signoff sim signoff/dunlin_bridge.toml flow --out build/runs/flow``.

=================================== ============ ================= ===================================================
row                                 limit        figure            where
=================================== ============ ================= ===================================================
logic_bench, failed checks          at most 0    0                 Icarus, with the model at the tt set
logic_reset, unknown outputs        at most 0    0                 Icarus, RTL and synthesised netlist
flow_setup, worst setup slack       at least 0   19.3723 ns        slow, from div[1] to its first flip-flop
flow_hold, worst hold slack         at least 0   0.1096 ns         fast
flow_route, routing violations      at most 0    0                 after detailed routing
dvdd_power                          at most 9 uW 5.232 uW          tt Liberty corner, 2 MHz, chopping, 389 pins annotated
=================================== ============ ================= ===================================================

Between registers the worst setup slack is 233.96 ns at slow, so the figure is set by the 20 ns bound of the asynchronous inputs. The clock tree takes about 60% of the power. The model's pairs cancel the 100 uV offset to better than 1e-6 uV (pair_error_uv prints -0), because the model is linear in its offset and the A and B steps mirror each other. The flow bench took 2.2 to 2.7 minutes and the logic bench 14 s on one core.

The planted fault tests/faults/chop_dead_cycle.patch loads phase_a from phase_b at the end of a half-period, so the change from B to A has no dead cycle. The logic bench then fails dead_time, half_period, div_change and clock_stop_in_dead_cycle (failures = 4), and the logic_bench row fails. tests/logic_test.tcl (``make test``) checks that the bench passes on the block, catches that fault and a copy with chop_phase left out of the reset, and stops with no figures on a garbled block or a missing testbench.
