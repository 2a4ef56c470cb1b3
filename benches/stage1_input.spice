* dunlin_bridge first stage's input admittance in the closed channel, the load on rfb's summing nodes
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge acdm=1

* the core with a meter between each summing node and the first stage's gates, so the current
* that the input pairs take includes their Miller part as the loop drives o1p and o1n
xenable avdd 0 ena pd pd_b enable
xbias avdd 0 pd pd_b ib1p ib1n ib2n vocm bias
vmeter_p sump gate_p dc 0
vmeter_n sumn gate_n dc 0
xstage1 avdd 0 gate_p gate_n o1p o1n o1p o1n ib1p ib1n pd pd_b stage1
xstage2 avdd 0 o1p o1n outp outn outp outn vocm ib2n pd pd_b stage2
xrfb avdd 0 inp inn sump sumn outp outn rfb
cw_outp outp 0 40f
cw_outn outn 0 40f
cw_pd pd 0 80f
cw_pd_b pd_b 0 80f
cw_ib1p ib1p 0 20f
cw_ib1n ib1n 0 20f
cw_ib2n ib2n 0 20f
cw_vocm vocm 0 20f
xload outp outn adc_load

* differential admittance of one side: its capacitance and conductance
.control
op
ac dec 20 100 1meg
let admittance = (i(vmeter_p) - i(vmeter_n)) / (v(gate_p) - v(gate_n))
let cin = imag(admittance) / (2 * pi * frequency)
let gin = real(admittance)
meas ac cin_1khz find cin at=1k
meas ac cin_35khz find cin at=35k
meas ac gin_35khz find gin at=35k
meas ac cin_500khz find cin at=500k
let cin_1khz_pf = cin_1khz * 1e12
let cin_pf = cin_35khz * 1e12
let gin_us = gin_35khz * 1e6
let cin_500khz_pf = cin_500khz * 1e12
echo "cin_1khz_pf = $&cin_1khz_pf"
echo "cin_pf = $&cin_pf"
echo "gin_us = $&gin_us"
echo "cin_500khz_pf = $&cin_500khz_pf"
.endc
.end
