* dunlin_bridge_chop with its clock stopped for 20 us in a dead cycle, 5 mV input
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

* The second pair ends 6 + 4 N clock cycles after the start, where a dead cycle begins (N is
* half_cycles, the count that the div pins tied below select). The clock stops half-way through
* that cycle's low half and restarts 20 us later, so both of the bench's own edges lie a quarter
* period from clk's edges. The post checks that both phases stayed off through the stop.
.param half_cycles = {chop_count}
.param period = {1/fclk}
.param t_stop = {(6 + 4 * half_cycles + 0.75) * period}
.param t_restart = {t_stop + 20u}
.param t_end = {t_restart + (2 * half_cycles + 3) * period}
.csparam t_end = {t_end}

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
xena ena ena_on level={dvdd}

* the chip's digital side as chip_digital gives it, with the stopped clock
xclock clk stopped_clock level={dvdd} period={period} stop={t_stop} restart={t_restart}
xcontrols rst_n chop_en div0 div1 chip_controls level={dvdd} div0_level={dvdd}

* no tone, so that the two pairs differ only by what the stop left
vcontrol ctl 0 dc {5m/vdd}
xbridge avdd inp inn ctl bridge_swept tone=0
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* the last pair before the stop, and the first whole pair after the restart
.control
save outp outn chop_phase ctl avdd vsense#branch xclock.gate xdut.o1p xdut.o1n
+ xdut.xcore.phase_a xdut.xcore.phase_b
tran 0.1u $&t_end 0 0.1u
let vd = v(outp) - v(outn)
let vin = v(ctl) * v(avdd)
let idd = vsense#branch
let o1_cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
let clock_gate = v(xclock.gate)
let phase_a = v(xdut.xcore.phase_a)
let phase_b = v(xdut.xcore.phase_b)
set wr_singlescale
set wr_vecnames
wrdata chop_stop.txt vd chop_phase vin idd o1_cm clock_gate phase_a phase_b
.endc
.end
