Real-number model
=================

model/dunlin_bridge.sv is a real-number SystemVerilog model of the channel for Icarus Verilog 13 (`iverilog -g2012`). It has the macro's ports, with avdd, avss, inp, inn, outp and outn as real and ena as logic. Its parameters come from block simulations of the transistors at one corner, which the model bench (``tclsh benches/model.tcl``) writes into ``model_params.svh`` in its run folder. The model is compared with the transistors on the closed-loop gain at 100 Hz, and it carries the records that are too long for ngspice: the linearity sweep and the long noise spectrum.

Signal path
-----------

inp and inn are the bridge's unloaded outputs. Each one reaches its summing node through the source resistance RSRC and Rin of its half. Rf with Cf across it closes each half from the summing node to the opposite output (RF_P from sump to outn, RF_N from sumn to outp). The two stages are differential gains with one pole each, and the output common mode is held at VOCM:

.. code-block:: text

    u       = (sump - sumn) + ACD1 ((sump + sumn)/2 - (avdd + avss)/2)
    x1(s)   = A1 / (1 + s/(2 pi P1_HZ)) * u           stage 1, o1p - o1n
    x2(s)   = A2 / (1 + s/(2 pi P2_HZ)) * x1          stage 2, outp - outn before the limit
    outp    = L(VOCM + x2/2),  outn = L(VOCM - x2/2)

    Cf dv_p/dt = -v_p/RF_P - (inp - sump)/(RIN_P + RSRC),   v_p = outn - sump
    Cf dv_n/dt = -v_n/RF_N - (inn - sumn)/(RIN_N + RSRC),   v_n = outp - sumn

A1 A2 must be positive, which makes Rf negative feedback, and either stage may carry the sign. The outputs are crossed, so outp - outn follows inp - inn with a positive sign. With large stage gains the closed-loop gain is RF/(RIN + RSRC) and its -3 dB frequency is 1/(2 pi RF CF). A finite open-loop gain A = A1 A2 lowers the gain to G/(1 + (1 + G)/A).

L is a smooth limit between VOUT_LO and VOUT_HI with a knee of 25 mV:

.. code-block:: text

    L(v) = v - k ln(1 + exp((v - VOUT_HI)/k)) + k ln(1 + exp((VOUT_LO - v)/k)),   k = 25 mV

L is monotonic, and it equals v to double precision more than 36 knees (0.9 V) from either rail, where it is skipped.

Common-mode rejection comes from two places. Unequal halves turn the input common mode into a differential output through their unequal ratios RF/(RIN + RSRC), and ACD1 converts the summing nodes' common mode at the input of stage 1. With ideal stages the first gives a CMRR of (k_p + k_n)/(2 |k_p - k_n|), with k = RF/(RF + RIN + RSRC), and the second gives 1/ACD1.

Discretisation
--------------

The model updates every STEP seconds. Each stage pole is updated exactly, with its input taken at the end of the step:

.. code-block:: text

    x1' = a1 x1 + (1 - a1) A1 u',    a1 = exp(-2 pi P1_HZ STEP)
    x2' = a2 x2 + (1 - a2) A2 x1',   a2 = exp(-2 pi P2_HZ STEP)

Cf alone sees Rf in parallel with Rin and the source (tau of about 39 ns at tt), which is far faster than the closed loop (RF CF, about 3.8 us). Its drive w = out - in is therefore taken as a ramp over the step (first-order hold), which is exact for a ramped drive:

.. code-block:: text

    v' = c v + k [(1 - q) w' + (q - c) w],   c = exp(-STEP/tau),  q = (1 - c) tau/STEP

The summing nodes and u are then affine in the new x2, so the loop is solved at the end of each step in closed form while both outputs are clear of the rails, and by Newton's method with a bisection bracket near them (200 iterations at most, then $fatal). Because the loop is solved implicitly, a long STEP stays stable and converges to the algebraic channel. The stage-1 state is limited to the supply and the stage-2 state to twice the output range, so that a railed loop cannot wind up.

Noise
-----

The input-referred noise is added to the unloaded bridge difference, half to each input, with the density

.. code-block:: text

    en^2(f) = EN_WHITE^2 (1 + FC_HZ/f)

