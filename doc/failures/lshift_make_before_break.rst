Switches made before they broke on one logic edge
=================================================

Where both phases changed on one logic edge, the first level shifters turned the incoming phase's switches on before the outgoing phase's were off, and sump and sumn were shorted through the input chopper for a few ns. In `signoff sim signoff/dunlin_bridge.toml lshift --corner tt`, run on the cells before the fix, the time from the outgoing phase being off (nfet gate below 10% of avdd, pfet gate above 90%) to the incoming phase being on was -1.83 ns for the logic lines changing together from A to B, -2.28 ns from B to A, -3.03 ns with ena falling in phase B and -2.28 ns with rst_n falling in phase B. The same run found each switch's pfet gate crossing mid-rail up to 1.39 ns away from its nfet gate, and a kick of +53.9 mV on o1p and o1n as phase A opened.

Cause. Each shifter switched its outputs straight from the latch. The latch node that falls follows its 4/0.5 pull-down in about 1 ns, and the one that rises follows a 0.5/1 cross-coupled pfet in 2 ns or more. On a B to A edge the outgoing nfet gate fell with the slow node while the incoming one rose with the fast node. pd forced both shifters' gated drivers at once, so power-down during phase B overlapped as well. The same split between the two latch nodes set the skew between the nfet and pfet gates of each switch.

Fix. Each shifter now ends in a non-overlap stage on avdd. A NAND of latch and pd_b makes one request node, which drives a chain of inverters with a 0.5/4 pair in the middle, and two majority gates combine the chain's early and late taps into out and out_b. The pin fall_late picks the edge that waits: tied to avss (phase A's shifter) out rises only with the late tap and falls with the early one, and tied to avdd (phase B's shifter, whose out is phase_b_b) out falls late and rises early. Every phase therefore turns off at once and turns on about 3 ns later, in both shifters. pd enters at the request node, ahead of the delay, so power-down also breaks phase B before it makes phase A. out and out_b come from the same taps through matched gates, which brings the two gates of each switch within 0.23 ns of each other at mid-rail at tt (0.26 ns at slow).

After the fix the least of the four one-edge gaps (lshift.break_ns) is 3.27 ns at tt, 3.67 ns at slow, 3.06 ns at fast and 2.79 ns at slow transistors, -20 C, avdd 3.6 V and dvdd 1.62 V (`signoff sim crossings/dunlin_bridge_crossings.toml lshift --corner slow_cold_high`), and the kick on o1 as phase A opens is +27.8 mV at tt. The dead-cycle gap rises from 497.71 ns to 503.27 ns at tt, and the longest delay from a logic edge to an avdd edge from 2.37 ns to 6.55 ns, because the turn-on edges now wait for the late tap.
