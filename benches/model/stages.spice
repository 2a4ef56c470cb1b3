* dunlin_bridge stage gains, open loop and summing nodes in the closed channel
.include ../../netlist/dunlin_bridge.spice
.include ../bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge acdm=1
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* both stages invert, so a1 and a2 carry a minus sign and read positive at low frequency
* the unloaded bridge difference is 1 V, so vout is the closed-loop response
.control
set wr_singlescale
set wr_vecnames
save xdut.xcore.sump xdut.xcore.sumn xdut.o1p xdut.o1n outp outn
op

ac dec 20 1 100meg
let vsum = v(xdut.xcore.sump) - v(xdut.xcore.sumn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let vout = v(outp) - v(outn)
let a1 = mag(vo1 / vsum)
let a1_real = real(-vo1 / vsum)
let a2 = mag(vout / vo1)
let a2_real = real(-vout / vo1)
let open_real = real(vout / vsum)
let open_imag = imag(vout / vsum)
let sum_real = real(vsum)
let sum_imag = imag(vsum)
let out_real = real(vout)
let out_imag = imag(vout)
wrdata stages.dat a1 a1_real a2 a2_real open_real open_imag sum_real sum_imag out_real out_imag

* stage-1 conversion of common mode at the tone frequency, referred to its own input
ac lin 1 50 50
let a1_tone = -(v(xdut.o1p) - v(xdut.o1n)) / (v(xdut.xcore.sump) - v(xdut.xcore.sumn))
alter @v.xbridge.vtone_p[acmag] = 1
alter @v.xbridge.vtone_n[acmag] = 1
ac lin 1 50 50
let vcm = (v(xdut.xcore.sump) + v(xdut.xcore.sumn)) / 2
let acd1 = real((-(v(xdut.o1p) - v(xdut.o1n)) / ac2.a1_tone - (v(xdut.xcore.sump) - v(xdut.xcore.sumn))) / vcm)
echo "acd1 = $&acd1"
.endc
.end
