Shifter latches undecided with dvdd off
=======================================

With dvdd at 0 V and ena high (ena driven from a domain that is already up), the first level shifter held no state. In `signoff sim signoff/dunlin_bridge.toml chop_dvdd_off --corner tt`, run on the cell before the fix with both latches started at mid-rail, phase_a and phase_b_b ended at 0 V and phase_a_b and phase_b near 70 mV, so the pfets of both phases conducted and joined sump to sumn, and avdd drew 179.36 uA against 102.16 uA for the same core with its inputs driven. At slow the phases were the same and the current 96.71 uA against 71.42 uA. A power-down with dvdd still off did not help, because the latch returned to the same state when pd fell.

Cause. The latch was a cross-coupled pair of 0.5/1 pfets above two pull-downs driven from the logic. With both inputs at 0 V nothing pulled either node down, both pfets charged their nodes towards avdd, and the gated drivers downstream conducted from avdd to avss.

Fix. A 1/1 nfet keeper (M8) from latch to avss, with its gate on latch_b, makes the rest state (latch low, latch_b high) the only state held actively while both inputs are low. From mid-rail it outruns M3, and the latch falls to rest. Both shifters' wiring maps that state to phase A at the choppers. In power-down M5 and M6 open the latch's pull-ups and M7 pulls latch low, so pd puts the latch at rest whatever the inputs hold, at no current. After the fix the same bench gives 6.0e-6 mV from phase A and 102.17 uA at tt, 0.0107 uA above the driven core. The phase and excess rows hold at slow, fast and the slow, cold, high-avdd crossing as well. At fast the current is 154.68 uA, the same as the driven core's, so the 120 uA row is missed there by the macro's own active current and not by the shifters.

A latch that holds phase B when dvdd falls stays in phase B. Its latch_b node is then left floating low, and with both inputs at 0 V no circuit without static current can tell that case from a held phase. The bench's second core shows it: after dvdd falls in phase B the phases stay within 3e-6 mV of phase B at the driven core's current (102.16 uA at tt), and after a 5 us power-down with dvdd still off they are within 0.002 mV of phase A. The macro therefore runs unchopped in phase B, at its normal current, until ena next falls.
