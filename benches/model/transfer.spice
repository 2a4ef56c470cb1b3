* dunlin_bridge static transfer of the closed channel over the bridge's imbalance
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
vctl ctl 0 dc 0
xbridge avdd inp inn ctl bridge_swept tone=0
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the unloaded imbalance is avdd times v(ctl), swept over 20 mV on either side in 2 mV steps;
* each point costs nearly a second of the extracted channel
.control
set wr_singlescale
set wr_vecnames
save outp outn avdd ctl
op
let edge = 0.02 / v(avdd)
let step = edge / 10
set edge = "$&edge"
set step = "$&step"
dc vctl -$edge $edge $step
let imbalance = v(avdd) * v(ctl)
let output = v(outp) - v(outn)
wrdata transfer.dat imbalance output
.endc
.end
