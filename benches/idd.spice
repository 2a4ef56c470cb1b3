* dunlin_bridge supply current, active and after power-down
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
* the bridge draws 660 uA from the same rail, so the macro's pin has its own sense source
vsense avdd avdd_macro 0
vena_drive drive 0 pwl(0 1.8 100u 1.8 100.02u 0)
rena drive ena 1k
xbridge avdd inp inn bridge
xdut avdd_macro 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* 220 us of power-down before the leakage is averaged
.control
save outp outn vsense#branch xdut.xcore.xbias.vres
tran 0.2u 340u 0 0.2u
meas tran active avg vsense#branch from=60u to=100u
meas tran reference avg v(xdut.xcore.xbias.vres) from=60u to=100u
meas tran down avg vsense#branch from=320u to=340u
meas tran rest_p find v(outp) at=340u
meas tran rest_n find v(outn) at=340u
let idd_active_ua = active * 1e6
let idd_pd_na = down * 1e9
echo "idd active: $&active A, beta multiplier reference $&reference V across its resistor"

* a macro whose bias never started draws almost nothing, which would pass the active row
if reference > 20m
  if active > 40u
    echo "idd_active_ua = $&idd_active_ua"
  else
    echo "idd: active current below the 40 uA floor, no idd_active figure"
  end
else
  echo "idd: reference below the 20 mV floor, the bias did not start, no idd_active figure"
end
echo "idd_pd_na = $&idd_pd_na"
echo "rest_outp_v = $&rest_p"
echo "rest_outn_v = $&rest_n"
.endc
.end
