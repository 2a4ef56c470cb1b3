* dunlin_bridge_chop gain from the adc's pair averages, +5 mV then -5 mV
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
xena ena ena_on level={dvdd}
xdigital clk rst_n chop_en div0 div1 chip_digital level={dvdd} div0_level={dvdd}

* the input steps to -5 mV early in the third pair, which the measure leaves out with the first,
* a quarter period after a rising edge of clk
.param t_step = {(4 * chop_count + 12.25) / fclk}
.csparam fclk = {fclk}
.csparam chop_count = {chop_count}
vcontrol ctl 0 pwl(0 {5m/vdd} {t_step} {5m/vdd} {t_step+100n} {-5m/vdd})
xbridge avdd inp inn ctl bridge_swept
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

.control
save outp outn chop_phase ctl avdd vsense#branch
let stop = (8 * chop_count + 16) / fclk
let clock_mhz = fclk / 1e6
echo "clock_mhz = $&clock_mhz"
tran 0.1u $&stop 0 0.1u
let vd = v(outp) - v(outn)
let vin = v(ctl) * v(avdd)
let idd = vsense#branch
set wr_singlescale
set wr_vecnames
wrdata chop_gain.txt vd chop_phase vin idd
.endc
.end
