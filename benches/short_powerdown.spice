* dunlin_bridge wake-up after a short power-down pulse on ena
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

* ena falls at t_fall and is low for t_low between the 50% points of its 2 ns edges
.param t_low = 50n
.param t_fall = 10u
.param t_release = {t_fall + t_low + 1n}

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 {dvdd} {t_fall} {dvdd} {t_fall+2n} 0 {t_fall+t_low} 0 {t_fall+t_low+2n} {dvdd})
rena drive ena 1k

* 5 mV imbalance, with the crest of the 50 Hz tone at the release
xbridge avdd inp inn bridge delta={5m/vdd} tphase={90 - 360*50*t_release}
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the release and the width as node voltages, for the control block
vmark_release mark_release 0 {t_release}
vmark_low mark_low 0 {t_low}

* the channel starts settled from the operating point, so the output and current before the
* pulse are the values that it must return to. The figure is given only when both are back.
.control
save outp outn vsense#branch mark_release mark_low
tran 0.1u 210u 0 0.1u
let vd = v(outp) - v(outn)
meas tran settled avg vd from=2u to=10u
meas tran settled_current avg vsense#branch from=2u to=10u
meas tran end_output avg vd from=200u to=210u
meas tran end_current avg vsense#branch from=200u to=210u
let release = v(mark_release)[0]
let width = v(mark_low)[0]
let outside = abs(vd - settled) gt (0.001 * abs(settled))
let after_release = time gt release
let last_out = vecmax(time * outside * after_release)
let wake = (last_out - release) * 1e6
if last_out < release
  let wake = 0
end
echo "short power-down of $&width s: settled $&settled V and $&settled_current A, at the end $&end_output V and $&end_current A, last exit at $&last_out s"

if abs(settled - 0.5) < 0.025
  if settled_current > 40u
    if abs(end_current - settled_current) < (0.01 * settled_current)
      if last_out < 200u
        echo "wakeup_us = $&wake"
      else
        echo "short_powerdown: output still outside the 0.1% band near the end of the record, no figure"
      end
    else
      echo "short_powerdown: supply current not back within 1% of its settled value, no figure"
    end
  else
    echo "short_powerdown: settled supply current below the 40 uA floor, no figure"
  end
else
  echo "short_powerdown: settled output not within 5% of 100 times the 5 mV imbalance, no figure"
end
.endc
.end
