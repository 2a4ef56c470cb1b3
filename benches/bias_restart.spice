* dunlin_bridge bias released with ena high from the beta multiplier at zero current
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
xena ena ena_on level={dvdd}
xbridge avdd inp inn bridge delta={5m/vdd}
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the core's gates at their zero-current rails and the start-up's gate low, as a power-down
* or a supply glitch can leave them; released at t = 0
.ic v(xdut.xcore.xbias.vbp)={vdd} v(xdut.xcore.xbias.vbn)=0 v(xdut.xcore.xbias.vres)=0
+ v(xdut.xcore.xbias.start)=0

.control
save xdut.xcore.xbias.vres xdut.xcore.xbias.start vsense#branch
tran 0.1u 150u 0 0.1u
let reference = v(xdut.xcore.xbias.vres)
let initial = reference[0]
let initial_gate = v(xdut.xcore.xbias.start)[0]
meas tran settled avg reference from=130u to=150u
meas tran supply_current avg vsense#branch from=130u to=150u
let outside = abs(reference - settled) gt (0.1 * settled)
let last_out = vecmax(time * outside)
let start_us = last_out * 1e6
echo "bias restart: from $&initial V across the resistor and $&initial_gate V on start, settled $&settled V, supply current $&supply_current A, last exit at $&last_out s"

* an initial condition that did not take would start the run at the working point
if (initial > 5m) | (initial_gate > 0.1)
  echo "bias_restart: the run did not start from the zero-current state, no figure"
else
  if settled > 20m
    if supply_current > 40u
      if last_out < 120u
        echo "start_us = $&start_us"
      else
        echo "bias_restart: reference still outside 10% near the end of the record, no figure"
      end
    else
      echo "bias_restart: settled supply current below the 40 uA floor, no figure"
    end
  else
    echo "bias_restart: reference below the 20 mV floor (about a quarter of its working value), the bias stayed off, no figure"
  end
end
.endc
.end
