* stage1 differential gain at 100 Hz, in the closed channel with its real neighbours
.include ../build/xschem/enable.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/stage1.spice
.include ../build/xschem/stage2.spice
.include ../build/xschem/rfb.spice
.include bridge.spice

* the loop is closed through rfb so that the summing nodes sit at the bridge common mode
* and cmfb1 sets the outputs, as in the macro; the ac ratio then reads the open-loop gain
vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge acdm=1
xenable avdd 0 ena pd pd_b enable
xbias avdd 0 pd pd_b ib1p ib1n ib2n vocm bias
xdut avdd 0 sump sumn o1p o1n o1p o1n ib1p ib1n pd pd_b stage1
xstage2 avdd 0 o1p o1n outp outn outp outn vocm ib2n pd pd_b stage2
xrfb avdd 0 inp inn sump sumn outp outn rfb
xload outp outn adc_load

.control
op
let o1_cm = (v(o1p) + v(o1n)) / 2
echo "o1_cm_v = $&o1_cm"
ac lin 1 100 100
let a1 = -(v(o1p) - v(o1n)) / (v(sump) - v(sumn))
let a2 = -(v(outp) - v(outn)) / (v(o1p) - v(o1n))
let a1_db = db(a1)
let a1_deg = 180 / pi * cph(a1)
let a2_db = db(a2)
echo "a1_db = $&a1_db"
echo "a1_deg = $&a1_deg"
echo "a2_db = $&a2_db"
.endc
.end
