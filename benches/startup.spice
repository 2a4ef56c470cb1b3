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

* the reference is the voltage across the beta multiplier's resistor (2 uA in about 42 kohm at tt)
.control
save xdut.xcore.xbias.vres vsense#branch
tran 0.5u 1.3m 0 0.5u
let reference = v(xdut.xcore.xbias.vres)
meas tran settled avg reference from=1.28m to=1.3m
meas tran supply_current avg vsense#branch from=1.28m to=1.3m
let outside = abs(reference - settled) gt (0.1 * settled)
let after_ramp = time gt 1m
let last_out = vecmax(time * outside * after_ramp)
let start_us = 0
if last_out > 1m
  let start_us = (last_out - 1m) * 1e6
end
echo "startup reference: $&settled V across the resistor, supply current $&supply_current A, last exit at $&last_out s"

* a dead bias leaves the reference near zero and the macro near zero current
if settled > 20m
  if supply_current > 40u
    if last_out < 1.25m
      echo "start_us = $&start_us"
    else
      echo "startup: reference still outside 10% near the end of the record, no figure"
    end
  else
    echo "startup: settled supply current below the 40 uA floor, no figure"
  end
else
  echo "startup: reference below the 20 mV floor (about a quarter of its working value), no figure"
end
.endc
.end
