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

Every figure comes from one run of ``make crossings CROSSING_JOBS=8``, which calls ``signoff sim crossings/dunlin_bridge_crossings.toml BENCH --corner CORNER -j 8`` for each bench and corner. stage1 and rfb are extracted from their layouts (capacitance only), as in the sign-off run, and the other leaves are simulated as netlisted from cells/. Rows marked with a limit are judged by signoff, the others are recorded only. cmrr is the least of 40 mismatch samples and three input common modes, and offset is the sigma of the same 40 samples. The run ended with no missed row and no run without a value.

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
     - 39.88
   * - bandwidth_khz
     - none
     - 26.5
     - 44.6
     - 46.4
     - 25.6
     - 47.4
   * - channel gain_db
     - 39.7 to 40.3
     - 40.02
     - 39.90
     - 39.90
     - 40.03
     - 39.88
   * - pm_dm_deg
     - at least 45
     - 128.8
     - 127.2
     - 127.1
     - 130.3
     - 140.0
   * - pm_cm1_deg
     - at least 45
     - 118.8
     - 123.0
     - 121.1
     - 118.0
     - 122.8
   * - pm_cm2_deg
     - at least 45
     - 99.6
     - 112.1
     - 107.4
     - 119.2
     - 76.0
   * - clearance_cm1_deg, least of 10 samples
     - at least 30
     - 42.2
     - 49.3
     - 43.2
     - 45.2
     - 40.6
   * - headroom margin_min_mv
     - at least 50
     - 284.8
     - 274.4
     - 488.1
     - 255.5
     - 139.2
   * - wakeup_us
     - at most 100
     - 40.5
     - 24.2
     - 23.1
     - 42.1
     - 22.9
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
     - 101.8
     - 150.4
     - 106.8
     - 99.4
     - 109.3
   * - idd_pd_na
     - none here
     - 0.24
     - 0.50
     - 0.23
     - 0.57
     - 0.21
   * - thd_db
     - at most -60
     - -82.3
     - -79.9
     - -90.7
     - -74.6
     - -88.3
   * - powerdown rail_margin_mv
     - at least 0
     - 1180.3
     - 1131.7
     - 1392.7
     - 1372.5
     - 1189.3
   * - overload_recovery_us, worst of 10 samples
     - at most 100
     - 53.85
     - 32.15
     - 30.65
     - 54.65
     - 32.05
   * - cmrr_db, least of 40 samples
     - at least 75 (stretch 90)
     - 90.71
     - 91.62
     - 90.76
     - 78.00 (stretch missed)
     - 89.67 (stretch missed)
   * - offset_mv, sigma of 40 samples
     - stretch at most 0.5
     - 0.376
     - 0.372
     - 0.364
     - 0.376
     - 0.364

Every binding row holds at every crossing. The least margins are the CMRR at fast_slow_passives (78.0 dB against 75 dB), the second-stage common-mode loop at slow_fast_passives (76.0 degrees) and the first-stage headroom at the same corner (139 mV on the fixed PMOS tail). The closed-loop bandwidth falls to 25.6 kHz with fast transistors and high passives, and wake-up there is 42.1 us.

The table above comes from a run made before commit 9f051e3, which gave the bias cell its present start-up and a different number of devices. ngspice draws each device's mismatch in netlist order, so the mismatch rows of a run made now would use other draws.

Start-up after a short power-down
---------------------------------

The present start-up was run at the five crossings at commit 9f051e3 with ``signoff sim crossings/dunlin_bridge_crossings.toml bias_restart --corner slow_hot,fast_hot_low,fast_cold_high,fast_slow_passives,slow_fast_passives`` and the same command for short_powerdown with ``--at t_low=20n,30n,40n,50n,60n,70n,80n,120n,200n,500n,3u``. Every run gave a figure, and both rows hold at every crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_hot
     - fast_hot_low
     - fast_cold_high
     - fast_slow_passives
     - slow_fast_passives
   * - bias_restart start_us
     - at most 100
     - 0.24
     - 0.17
     - 0.13
     - 0.20
     - 0.19
   * - short_powerdown wakeup_us, worst of the 11 widths
     - at most 100
     - 35.94 (3 us)
     - 21.22 (3 us)
     - 20.33 (120 ns)
     - 36.88 (200 ns)
     - 20.72 (3 us)

Misses
------

The CMRR stretch row (90 dB) is missed at fast_slow_passives by 15 of 40 samples, least 78.0 dB in sample 4, and at slow_fast_passives by one sample, 89.67 dB in sample 17. The binding 75 dB row still holds, with 3 dB to spare at fast_slow_passives.

An earlier run of the same crossings on the schematic, before stage1 and rfb were drawn, showed the worst sample at the tone's trough (79.99 dB there against 87.6 dB at avdd/2 and 90.8 dB at the crest). With fast transistors and high resistors the beta multiplier makes less current (1.96 uA in a bias branch against 3.08 uA at the fast corner), CMFB1 holds the stage-1 outputs higher, and the PMOS input pair keeps less saturation margin at the trough (255.5 mV here against 416.7 mV at the fast corner in the sign-off run). Its lower output resistance then converts more of the common-mode tone into a differential error. That path has not been isolated by a separate run, and no fix is made here. The miss is listed in signoff/pending.
