* dunlin_bridge_chop level shifters: delay, the gap between the phases at avdd levels, and the break on one edge
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

.param t_reset = 80.125u
.param t_edge_ab = 10.125u
.param t_edge_ba = 15.125u
.param t_edge_ab2 = 20.125u
.param t_ena_fall = 30.125u
.csparam t_reset = {t_reset}
.csparam t_edge_ab = {t_edge_ab}
.csparam t_edge_ba = {t_edge_ba}
.csparam t_ena_fall = {t_ena_fall}

vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
xena ena ena_on level={dvdd}

* N = 46 puts both changes through the dead cycle inside 52 us, and the reset falls in the
* second phase B. rst_n is driven here, so the fixture's own is left open. Every edge of this
* deck lies 125 ns from the clock's.
xdigital clk rst_n_fixture chop_en div0 div1 chip_digital level={dvdd} div0_level=0
vreset reset_drive 0 pwl(0 0 1.125u 0 1.13u {dvdd} {t_reset} {dvdd} {t_reset+5n} 0 {t_reset+1u} 0 {t_reset+1.005u} {dvdd})
rreset reset_drive rst_n 1k
xbridge avdd inp inn bridge
xdut avdd 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* a second core whose four logic lines change together, as a logic edge with no dead cycle
* would move them: A to B, B to A, A to B again, then ena falls in B
vedge_a edge_a_drive 0 pwl(0 {dvdd} {t_edge_ab} {dvdd} {t_edge_ab+2n} 0 {t_edge_ba} 0 {t_edge_ba+2n} {dvdd}
+ {t_edge_ab2} {dvdd} {t_edge_ab2+2n} 0)
vedge_a_n edge_a_n_drive 0 pwl(0 0 {t_edge_ab} 0 {t_edge_ab+2n} {dvdd} {t_edge_ba} {dvdd} {t_edge_ba+2n} 0
+ {t_edge_ab2} 0 {t_edge_ab2+2n} {dvdd})
vedge_b edge_b_drive 0 pwl(0 0 {t_edge_ab} 0 {t_edge_ab+2n} {dvdd} {t_edge_ba} {dvdd} {t_edge_ba+2n} 0
+ {t_edge_ab2} 0 {t_edge_ab2+2n} {dvdd})
vedge_b_n edge_b_n_drive 0 pwl(0 {dvdd} {t_edge_ab} {dvdd} {t_edge_ab+2n} 0 {t_edge_ba} 0 {t_edge_ba+2n} {dvdd}
+ {t_edge_ab2} {dvdd} {t_edge_ab2+2n} 0)
redge_a edge_a_drive edge_a 1k
redge_a_n edge_a_n_drive edge_a_n 1k
redge_b edge_b_drive edge_b 1k
redge_b_n edge_b_n_drive edge_b_n 1k
cw_edge_a edge_a 0 30f
cw_edge_a_n edge_a_n 0 30f
cw_edge_b edge_b 0 30f
cw_edge_b_n edge_b_n 0 30f
vena_edge ena_edge_drive 0 pwl(0 {dvdd} {t_ena_fall} {dvdd} {t_ena_fall+5n} 0)
rena_edge ena_edge_drive ena_edge 1k
xbridge_edge avdd inp_edge inn_edge bridge
xedge avdd 0 ena_edge inp_edge inn_edge outp_edge outn_edge outp_edge outn_edge o1p_edge o1n_edge
+ o1p_edge o1n_edge outp_edge outn_edge edge_a edge_a_n edge_b edge_b_n dunlin_bridge_chop_core
xload_edge outp_edge outn_edge adc_load

* an nfet gate of a switch counts as off below 10% of avdd and a pfet gate above 90%, so the
* gap is taken between those points of the phase that falls and the one that rises
.control
save avdd dvdd xdut.shift_a xdut.shift_b xdut.xcore.phase_a xdut.xcore.phase_a_b xdut.xcore.phase_b xdut.xcore.phase_b_b
+ xedge.phase_a xedge.phase_a_b xedge.phase_b xedge.phase_b_b xdut.o1p xdut.o1n
tran 5n 82u 0 20n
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

* each switch's two gates cross mid-rail together, or their channel charges do not cancel
meas tran a_b_rise_mid when v(xdut.xcore.phase_a_b)=$&mid rise=1 td=5u
meas tran b_b_fall_mid when v(xdut.xcore.phase_b_b)=$&mid fall=1 td=5u
meas tran b_b_rise_mid when v(xdut.xcore.phase_b_b)=$&mid rise=1 td=5u
meas tran a_b_fall_mid when v(xdut.xcore.phase_a_b)=$&mid fall=1 td=5u
let skews = vector(4)
let skews[0] = a_b_rise_mid - a_fall_mid
let skews[1] = b_b_fall_mid - b_rise_mid
let skews[2] = b_b_rise_mid - b_fall_mid
let skews[3] = a_b_fall_mid - a_rise_mid
let skew_ns = vecmax(abs(skews)) * 1e9
echo "pfet gate's mid-rail crossing after the nfet gate's (A off, B on, B off, A on): $&skews s"
echo "skew_ns = $&skew_ns"

