* dunlin_bridge_chop top level
.include chop_logic.spice

* analog core with the loop-break points and the level shifters' logic-side inputs brought out
* fbp/fbn: feedback network's output ends (differential loop)
* o1p/o1n: stage-1 outputs, cm1p/cm1n: what they drive (cmfb1 sense and the output chopper)
* cm2p/cm2n: cmfb2 sense inputs
* shift_a/shift_a_n/shift_b/shift_b_n: the logic's phases at dvdd levels
.subckt dunlin_bridge_chop_core avdd avss ena inp inn outp outn fbp fbn o1p o1n cm1p cm1n cm2p cm2n
+ shift_a shift_a_n shift_b shift_b_n
xenable avdd avss ena pd pd_b enable
xbias avdd avss pd pd_b ib1p ib1n ib2n vocm bias

* pd and both inputs low hold the out side of both shifters high, so phase B's shifter takes
* its inputs swapped and gives phase_b_b on that side: a powered-down macro sits in phase A.
* fall_late picks the edge that waits, so that each phase turns on a few ns after it was asked
* to and turns off at once: phase_a rises late, phase_b_b falls late
xshift_a avdd avss shift_a shift_a_n pd pd_b avss phase_a phase_a_b lshift
xshift_b avdd avss shift_b_n shift_b pd pd_b avdd phase_b_b phase_b lshift

xchop_in avdd avss sump sumn g1p g1n phase_a phase_a_b phase_b phase_b_b chopper
xstage1 avdd avss g1p g1n o1p o1n cm1p cm1n ib1p ib1n pd pd_b stage1
xchop_out avdd avss cm1p cm1n g2p g2n phase_a phase_a_b phase_b phase_b_b chopper
xo1cap avdd avss o1p o1n o1cap
xstage2 avdd avss g2p g2n outp outn cm2p cm2n vocm ib2n pd pd_b stage2
xrfb avdd avss inp inn sump sumn fbp fbn rfb

* wire estimates for the nets of the leaves not yet drawn; stage1 and rfb bring their own
cw_outp outp avss 40f
cw_outn outn avss 40f
cw_pd pd avss 100f
cw_pd_b pd_b avss 100f
cw_ib1p ib1p avss 20f
cw_ib1n ib1n avss 20f
cw_ib2n ib2n avss 20f
cw_vocm vocm avss 20f

* choppers placed against the stage-1 gates and the stage-2 gates, equal on both sides
cw_g1p g1p avss 20f
cw_g1n g1n avss 20f
cw_g2p g2p avss 20f
cw_g2n g2n avss 20f

* each phase runs from its shifter to both choppers
cw_phase_a phase_a avss 80f
cw_phase_a_b phase_a_b avss 80f
cw_phase_b phase_b avss 80f
cw_phase_b_b phase_b_b avss 80f

* stage-1 outputs, about 250 um of met2 at 0.1 fF/um from stage1 to the output chopper
* beside stage 2
cw_o1p o1p avss 25f
cw_o1n o1n avss 25f

* summing nodes, about 150 um at 0.1 fF/um from rfb to the input chopper
cw_sump sump avss 15f
cw_sumn sumn avss 15f

* every phase line crosses each of these four nets once, at right angles on the next metal,
* for at most about 0.3 fF with fringe. where a line runs beside a pair it keeps 5 um away,
* and its side coupling is then far smaller
cx_phase_a_o1p phase_a o1p 0.3f
cx_phase_a_o1n phase_a o1n 0.3f
cx_phase_a_sump phase_a sump 0.3f
cx_phase_a_sumn phase_a sumn 0.3f
cx_phase_a_b_o1p phase_a_b o1p 0.3f
cx_phase_a_b_o1n phase_a_b o1n 0.3f
cx_phase_a_b_sump phase_a_b sump 0.3f
cx_phase_a_b_sumn phase_a_b sumn 0.3f
cx_phase_b_o1p phase_b o1p 0.3f
cx_phase_b_o1n phase_b o1n 0.3f
cx_phase_b_sump phase_b sump 0.3f
cx_phase_b_sumn phase_b sumn 0.3f
cx_phase_b_b_o1p phase_b_b o1p 0.3f
cx_phase_b_b_o1n phase_b_b o1n 0.3f
cx_phase_b_b_sump phase_b_b sump 0.3f
cx_phase_b_b_sumn phase_b_b sumn 0.3f
.ends dunlin_bridge_chop_core

.subckt dunlin_bridge_chop avdd avss dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase
xlogic dvdd avss clk rst_n ena chop_en div0 div1 shift_a shift_a_n shift_b shift_b_n chop_phase chop_logic
xcore avdd avss ena inp inn outp outn outp outn o1p o1n o1p o1n outp outn
+ shift_a shift_a_n shift_b shift_b_n dunlin_bridge_chop_core

* logic outputs to the shifters at the analog edge
cw_shift_a shift_a avss 30f
cw_shift_a_n shift_a_n avss 30f
cw_shift_b shift_b avss 30f
cw_shift_b_n shift_b_n avss 30f
cw_chop_phase chop_phase avss 50f
.ends dunlin_bridge_chop
