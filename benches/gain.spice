* dunlin_bridge closed-loop gain at 100 Hz
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge acdm=1
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

.control
op
ac lin 1 100 100
let gain_db = db(v(outp) - v(outn))
echo "gain_db = $&gain_db"

* closed-loop bandwidth, for the wake-up budget
ac dec 100 100 1meg
let response = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
meas ac bandwidth when response = -3 fall=1
let bandwidth_khz = bandwidth / 1000
echo "bandwidth_khz = $&bandwidth_khz"
.endc
.end
