Real-number model
=================

model/dunlin_bridge.sv is a real-number SystemVerilog model of the channel for Icarus Verilog 13 (`iverilog -g2012`). It has the macro's ports, with avdd, avss, inp, inn, outp and outn as real and ena as logic, and two logic inputs at the end, phase_a and phase_b, which only the chopped variant's mode reads. Its parameters come from block simulations of the transistors at one corner, which the model bench (``tclsh benches/model.tcl``) writes into ``model_params.svh`` in its run folder. The model is compared with the transistors on the closed-loop gain at 100 Hz, its bandwidth, wake-up and THD follow theirs within a few percent, its CMRR and offset are compared with theirs on two fixed mismatch samples, and it carries the records that are too long for ngspice: the linearity sweep and the long noise spectrum. With CHOPPED = 1 it models dunlin_bridge_chop's channel for the logic's testbench.

Signal path
-----------

inp and inn are the bridge's unloaded outputs. Each one reaches its summing node through the source resistance RSRC and Rin of its half. Rf with Cf across it closes each half from the summing node to the opposite output (RF_P from sump to outn, RF_N from sumn to outp), and CSUM loads each summing node to ground. The open loop is the product of two differential stages with the low-frequency gains A1 and A2, and its two poles are those of the whole Miller-compensated pair: the dominant pole POLE1_HZ sits in stage 1 and the second pole POLE2_HZ in stage 2. The output common mode is held at VOCM:

.. code-block:: text

    u       = (sump - sumn) + ACD1 ((sump + sumn)/2 - (avdd + avss)/2) + VOS1
    x1(s)   = A1 / (1 + s/(2 pi POLE1_HZ)) * u
    x2(s)   = A2 / (1 + s/(2 pi POLE2_HZ)) * x1
    x2      = y + A1 A2 e(y)                           y is outp - outn before the limit
    outp    = L(VOCM + y/2),  outn = L(VOCM - y/2)

    (CF + CSUM) dsump/dt = CF doutn/dt + (inp - sump)/(RIN_P + RSRC) + (outn - sump)/RF_P
    (CF + CSUM) dsumn/dt = CF doutp/dt + (inn - sumn)/(RIN_N + RSRC) + (outp - sumn)/RF_N

e(y) is the static nonlinearity (section Static nonlinearity), and without it y = x2. x1 is the stage-1 output only at low frequency. Above the dominant pole the real stage 1 is held near 8 V/V by the Miller capacitor, while x1 keeps falling, and the product x2/u follows the transistors' open loop.

A1 A2 must be positive, which makes Rf negative feedback, and either stage may carry the sign. The outputs are crossed, so outp - outn follows inp - inn with a positive sign. With large stage gains the closed-loop gain is RF/(RIN + RSRC) and its -3 dB frequency is 1/(2 pi RF CF). A finite open-loop gain A = A1 A2 lowers the gain to G/(1 + (1 + G)/A). At the bandwidth the open loop is finite too, and each half follows

.. code-block:: text

    H(s) = yi / (yf + (yi + yf + s CSUM) / A(s)),   yi = 1/(RIN + RSRC),  yf = 1/RF + s CF

so the gain-bandwidth and CSUM both move the closed-loop pole. At tt they lower it from 54 kHz (RF CF alone) to 34 kHz.

L is a smooth limit between VOUT_LO and VOUT_HI with a knee of 25 mV:

.. code-block:: text

    L(v) = v - k ln(1 + exp((v - VOUT_HI)/k)) + k ln(1 + exp((VOUT_LO - v)/k)),   k = 25 mV

L is monotonic, and it equals v to double precision more than 36 knees (0.9 V) from either rail, where it is skipped.

Common-mode rejection comes from two places. Unequal halves turn the input common mode into a differential output through their unequal ratios RF/(RIN + RSRC), and ACD1 converts the summing nodes' common mode at the input of stage 1. With ideal stages the first gives a CMRR of (k_p + k_n)/(2 abs(k_p - k_n)), with k = RF/(RF + RIN + RSRC), and the second gives 1/ACD1.

