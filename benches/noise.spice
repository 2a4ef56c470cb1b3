* dunlin_bridge input-referred noise, 0.5 Hz to 100 Hz
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* referred to the unloaded bridge voltage through vtone_p, whose gain to the output equals the differential gain
* the last argument keeps each device's share, so the switches below can be checked
.control
op
noise v(outp, outn) v.xbridge.vtone_p dec 20 0.5 100 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "output noise total: $&onoise_total V rms"

* the fully-on nfet_g5v0d10v5 switches (vocm divider, pd driver) get negative thermal noise
* from the PDK, so ngspice gives them nan and leaves them out of the total
let divider_switch = inoise_total.m.xdut.xcore.xbias.xm19.msky130_fd_pr__nfet_g5v0d10v5
let pd_driver = inoise_total.m.xdut.xcore.xenable.xm6.msky130_fd_pr__nfet_g5v0d10v5
if divider_switch ne divider_switch
  echo "noise: xbias.xm19 (vocm divider switch) reads nan and is not in the total"
else
  echo "noise: xbias.xm19 (vocm divider switch) adds $&divider_switch V rms"
end
if pd_driver ne pd_driver
  echo "noise: xenable.xm6 (pd driver) reads nan and is not in the total"
else
  echo "noise: xenable.xm6 (pd driver) adds $&pd_driver V rms"
end

if noise_uvrms ne noise_uvrms
  echo "noise: the total itself is nan, no figure"
else
  echo "noise_uvrms = $&noise_uvrms"
end

* every device's output density, for the datasheet's curves
setplot noise1
set filetype = ascii
write noise_density.raw
.endc
.end
