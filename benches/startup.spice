* dunlin_bridge bias start-up on a 1 ms supply ramp
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 pwl(0 0 1m {vdd})
vsense avdd avdd_macro 0
* the chip's digital domain is up, so ena is high throughout the ramp
xena ena ena_on
xbridge avdd inp inn bridge
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the macro's supply current stands for the reference: it is near zero until the bias starts
.control
save outp outn vsense#branch
tran 0.5u 1.3m 0 0.5u
meas tran settled avg vsense#branch from=1.28m to=1.3m
let outside = abs(vsense#branch - settled) gt (0.1 * settled)
let after_ramp = time gt 1m
let last_out = vecmax(time * outside * after_ramp)
let start_us = 0
if last_out > 1m
  let start_us = (last_out - 1m) * 1e6
end
echo "startup settled current: $&settled A, last exit at $&last_out s"
if settled > 40u
  if last_out < 1.25m
    echo "start_us = $&start_us"
  else
    echo "startup: current still outside 10% near the end of the record, no figure"
  end
else
  echo "startup: settled current below the 40 uA floor, no figure"
end
.endc
.end