Discretisation
--------------

The model updates every STEP seconds. Each stage pole is updated exactly, with its input taken at the end of the step:

.. code-block:: text

    x1' = a1 x1 + (1 - a1) A1 u',    a1 = exp(-2 pi POLE1_HZ STEP)
    x2' = a2 x2 + (1 - a2) A2 x1',   a2 = exp(-2 pi POLE2_HZ STEP)

With the opposite output taken as a source, each summing node is one pole. The node state n = sum - s_f out, with s_f = CF/(CF + CSUM), relaxes with tau = (CF + CSUM) (RF || (RIN + RSRC)), about 0.8 us at tt, towards its drive w = k in + (1 - k - s_f) out, with k = RF/(RF + RIN + RSRC). This is faster than the closed loop (about 4.6 us at tt), and without CSUM it falls to about 29 ns, so the drive is taken as a ramp over the step (first-order hold), which is exact for a ramped drive:

.. code-block:: text

    n' = c n + (1 - q) w' + (q - c) w,   c = exp(-STEP/tau),  q = (1 - c) tau/STEP

The summing nodes and u are then affine in the new outputs and so in the new x2, so the loop is solved at the end of each step in closed form while both outputs are clear of the rails, and by Newton's method with a bisection bracket near them (200 iterations at most, then $fatal). Because the loop is solved implicitly, a long STEP stays stable and converges to the algebraic channel. The stage-1 state is limited to the supply and the stage-2 state to twice the output range, so that a railed loop cannot wind up.

Static nonlinearity
-------------------

e(y) is the stage-1 input that the open loop needs beyond its linear gain to hold the output difference y at dc:

.. code-block:: text

    e(y) = NL2 y^2 + NL3 y^3 + NL4 y^4 + NL5 y^5,   |y| <= NL_SPAN
    e(y) = e(+-NL_SPAN)                               beyond

At dc the loop settles where k x = (1 - k + 1/(A1 A2)) y + e(y), with x the unloaded input difference and k = RF/(RF + RIN + RSRC), so e reproduces the channel's static transfer whatever its source. The model places it at the output, where stage 2 makes it, through the stage-2 state y + A1 A2 e(y). The loop then suppresses it by its own gain at each harmonic, and that gain falls above the dominant pole, so the harmonics of a 100 Hz tone are larger than the dc sweep predicts, as in the transistors (design failure note Model THD with the nonlinearity at the stage-1 input). The loop is solved by Newton's method at every step while e is not zero, starting from the linear solution. The model stops with $fatal at time zero when 1 + A1 A2 de/dy is not positive somewhere within NL_SPAN, because the output would then fold. e is held beyond NL_SPAN, the largest output of the fit, so that the polynomial cannot fold the loop near the rails. In power-down the stage-2 state is set from the resting outputs through the same relation.

Noise
-----

The input-referred noise is added to the unloaded bridge difference, half to each input, with the density

.. code-block:: text

    en^2(f) = EN_WHITE^2 (1 + FC_HZ/f)

The white part is a Gaussian sample each step with a variance of EN_WHITE^2/(2 STEP). The flicker part is a sum of first-order Gauss-Markov sections, three per decade from 1 mHz up to 100 kHz or the Nyquist frequency of the step, whichever is lower. Every section has the variance EN_WHITE^2 FC_HZ ln(10^(1/3)), which makes the sum follow 1/f within 1% from 0.1 Hz to 20 Hz at a 1 ms step, rising to 4% at 100 Hz from the sections near Nyquist. A section whose corner is far below the step rate is updated only every 2^n steps (at most 0.1 rad of its corner per update), which keeps the cost per step near that of one section. Every sample comes from $dist_normal on the model's own seed variable, which starts at SEED, so a record is repeated exactly.

Offset and chopped mode
-----------------------

VOS1 is the first stage's input-referred offset. It adds to u, so that in the plain macro the output carries (1 + RF/(RIN + RSRC)) VOS1, the noise gain of the loop times the offset.

