* dunlin_bridge_chop supply current while chopping, then powered down with the clock running
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

vsupply avdd 0 {vdd}
* the bridge draws 660 uA from the same rail, so the macro's pin has its own sense source
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
* ena falls a quarter period after a rising edge of clk, away from both of its edges
.param t_down = {200.25/fclk}
vena_drive ena_drive 0 pwl(0 {dvdd} {t_down} {dvdd} {t_down+5n} 0)
rena ena_drive ena 1k
xdigital clk rst_n chop_en div0 div1 chip_digital level={dvdd} div0_level={dvdd}
xbridge avdd inp inn bridge
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* active current over one whole chopping period from 3 us, and leakage after 220 us of power-down
.csparam fclk = {fclk}
.csparam chop_count = {chop_count}
.control
save outp outn vsense#branch xdut.xcore.xbias.vres chop_phase dvdd
tran 0.2u 340u 0 0.2u

* the logic must have chopped inside the window: d_cosim only warns when it cannot load the
* design and then holds every output low, so the active figure uses the edge's time
let logic_mid = v(dvdd)[0] / 2
let period_end = 3u + 2 * chop_count / fclk
meas tran chopped when v(chop_phase)=$&logic_mid rise=1 from=3u to=$&period_end
meas tran active avg vsense#branch from=3u to=$&period_end
meas tran reference avg v(xdut.xcore.xbias.vres) from=3u to=$&period_end
meas tran down avg vsense#branch from=320u to=340u
let idd_active_ua = active * 1e6
let idd_pd_na = down * 1e9
echo "chop_idd active: $&active A, beta multiplier reference $&reference V across its resistor"

* a macro whose bias never started draws almost nothing, which would pass the active row
if reference > 20m
  if (active > 40u) & (chopped > 3u)
    echo "idd_active_ua = $&idd_active_ua"
  else
    echo "chop_idd: active current below the 40 uA floor or no phase change, no idd_active figure"
  end
else
  echo "chop_idd: reference below the 20 mV floor, the bias did not start, no idd_active figure"
end
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
