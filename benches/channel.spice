* dunlin_bridge whole channel, +10 mV then -10 mV bridge imbalance with the tone
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

.param delta_step = {10m/vdd}

vsupply avdd 0 {vdd}
xena ena ena_on
vcontrol ctl 0 pwl(0 {delta_step} 21m {delta_step} 21.01m {-delta_step})
xbridge avdd inp inn ctl bridge_swept
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* each level is averaged over one whole tone period
.control
save outp outn
tran 10u 42m 0 10u
let vd = v(outp) - v(outn)
meas tran high avg vd from=1m to=21m
meas tran low avg vd from=22m to=42m
let gain_db = db((high - low) / 20m)
echo "channel output at +10 mV: $&high V, at -10 mV: $&low V"
echo "gain_db = $&gain_db"
.endc
.end
