* dunlin_bridge outputs railed by a 30 mV imbalance of either sign
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
vctl ctl 0 dc 0
xbridge avdd inp inn ctl bridge_swept tone=0
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the imbalance is avdd times v(ctl), swept from balance outwards on each side
.control
save outp outn avdd
op
let edge = 0.03 / v(avdd)
let step = edge / 6
set edge = "$&edge"
set step = "$&step"

dc vctl 0 $edge $step
let high = vecmax(v(outp))
let low = vecmin(v(outn))
echo "rising_high = $&high"
echo "rising_low = $&low"

dc vctl 0 -$edge -$step
let high = vecmax(v(outn))
let low = vecmin(v(outp))
echo "falling_high = $&high"
echo "falling_low = $&low"
.endc
.end
