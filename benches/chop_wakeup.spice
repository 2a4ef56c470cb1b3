* dunlin_bridge_chop wake-up to the first settled pair, 5 mV input, clock running
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

.param t_release = 10u

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
vena_drive ena_drive 0 pwl(0 0 {t_release} 0 {t_release+5n} {dvdd})
rena ena_drive ena 1k
xclock clk chip_clock level={dvdd}
vreset reset_drive 0 pwl(0 0 1u 0 1.005u {dvdd})
rreset reset_drive rst_n 1k
xchop chop_en logic_tie level={dvdd}
xdiv0 div0 logic_tie level={dvdd}
xdiv1 div1 logic_tie level=0

vcontrol ctl 0 dc {5m/vdd}
xbridge avdd inp inn ctl bridge_swept
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* three pairs after the release: the first must match the last
.control
save outp outn chop_phase ctl avdd ena vsense#branch
tran 0.1u 305u 0 0.1u
let vd = v(outp) - v(outn)
let vin = v(ctl) * v(avdd)
let idd = vsense#branch
set wr_singlescale
set wr_vecnames
wrdata chop_wakeup.txt vd chop_phase vin idd ena
.endc
.end
