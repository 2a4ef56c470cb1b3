* dunlin_bridge supply current through power-down and wake-up, bias start and output common mode
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

.param t_release = 10u

* gear integration, because the trapezoidal rule rings the supply current from step to step
.option method=gear

* balanced bridge without the tone, so the outputs have no signal to slew to and the
* current after release is the bias currents alone
vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 0 {t_release} 0 {t_release+20n} 1.8)
rena drive ena 1k
xbridge avdd inp inn bridge tone=0
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the record starts from the powered-down operating point, so the power-down current is
* averaged before the release rather than after a long wait
.control
set wr_singlescale
set wr_vecnames
save outp outn vsense#branch
tran 0.1u 90u 0 0.1u
let supply = vsense#branch
let common_mode = (v(outp) + v(outn)) / 2
meas tran idd_pd avg supply from=2u to=9u
meas tran idd_on avg supply from=80u to=90u
meas tran vocm avg common_mode from=80u to=90u
echo "idd_pd = $&idd_pd"
echo "idd_on = $&idd_on"
echo "vocm = $&vocm"
wrdata supply.dat supply
.endc
.end
