* dunlin_bridge offset of the closed channel with the bridge balanced
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge tone=0
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the stage-1 input and the output at the operating point; the model bench takes the first
* stage's input-referred offset from both and the open loop's gain
.control
save xdut.xcore.sump xdut.xcore.sumn outp outn
op
let sum_dc = v(xdut.xcore.sump) - v(xdut.xcore.sumn)
let out_dc = v(outp) - v(outn)
echo "sum_dc = $&sum_dc"
echo "out_dc = $&out_dc"
.endc
.end
