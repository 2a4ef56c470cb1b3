Chopped rows lost at the ends of the clock range
================================================

With div = 1 the chip's clock may lie anywhere from 1.9 MHz to 2.1 MHz. With N = 96 the first A and B pair after ena's release ended 2N + 1 cycles later, past the 100 us of the chopped wake-up at 1.9 MHz: chop_wakeup read 101.98 us at slow with chop_ctrl's count set back to 96 (``signoff sim signoff/dunlin_bridge.toml chop_wakeup --corner slow --samples 0 --at fclk=1.9e6``). At 2.1 MHz the same count opened the ADC's window (0.75 N - 1) / 2.1 MHz = 33.8 us after a phase change, while the square wave of a three-sigma first-stage offset (+-112 mV) needs 6.1 time constants to settle within 0.5 mV, 36 us at slow with the closed-loop bandwidth of 27.1 kHz that the channel had then.

Cause. A fixed count spreads the half-period by 10.5% over the clock range. The wake-up fixes an upper bound on N at the slow clock and the settling a lower bound at the fast one, and no power of two lies between them with that bandwidth. The benches ran only at 2 MHz, where both rows held.

Fix. N, the closed-loop bandwidth and the first stage's offset are set together.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - choice and bound
   * - N for div = 1
     - 93. The first pair ends 187 cycles after the release, 98.4 us at 1.9 MHz plus the synchroniser's part cycle. N = 94 would leave about 0.1 us.
   * - ADC window at 2.1 MHz
     - opens (0.75 N - 1) / 2.1 MHz = 32.7 us after a phase change, the limit of chop_step_settle_2m1
   * - closed-loop bandwidth
     - 29.7 kHz or more at slow for a time constant of 5.36 us (6.1 of them in 32.7 us). Cf is 17.7 um by 17.7 um, which gives 30.6 kHz at slow and 39.4 kHz at tt. More bandwidth folds more noise into the ADC's quarter windows, whose estimate is highest at 1.9 MHz.
   * - first-stage offset
     - unchanged (input pairs of about 1000 um2). Each halving of the offset saves 0.69 time constants (3.7 us at slow), but it needs four times the input area and with it more input capacitance in the loop.

The other counts follow the same half-period: N = 46, 186 and 372 for div = 0, 2 and 3, for clocks near 1 MHz, 4 MHz and 8 MHz. Only div = 1 has runs.

The rows chop_wakeup_1m9, chop_wakeup_2m1, chop_step_settle_2m1 and chop_noise_adc_1m9 in signoff/dunlin_bridge.toml hold the ends of the range. With the fix, chop_wakeup reads 98.82 us at 1.9 MHz and 89.41 us at 2.1 MHz at every corner and in every one of 10 samples (``signoff sim signoff/dunlin_bridge.toml chop_wakeup --corner slow,tt,fast --at fclk=1.9e6,2.1e6 -j 2``). The first phase A settles within 0.1% in at most 35.42 us at 1.9 MHz and 34.03 us at 2.1 MHz, at slow. chop_offset gives the square wave settled within 0.5 mV at most 29.06 us after the edge of chop_phase that starts a half at 2.1 MHz, 29.35 us at 2 MHz and 29.57 us at 1.9 MHz, all at slow, for square waves of up to 77.2 mV in 10 samples, and a residual offset of 7.18 uV sigma at fast (``signoff sim signoff/dunlin_bridge.toml chop_offset --corner slow,tt,fast --at fclk=2.1e6,2e6,1.9e6 -j 2``). The gain bench gives the bandwidth (``signoff sim signoff/dunlin_bridge.toml gain --corner tt`` and ``--corner slow``), and chop_noise at tt gives 0.713 uVrms as the ADC sees it at 1.9 MHz and 0.705 uVrms at 2 MHz, against 0.75 uVrms, with 0.432 uVrms continuous-time (``signoff sim signoff/dunlin_bridge.toml chop_noise --corner tt --at fclk=1.9e6``, and ``fclk=2e6``).

Cf is shared with the plain macro, whose rows that Cf moves were run again with the new cell (stage1 and rfb extracted, ``signoff sim signoff/dunlin_bridge.toml BENCH --corner tt,slow,fast -j 2``, noise and thd at tt alone, duty at all three although its row is at tt). All are met.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - row (bench)
     - limit
     - tt
     - slow
     - fast
   * - gain (gain)
     - 39.7 dB to 40.3 dB
     - 39.974 dB
     - 40.015 dB
     - 39.912 dB
   * - closed-loop bandwidth (gain, printed)
     - 35 kHz to 50 kHz at tt
     - 39.39 kHz
     - 30.62 kHz
     - 51.84 kHz
   * - wakeup (wakeup)
     - at most 100 us
     - 26.98 us
     - 34.85 us
     - 20.53 us
   * - stability_dm, stability_cm1, stability_cm2 (loops)
     - at least 45 deg
     - 135.8, 119.7, 104.0 deg
     - 141.6, 118.3, 97.0 deg
     - 132.4, 122.4, 107.7 deg
   * - stability_cm1_clearance (loops, least of 10 samples)
     - at least 30 deg
     - 42.5 deg
     - 36.6 deg
     - 49.0 deg
   * - channel (channel)
     - 39.7 dB to 40.3 dB
     - 39.972 dB
     - 40.014 dB
     - 39.910 dB
   * - overload_recovery (overload, worst of 10 samples)
     - at most 100 us
     - 36.25 us
     - 47.95 us
     - 26.95 us
   * - noise (noise)
     - at most 3 uVrms
     - 1.18 uVrms
     -
     -
   * - thd (thd)
     - at most -60 dB
     - -88.39 dB
     -
     -
   * - duty_cycle (duty)
     - at most 0.1%
     - 0.0003%
     - 0.0006%
     - 0.0012%
   * - model_agreement, model_gain, model_wakeup (model)
     - 0.2 dB, 39.7 dB to 40.3 dB, 100 us
     - 0 dB, 39.974 dB, 27.69 us
     - 0 dB, 40.015 dB, 35.33 us
     - 0 dB, 39.912 dB, 21.21 us
   * - rfb_gain (rfb_ratio, signoff/rfb.toml)
     - 39.85 dB to 40.15 dB
     - 40.000 dB
     - 40.037 dB
     - 39.952 dB

The chopped rows that the new count or Cf could move hold as well: chop_gain reads 39.91 dB to 40.02 dB at every corner and clock, chop_idd 102.19 uA active at tt and 0.75 nA powered down at 85 C, and chop_loops at least 132.3, 127.1 and 95.2 degrees with a cm1 clearance of 43.6 degrees (``signoff sim signoff/dunlin_bridge.toml chop_gain --corner tt,slow,fast --at fclk=1.9e6,2e6,2.1e6 -j 2``, ``chop_idd --corner tt`` and ``chop_loops --corner tt,slow,fast``). chop_wakeup reads 93.88 us at 2 MHz at every corner and in every sample.
