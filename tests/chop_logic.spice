* chop_logic through d_cosim: half-periods, levels, overlap and a stop in phase B
.include ../netlist/chop_logic.spice

.param dvdd = 1.8

vdvdd dvdd 0 {dvdd}
vclock clock 0 pulse(0 {dvdd} 100n 5n 5n 245n 500n)
rclock clock clk 1k
* rst_n, div and chop_en change 115 ns or more from clk's edges, because an edge within a few ns
* of clk's can stop the co-simulation
vrst rst_n 0 pwl(0 0 0.97u 0 0.975u {dvdd})
vena ena 0 {dvdd}

* div starts at 1 (N = 93) and becomes 2 (N = 186) part-way through the phase A half from 188.6 us;
* chop_en falls in the phase B half from 421.1 us
vdiv0 div0 0 pwl(0 {dvdd} 199.97u {dvdd} 199.975u 0)
vdiv1 div1 0 pwl(0 0 199.97u 0 199.975u {dvdd})
vchop chop_en 0 pwl(0 {dvdd} 450.47u {dvdd} 450.475u 0)

xlogic dvdd 0 clk rst_n ena chop_en div0 div1 phase_a phase_a_n phase_b phase_b_n chop_phase chop_logic

* level shifter gates
cphase_a phase_a 0 20f
cphase_a_n phase_a_n 0 20f
cphase_b phase_b 0 20f
cphase_b_n phase_b_n 0 20f
cchop_phase chop_phase 0 20f

* A measure that fails keeps the value set before it, so every figure starts at -1 and a missing
* crossing fails its check.
.control
save dvdd chop_en phase_a phase_a_n phase_b phase_b_n chop_phase
tran 10n 470u

let supply = dvdd[0]
let half = supply / 2
let checks = 0
let failures = 0
foreach figure chop_phase_period chop_phase_high phase_a_period phase_a_high phase_a_n_period phase_a_n_low phase_b_period phase_b_high phase_b_n_period phase_b_n_low dead_a_to_b dead_b_to_a complement_skew div_wait chop_phase_high_186 phase_b_high_186 stop_to_dead stop_to_held held_a_min held_b_max held_chop_phase_max overlap
  let $figure = -1
end
foreach output phase_a phase_a_n phase_b phase_b_n chop_phase
  let high_$output = -1
  let low_$output = -1
end

* every output's period and pulse width with N = 93, edges at 49.1 us, 95.6 us, 142.1 us and 188.6 us
meas tran chop_phase_period trig v(chop_phase) val=$&half rise=1 targ v(chop_phase) val=$&half rise=2
meas tran chop_phase_high trig v(chop_phase) val=$&half rise=1 targ v(chop_phase) val=$&half fall=1
meas tran phase_a_period trig v(phase_a) val=$&half fall=1 targ v(phase_a) val=$&half fall=2
meas tran phase_a_high trig v(phase_a) val=$&half rise=2 targ v(phase_a) val=$&half fall=2
meas tran phase_a_n_period trig v(phase_a_n) val=$&half rise=1 targ v(phase_a_n) val=$&half rise=2
meas tran phase_a_n_low trig v(phase_a_n) val=$&half fall=1 targ v(phase_a_n) val=$&half rise=2
meas tran phase_b_period trig v(phase_b) val=$&half rise=1 targ v(phase_b) val=$&half rise=2
meas tran phase_b_high trig v(phase_b) val=$&half rise=1 targ v(phase_b) val=$&half fall=1
meas tran phase_b_n_period trig v(phase_b_n) val=$&half fall=1 targ v(phase_b_n) val=$&half fall=2
meas tran phase_b_n_low trig v(phase_b_n) val=$&half fall=1 targ v(phase_b_n) val=$&half rise=2
meas tran dead_a_to_b trig v(phase_a) val=$&half fall=1 targ v(phase_b) val=$&half rise=1
meas tran dead_b_to_a trig v(phase_b) val=$&half fall=1 targ v(phase_a) val=$&half rise=2
meas tran complement_skew trig v(phase_a) val=$&half fall=1 targ v(phase_a_n) val=$&half rise=1

