Bias left at zero current by a short power-down
===============================================

A power-down pulse on ena of 40 ns to 70 ns left the beta multiplier at zero current with ena high again, and the channel never woke. ``signoff sim signoff/dunlin_bridge.toml short_powerdown --corner tt,slow,fast`` with every width of the row gave no figure at tt for 40 ns and 50 ns, at slow for 40 ns to 70 ns and at fast for 40 ns, and 154.31 us at fast for 50 ns. The supply current ended at 2.8 uA at tt, 2.3 uA at slow and 3.5 uA at fast, against 102.6 uA, 71.9 uA and 155.2 uA settled. Pulses of 30 ns or less were filtered, and pulses of 80 ns or more woke in 19.20 us to 34.91 us. Released with ena high from the core at zero current and start low, the bias stayed off at tt, slow and fast (``signoff sim signoff/dunlin_bridge.toml bias_restart --corner tt,slow,fast``).

Cause. The start-up was a latch of two weak inverters. pd cleared done through M17 at once, while start was set only by the 0.5/20 pfet M15 charging C1, which takes longer than 70 ns. M8 and M9 took the core to zero current within the pulse, and a pulse that ended between the two left both latch nodes near avss. The latch then resolved to done high and start low, M10 never kicked, and the multiplier held its zero-current state. Once the latch had fired nothing in the start-up sensed the core again, so the core stayed off after any event that stopped it with ena high. The startup bench ramps the supply and the wakeup, duty, idd and shutdown benches hold ena low for 50 us or more, so none of them saw it.

Fix. The latch and its two capacitors were replaced by a start-up without memory. Eight 0.42/20 pfets in series, gated by pd, feed about 0.2 uA into start while the macro is enabled, and M12 (twice M3, on vbn) holds start low while the core conducts. With the core at zero current start rises within a fraction of a microsecond and M10 pulls vbp down, so the enabled bias has no stable state at zero current. A trial that kept the latch and added a pfet from avdd to start on pd_b woke the channel after every pulse, but it left the zero-current state stable with ena high, so it was not taken. After the fix the same commands give a figure for every width, 14.91 us to 29.10 us for 40 ns to 80 ns and at most 35.62 us (slow, 3 us), and bias_restart reads 0.19 us at slow. The stack adds about 0.2 uA to the active current (idd_active 102.36 uA at tt).
