* chopper logic: chop_ctrl in Icarus through d_cosim

* d_cosim's bridges cannot follow a node, so the thresholds and output levels come from the
* parameter dvdd, which every corner sets, and the dvdd pin draws no current. Levels are taken
* from avss. d_cosim holds every output low until Icarus first sees clk rise with rst_n low, so
* both wires of each pair are low at the start of a run.
* Icarus starts once per ngspice process. A second tran in the same session, with or without
* reset, finds no design, d_cosim only warns about mismatched port counts and every output
* stays low, so a deck must run a single tran. A vvp file that cannot be found gives the same warning.
.subckt chop_logic dvdd avss clk rst_n ena chop_en div0 div1 phase_a phase_a_n phase_b phase_b_n chop_phase

* inputs
ainputs [%vd(clk avss) %vd(rst_n avss) %vd(ena avss) %vd(chop_en avss) %vd(div1 avss) %vd(div0 avss)]
+ [clk_d rst_n_d ena_d chop_en_d div1_d div0_d] logic_in
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* ivlng takes the vectors in the module's port order, each bus most significant bit first, so
* div1 comes before div0. The compiled file is made by the netlist target.
alogic [clk_d rst_n_d ena_d chop_en_d div1_d div0_d]
+ [phase_a_d phase_a_n_d phase_b_d phase_b_n_d chop_phase_d] chop_ctrl
.model chop_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chop_ctrl.vvp"]

* outputs
aoutputs [phase_a_d phase_a_n_d phase_b_d phase_b_n_d chop_phase_d]
+ [%vd(phase_a_v avss) %vd(phase_a_n_v avss) %vd(phase_b_v avss) %vd(phase_b_n_v avss) %vd(chop_phase_v avss)]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=2n t_fall=2n

* 1 kohm stands for the output resistance of a small buffer at dvdd: the transition tables of
* sky130_fd_sc_hd__buf_2 at tt give about 0.9 kohm falling and 2.1 kohm rising
rphase_a phase_a_v phase_a 1k
rphase_a_n phase_a_n_v phase_a_n 1k
rphase_b phase_b_v phase_b 1k
rphase_b_n phase_b_n_v phase_b_n 1k
rchop_phase chop_phase_v chop_phase 1k
.ends chop_logic
