* dunlin_bridge power-down transition from the settled channel, 5 mV bridge signal
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

.param t_fall = 20u

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 1.8 {t_fall} 1.8 {t_fall+20n} 0)
rena drive ena 1k
xbridge avdd inp inn bridge delta={5m/vdd}
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

.control
save outp outn vsense#branch
tran 0.1u 420u 0 0.1u
meas tran active avg vsense#branch from=10u to=20u
meas tran leakage avg vsense#branch from=380u to=420u
meas tran rest_p avg v(outp) from=380u to=420u
meas tran rest_n avg v(outn) from=380u to=420u
wrdata shutdown.txt v(outp) v(outn) vsense#branch

* the powered-down current swings by about 19 uA from one time step to the next, so it is
* read in 2 us windows, and each time is the end of the last window above its level
let below_10u = 0
let below_1u = 0
let below_100n = 0
let below_10n = 0
let window = 0
while window < 200
  let start = 20u + window * 2u
  let stop = start + 2u
  meas tran part avg vsense#branch from=$&start to=$&stop
  let elapsed = (stop - 20u) * 1e6
  if part > 10u
    let below_10u = elapsed
  end
  if part > 1u
    let below_1u = elapsed
  end
  if part > 100n
    let below_100n = elapsed
  end
  if part > 10n
    let below_10n = elapsed
  end
  let window = window + 1
end
let active_ua = active * 1e6
let leakage_na = leakage * 1e9
echo "shutdown: outputs rest at $&rest_p V and $&rest_n V"

if active > 40u
  echo "active_ua = $&active_ua"
  echo "leakage_na = $&leakage_na"
  echo "below_10ua_us = $&below_10u"
  echo "below_1ua_us = $&below_1u"
  echo "below_100na_us = $&below_100n"
  echo "below_10na_us = $&below_10n"
else
  echo "shutdown: active current $&active A is below the 40 uA floor, no figure"
end
.endc
.end
