* dunlin_bridge_chop wake-up to the first settled pair, 5 mV input, clock running
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

* ena rises a quarter period after a rising edge of clk, away from both of its edges
.param t_release = {20.25/fclk}
.csparam fclk = {fclk}
.csparam chop_count = {chop_count}
.csparam t_release = {t_release}

vsupply avdd 0 {vdd}
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
vena_drive ena_drive 0 pwl(0 0 {t_release} 0 {t_release+5n} {dvdd})
rena ena_drive ena 1k
xdigital clk rst_n chop_en div0 div1 chip_digital level={dvdd} div0_level={dvdd}

vcontrol ctl 0 dc {5m/vdd}
xbridge avdd inp inn ctl bridge_swept
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* both shifters' latches start in the state that means phase B, as after dvdd was off; pd must
* still hold phase A at the choppers
.ic v(xdut.xcore.xshift_a.latch)={vdd} v(xdut.xcore.xshift_a.latch_b)=0
+ v(xdut.xcore.xshift_b.latch)={vdd} v(xdut.xcore.xshift_b.latch_b)=0

* three pairs after the release: the first must match the last
.control
save outp outn chop_phase ctl avdd ena vsense#branch xdut.xcore.xshift_a.latch xdut.xcore.xshift_b.latch
+ xdut.xcore.phase_a xdut.xcore.phase_a_b xdut.xcore.phase_b xdut.xcore.phase_b_b
let stop = t_release + (6 * chop_count + 8) / fclk
let clock_mhz = fclk / 1e6
echo "clock_mhz = $&clock_mhz"
echo "chop_wakeup: N = $&chop_count, three pairs after the release"
tran 0.1u $&stop 0 0.1u
let supply = v(avdd)[0]
let latch_a = v(xdut.xcore.xshift_a.latch)[0]
let latch_b = v(xdut.xcore.xshift_b.latch)[0]
let errors = vector(4)
let errors[0] = abs(v(xdut.xcore.phase_a)[0] - supply)
let errors[1] = abs(v(xdut.xcore.phase_a_b)[0])
let errors[2] = abs(v(xdut.xcore.phase_b)[0])
let errors[3] = abs(v(xdut.xcore.phase_b_b)[0] - supply)
let pd_phase_error_mv = vecmax(errors) * 1e3
echo "latches at the start: $&latch_a V and $&latch_b V"
if (latch_a > 0.9 * supply) & (latch_b > 0.9 * supply)
  echo "pd_phase_error_mv = $&pd_phase_error_mv"
else
  echo "chop_wakeup: the latches did not start in the wrong state, no pd_phase_error_mv"
end
let vd = v(outp) - v(outn)
let vin = v(ctl) * v(avdd)
let idd = vsense#branch
set wr_singlescale
set wr_vecnames
wrdata chop_wakeup.txt vd chop_phase vin idd ena
.endc
.end
