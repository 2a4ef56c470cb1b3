* dunlin_bridge offset of the closed channel, and the ratio of each half's rf to its rin
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

* the channel is instantiated as in the cmrr deck, so that a mismatch sample draws the same
* devices in both
vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge tone=0
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* balanced: the stage-1 input and the output, from which the model bench takes the first
* stage's input-referred offset with the open loop's gain
.control
save inp inn xdut.xcore.sump xdut.xcore.sumn outp outn
op
let sum_dc = v(xdut.xcore.sump) - v(xdut.xcore.sumn)
let out_dc = v(outp) - v(outn)
print sum_dc
print out_dc

* 10 mV of imbalance: no current enters the stage-1 gates, so each half's rin and rf carry
* the same current and the drops across them give rf/rin of the resistors in the channel
alter @v.xbridge.vsig_p[dc] = 5m
alter @v.xbridge.vsig_n[dc] = -5m
op
let ratio_p = (v(xdut.xcore.sump) - v(outn)) / (v(inp) - v(xdut.xcore.sump))
let ratio_n = (v(xdut.xcore.sumn) - v(outp)) / (v(inn) - v(xdut.xcore.sumn))
print ratio_p
print ratio_n
.endc
.end