The white part is a Gaussian sample each step with a variance of EN_WHITE^2/(2 STEP). The flicker part is a sum of first-order Gauss-Markov sections, three per decade from 1 mHz up to 100 kHz or the Nyquist frequency of the step, whichever is lower. Every section has the variance EN_WHITE^2 FC_HZ ln(10^(1/3)), which makes the sum follow 1/f within 1% from 0.1 Hz to 20 Hz at a 1 ms step, rising to 4% at 100 Hz from the sections near Nyquist. A section whose corner is far below the step rate is updated only every 2^n steps (at most 0.1 rad of its corner per update), which keeps the cost per step near that of one section. Every sample comes from $dist_normal on the model's own seed variable, which starts at SEED, so a record is repeated exactly.

Power-down and wake-up
----------------------

With ena low the stages are off and the outputs are not driven. Each output relaxes towards the opposite input through Rf, Rin and the source with CLOAD (outn towards inp with CLOAD (RF_P + RIN_P + RSRC)), the stage-1 output is zero and the supply current is IDD_PD. After ena rises the model stays in that state for T_BIAS, and then the loop runs from the resting outputs and the current is IDD_ON. The supply current is the real ``idd`` inside the model. The model stops with $fatal if ena is unknown or if avdd - avss differs from VDD by more than 1%.

Parameters
----------

Every parameter except RSRC and CLOAD defaults to a value that the model refuses at time zero with $fatal, and so does a value outside its range. The ranges in the table are the model's own.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range
     - meaning
   * - VDD
     - V
     - 1 to 6
     - supply at the corner
   * - A1, A2
     - V/V
     - 1 to 1e9 in magnitude, A1 A2 > 0
     - stage-1 and stage-2 differential gain at low frequency
   * - P1_HZ, P2_HZ
     - Hz
     - 1e-3 to 1e12
     - their -3 dB frequencies
   * - RIN_P, RIN_N
     - ohm
     - 1 to 1e12
     - Rin of each half
   * - RF_P, RF_N
     - ohm
     - 1 to 1e12
     - Rf of each half, RF_P from sump
   * - CF
     - F
     - 1e-18 to 1e-6
     - Cf of both halves
   * - ACD1
     - V/V
     - -0.1 to 0.1
     - stage-1 common-mode to differential conversion, referred to its input
   * - EN_WHITE
     - V/sqrt(Hz)
     - 0 to 1e-3
     - input-referred white noise density
   * - FC_HZ
     - Hz
     - 0 to 1e9
     - flicker corner
   * - T_BIAS
     - s
     - 0 to 1
     - ena's rise to the bias currents
   * - IDD_ON, IDD_PD
     - A
     - 1e-12 to 1, and -1e-9 to 1
     - active and powered-down supply current
   * - VOCM
     - V
     - VOUT_LO to VOUT_HI
     - output common mode
   * - VOUT_LO, VOUT_HI
     - V
     - -1 to VDD + 1, at least 0.1 V apart
     - output limits
   * - RSRC
     - ohm
     - default 2500
     - source resistance of each input
   * - CLOAD
     - F
     - default 2e-12
     - load on each output
   * - STEP
     - s
     - 1e-12 to 1
     - update step
   * - SEED
     - integer
     - 0 or more
     - noise seed

Each ``DB_`` define in ``model_params.svh`` gives the parameter of the same name without the prefix. The model bench measures them at the corner from its block decks in benches/model/.

Testbench
---------

model/dunlin_bridge_tb.sv includes ``model_params.svh`` and runs four copies of the model at once, each with its own step. A copy is stopped by disabling its ``stepping`` block once its figure is taken, so the finer steps cost nothing during the long noise record. The three copies that stand in for transient benches have EN_WHITE set to 0, because the transistor transients are noiseless. Inputs change half a step ahead of the update that reads them.

