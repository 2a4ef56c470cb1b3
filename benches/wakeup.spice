* dunlin_bridge wake-up from power-down, 5 mV input, ena at the tone's crest
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

.param t_release = 50u

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 0 {t_release} 0 {t_release+20n} 1.8)
rena drive ena 1k

* the input steps from +5 mV to -5 mV after the wake-up, so the gain check can subtract the offset
vcontrol ctl 0 pwl(0 {5m/vdd} 300u {5m/vdd} 301u {-5m/vdd})
* 89.1 degrees puts the crest of the 50 Hz tone at 50 us
xbridge avdd inp inn ctl bridge_swept tphase=89.1
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the figure is printed only for a macro that woke: the output's change over the 10 mV step
* within 5% of 1 V, and an active current above 40 uA. The change, not the settled level, is
* checked because a sample's own offset moves the level by 100 times that offset.
.control
save outp outn vsense#branch
tran 0.1u 360u 0 0.1u
let vd = v(outp) - v(outn)
wrdata wakeup.txt vd vsense#branch
meas tran final avg vd from=270u to=300u
meas tran flipped avg vd from=340u to=360u
meas tran active_current avg vsense#branch from=270u to=300u
let step = final - flipped
let expected = 100 * 10m
let outside = abs(vd - final) gt (0.001 * abs(final))
let before_step = time lt 300u
let last_out = vecmax(time * outside * before_step)
let wake = (last_out - 50u) * 1e6
echo "wakeup final output: $&final V, after the step $&flipped V, active current $&active_current A, last exit at $&last_out s"
if abs(step - expected) < (0.05 * expected)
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
  echo "wakeup: output change over the 10 mV step is not within 5% of 100 times it, no figure"
end
.endc
.end
