* dunlin_bridge input-referred noise density
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* referred through vtone_p, as in the noise bench, so the bridge and resistors are included
.control
set wr_singlescale
set wr_vecnames
op
noise v(outp, outn) v.xbridge.vtone_p dec 10 0.1 1meg
setplot noise1
let density = inoise_spectrum
wrdata noise_density.dat density
.endc
.end
