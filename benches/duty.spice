* dunlin_bridge three duty cycles with changing bridge signals
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

* each cycle is 100 us powered down, then 300 us active; the imbalance changes while powered down
.param d1 = {2m/vdd}
.param d2 = {-5m/vdd}
.param d3 = {8m/vdd}

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 0 100u 0 100.02u 1.8 400u 1.8 400.02u 0 500u 0 500.02u 1.8 800u 1.8 800.02u 0 900u 0 900.02u 1.8)
rena drive ena 1k
vcontrol ctl 0 pwl(0 {d1} 440u {d1} 441u {d2} 840u {d2} 841u {d3})
xbridge avdd inp inn ctl bridge_swept tphase=30
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* a cycle counts only when its settled output is within 5% of 100 times its unloaded input
* and the macro draws more than 40 uA, so a macro that never wakes gives no figure
.control
save outp outn vsense#branch
tran 0.2u 1200u 0 0.2u
let vd = v(outp) - v(outn)
set worst = 0
set good = 1
foreach cycle 1 2 3
  if $cycle = 1
    let release = 100u
    let input = 2m
  end
  if $cycle = 2
    let release = 500u
    let input = -5m
  end
  if $cycle = 3
    let release = 900u
    let input = 8m
  end
  let settle_start = release + 250u
  let settle_end = release + 300u
  let check_time = release + 100u
  meas tran final avg vd from=$&settle_start to=$&settle_end
  meas tran current avg vsense#branch from=$&settle_start to=$&settle_end
  meas tran sample find vd at=$&check_time
  let error = 100 * abs(sample - final) / abs(final)
  echo "cycle $cycle: input $&input V, final $&final V, at 100 us $&sample V, error $&error %, current $&current A"
  if abs(final - 100 * input) > (0.05 * abs(100 * input))
    set good = 0
    echo "cycle $cycle: settled output is not within 5% of 100 times the unloaded input"
  end
  if current < 40u
    set good = 0
    echo "cycle $cycle: active current below the 40 uA floor"
  end
  if error > $worst
    set worst = "$&error"
  end
end
if $good = 1
  echo "settle_error_pct = $worst"
else
  echo "duty: a cycle failed its wake check, no figure"
end
.endc
.end