* the stage-1 outputs as the switches of phase A open, from 2 ns before the first off point
let t_quiet = a_b_off - 2n
let t_kick_end = a_b_off + 20n
meas tran o1p_quiet find v(xdut.o1p) at=$&t_quiet
meas tran o1n_quiet find v(xdut.o1n) at=$&t_quiet
meas tran o1p_high max v(xdut.o1p) from=$&t_quiet to=$&t_kick_end
meas tran o1p_low min v(xdut.o1p) from=$&t_quiet to=$&t_kick_end
meas tran o1n_high max v(xdut.o1n) from=$&t_quiet to=$&t_kick_end
meas tran o1n_low min v(xdut.o1n) from=$&t_quiet to=$&t_kick_end
let kicks = vector(4)
let kicks[0] = o1p_high - o1p_quiet
let kicks[1] = o1p_low - o1p_quiet
let kicks[2] = o1n_high - o1n_quiet
let kicks[3] = o1n_low - o1n_quiet
let kick_o1_mv = vecmax(abs(kicks)) * 1e3
echo "o1p and o1n from their values 2 ns before phase A opens, highest and lowest in 20 ns: $&kicks V"
echo "kick_o1_mv = $&kick_o1_mv"

* the outgoing phase's off points and the incoming phase's on points after each one-edge event
let edge_times = vector(4)
let edge_times[0] = $&t_edge_ab
let edge_times[1] = $&t_edge_ba
let edge_times[2] = $&t_ena_fall
let edge_times[3] = $&t_reset
meas tran e1_a_off when v(xedge.phase_a)=$&low fall=1 td=$&t_edge_ab
meas tran e1_a_b_off when v(xedge.phase_a_b)=$&high rise=1 td=$&t_edge_ab
meas tran e1_b_on when v(xedge.phase_b)=$&low rise=1 td=$&t_edge_ab
meas tran e1_b_b_on when v(xedge.phase_b_b)=$&high fall=1 td=$&t_edge_ab
meas tran e2_b_off when v(xedge.phase_b)=$&low fall=1 td=$&t_edge_ba
meas tran e2_b_b_off when v(xedge.phase_b_b)=$&high rise=1 td=$&t_edge_ba
meas tran e2_a_on when v(xedge.phase_a)=$&low rise=1 td=$&t_edge_ba
meas tran e2_a_b_on when v(xedge.phase_a_b)=$&high fall=1 td=$&t_edge_ba
meas tran e3_b_off when v(xedge.phase_b)=$&low fall=1 td=$&t_ena_fall
meas tran e3_b_b_off when v(xedge.phase_b_b)=$&high rise=1 td=$&t_ena_fall
meas tran e3_a_on when v(xedge.phase_a)=$&low rise=1 td=$&t_ena_fall
meas tran e3_a_b_on when v(xedge.phase_a_b)=$&high fall=1 td=$&t_ena_fall
meas tran e4_b_off when v(xdut.xcore.phase_b)=$&low fall=1 td=$&t_reset
meas tran e4_b_b_off when v(xdut.xcore.phase_b_b)=$&high rise=1 td=$&t_reset
meas tran e4_a_on when v(xdut.xcore.phase_a)=$&low rise=1 td=$&t_reset
meas tran e4_a_b_on when v(xdut.xcore.phase_a_b)=$&high fall=1 td=$&t_reset

let breaks = vector(4)
let breaks[0] = (e1_b_on + e1_b_b_on - abs(e1_b_on - e1_b_b_on)) / 2 - (e1_a_off + e1_a_b_off + abs(e1_a_off - e1_a_b_off)) / 2
let breaks[1] = (e2_a_on + e2_a_b_on - abs(e2_a_on - e2_a_b_on)) / 2 - (e2_b_off + e2_b_b_off + abs(e2_b_off - e2_b_b_off)) / 2
let breaks[2] = (e3_a_on + e3_a_b_on - abs(e3_a_on - e3_a_b_on)) / 2 - (e3_b_off + e3_b_b_off + abs(e3_b_off - e3_b_b_off)) / 2
let breaks[3] = (e4_a_on + e4_a_b_on - abs(e4_a_on - e4_a_b_on)) / 2 - (e4_b_off + e4_b_b_off + abs(e4_b_off - e4_b_b_off)) / 2
let break_ns = vecmin(breaks) * 1e9

* every off point must follow its own event, within 500 ns, or the wrong edge was read
let offs = vector(4)
let offs[0] = (e1_a_off + e1_a_b_off + abs(e1_a_off - e1_a_b_off)) / 2 - edge_times[0]
let offs[1] = (e2_b_off + e2_b_b_off + abs(e2_b_off - e2_b_b_off)) / 2 - edge_times[1]
let offs[2] = (e3_b_off + e3_b_b_off + abs(e3_b_off - e3_b_b_off)) / 2 - edge_times[2]
let offs[3] = (e4_b_off + e4_b_b_off + abs(e4_b_off - e4_b_b_off)) / 2 - edge_times[3]
echo "breaks on one edge (A to B, B to A, ena falling in B, reset in B): $&breaks s"
echo "outgoing phase off after its event: $&offs s"
if (vecmin(offs) > 0) & (vecmax(offs) < 500n)
  echo "break_ns = $&break_ns"
else
  echo "lshift: an outgoing phase was not off within 500 ns of its event, no break figure"
end
.endc
.end
