* dunlin_bridge_chop level shifters: delay and the gap between the phases at avdd levels
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
xena ena ena_on level={dvdd}
* N = 48 puts both changes inside 52 us; the phases settle at reset, before the 5 us from
* which the edges are read
xdigital clk rst_n chop_en div0 div1 chip_digital level={dvdd} div0_level=0
xbridge avdd inp inn bridge
xdut avdd 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* an nfet gate of a switch counts as off below 10% of avdd and a pfet gate above 90%, so the
* gap is taken between those points of the phase that falls and the one that rises
.control
save avdd dvdd xdut.shift_a xdut.shift_b xdut.xcore.phase_a xdut.xcore.phase_a_b xdut.xcore.phase_b xdut.xcore.phase_b_b
tran 5n 52u 0 20n
let supply = v(avdd)[0]
let logic = v(dvdd)[0]
let mid = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let logic_mid = logic / 2

* A to B, then B to A
meas tran logic_a_fall when v(xdut.shift_a)=$&logic_mid fall=1 td=5u
meas tran logic_b_rise when v(xdut.shift_b)=$&logic_mid rise=1 td=5u
meas tran logic_b_fall when v(xdut.shift_b)=$&logic_mid fall=1 td=5u
meas tran logic_a_rise when v(xdut.shift_a)=$&logic_mid rise=1 td=5u
meas tran a_fall_mid when v(xdut.xcore.phase_a)=$&mid fall=1 td=5u
meas tran b_rise_mid when v(xdut.xcore.phase_b)=$&mid rise=1 td=5u
meas tran b_fall_mid when v(xdut.xcore.phase_b)=$&mid fall=1 td=5u
meas tran a_rise_mid when v(xdut.xcore.phase_a)=$&mid rise=1 td=5u

meas tran a_off when v(xdut.xcore.phase_a)=$&low fall=1 td=5u
meas tran a_b_off when v(xdut.xcore.phase_a_b)=$&high rise=1 td=5u
meas tran b_on when v(xdut.xcore.phase_b)=$&low rise=1 td=5u
meas tran b_b_on when v(xdut.xcore.phase_b_b)=$&high fall=1 td=5u
meas tran b_off when v(xdut.xcore.phase_b)=$&low fall=1 td=5u
meas tran b_b_off when v(xdut.xcore.phase_b_b)=$&high rise=1 td=5u
meas tran a_on when v(xdut.xcore.phase_a)=$&low rise=1 td=5u
meas tran a_b_on when v(xdut.xcore.phase_a_b)=$&high fall=1 td=5u

let delays = vector(4)
let delays[0] = a_fall_mid - logic_a_fall
let delays[1] = b_rise_mid - logic_b_rise
let delays[2] = b_fall_mid - logic_b_fall
let delays[3] = a_rise_mid - logic_a_rise
let delay_ns = vecmax(delays) * 1e9
* the later of the two off points to the earlier of the two on points
let gaps = vector(2)
let gaps[0] = (b_on + b_b_on - abs(b_on - b_b_on)) / 2 - (a_off + a_b_off + abs(a_off - a_b_off)) / 2
let gaps[1] = (a_on + a_b_on - abs(a_on - a_b_on)) / 2 - (b_off + b_b_off + abs(b_off - b_b_off)) / 2
let gap_ns = vecmin(gaps) * 1e9
let overlap_ns = (abs(gap_ns) - gap_ns) / 2
echo "shifter delays: $&delays s"
echo "gaps A to B and B to A: $&gaps s"
if vecmin(delays) > 0
  echo "delay_ns = $&delay_ns"
else
  echo "lshift: a phase changed at avdd before the logic asked for it, no delay figure"
end
echo "gap_ns = $&gap_ns"
echo "overlap_ns = $&overlap_ns"
.endc
.end
