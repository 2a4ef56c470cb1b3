Model loop solution thrown away at an exact root
================================================

With the static nonlinearity the model solves its loop by Newton's method at every step. At the fast corner the model bench's parameters gave a bandwidth of 43.69 kHz against 50.23 kHz with the nonlinear terms set to zero, and the wake-up copy failed its settling check on a copy with NL2 alone at -1e-12. The output of a copy held at 5 mV jumped by 38 mV in one 20 ns step at 172.53 us and then settled back, and again at 250 us (``signoff sim signoff/dunlin_bridge.toml model --corner fast --out build/runs/model_fast -j 1`` and the same parameters in a testbench of 20 ns steps).

Cause. A Newton step that lands on the root makes h exactly zero. The bracket update then moves the low end onto that root, the next step equals the low end, and the test for a step outside the bracket took it as one and replaced it with the bracket's midpoint, which the convergence test on h then accepted. The linear model reaches this code only with an output near a rail, where it had never happened.

Fix. A step taken from an exact root is kept. The fast corner's bandwidth then reads 50.18 kHz, and the test cases nonlinear_steady_model_bandwidth_khz and nonlinear_steady_model_wakeup_us hold the fast corner's parameters with and without the nonlinearity within 1% of each other.