With CHOPPED = 1 the model is dunlin_bridge_chop's channel, and the ports phase_a and phase_b are the two phases as the choppers see them after the level shifters. Both choppers pass straight in phase A (phase_a high, phase_b low) and cross in phase B (phase_a low, phase_b high). The signal keeps its sign through both crossings, so the model keeps its loop as in the plain macro and changes only the sign with which VOS1 and the input-referred noise enter: plus in phase A, minus in phase B. The output then carries a square wave of 2 (1 + RF/(RIN + RSRC)) VOS1 from peak to peak, which settles after each phase change with the channel's own poles, and the mean of a phase A and a phase B window cancels it.

With both phases low both choppers are open. The stage-1 gates and outputs keep their charge and Cc holds stage 2, so the differential loop is open and the model holds both stage states and the outputs. The summing nodes still relax through Rin, Rf and Cf towards the held outputs and the inputs. The model leaves out what the circuit does in that state beyond this: the charge that the switches inject, the glitch on the stage-1 outputs when they meet the other stage-2 gate at the next phase, o1cap and the first stage's common-mode loop.

While ena is low the level shifters are held in phase A, so the model takes phase A whatever the phases are, including unknown values. With ena high, an unknown phase stops the run with $fatal. Both phases high short the choppers' inputs and stop the run with $fatal whatever ena is, 1 ps after the later rise, so that two phases that change on one edge are read after both have moved. The integer ``chop_state`` inside the model is 1 in phase A, -1 in phase B and 0 while both choppers are open. With CHOPPED = 0 the phases are ignored and the model is the plain macro.

Power-down and wake-up
----------------------

With ena low the stages are off and the outputs are not driven. Each output relaxes towards the opposite input through Rf, Rin and the source with CLOAD (outn towards inp with CLOAD (RF_P + RIN_P + RSRC)), the summing nodes sit on the divider of Rf and Rin, the stage-1 output is zero and the supply current is IDD_PD. After ena rises the model stays in that state for T_BIAS, and then the loop runs from the resting outputs and the current is IDD_ON. The supply current is the real ``idd`` inside the model. The model stops with $fatal if ena is unknown or if avdd - avss differs from VDD by more than 1%.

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
   * - POLE1_HZ, POLE2_HZ
     - Hz
     - 1e-3 to 1e12
     - dominant and second pole of the open loop A1 A2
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
   * - CSUM
     - F
     - 0 to 1e-6
     - capacitance of each summing node to ground
   * - ACD1
     - V/V
     - -0.1 to 0.1
     - stage-1 common-mode to differential conversion, referred to its input
   * - VOS1
     - V
     - -0.1 to 0.1
     - first stage's input-referred offset
   * - NL2, NL3, NL4, NL5
     - 1/V to 1/V^4
     - -1 to 1
     - terms of the static nonlinearity e(y)
   * - NL_SPAN
     - V
     - 0 to 2 VDD
     - output difference up to which e(y) follows its polynomial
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
     - ena's rise to the loop's start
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
   * - CHOPPED
     - integer
     - 0 or 1, default 0
     - 1 for the chopped variant, whose choppers follow phase_a and phase_b

Each ``DB_`` define in ``model_params.svh`` gives the parameter of the same name without the prefix. A parameter file with the stage pole names of the first model (``DB_P1_HZ``, ``DB_P2_HZ``) does not compile.

Extraction
----------

The model bench measures the parameters at the corner from its block decks in benches/model/. The stage deck runs the closed channel with a 1 V unloaded difference and writes the stage gains, the open loop out/sum and the summing-node and output responses as complex values. The parameters of the loop are fitted as follows.

