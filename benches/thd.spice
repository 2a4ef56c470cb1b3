* dunlin_bridge thd at 100 Hz, 10 mV peak differential
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge sig=10m fsig=100
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* two periods, the last one analysed; the loop settles within 0.2 ms of the start
.control
save outp outn
tran 5u 20m 0 5u
let vd = v(outp) - v(outn)
set fourgridsize = 4096
fourier 100 vd > thd_fourier.txt
.endc
.end
