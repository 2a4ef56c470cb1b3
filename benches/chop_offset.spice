* dunlin_bridge_chop residual offset of the adc's pair averages, and the square wave's settling
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
xena ena ena_on level={dvdd}
xdigital clk rst_n chop_en div0 div1 chip_digital level={dvdd} div0_level={dvdd}

* offset is judged without the tone, whose conversion by the resistors' mismatch would move it
xbridge avdd inp inn bridge tone=0
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

.csparam fclk = {fclk}
.csparam chop_count = {chop_count}

* two pairs: the second carries both steps of the square wave and gives the offset
.control
save outp outn chop_phase vsense#branch
let stop = (4 * chop_count + 10) / fclk
let clock_mhz = fclk / 1e6
echo "clock_mhz = $&clock_mhz"
tran 0.1u $&stop 0 0.1u
let vd = v(outp) - v(outn)
let idd = vsense#branch
set wr_singlescale
set wr_vecnames
wrdata chop_offset.txt vd chop_phase idd
.endc
.end