.. list-table::
   :header-rows: 1

   * - parameter
     - fit
   * - A1, A2
     - magnitudes of (o1p - o1n)/(sump - sumn) and (outp - outn)/(o1p - o1n) at 1 Hz, each in phase once the stage's inversion is taken
   * - POLE1_HZ
     - -3 dB frequency of the open loop (outp - outn)/(sump - sumn), interpolated on log scales
   * - POLE2_HZ
     - frequency at which the open loop's phase lag beyond the dominant pole reaches 45 degrees, interpolated on a log scale
   * - CF
     - corner of each Rf branch's transfer admittance, averaged over the halves
   * - CSUM
     - imaginary part of s CSUM = yi (1/sum - 1) - yf (out/sum + 1), divided by 2 pi f, at the closed loop's own -3 dB frequency
   * - T_BIAS
     - time from ena's rise after which the supply current stays above half its final value
   * - VOS1
     - (outp - outn)/A - (sump - sumn) at the operating point of the closed channel with the bridge balanced (offset deck), A the open loop's gain at 1 Hz
   * - NL2 to NL5, NL_SPAN
     - k x fitted by least squares as a polynomial of y up to y^5 over the transfer deck's dc sweep (21 points, unloaded imbalance -20 mV to +20 mV), with k the mean of both halves' RF/(RF + RIN + RSRC); the terms from y^2 up are e's, and NL_SPAN is the largest magnitude of y in the sweep

The excess phase is used for the second pole because up to 1.6 MHz the open loop's lag differs from the dominant pole's by less than a degree at every corner, which no fit at the loop's crossover can resolve. CSUM holds the gate capacitance of the stage-1 input pairs and their Miller capacitance to the stage-1 outputs, together with the distributed capacitance of Rin and Rf that the lumped network leaves out. It is about 15.5 pF at 35 kHz and falls to about 8 pF at 1 MHz as the stage-1 gain falls, and it is read where it sets the bandwidth. The fit of k x against y gives e's terms exactly for any linear part, so the model's own linear gain, measured from the stages, is left as it is. The bench also prints static_thd_db, the THD of a 5th-order polynomial fitted to the sweep and driven by 10 mV peak, for comparison with model_thd_db. After a charging spike in the first 0.1 us, the supply current is at 70% to 85% of its final value 0.2 us after the release and then overshoots by up to 20% for several microseconds, and the transistors' output starts to move at once, so T_BIAS is taken from the rise of the current and not from its settling.

Mismatch sample
---------------

``tclsh benches/model.tcl sample`` is the command of the bench model_sample. It runs on a mismatch sample that signoff draws (rows model_sample_offset and model_sample_cmrr, samples 1 and 2 at each corner) and stops when the header draws no mismatch. It measures the same parameters as the nominal bench on that sample, skipping the static transfer (NL terms 0, because CMRR and offset do not depend on it), and adds two readings from the offset deck:

- The offset deck's second operating point, with 10 mV of imbalance, gives each half's RF/RIN from the drops across them, because no current enters the stage-1 gates. RIN_P and RIN_N are both the network deck's mean Rin, and RF_P and RF_N are that mean times each half's ratio. The network deck holds four copies of rfb that draw mismatch of their own, so it cannot give the halves of the rfb inside the channel.
- VOS1 and ACD1 come from the offset and stage decks as at the nominal corner, now on the sample.

The transistors' figures come from the project's cmrr deck run in the same command. Its CMRR at the bridge's own common mode (the line ``cmrr at common-mode shift 0 V``) is the one that the model's matches, because the model's conversion does not change with the common mode, and cmrr_db, the least of three common modes, is printed beside it. The offset deck, the stage deck and the cmrr deck instantiate the channel in the same order, so they draw the same devices, and the bench stops when the offset deck's output offset and the cmrr deck's offset_mv differ by more than 1 ppm. model/dunlin_bridge_sample_tb.sv measures the model's CMRR at 50 Hz (5 mV differential, then 0.1 V common mode, two periods at a 10 us step after one to settle) and its offset at 2 ms with the bridge balanced, divided by 100 as the cmrr deck does. It stops with $fatal when the common-mode output is zero, which the nominal parameters give.

Testbench
---------