* the div change waits for the phase change at 235.1 us
meas tran div_wait trig v(chop_phase) val=$&half fall=2 targ v(chop_phase) val=$&half rise=3
meas tran chop_phase_high_186 trig v(chop_phase) val=$&half rise=3 targ v(chop_phase) val=$&half fall=3
meas tran phase_b_high_186 trig v(phase_b) val=$&half rise=3 targ v(phase_b) val=$&half fall=3

* stop: dead cycle at the second rising edge of clk after the fall, held phase A at the third
meas tran stop_to_dead trig v(chop_en) val=$&half fall=1 targ v(phase_b) val=$&half fall=4
meas tran stop_to_held trig v(chop_en) val=$&half fall=1 targ v(phase_a) val=$&half rise=5
meas tran held_a_min min v(phase_a) from=452u to=470u
meas tran held_b_max max v(phase_b) from=452u to=470u
meas tran held_chop_phase_max max v(chop_phase) from=452u to=470u

* levels, and the lower of the two phases, which must stay at avss
foreach output phase_a phase_a_n phase_b phase_b_n chop_phase
  meas tran high_$output max v($output) from=1u to=470u
  meas tran low_$output min v($output) from=1u to=470u
end
let lower = (v(phase_a) + v(phase_b) - abs(v(phase_a) - v(phase_b))) / 2
meas tran overlap max lower from=1u to=470u

* expected values and tolerances
let period = 500n
foreach figure chop_phase_period phase_a_period phase_a_n_period phase_b_period phase_b_n_period
  let want_$figure = 186 * period
  let tolerance_$figure = 5n
end
let want_chop_phase_high = 93 * period
let want_div_wait = 93 * period
let want_chop_phase_high_186 = 186 * period
let want_phase_b_high_186 = 185 * period
foreach figure phase_a_high phase_a_n_low phase_b_high phase_b_n_low
  let want_$figure = 92 * period
end
let want_dead_a_to_b = period
let want_dead_b_to_a = period
let want_complement_skew = 0
let want_stop_to_dead = 450.6025u + period - 450.4725u
let want_stop_to_held = want_stop_to_dead + period
foreach figure chop_phase_high div_wait chop_phase_high_186 phase_b_high_186 phase_a_high phase_a_n_low phase_b_high phase_b_n_low dead_a_to_b dead_b_to_a complement_skew
  let tolerance_$figure = 5n
end
* the stop is timed from chop_en itself, so the bridges' delays of about 4 ns come in
let tolerance_stop_to_dead = 10n
let tolerance_stop_to_held = 10n
let want_held_a_min = supply
let want_held_b_max = 0
let want_held_chop_phase_max = 0
let want_overlap = 0
foreach figure held_a_min held_b_max held_chop_phase_max overlap
  let tolerance_$figure = 0.01 * supply
end
foreach output phase_a phase_a_n phase_b phase_b_n chop_phase
  let want_high_$output = supply
  let want_low_$output = 0
  let tolerance_high_$output = 0.01 * supply
  let tolerance_low_$output = 0.01 * supply
end

* checks
foreach figure chop_phase_period chop_phase_high phase_a_period phase_a_high phase_a_n_period phase_a_n_low phase_b_period phase_b_high phase_b_n_period phase_b_n_low dead_a_to_b dead_b_to_a complement_skew div_wait chop_phase_high_186 phase_b_high_186 stop_to_dead stop_to_held held_a_min held_b_max held_chop_phase_max overlap high_phase_a low_phase_a high_phase_a_n low_phase_a_n high_phase_b low_phase_b high_phase_b_n low_phase_b_n high_chop_phase low_chop_phase
  let value = $figure
  let want = want_$figure
  let checks = checks + 1
  if abs(value - want) le tolerance_$figure
    echo "pass  $figure: $&value"
  else
    echo "FAIL  $figure: $&value, expected $&want"
    let failures = failures + 1
  end
end
echo "checks = $&checks"
echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
