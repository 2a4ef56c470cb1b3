* chopper on-resistance in both phases, every path with both ends at 1.6 V
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on level={dvdd}
xenable avdd 0 ena pd pd_b enable

* static logic levels, each input on its own 1 kohm from a dvdd-level source
vlogic_high logic_high 0 dc {dvdd}
vlogic_low logic_low 0 dc 0

* shifters held in phase a, the phase-b shifter taking the complement of phase_b on in and phase_b on in_b
rshift_aa_in logic_high shift_aa_in 1k
rshift_aa_in_b logic_low shift_aa_in_b 1k
rshift_ba_in logic_high shift_ba_in 1k
rshift_ba_in_b logic_low shift_ba_in_b 1k
xshift_aa avdd 0 shift_aa_in shift_aa_in_b pd pd_b 0 a_phase_a a_phase_a_b lshift
xshift_ba avdd 0 shift_ba_in shift_ba_in_b pd pd_b avdd a_phase_b_b a_phase_b lshift

* shifters held in phase b
rshift_ab_in logic_low shift_ab_in 1k
rshift_ab_in_b logic_high shift_ab_in_b 1k
rshift_bb_in logic_low shift_bb_in 1k
rshift_bb_in_b logic_high shift_bb_in_b 1k
xshift_ab avdd 0 shift_ab_in shift_ab_in_b pd pd_b 0 b_phase_a b_phase_a_b lshift
xshift_bb avdd 0 shift_bb_in shift_bb_in_b pd pd_b avdd b_phase_b_b b_phase_b lshift

* phase wiring
cw_a_phase_a a_phase_a 0 50f
cw_a_phase_a_b a_phase_a_b 0 50f
cw_a_phase_b a_phase_b 0 50f
cw_a_phase_b_b a_phase_b_b 0 50f
cw_b_phase_a b_phase_a 0 50f
cw_b_phase_a_b b_phase_a_b 0 50f
cw_b_phase_b b_phase_b 0 50f
cw_b_phase_b_b b_phase_b_b 0 50f

* one chopper for each path, each pair of phases driving two choppers as in the macro.
* Both inputs sit on 1.6 V sources and the forced current returns through whichever
* input the out terminal is connected to, so the split between the sources shows the phase.
xchop_ap avdd 0 ap_in_p ap_in_n ap_out_p ap_out_n a_phase_a a_phase_a_b a_phase_b a_phase_b_b chopper
vap_in_p ap_in_p 0 dc 1.6
vap_in_n ap_in_n 0 dc 1.6
iap 0 ap_out_p dc 1u

xchop_an avdd 0 an_in_p an_in_n an_out_p an_out_n a_phase_a a_phase_a_b a_phase_b a_phase_b_b chopper
van_in_p an_in_p 0 dc 1.6
van_in_n an_in_n 0 dc 1.6
ian 0 an_out_n dc 1u

xchop_bp avdd 0 bp_in_p bp_in_n bp_out_p bp_out_n b_phase_a b_phase_a_b b_phase_b b_phase_b_b chopper
vbp_in_p bp_in_p 0 dc 1.6
vbp_in_n bp_in_n 0 dc 1.6
ibp 0 bp_out_p dc 1u

xchop_bn avdd 0 bn_in_p bn_in_n bn_out_p bn_out_n b_phase_a b_phase_a_b b_phase_b b_phase_b_b chopper
vbn_in_p bn_in_p 0 dc 1.6
vbn_in_n bn_in_n 0 dc 1.6
ibn 0 bn_out_n dc 1u

.control
op

* phase a: in_p to out_p and in_n to out_n
let ron_ap = (v(ap_out_p) - v(ap_in_p)) / i(vap_in_p)
let on_ap = i(vap_in_p) / 1u
let off_ap = i(vap_in_n) / 1u
let ron_an = (v(an_out_n) - v(an_in_n)) / i(van_in_n)
let on_an = i(van_in_n) / 1u
let off_an = i(van_in_p) / 1u

* phase b: in_n to out_p and in_p to out_n
let ron_bp = (v(bp_out_p) - v(bp_in_n)) / i(vbp_in_n)
let on_bp = i(vbp_in_n) / 1u
let off_bp = i(vbp_in_p) / 1u
let ron_bn = (v(bn_out_n) - v(bn_in_p)) / i(vbn_in_p)
let on_bn = i(vbn_in_p) / 1u
let off_bn = i(vbn_in_n) / 1u

echo "phase a, in_p to out_p: $&ron_ap ohm, share of the forced current $&on_ap on the path and $&off_ap on the crossed one"
echo "phase a, in_n to out_n: $&ron_an ohm, share $&on_an on the path and $&off_an on the crossed one"
echo "phase b, in_n to out_p: $&ron_bp ohm, share $&on_bp on the path and $&off_bp on the straight one"
echo "phase b, in_p to out_n: $&ron_bn ohm, share $&on_bn on the path and $&off_bn on the straight one"

* a path counts only when at least 99.9% of the current returns through it and at most
* 0.1% through the switch of the other phase, which must then be 1000 times higher
let expected = (on_ap gt 0.999) and (on_an gt 0.999) and (on_bp gt 0.999) and (on_bn gt 0.999)
let isolated = (abs(off_ap) lt 0.001) and (abs(off_an) lt 0.001) and (abs(off_bp) lt 0.001) and (abs(off_bn) lt 0.001)

let worst = ron_ap
if ron_an > worst
  let worst = ron_an
end
if ron_bp > worst
  let worst = ron_bp
end
if ron_bn > worst
  let worst = ron_bn
end
let ron_kohm = worst / 1k

* the largest share that returns through a switch that should be off; junction leakage
* can give it either sign
let crossed = abs(off_ap)
if abs(off_an) > crossed
  let crossed = abs(off_an)
end
if abs(off_bp) > crossed
  let crossed = abs(off_bp)
end
if abs(off_bn) > crossed
  let crossed = abs(off_bn)
end
let crossed_share_pct = 100 * crossed
echo "crossed_share_pct = $&crossed_share_pct"

if expected and isolated
  echo "ron_kohm = $&ron_kohm"
else
  echo "chopper_ron: a path is not in its expected phase or the other phase conducts, no ron_kohm"
end
.endc
.end