model/dunlin_bridge_tb.sv includes ``model_params.svh`` from its run folder and model/dunlin_bridge_parameters.svh, which turns the defines into parameters for every testbench (compile with ``-I`` on both folders), and runs five copies of the model at once, each with its own step. A copy is stopped by disabling its ``stepping`` block once its figure is taken, so the finer steps cost nothing during the long noise record. The three copies that stand in for transient benches have EN_WHITE set to 0, because the transistor transients are noiseless. Inputs change half a step ahead of the update that reads them.

.. list-table::
   :header-rows: 1

   * - figure
     - step
     - method
   * - model_gain_db
     - 1 us
     - 5 mV peak at 100 Hz, two periods to settle, then correlation with sine and cosine over two whole periods; $fatal if the in-phase part is not positive
   * - model_thd_db
     - 1 us
     - 10 mV peak at 100 Hz as in the thd bench, two periods to settle, then the second to ninth harmonics over the fundamental by correlation over two whole periods, floored at -300 dB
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

The reference of the bandwidth search is the low-frequency gain, which differs from the gain at 100 Hz by less than 0.001 dB for any bandwidth above 3 kHz. The wake-up has no common-mode tone, because the nominal parameters carry no offset to cancel. The whole run takes about 5 s on one core.

The noise figure is one seeded record. Over ten seeds with tests/cases/model_flicker.svh (20 nV/sqrt(Hz), 100 Hz corner) it had a mean 2.4% above the integral and a standard deviation of 3.5%. With white noise alone (tests/cases/model_ideal.svh) the mean was 0.2% low and the standard deviation 0.8%.

Coverage
--------