.. list-table::
   :header-rows: 1

   * - figure
     - step
     - method
   * - model_gain_db
     - 1 us
     - 5 mV peak at 100 Hz, two periods to settle, then correlation with sine and cosine over two whole periods; $fatal if the in-phase part is not positive
   * - model_bandwidth_khz
     - 20 ns
     - reference from a +5 mV to -5 mV step, then a bisection on the period in whole steps from 1 kHz to 1 MHz (30 trials at most), each trial 100 us plus two periods to settle and two to measure
   * - model_wakeup_us
     - 20 ns
     - 5 mV, ena rises at 50.01 us, final level the mean over 270 us to 300 us, last exit from a 0.1% band of it; $fatal unless the final level is within 5% of the expected one
   * - model_idd_ua, model_idd_pd_na
     - 20 ns
     - ``idd`` of the wake-up copy averaged over 270 us to 300 us and over 10 us to 40 us
   * - model_noise_uvrms
     - 1 ms
     - 32768 samples (32.8 s), Hann window scaled to keep the power, power of the bins from 0.5 Hz to 100 Hz, divided by the gain at 100 Hz

The reference of the bandwidth search is the low-frequency gain, which differs from the gain at 100 Hz by less than 0.001 dB for any bandwidth above 3 kHz. The wake-up has no common-mode tone, since the model has no offset to cancel. The whole run takes about 5 s on one core.

The noise figure is one seeded record. Over ten seeds with tests/cases/model_flicker.svh (20 nV/sqrt(Hz), 100 Hz corner) it had a mean 2.4% above the integral and a standard deviation of 3.5%. With white noise alone (tests/cases/model_ideal.svh) the mean was 0.2% low and the standard deviation 0.8%.

Coverage
--------

