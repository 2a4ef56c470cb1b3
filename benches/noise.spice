* dunlin_bridge input-referred noise, 0.5 Hz to 100 Hz
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* referred to the unloaded bridge voltage through vtone_p, whose gain to the output equals the differential gain
.control
op
noise v(outp, outn) v.xbridge.vtone_p dec 20 0.5 100
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
echo "output noise total: $&onoise_total V rms"
.endc
.end