The model covers the small-signal channel (gain, bandwidth, the loop gain's effect on both, CMRR from the resistor ratios and from stage 1), the first stage's offset, the static nonlinearity, input-referred noise, power-down, wake-up after the bias delay, the output rails and the chopped variant's phases. It leaves out any nonlinearity that is not static (the static terms are fitted at dc and placed after both poles), slewing, the common-mode loops and their settling, the fall of CSUM with frequency, the dependence on supply and temperature within a run, and any frequency dependence of ACD1. Wake-up is the bias start followed by linear settling at full bias, and the CMFB settling that the transistors show is not in it.

Running
-------

The model's own tests run with ``make test`` (``tclsh tests/model_test.tcl``), beside the tests of the bench's fits (``tclsh tests/model_bench_test.tcl``), which check each fit on a synthetic response with a known answer and refuse inverted, short or unreadable input. Each case compiles the model with a parameter set from tests/cases/ and checks one figure against its known answer. A case that fails is printed as a listed miss, and does not fail the run, only when tests/misses names it as a known model limit. The file does not exist now, so no case is listed.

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
   * - bandwidth_summing, gain_summing
     - model_summing
     - -3 dB frequency of H(s) with A = 1e5 and poles at 10 Hz and 1 GHz and CSUM of 100 pF within 1%, and G/(1 + (1 + G)/1e5) within 0.01 dB
   * - wakeup_known
     - model_ideal
     - T_BIAS + RF CF ln(1000) within 0.1 us
   * - polarity_plus, polarity_minus
     - model_ideal
     - +5 mV and -5 mV give outputs of their own sign and size within 10 uV
   * - long_step_*
     - model_ideal, model_tt
     - steps of 1 us, 50 us and 5 ms give the same settled gain within 0.001 dB, with no spread over the last 100 steps
   * - cmrr_mismatch
     - model_mismatch
     - RF_N 0.2% high, CMRR within 0.1 dB of (k_p + k_n)/(2 abs(k_p - k_n))
   * - cmrr_acd1
     - model_acd1
     - CMRR within 0.1 dB of 1/ACD1
   * - wakeup_bias_start
     - model_wake_short, model_wake_long
     - T_BIAS of 5 us and 25 us give wake-up times 20 us apart within 0.1 us
   * - chop_square_wave
     - model_chop
     - chopped, VOS1 of 50 uV and a 1 mV input, phases from a 2 MHz clock with half-periods of 93 cycles, each opening with a dead cycle: phase A window mean less phase B window mean (last quarter of each half-period, last two pairs) of 2 (1 + G) VOS1 within 10 uV
   * - chop_pair_cancels
     - model_chop
     - the same pairs' mean referred to the input within 0.001 uV of the 1 mV input
   * - chop_plain_offset
     - model_chop
     - CHOPPED = 0 with the phases toggled, both high included: (1 + G) VOS1 at the output within 1 uV
   * - chop_dead_state_holds, chop_after_dead_state
     - model_chop
     - 20 us with both phases low and the input reversed half-way: no change of the output; back in phase A, -G 1 mV + (1 + G) VOS1 within 1 uV
   * - chop_phase_a_while_ena_low, chop_phase_b_after_ena
     - model_chop
     - unknown phases, then phase B, with ena low: chop_state reads phase A at every step; phase B kept after ena rises gives G 1 mV - (1 + G) VOS1 within 1 uV
   * - chop_fault_bench_runs, chop_phases_overlap, chop_phase_unknown
     - model_chop, model_chop_fault_tb.sv
     - the fault testbench gives its figure with legal phases, and stops with a non-zero exit and no figure when phase_b rises while phase_a is high or when phase_a is unknown with ena high
   * - sample_cmrr, sample_offset
     - model_sample
     - dunlin_bridge_sample_tb.sv with RF_N 0.2% high and VOS1 of -100 uV: CMRR within 0.1 dB of (k_p + k_n)/(2 abs(k_p - k_n)), offset within 0.01 uV of VOS1/(1 - k)/100
   * - nonlinear_plus, nonlinear_minus, nonlinear_thd
     - model_nonlinear
     - stages of 1000 and 30 with the dominant pole at 100 kHz and known NL2, NL3 and NL5: the levels at +5 mV and -5 mV within 1 uV, and model_thd_db within 0.1 dB, of the static loop k x = D y + e(y) solved by Newton's method
   * - nonlinear_thd_pole
     - model_nonlinear_pole
     - the same with the dominant pole at 100 Hz and NL3 alone: each harmonic h of the static solution raised by abs(1 + j h), within 0.3 dB
   * - linear_thd
     - model_ideal
     - model_thd_db at the -300 dB floor within 30 dB
   * - missing_define, garbled_value, negative_value, negative_csum, old_parameter_names, default_parameter, folded_output, sample_unbounded_cmrr
     - model_missing, model_garbled, model_negative, model_negative_csum, model_old_names, model_default_tb.sv, model_folded, model_ideal with the sample testbench
     - non-zero exit and no figure

The long records read PARAMS, by default the tt parameters of the model bench, which ``signoff sim signoff/dunlin_bridge.toml model --corner tt --out build/model/tt`` writes to build/model/tt/spec/model/tt/model_params.svh (make runs it when that file is missing, and the figures below come from the same command with -j 1). ``make linearity`` steps the unloaded imbalance from -15 mV to +15 mV in 61 points, holds each for 400 us at a 1 us step and averages the last 100 us. It prints the least-squares gain and the largest deviation from the line in percent of the fitted output span, and writes the points to build/model/linearity/linearity.txt. ``make noise-record`` takes 524288 samples at 1 ms (524 s) and estimates the input-referred density from 31 Hann-windowed segments of 32768 samples with half overlap (0.0305 Hz resolution). It prints the rms over 0.5 Hz to 100 Hz beside the integral of en^2(f) over the same bins, and writes the density in bands from 0.05 Hz to 200 Hz to build/model/noise/density.txt. Both targets fail when the run fails or prints no result. With the nonlinearity solved at every step the noise record takes about 110 s.

Results
-------

The figures below come from the model bench of the sign-off run ``signoff run signoff/dunlin_bridge.toml`` at commit 9f051e3, which runs the same command as ``signoff sim signoff/dunlin_bridge.toml model --corner C`` at each corner C, with stage1 and rfb extracted and enable, bias and stage2 as schematics. The transistor figures are those that the same run printed for the channel from its gain, noise and wakeup benches, and the THD of the transistors comes from ``signoff sim signoff/dunlin_bridge.toml thd --corner tt --out build/runs/thd_tt -j 1`` and ``signoff sim signoff/dunlin_bridge.toml thd --corner slow,fast --out build/runs/thd_slow_fast -j 2`` on the same netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - gain at 100 Hz, model and transistors
     - 39.9735 dB, 39.9735 dB
     - 40.0150 dB, 40.0150 dB
     - 39.9115 dB, 39.9116 dB
   * - gain error (model_agreement)
     - 0 dB
     - 0 dB
     - 0.0001 dB
   * - bandwidth, model and transistors
     - 38.60 kHz, 39.39 kHz (-2.0%)
     - 30.40 kHz, 30.62 kHz (-0.7%)
     - 50.18 kHz, 51.84 kHz (-3.2%)
   * - wake-up, model and transistors
     - 28.17 us, 27.17 us (+3.7%)
     - 35.99 us, 35.24 us (+2.1%)
     - 21.85 us, 21.08 us (+3.7%)
   * - THD at 100 Hz, 10 mV peak, model and transistors
     - -87.89 dB, -88.39 dB
     - -86.97 dB, -91.01 dB
     - -86.74 dB, -79.66 dB
   * - THD of the static transfer alone (static_thd_db)
     - -92.26 dB
     - -94.45 dB
     - -88.21 dB
   * - noise, 0.5 Hz to 100 Hz, model and transistors
     - 1.211 uVrms, 1.182 uVrms
     - 1.142 uVrms, 1.115 uVrms
     - 1.293 uVrms, 1.263 uVrms
   * - supply current, active and powered down
     - 102.35 uA, 0.203 nA
     - 71.60 uA, 0.175 nA
     - 154.90 uA, 0.721 nA

The bench printed these parameters in the same runs:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - A1, A2
     - 57.00 dB, 33.40 dB
     - 57.84 dB, 34.36 dB
     - 54.94 dB, 31.79 dB
   * - POLE1_HZ, POLE2_HZ
     - 227.9 Hz, 9.93 MHz
     - 140.6 Hz, 8.93 MHz
     - 469.9 Hz, 11.33 MHz
   * - RIN, RF, CF
     - 50.00 kohm, 5.250 Mohm, 0.454 pF
     - 54.85 kohm, 5.759 Mohm, 0.501 pF
     - 44.76 kohm, 4.700 Mohm, 0.411 pF
   * - CSUM
     - 15.44 pF
     - 15.97 pF
     - 14.89 pF
   * - EN_WHITE, FC_HZ
     - 59.3 nV/sqrt(Hz), 55.3 Hz
     - 56.4 nV/sqrt(Hz), 54.0 Hz
     - 62.4 nV/sqrt(Hz), 57.6 Hz
   * - T_BIAS
     - 0.304 us
     - 0.489 us
     - 0.525 us
   * - VOS1
     - 2e-12 V
     - -2e-14 V
     - -1e-12 V
   * - NL3, NL5 (NL2 and NL4 below 3e-12)
     - 6.41e-7 /V^2, 2.65e-7 /V^4
     - 3.26e-7 /V^2, 3.29e-7 /V^4
     - 1.12e-6 /V^2, 3.75e-7 /V^4
   * - NL_SPAN
     - 1.993 V
     - 2.002 V
     - 1.978 V

The model agrees on gain, which is the figure that it is held to, on bandwidth within 3.2% and on wake-up within 3.7%. Its bandwidth reads low at every corner. The real part of the identity that gives CSUM shows a small negative conductance at each summing node near the closed-loop corner (about -1 uS at tt), from the Miller path of stage 1, and the model leaves it out. The noise agrees within the record's statistical error. No row holds the bandwidth and wake-up, which are printed beside the transistors' figures.

The static nonlinearity moves the model's other figures by little. With each run's parameters and NL2 to NL5 set to zero, model/dunlin_bridge_tb.sv gives 38.66 kHz, 30.42 kHz and 50.23 kHz of bandwidth and 27.97 us, 35.79 us and 21.71 us of wake-up at tt, slow and fast, and 39.9116 dB of gain at fast. The wake-up is slower with it because the loop's incremental gain falls about 2% at the 0.5 V output of the wake-up record. At the nominal corners the channel is symmetric, so the even terms and VOS1 are rounding. The model's THD follows the transistors' within 0.5 dB at tt, where the static terms and the loop gain at the harmonics set it. At slow the transistors read 4 dB lower and at fast 7 dB higher, so at those corners their distortion at 100 Hz has a part that the dc sweep and the loop gain do not give, and the model's THD is printed, not held to a row.

Mismatch samples
----------------

The figures below come from ``signoff sim signoff/dunlin_bridge.toml model_sample --corner tt,slow,fast --samples 2`` at commit 9f051e3, on samples 1 and 2 (rows model_sample_offset, at most 1 uV, and model_sample_cmrr, within 1 dB). The offset is the output offset of the balanced bridge divided by 100, as the cmrr deck gives it. The transistors' CMRR is the cmrr deck's at the bridge's own common mode, and the least of its three common modes is given in brackets.

.. list-table::
   :header-rows: 1

   * - corner, sample
     - VOS1
     - offset, model and transistors
     - CMRR, model and transistors
   * - tt, 1
     - 126.3 uV
     - 0.127144 mV, 0.127143 mV
     - 99.90 dB, 100.04 dB (98.24 dB)
   * - tt, 2
     - 27.8 uV
     - 0.027975 mV, 0.027974 mV
     - 118.90 dB, 117.47 dB (114.91 dB)
   * - slow, 1
     - 123.0 uV
     - 0.124390 mV, 0.124389 mV
     - 102.55 dB, 102.75 dB (101.33 dB)
   * - slow, 2
     - 33.5 uV
     - 0.033870 mV, 0.033871 mV
     - 108.05 dB, 107.64 dB (106.13 dB)
   * - fast, 1
     - 133.6 uV
     - 0.133625 mV, 0.133625 mV
     - 93.54 dB, 93.61 dB (89.97 dB)
   * - fast, 2
     - 20.7 uV
     - 0.020881 mV, 0.020877 mV
     - 113.34 dB, 114.33 dB (113.55 dB)

The offsets agree within 0.0044 uV, the rounding of the testbench's print and the model's settling. Below 110 dB the model's CMRR lies within 0.41 dB of the transistors'. Above it the two differ by 1.43 dB (tt, sample 2, model above) and 1.00 dB (fast, sample 2, model below). The error grows with the CMRR, where the conversion that remains is smallest. The sign-off run judges model_sample_cmrr at tt, where sample 2 misses it, and the row stands in signoff/pending. The model has no common-mode dependence, so it does not follow the transistors' fall of up to 3.6 dB at the other two common modes.

Records
-------

The records below use the tt parameters of ``signoff sim signoff/dunlin_bridge.toml model --corner tt --out build/runs/model_tt -j 1``, which are those of the tt column above (``PARAMS=build/runs/model_tt/spec/model/tt/model_params.svh``).

.. list-table::
   :header-rows: 1

   * - record
     - result
   * - ``make linearity``
     - gain 99.681 V/V (39.972 dB), largest deviation from the line 6.36e-3% of full scale
   * - ``make noise-record``
     - 1.1855 uVrms over 0.5 Hz to 100 Hz against 1.1737 uVrms integrated from en^2(f) (ratio 1.010)
   * - ``make noise-record``, density in bands
     - ratios to en(f) from 0.993 to 1.059, the last in the 0.05 Hz to 0.1 Hz band of 2 bins

The deviation from the line is the channel's static nonlinearity, a compression of the outputs, largest at the ends, with the opposite sign near ±7 mV (2.6e-3%). On the 2 mV points of the transfer deck from -14 mV to +14 mV the same measure reads 4.0e-3% for the model and 4.1e-3% for the transistors of the tt run. Before the model carried the nonlinearity the record read 1.5e-12%, the rounding of a linear loop. The band densities are listed in build/model/noise/density.txt after the run:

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