The model covers the small-signal channel (gain, bandwidth, the loop gain's effect on both, CMRR from the resistor ratios and from stage 1), input-referred noise, power-down, wake-up after the bias delay, and the output rails. It leaves out the offset, the nonlinearity of the stages (so THD and the linearity record read only the loop and the rails), slewing, the common-mode loops and their settling, the input capacitance of stage 1, the dependence on supply and temperature within a run, and any frequency dependence of ACD1. Wake-up is the bias delay followed by linear settling, and the CMFB settling that the transistors show is not in it.

Running
-------

The model's own tests run with ``make test`` (``tclsh tests/model_test.tcl``). Each case compiles the model with a parameter set from tests/cases/ and checks one figure against its known answer. A case that fails stays listed as a miss only if it is a known model limit, and none is listed now.

.. list-table::
   :header-rows: 1

   * - case
     - parameter set
     - check
   * - gain_known
     - model_ideal
     - 20 log10(RF/(RIN + RSRC)) within 0.01 dB
   * - bandwidth_known
     - model_ideal
     - 1/(2 pi RF CF) within 1%
   * - noise_white
     - model_ideal
     - EN_WHITE over the band's bins within 5%
   * - noise_flicker
     - model_flicker
     - the integral of en^2(f) over the band's bins within 12%
   * - gain_finite
     - model_finite
     - G/(1 + (1 + G)/1000) within 0.01 dB
   * - polarity_plus, polarity_minus
     - model_ideal
     - +5 mV and -5 mV give outputs of their own sign and size within 10 uV
   * - long_step_*
     - model_ideal, model_tt
     - steps of 1 us, 50 us and 5 ms give the same settled gain within 0.001 dB, with no spread over the last 100 steps
   * - cmrr_mismatch
     - model_mismatch
     - RF_N 0.2% high, CMRR within 0.1 dB of (k_p + k_n)/(2 |k_p - k_n|)
   * - cmrr_acd1
     - model_acd1
     - CMRR within 0.1 dB of 1/ACD1
   * - wakeup_bias_start
     - model_wake_short, model_wake_long
     - T_BIAS of 5 us and 25 us give wake-up times 20 us apart within 0.1 us
   * - missing_define, garbled_value, negative_value, default_parameter
     - model_missing, model_garbled, model_negative, model_default_tb.sv
     - non-zero exit and no figure

The long records read PARAMS, by default the tt parameters of the model bench, which ``signoff sim signoff/dunlin_bridge.toml model --corner tt --out build/model/tt`` writes to build/model/tt/spec/model/tt/model_params.svh (make runs it when that file is missing). ``make linearity`` steps the unloaded imbalance from -15 mV to +15 mV in 61 points, holds each for 400 us at a 1 us step and averages the last 100 us. It prints the least-squares gain and the largest deviation from the line in percent of the fitted output span, and writes the points to build/model/linearity/linearity.txt. ``make noise-record`` takes 524288 samples at 1 ms (524 s) and estimates the input-referred density from 31 Hann-windowed segments of 32768 samples with half overlap (0.0305 Hz resolution). It prints the rms over 0.5 Hz to 100 Hz beside the integral of en^2(f) over the same bins, and writes the density in bands from 0.05 Hz to 200 Hz to build/model/noise/density.txt. Both targets fail when the run fails or prints no result. The noise record takes about 50 s.

Results
-------

The figures below use the tt parameters that the model bench wrote in ``signoff sim signoff/dunlin_bridge.toml model --corner tt --out build/model/tt -j 2``, with stage1 and rfb extracted and enable, bias and stage2 as schematics (A1 707.6, P1 228 Hz, A2 46.8, P2 20.2 kHz, Rin 50.0 kohm, Rf 5.250 Mohm, Cf 0.556 pF, 59.3 nV/sqrt(Hz) with a 55.3 Hz corner, T_BIAS 1.72 us). The transistor figures are those that the same run printed for the channel.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - transistors
   * - gain at 100 Hz
     - 39.974 dB
     - 39.974 dB
   * - gain error (model_agreement)
     - 0 dB
     -
   * - bandwidth
     - 43.76 kHz
     - 34.65 kHz
   * - noise, 0.5 Hz to 100 Hz
     - 1.211 uVrms
     - 1.182 uVrms
   * - wake-up
     - 43.59 us
     - 30.98 us
   * - supply current, active and powered down
     - 102.16 uA, 0.214 nA
     - the bench's own block figures

The model agrees on gain, which is the figure that it is held to, and on noise within the record's statistical error. Its bandwidth is 26% high and its wake-up 41% long. Stage 1 and stage 2 are each measured with their own single pole, but the Miller capacitor couples the two stages, and two separate poles do not reproduce the pole splitting of the compensated pair. The product therefore has too much phase lag near crossover, and the model settles with more ringing than the transistors. These two figures are printed beside the transistors' figures and no row holds them.

.. list-table::
   :header-rows: 1

   * - record
     - result
   * - ``make linearity``
     - gain 99.696 V/V (39.974 dB), largest deviation from the line 1.1e-8% of full scale
   * - ``make noise-record``
     - 1.1855 uVrms over 0.5 Hz to 100 Hz against 1.1737 uVrms integrated from en^2(f) (ratio 1.010)
   * - ``make noise-record``, density in bands
     - ratios to en(f) from 0.993 to 1.059, the last in the 0.05 Hz to 0.1 Hz band of 2 bins

Both records come from the model alone with those tt parameters. The deviation from the line is rounding. At ±15 mV each output swings 0.75 V about VOCM and stays more than 0.7 V from both rails, where the limit is flat to double precision. The linearity record therefore says nothing about the stages' own nonlinearity within that range, and the THD bench remains the measure of it. The band densities are listed in build/model/noise/density.txt after the run:

.. list-table::
   :header-rows: 1

   * - band
     - measured (nV/sqrt(Hz))
     - en(f) (nV/sqrt(Hz))
   * - 0.05 Hz to 0.1 Hz
     - 1726.5
     - 1629.8
   * - 0.1 Hz to 0.2 Hz
     - 1137.1
     - 1145.5
   * - 0.2 Hz to 0.5 Hz
     - 770.7
     - 772.1
   * - 0.5 Hz to 1 Hz
     - 519.2
     - 522.7
   * - 1 Hz to 2 Hz
     - 382.4
     - 372.4
   * - 2 Hz to 5 Hz
     - 259.3
     - 250.9
   * - 5 Hz to 10 Hz
     - 177.1
     - 174.6
   * - 10 Hz to 20 Hz
     - 130.9
     - 130.3
   * - 20 Hz to 50 Hz
     - 97.9
     - 97.2
   * - 50 Hz to 100 Hz
     - 78.7
     - 78.8
   * - 100 Hz to 200 Hz
     - 70.3
     - 69.7

With the hand-written set tests/cases/model_tt.svh the same targets give a gain of 99.645 V/V and 1.2068 uVrms against 1.1909 uVrms integrated.
