* dunlin_bridge_chop with dvdd off and ena high: the phases and the avdd current at rest
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

.param t_dvdd_fall = 10.125u
.param t_ena_fall = 30.125u
.param t_ena_rise = 35.125u
.csparam t_held = {t_ena_fall - 0.5u}

* d_cosim's bridges take their levels from the corner's dvdd and cannot be switched off, so
* both cores are driven without the logic, through the 1 kohm of its outputs. ena comes from a
* 1.8 V domain that is up.
vsupply avdd 0 {vdd}
vsense_rest avdd avdd_rest 0
vsense_fall avdd avdd_fall 0
xena ena ena_on level=1.8

* first core with dvdd at 0 V from the start and both latches at mid-rail
rrest_a rest_a 0 1k
rrest_a_n rest_a_n 0 1k
rrest_b rest_b 0 1k
rrest_b_n rest_b_n 0 1k
xbridge_rest avdd inp_rest inn_rest bridge
xrest avdd_rest 0 ena inp_rest inn_rest outp_rest outn_rest outp_rest outn_rest o1p_rest o1n_rest
+ o1p_rest o1n_rest outp_rest outn_rest rest_a rest_a_n rest_b rest_b_n dunlin_bridge_chop_core
xload_rest outp_rest outn_rest adc_load
.ic v(xrest.xshift_a.latch)={vdd/2} v(xrest.xshift_a.latch_b)={vdd/2}
+ v(xrest.xshift_b.latch)={vdd/2} v(xrest.xshift_b.latch_b)={vdd/2}

* second core held in phase B until dvdd falls over 1 us, then powered down for 5 us with dvdd
* still off
vdvdd_fall dvdd_fall 0 pwl(0 {dvdd} {t_dvdd_fall} {dvdd} {t_dvdd_fall+1u} 0)
vzero zero 0 0
rfall_a zero fall_a 1k
rfall_a_n dvdd_fall fall_a_n 1k
rfall_b dvdd_fall fall_b 1k
rfall_b_n zero fall_b_n 1k
vena_fall ena_fall_drive 0 pwl(0 1.8 {t_ena_fall} 1.8 {t_ena_fall+5n} 0 {t_ena_rise} 0 {t_ena_rise+5n} 1.8)
rena_fall ena_fall_drive ena_fall 1k
xbridge_fall avdd inp_fall inn_fall bridge
xfall avdd_fall 0 ena_fall inp_fall inn_fall outp_fall outn_fall outp_fall outn_fall o1p_fall o1n_fall
+ o1p_fall o1n_fall outp_fall outn_fall fall_a fall_a_n fall_b fall_b_n dunlin_bridge_chop_core
xload_fall outp_fall outn_fall adc_load

.control
save avdd vsense_rest#branch vsense_fall#branch
+ xrest.phase_a xrest.phase_a_b xrest.phase_b xrest.phase_b_b
+ xrest.xshift_a.latch xrest.xshift_a.latch_b xrest.xshift_b.latch xrest.xshift_b.latch_b
+ xfall.phase_a xfall.phase_a_b xfall.phase_b xfall.phase_b_b
tran 10n 70u 0 50n
let supply = v(avdd)[0]
let last = length(time) - 1

* first core at the end of the run and averaged over its last 10 us
let starts = vector(4)
let starts[0] = v(xrest.xshift_a.latch)[0]
let starts[1] = v(xrest.xshift_a.latch_b)[0]
let starts[2] = v(xrest.xshift_b.latch)[0]
let starts[3] = v(xrest.xshift_b.latch_b)[0]
let errors = vector(4)
let errors[0] = abs(v(xrest.phase_a)[last] - supply)
let errors[1] = abs(v(xrest.phase_a_b)[last])
let errors[2] = abs(v(xrest.phase_b)[last])
let errors[3] = abs(v(xrest.phase_b_b)[last] - supply)
let phase_error_mv = vecmax(errors) * 1e3
meas tran idd_rest avg vsense_rest#branch from=60u to=70u
let idd_ua = idd_rest * 1e6

* the second core before dvdd falls is the same circuit with its inputs driven, so the
* difference is what the shifters draw at rest over what they draw in use
meas tran idd_driven avg vsense_fall#branch from=2u to=10u
let idd_driven_ua = idd_driven * 1e6
let excess_ua = abs(idd_rest - idd_driven) * 1e6
echo "latches at the start: $&starts V"
echo "phases' distance from A at the end: $&errors V"
if (vecmax(abs(starts - supply / 2)) < 0.01 * supply)
  echo "phase_error_mv = $&phase_error_mv"
  echo "idd_ua = $&idd_ua"
  echo "idd_driven_ua = $&idd_driven_ua"
  echo "excess_ua = $&excess_ua"
else
  echo "chop_dvdd_off: the latches did not start at mid-rail, no figures"
end

* second core's phase once dvdd is off, and after the power-down
meas tran held_a find v(xfall.phase_a) at=$&t_held
meas tran held_a_b find v(xfall.phase_a_b) at=$&t_held
meas tran held_b find v(xfall.phase_b) at=$&t_held
meas tran held_b_b find v(xfall.phase_b_b) at=$&t_held
let from_b = vector(4)
let from_b[0] = abs(held_a)
let from_b[1] = abs(held_a_b - supply)
let from_b[2] = abs(held_b - supply)
let from_b[3] = abs(held_b_b)
let held_b_error_mv = vecmax(from_b) * 1e3
let after = vector(4)
let after[0] = abs(v(xfall.phase_a)[last] - supply)
let after[1] = abs(v(xfall.phase_a_b)[last])
let after[2] = abs(v(xfall.phase_b)[last])
let after[3] = abs(v(xfall.phase_b_b)[last] - supply)
let after_pd_error_mv = vecmax(after) * 1e3
meas tran idd_held avg vsense_fall#branch from=20u to=$&t_held
let idd_held_b_ua = idd_held * 1e6
echo "dvdd fallen in phase B, distance from B before the power-down:"
echo "held_b_error_mv = $&held_b_error_mv"
echo "idd_held_b_ua = $&idd_held_b_ua"
echo "the same core after a 5 us power-down with dvdd still off, distance from A:"
echo "after_pd_error_mv = $&after_pd_error_mv"
.endc
.end
