* dunlin_bridge outputs and supply current through power-down
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

* two entries into power-down: from the settled channel, and 10 us after a wake-up
.param t_first = 20u
.param t_wake = 160u
.param t_second = 170u

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 1.8 {t_first} 1.8 {t_first+20n} 0 {t_wake} 0 {t_wake+20n} 1.8
+ {t_second} 1.8 {t_second+20n} 0)
rena drive ena 1k
xbridge avdd inp inn bridge delta={5m/vdd}
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

.control
save avdd outp outn vsense#branch
tran 0.1u 310u 0 0.1u

* rails and active current before the first entry
let rail = v(avdd)[0]
meas tran active_current avg vsense#branch from=15u to=20u
meas tran woken_current avg vsense#branch from=165u to=170u

* outputs over both power-down intervals
meas tran high_1 max v(outp) from=20u to=160u
meas tran high_2 max v(outn) from=20u to=160u
meas tran high_3 max v(outp) from=170u to=310u
meas tran high_4 max v(outn) from=170u to=310u
meas tran low_1 min v(outp) from=20u to=160u
meas tran low_2 min v(outn) from=20u to=160u
meas tran low_3 min v(outp) from=170u to=310u
meas tran low_4 min v(outn) from=170u to=310u
let highest = max(max(high_1, high_2), max(high_3, high_4))
let lowest = min(min(low_1, low_2), min(low_3, low_4))
let excursion_mv = 1000 * max(highest - rail, 0 - lowest)
let rail_margin_mv = 0 - excursion_mv
echo "powerdown outputs: highest $&highest V, lowest $&lowest V, avdd $&rail V"

* supply current in 5 us windows, because a point reading rings by about 2 uA
* settle time is the end of the last window above 100 nA after each fall
let settle_1 = 0
let settle_2 = 0
let late = 0
let window = 0
while window < 28
  let start = 20u + window * 5u
  let stop = start + 5u
  meas tran part avg vsense#branch from=$&start to=$&stop
  if part > 100n
    let settle_1 = (stop - 20u) * 1e6
    if window eq 27
      let late = 1
    end
  end
  let start = 170u + window * 5u
  let stop = start + 5u
  meas tran part avg vsense#branch from=$&start to=$&stop
  if part > 100n
    let settle_2 = (stop - 170u) * 1e6
    if window eq 27
      let late = 1
    end
  end
  let window = window + 1
end
let idd_settle_us = max(settle_1, settle_2)
echo "powerdown supply settles in $&settle_1 us from the channel and $&settle_2 us after a wake-up"

* a macro that never ran, or did not wake for the second entry, has no kick to show
if min(active_current, woken_current) > 40u
  echo "excursion_mv = $&excursion_mv"
  echo "rail_margin_mv = $&rail_margin_mv"
  if late = 0
    echo "idd_settle_us = $&idd_settle_us"
  else
    echo "powerdown: supply current still above 100 nA at the end of a power-down interval, no settle figure"
  end
else
  echo "powerdown: supply current before an entry ($&active_current A, then $&woken_current A) is below the 40 uA floor, no figure"
end
.endc
.end
