Crossings
=========

The sign-off corners pair slow transistors with high passives at 3.0 V and -20 C, and fast transistors with low passives at 3.6 V and 85 C. The specification's ranges also allow the crossings below, and each block's short benches are run there once, outside CI, before the corners count as closed. The configuration crossings/dunlin_bridge_crossings.toml includes the sign-off configuration and adds the five corners, so every row is judged with its own limit. `make crossings` runs every bench listed below at every crossing with `signoff sim` and fails if a run misses a row or gives no value.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - res and cap
   * - slow_hot
     - ss
     - 3.0 V
     - 85 C
     - high
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - low
   * - fast_cold_high
     - ff
     - 3.6 V
     - -20 C
     - low
   * - fast_slow_passives
     - ff
     - 3.6 V
     - 85 C
     - high
   * - slow_fast_passives
     - ss
     - 3.0 V
     - -20 C
     - low

The active supply current is read from the idd deck under the bench name supply, because the specification sets the active-current limit at typical conditions only and that row is not judged here.

Results
-------

Every figure comes from the schematic (the leaves netlisted from cells/ with estimated wire loads in the top level) in one run of `make crossings`, which calls `signoff sim crossings/dunlin_bridge_crossings.toml BENCH --corner CORNER -j 2` for each bench and corner. Rows marked with a limit are judged by signoff, the others are recorded only. cmrr is the least of 40 mismatch samples and three input common modes, and offset is the sigma of the same 40 samples.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_hot
     - fast_hot_low
     - fast_cold_high
     - fast_slow_passives
     - slow_fast_passives
   * - gain_db
     - 39.7 to 40.3
     - 40.02
     - 39.91
     - 39.91
     - 40.03
     - 39.89
   * - channel gain_db
     - 39.7 to 40.3
     - 40.02
     - 39.91
     - 39.90
     - 40.03
     - 39.88
   * - pm_dm_deg
     - at least 45
     - 128.2
     - 126.0
     - 126.3
     - 130.3
     - 135.8
   * - pm_cm1_deg
     - at least 45
     - 114.2
     - 118.3
     - 118.2
     - 115.4
     - 109.5
   * - pm_cm2_deg
     - at least 45
     - 102.8
     - 110.9
     - 108.2
     - 118.7
     - 88.4
   * - headroom margin_min_mv
     - at least 50
     - 284.8
     - 274.4
     - 488.1
     - 229.1
     - 139.2
   * - wakeup_us
     - at most 100
     - 44.7
     - 27.4
     - 26.2
     - 46.4
     - 26.0
   * - startup start_us
     - at most 100
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup reference (mV across the resistor)
     - above 20
     - 98.7
     - 113.0
     - 74.0
     - 97.2
     - 75.0
   * - idd_active_ua
     - none here
     - 99.0
     - 144.7
     - 103.1
     - 95.9
     - 106.3
   * - idd_pd_na
     - none here
     - 0.19
     - 0.45
     - 0.17
     - 0.52
     - 0.16
   * - thd_db
     - at most -60
     - -83.1
     - -81.0
     - -90.5
     - -73.0
     - -89.2
   * - powerdown rail_margin_mv
     - at least 0
     - 1175.8
     - 1162.3
     - 1445.7
     - 1394.2
     - 1212.9
   * - cmrr_db
     - at least 75 (stretch 90)
     - 92.2
     - 92.6
     - 91.8
     - 80.0 (stretch missed)
     - 91.5
   * - offset_mv, sigma
     - stretch at most 0.5
     - 0.301
     - 0.299
     - 0.291
     - 0.301
     - 0.291

Every binding row holds at every crossing. The least margins are the second-stage common-mode loop at slow_fast_passives (88.4 degrees) and the first-stage headroom at the same corner (139 mV on the fixed PMOS tail).

Misses
------

The CMRR stretch row (90 dB) is missed at fast_slow_passives by 17 of 40 samples. The least is 79.99 dB in sample 17, at the tone's trough (input common mode 100 mV below avdd/2), while the same sample reads 87.6 dB at avdd/2 and 90.8 dB at the crest. At the fast corner the same sample reads 89.39 dB at the trough. The binding 75 dB row still holds.

The miss points to the first stage, although the mechanism below has not been isolated by a separate run. With fast transistors and high resistors the beta multiplier makes less current (1.96 uA in a bias branch against 3.08 uA at the fast corner), the stage-2 replica's gate voltage sits closer to avdd, and CMFB1 holds the stage-1 outputs higher (2.314 V against 2.172 V at the trough). These operating points were read with an op at the trough in copies of the headroom runs at both corners. The PMOS input pair then keeps only 229 mV of saturation margin at the trough (383 mV at the fast corner, headroom bench), and its lower output resistance would convert more of the common-mode tone into a differential error. A fix belongs in the first stage or in how the replica sets its level, and is not made here.
