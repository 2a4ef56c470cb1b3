* dunlin_bridge wake-up from power-down, 5 mV input, ena at the tone's crest
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

.param t_release = 50u

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 0 {t_release} 0 {t_release+20n} 1.8)
rena drive ena 1k
* 89.1 degrees puts the crest of the 50 Hz tone at 50 us
xbridge avdd inp inn bridge delta={5m/vdd} tphase=89.1
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the figure is printed only for a macro that woke: the output within 5% of 100 times
* the unloaded 5 mV, and an active current above 40 uA
.control
save outp outn vsense#branch
tran 0.1u 300u 0 0.1u
let vd = v(outp) - v(outn)
meas tran final avg vd from=270u to=300u
meas tran active_current avg vsense#branch from=270u to=300u
let expected = 100 * 5m
let outside = abs(vd - final) gt (0.001 * abs(final))
let last_out = vecmax(time * outside)
let wake = (last_out - 50u) * 1e6
echo "wakeup final output: $&final V, active current $&active_current A, last exit at $&last_out s"
if abs(final - expected) < (0.05 * expected)
  if active_current > 40u
    if last_out < 250u
      echo "wakeup_us = $&wake"
    else
      echo "wakeup: output still outside the 0.1% band near the end of the record, no figure"
    end
  else
    echo "wakeup: active current below the 40 uA floor, no figure"
  end
else
  echo "wakeup: settled output is not within 5% of 100 times the unloaded input, no figure"
end
.endc
.end
