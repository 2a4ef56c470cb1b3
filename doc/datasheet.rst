dunlin_bridge datasheet
=======================

dunlin_bridge is the bridge-sensor front end of a resistive pressure-sensor chip, a SKY130 hard macro built from the PDK's 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1). It amplifies the unloaded differential voltage of a 5 kohm resistive bridge by 40 dB and drives the 2 pF sampling capacitors of the chip's ADC. The bridge is excited from the macro's own supply, so the input common mode sits at avdd/2 and the output common mode follows it. The macro has no trim, and every offset and gain error below is untrimmed. The chip duty-cycles the macro through ena, which powers it down to leakage.

The channel is a fully differential two-stage amplifier inside a resistive loop. Each bridge output drives an input resistor Rin (about 50 kohm) into a summing node, and Rf (about 5.25 Mohm) with Cf (0.64 pF, 17.7 um square) in parallel closes the loop from the opposite output. The first stage is a current-reuse OTA whose NMOS and PMOS input pairs share their gates and one bias current. Its common-mode feedback (CMFB1) acts on a small part of the PMOS tail. The second stage is a PMOS common-source Miller stage with its own common-mode feedback (CMFB2). A beta-multiplier bias with start-up feeds both stages, and a divider of avdd sets the output common mode (vocm). The chopped variant, dunlin_bridge_chop, is the same channel with its first stage chopped and is described in section Chopped variant. The design is described in the dunlin_bridge architecture.

Block diagram
-------------

::

                 +------------------- Rf || Cf (rfb) --------------------+
                 |                                                       |
   inp --Rin--(sump)--+                                                  |
                      | stage1 ---o1p/o1n--- stage2 ---------------------+--> outp
   inn --Rin--(sumn)--+ CMFB1                Miller, CMFB2 --------------+--> outn
                 |                                                       |
                 +------------------- Rf || Cf (rfb) --------------------+

   ena --> enable (level shifter) --> pd, pd_b --> every block
           bias (beta multiplier, start-up, vocm = avdd/2) --> stage1, stage2

The outputs are crossed, so outp - outn = +G (inp - inn), with G referred to the bridge's unloaded difference.

Ports
-----

The subcircuit is ``.subckt dunlin_bridge avdd avss ena inp inn outp outn``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - avdd
     - supply
     - 3.0 V to 3.6 V, also the bridge's excitation
   * - avss
     - ground
     -
   * - ena
     - input
     - high enables, low powers down, 1.8 V or 3.3 V logic
   * - inp, inn
     - input
     - bridge outputs, common mode avdd/2
   * - outp, outn
     - output
     - differential output, common mode avdd/2, 2 pF ADC load each

In power-down the outputs are not driven. They rest near the bridge's common mode through Rf, which shortens the next wake-up.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - quantity
     - range
   * - supply avdd
     - 3.0 V to 3.6 V
   * - temperature
     - -20 C to 85 C
   * - bridge
     - four 5 kohm arms across avdd (2.5 kohm source resistance on each input)
   * - input common mode
     - avdd/2, with a 100 mV peak, 50 Hz tone on both inputs
   * - load
     - 2 pF from each output to avss
   * - ena drive
     - 1.8 V or 3.3 V logic through 1 kohm

Every figure is simulated at one or more of the three corners of the specification's limits.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - res and cap
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - -20 C
     - high
   * - fast
     - ff
     - 3.6 V
     - 85 C
     - low

Runs and sources
----------------

Each figure names its run and corner. In every run below, stage1 and rfb are extracted from their layouts (capacitance only) and the other leaves are simulated as netlisted from their schematics with the estimated wire loads of the top level. That source is called extracted. The headroom row is the one exception, because it reads device operating points by name and so uses the stage1 schematic. The stage1 run simulates the channel with stage1 extracted and every other leaf from its schematic, and the rfb run simulates the extracted network alone. Mismatch samples use the fixed seeds that signoff draws, so every run gives the same sample for the same number. ngspice draws each device's mismatch in netlist order, so the samples of runs made before commit 9f051e3, whose bias cell had fewer devices, are other draws. The sign-off, model, model_sample, stage1, curves and datasheet runs below are at commit 9f051e3, and the logic, flow and rfb runs, which no leaf of the bias reaches, are earlier.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - run
     - command
   * - signoff
     - ``signoff run signoff/dunlin_bridge.toml`` at commit 9f051e3, the sign-off run of both variants, which ends SIGNOFF OPEN with rows chop_offset and model_sample_cmrr missed
   * - model
     - the model bench of the sign-off run, the same command as ``signoff sim signoff/dunlin_bridge.toml model --corner tt,slow,fast``
   * - model_sample
     - ``signoff sim signoff/dunlin_bridge.toml model_sample --corner tt,slow,fast --samples 2``
   * - logic
     - ``signoff sim signoff/dunlin_bridge.toml logic``
   * - flow
     - ``signoff sim signoff/dunlin_bridge.toml flow``
   * - stage1
     - ``signoff sim signoff/stage1.toml stage1_gain --corner tt,slow,fast``
   * - rfb
     - ``signoff sim signoff/rfb.toml rfb_ratio --corner tt,slow,fast``
   * - curves
     - ``make curves``, which runs ``tclsh doc/plot_curves.tcl`` and ``tclsh doc/plot_chop_curves.tcl``. They call ``signoff sim signoff/dunlin_bridge.toml`` for loops, wakeup and chop_wakeup at tt, slow and fast without mismatch, noise and chop_noise at tt, and cmrr with 40 samples at each corner.
   * - datasheet
     - ``make datasheet-runs DATASHEET_JOBS=4``, which calls ``signoff sim`` on datasheet/dunlin_bridge_datasheet.toml (benches arms, acquire, psrr and shutdown, and cmrr, gain, chop_offset and chop_gain at -20 C, 27 C and 85 C) and on signoff/dunlin_bridge.toml (startup and gain) at the corners given with each figure. Its logs are in build/datasheet/. The target fails, because the chopped residual offset misses its row at 27 C and 85 C in the 5 samples of chop_offset.

Results
-------

The table gives every row of the specification's limits as judged in the sign-off run. The typical figure is the one at tt, and the worst is the one that came closest to the limit over all corners and samples. For a mismatch row the typical figure is the least (or, for a sigma, the value) of the 40 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 14 10 10 10

   * - row
     - limit
     - tt
     - worst
     - where
     - source
     - run
     - status
   * - CMRR at 50 Hz, least of 40 samples and three input common modes
     - at least 75 dB
     - 91.81 dB
     - 89.18 dB
     - slow, sample 23
     - extracted
     - signoff
     - met
   * - CMRR (stretch)
     - at least 90 dB
     - 91.81 dB
     - 89.18 dB
     - slow, sample 23
     - extracted
     - signoff
     - missed
   * - offset sigma, 40 samples (stretch)
     - at most 0.5 mV
     - 0.344 mV
     - 0.344 mV
     - tt
     - extracted
     - signoff
     - met
   * - closed-loop gain at 100 Hz
     - 39.7 dB to 40.3 dB
     - 39.97 dB
     - 39.91 dB
     - fast (40.02 dB at slow)
     - extracted
     - signoff
     - met
   * - THD at 100 Hz, 10 mV peak
     - at most -60 dB
     - -88.39 dB
     - -79.66 dB
     - fast
     - extracted
     - signoff
     - met
   * - input-referred noise, 0.5 Hz to 100 Hz
     - at most 3 uVrms
     - 1.18 uVrms
     - 1.18 uVrms
     - tt only
     - extracted
     - signoff
     - met
   * - wake-up to 0.1%, 5 mV input
     - at most 100 us
     - 27.17 us
     - 35.24 us
     - slow
     - extracted
     - signoff
     - met
   * - supply current, active
     - at most 120 uA
     - 102.4 uA
     - 102.4 uA
     - tt, 27 C only
     - extracted
     - signoff
     - met
   * - supply current, powered down
     - at most 100 nA
     - 0.32 nA
     - 0.32 nA
     - tt, 85 C only
     - extracted
     - signoff
     - met
   * - channel gain, +10 mV and -10 mV with the tone
     - 39.7 dB to 40.3 dB
     - 39.97 dB
     - 39.91 dB
     - fast (40.01 dB at slow)
     - extracted
     - signoff
     - met
   * - duty-cycle settling error, three cycles
     - at most 0.1%
     - 0.0003%
     - 0.0003%
     - tt only
     - extracted
     - signoff
     - met
   * - phase margin, differential loop
     - at least 45 deg
     - 135.8 deg
     - 132.4 deg
     - fast
     - extracted
     - signoff
     - met
   * - phase margin, first-stage cm loop
     - at least 45 deg
     - 119.7 deg
     - 118.3 deg
     - slow
     - extracted
     - signoff
     - met
   * - phase margin, second-stage cm loop
     - at least 45 deg
     - 104.0 deg
     - 97.0 deg
     - slow
     - extracted
     - signoff
     - met
   * - bias start-up after a 1 ms supply ramp
     - at most 100 us
     - 0 us
     - 0 us
     - every corner
     - extracted
     - signoff
     - met
   * - real-number model against the transistors, gain at 100 Hz
     - at most 0.2 dB
     - 0 dB
     - 0.0001 dB
     - fast
     - model against extracted
     - model
     - met

The model row (model_agreement) is judged by the model bench, here in the model run, which measures the model's parameters on the extracted blocks at each corner and prints the difference between the model's gain and the transistors' to 0.0001 dB. Section Real-number model below gives its other figures.

The project's own rows come from the same run and from the stage1 and rfb runs. The two model rows hold the model's own figures, with the parameters that the model bench measures at each corner, to the specification's gain and wake-up limits.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 14 10 10 10

   * - row
     - limit
     - tt
     - worst
     - where
     - source
     - run
     - status
   * - first-stage headroom, least saturation margin of both tails and the four input devices
     - at least 50 mV
     - 386 mV
     - 170 mV
     - slow, PMOS fixed tail
     - stage1 schematic, the rest extracted
     - signoff
     - met
   * - first-stage cm loop, least clearance from -180 deg while its gain is above one, 10 samples
     - at least 30 deg
     - 42.4 deg
     - 36.2 deg
     - slow, sample 9
     - extracted
     - signoff
     - met
   * - recovery from a 30 mV overload stepped to 5 mV, 10 samples
     - at most 100 us
     - 35.75 us
     - 47.15 us
     - slow, sample 1
     - extracted
     - signoff
     - met
   * - outputs inside the rails through power-down
     - at least 0 mV
     - 1298 mV
     - 1193 mV
     - slow
     - extracted
     - signoff
     - met
   * - the same at tt, 85 C
     - at least 0 mV
     - 1285 mV
     - 1285 mV
     - tt, 85 C only
     - extracted
     - signoff
     - met
   * - first-stage gain at 100 Hz in the channel
     - at least 54 dB
     - 56.23 dB
     - 54.75 dB
     - fast
     - stage1 extracted, the rest schematic
     - stage1
     - met
   * - gain set by the feedback network with the bridge
     - 39.85 dB to 40.15 dB
     - 40.00 dB
     - 39.95 dB
     - fast (40.04 dB at slow)
     - rfb extracted
     - rfb
     - met
   * - real-number model's own gain at 100 Hz
     - 39.7 dB to 40.3 dB
     - 39.97 dB
     - 39.91 dB
     - fast (40.02 dB at slow)
     - model, parameters from extracted
     - model
     - met
   * - real-number model's own wake-up to 0.1%, 5 mV input
     - at most 100 us
     - 28.17 us
     - 35.99 us
     - slow
     - model, parameters from extracted
     - model
     - met
   * - wake-up after ena is low for 20 ns to 3 us, given only with the supply current back at its settled value
     - at most 100 us
     - 27.22 us
     - 35.62 us
     - slow, 3 us low
     - extracted
     - signoff
     - met
   * - bias start with ena high from the beta multiplier at zero current
     - at most 100 us
     - 0.19 us
     - 0.19 us
     - slow
     - extracted
     - signoff
     - met

The stretch CMRR row, which gates nothing, is missed by 2 of its 120 samples (89.18 dB at slow, sample 23, and 89.97 dB at fast, sample 1). The mismatch section below gives the distributions.

Gain and the bridge
-------------------

The bridge's source resistance is part of the gain,

::

   G = Rf / (Rin + Rarm/2)

where Rarm is the resistance of one arm. The 40 dB of the specification holds for 5 kohm arms. Other arms move the gain as the formula says, so a bridge with other arms needs its own gain correction in the chip. The table compares the formula, with Rin and Rf taken from a spare copy of the extracted network at the same corner, with the simulated closed-loop gain at 100 Hz (datasheet run, arms bench).

.. list-table::
   :header-rows: 1

   * - arm
     - formula, tt
     - simulated, tt
     - formula, slow
     - simulated, slow
     - formula, fast
     - simulated, fast
   * - 1 kohm
     - 40.34 dB
     - 40.31 dB
     - 40.35 dB
     - 40.32 dB
     - 40.33 dB
     - 40.29 dB
   * - 2 kohm
     - 40.25 dB
     - 40.22 dB
     - 40.27 dB
     - 40.25 dB
     - 40.23 dB
     - 40.19 dB
   * - 5 kohm
     - 40.00 dB
     - 39.97 dB
     - 40.04 dB
     - 40.02 dB
     - 39.95 dB
     - 39.91 dB
   * - 10 kohm
     - 39.60 dB
     - 39.57 dB
     - 39.67 dB
     - 39.65 dB
     - 39.50 dB
     - 39.47 dB
   * - 20 kohm
     - 38.84 dB
     - 38.82 dB
     - 38.97 dB
     - 38.95 dB
     - 38.67 dB
     - 38.64 dB

Rin and Rf are 50.00 kohm and 5.250 Mohm at tt, 54.85 kohm and 5.759 Mohm at slow, and 44.76 kohm and 4.700 Mohm at fast. The simulated gain lies 0.02 dB to 0.04 dB below the formula at every arm, which is the error of the finite loop gain (about 50 dB at low frequency at tt). The window of 39.7 dB to 40.3 dB is kept at every corner for arms of 2 kohm and 5 kohm, and missed at every corner with 10 kohm arms (39.47 dB at fast). With 1 kohm arms the tt and slow gains are 0.01 dB to 0.02 dB above it.

Frequency response and stability
--------------------------------

The closed-loop bandwidth is 39.39 kHz at tt, 30.62 kHz at slow and 51.84 kHz at fast (gain bench, datasheet run). Cf sets it with Rf, so it follows the res and cap corners. The loop gains of the three feedback loops at tt are shown below (curves run, loops bench, Tian's method with the bridge and the 2 pF loads in place). At tt the differential loop has about 50 dB of gain at low frequency and crosses one near 1 MHz.

.. image:: curve_loops.png

.. list-table::
   :header-rows: 1

   * - loop
     - phase margin, tt
     - slow
     - fast
     - least clearance from -180 deg, tt
     - slow
     - fast
   * - differential
     - 135.8 deg
     - 141.6 deg
     - 132.4 deg
     - 95.8 deg
     - 95.2 deg
     - 97.3 deg
   * - first-stage cm
     - 119.7 deg
     - 118.3 deg
     - 122.4 deg
     - 48.6 deg
     - 43.6 deg
     - 54.0 deg
   * - second-stage cm
     - 104.0 deg
     - 97.0 deg
     - 107.7 deg
     - 83.0 deg
     - 82.0 deg
     - 85.1 deg

The first-stage cm loop is conditionally stable. Its phase has its deepest dip near 10 kHz, where its gain is still about 40 dB, so its least clearance from -180 deg while the gain is above one matters more than its phase margin. The project holds that clearance to 30 deg over 10 mismatch samples at every corner.

Noise
-----

The input-referred noise density at tt, referred to the unloaded bridge difference with the bridge's own resistors included, is shown below with its main contributors (curves run, noise bench, .noise on the channel). The input pairs' flicker noise dominates over the whole band. Rin is the largest white contributor, and the bridge and Rf follow.

.. image:: curve_noise.png

.. list-table::
   :header-rows: 1

   * - contributor
     - 1 Hz
     - 10 Hz
     - 100 Hz
   * - total
     - 430 nV/rtHz
     - 159 nV/rtHz
     - 69.8 nV/rtHz
   * - input pairs (the stage1 devices with their gates on sump and sumn)
     - 428 nV/rtHz
     - 154 nV/rtHz
     - 55.7 nV/rtHz
   * - Rin, both halves
     - 40.7 nV/rtHz
     - 40.7 nV/rtHz
     - 40.7 nV/rtHz
   * - bridge arms
     - 9.1 nV/rtHz
     - 9.1 nV/rtHz
     - 9.1 nV/rtHz
   * - Rf, both halves
     - 4.2 nV/rtHz
     - 4.2 nV/rtHz
     - 4.2 nV/rtHz
   * - the rest
     - 10.9 nV/rtHz
     - 3.9 nV/rtHz
     - 1.4 nV/rtHz

The integrated figure from 0.5 Hz to 100 Hz is 1.18 uVrms (tt, noise bench, curves run and signoff run). The script sorts the extracted devices by their connections, because extraction renumbers them. Two fully-on nfet_g5v0d10v5 switches (xbias.xm19 and xenable.xm6) read nan in ngspice and are left out of every group and of the total, as the design-failure note "Power-down switches missing from the noise total" explains.

Wake-up
-------

After ena rises, the bias starts, both common-mode loops settle and the differential output slews to its final value. The curve shows the differential output with a 5 mV bridge signal at each corner, and the error from the final value against the 0.1% band (curves run, wakeup bench). The wake-up time to within 0.1% is 27.17 us at tt, 35.24 us at slow and 21.08 us at fast.

.. image:: curve_wakeup.png

Power-down and start-up
-----------------------

When ena falls, the enable cell asserts pd. Every bias gate is pulled to its rail, the start-up and the vocm divider are switched off, and the stage-1 outputs are pulled to avdd, which holds the stage-2 devices off. The outputs are then undriven and relax through Rf towards the bridge's common mode. The shutdown bench enters power-down from the settled channel with a 5 mV bridge signal and averages the supply current of the macro's own avdd pin in 2 us windows (datasheet run, shutdown bench). The times count from the fall of ena to the end of the last window above each level.

.. list-table::
   :header-rows: 1

   * - corner
     - active current
     - below 1 uA
     - below 100 nA
     - below 10 nA
     - leakage
     - outputs at rest
   * - tt
     - 102.3 uA
     - 2 us
     - 2 us
     - 12 us
     - 0.018 nA
     - 1.661 V, 1.663 V
   * - tt, 85 C
     - 122.4 uA
     - 2 us
     - 2 us
     - 12 us
     - 0.24 nA
     - 1.661 V, 1.663 V
   * - slow
     - 71.5 uA
     - 2 us
     - 2 us
     - 14 us
     - 0.058 nA
     - 1.511 V, 1.513 V
   * - fast
     - 154.8 uA
     - 2 us
     - 2 us
     - 12 us
     - 0.47 nA
     - 1.811 V, 1.813 V

The active current is averaged over the 10 us before ena falls, and the leakage and the rest voltages over 360 us to 400 us after it. The current is below 100 nA by the end of the first window at every corner, so the macro needs no settling time before the chip reads its power-down current. Note that a single time point of the powered-down current means nothing in these decks, because it swings by about 19 uA from one 0.1 us step to the next under the trapezoidal rule.

With ena held high while avdd ramps from 0 V to its corner value in 1 ms, the beta multiplier's reference is within 10% of its settled value when the ramp ends, at every corner (start_us = 0 at tt, slow and fast, datasheet run, startup bench). The settled supply current after the ramp is 102.5 uA at tt, 71.8 uA at slow and 155.1 uA at fast.

ena may go low for any time. The start-up senses the beta multiplier's current whenever pd is low, so the bias has no stable state at zero current while ena is high. Pulses of 20 ns and 30 ns take the output out of its 0.1% band for at most 0.89 us, and a pulse of 40 ns to 3 us wakes the channel within 35.62 us (signoff run, short_powerdown bench at tt, slow and fast, worst at slow with 3 us). Released with ena high from the beta multiplier at zero current, the bias starts within 0.19 us (signoff run, bias_restart bench). The start-up draws about 0.2 uA of the active current and none in power-down.

ADC acquisition
---------------

The ADC's sampling capacitors are modelled by the acquire bench (datasheet run). The channel is settled with a 10 mV bridge signal (1 V differential at the outputs) and the 50 Hz tone, and each output carries 0.1 pF for the ADC's input pin. At 20 us a 2 pF capacitor on each output, held at avdd/2 until then, is connected through a switch of 1 kohm, which is the order of a 3.3 V CMOS transmission gate near mid-supply. The figure is the time from the connection until the differential output, and the voltage across the capacitors, stay within 0.1% of their final value.

.. list-table::
   :header-rows: 1

   * - corner
     - output before
     - largest drop
     - output within 0.2%
     - output within 0.1%
     - capacitors within 0.1%
     - largest error after 1 us
   * - tt
     - 0.997 V
     - 0.555 V
     - 0.52 us
     - 5.98 us
     - 5.98 us
     - 1.77 mV
   * - slow
     - 1.002 V
     - 0.543 V
     - 0.45 us
     - 3.90 us
     - 3.90 us
     - 1.01 mV
   * - fast
     - 0.990 V
     - 0.567 V
     - 2.85 us
     - 5.26 us
     - 5.26 us
     - 2.18 mV

The second stage returns most of the charge within about 0.5 us at every corner. A slower tail follows, whose largest error after the first microsecond is given in the last column and which then decays. At tt and slow the tail stays inside the 0.2% band (2.0 mV), which is reached within 0.52 us, and at fast it leaves that band by 0.2 mV, which delays 0.2% to 2.85 us. An ADC that needs 0.1% must track for at least 6.0 us.

Supply rejection
----------------

One volt of ac on avdd is applied to two copies of the channel at once, one with the bridge on the same rail (as on the chip) and one with the bridge on a quiet supply (datasheet run, psrr bench). The output common mode follows vocm = avdd/2, so it moves by -6.1 dB (0.49 V/V to 0.50 V/V) at 50 Hz and 1 kHz at every corner, as intended. The differential output is set by mismatch. On the nominal sample it is -131 dB at 50 Hz and -105 dB at 1 kHz at tt with the bridge on the rail, which only reflects the symmetry of the netlist. The table gives the differential output per volt of avdd over 40 mismatch samples at each corner (datasheet run, psrr bench). Referred to the input, every figure is 40 dB lower.

.. list-table::
   :header-rows: 1

   * - corner
     - median, 50 Hz
     - largest, 50 Hz
     - median, 1 kHz
     - largest, 1 kHz
     - largest, 50 Hz, quiet bridge
   * - tt
     - -71.4 dB
     - -59.2 dB (sample 23)
     - -71.4 dB
     - -59.2 dB (sample 23)
     - -64.3 dB
   * - slow
     - -70.5 dB
     - -57.8 dB (sample 23)
     - -70.4 dB
     - -57.8 dB (sample 23)
     - -64.5 dB
   * - fast
     - -72.0 dB
     - -59.0 dB (sample 23)
     - -72.0 dB
     - -59.0 dB (sample 23)
     - -56.0 dB

The response is flat from 50 Hz to 1 kHz, so supply ripple reaches the output like a supply-dependent offset. The worst sample, -57.8 dB at slow, turns 10 mV of ripple on avdd into 13 uV at the output (0.13 uV referred to the input).

Mismatch
--------

The offset and CMRR distributions come from 40 mismatch samples at each corner (curves run, cmrr bench, the same seeds as the sign-off run). The offset is the differential output at the operating point divided by 100, so it is referred to the input. The CMRR of a sample is the least of three input common modes (avdd/2 and 100 mV either side).

.. list-table::
   :header-rows: 1

   * - corner
     - offset mean
     - offset sigma
     - offset least
     - offset largest
     - CMRR mean
     - CMRR sigma
     - CMRR least
   * - tt
     - 0.026 mV
     - 0.344 mV
     - -0.822 mV
     - 0.703 mV
     - 104.7 dB
     - 7.3 dB
     - 91.8 dB
   * - slow
     - 0.026 mV
     - 0.344 mV
     - -0.821 mV
     - 0.712 mV
     - 102.9 dB
     - 7.2 dB
     - 89.2 dB
   * - fast
     - 0.027 mV
     - 0.346 mV
     - -0.823 mV
     - 0.694 mV
     - 103.2 dB
     - 7.0 dB
     - 90.0 dB

Sigma is the sample standard deviation. The offset changes little between corners, because each sample keeps its own mismatch draw at every corner.

.. image:: curve_cmrr.png

.. image:: curve_offset.png

Temperature drift
-----------------

The drift of offset and gain comes from the transistors at typical process and 3.3 V, at -20 C, 27 C and 85 C (datasheet run, rows offset_temperature, gain_temperature, chop_offset_temperature and chop_gain_temperature of datasheet/dunlin_bridge_datasheet.toml). Each mismatch sample keeps its draw at every temperature, so the drift of a sample is its own change from -20 C to 85 C divided by 105 K. The chopped transients take minutes each, so the chopped residual offset ran 5 samples and the chopped gain the nominal devices only. ``tclsh doc/plot_chop_curves.tcl --drift`` prints the table from the runs, and ``make datasheet-runs`` ends with it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 14 26

   * - figure
     - samples
     - -20 C, mean and sigma
     - 27 C
     - 85 C
     - drift, mean and sigma, largest
   * - input offset, plain (cmrr bench)
     - 20
     - 0.009 mV, 0.348 mV
     - 0.010 mV, 0.351 mV
     - 0.012 mV, 0.355 mV
     - +0.034 uV/K, 0.13 uV/K, +0.29 uV/K (sample 10)
   * - gain at 100 Hz, plain (gain bench)
     - 20
     - 39.970 dB, 0.002 dB
     - 39.973 dB, 0.002 dB
     - 39.976 dB, 0.002 dB
     - +0.057 mdB/K, 0.007 mdB/K, +0.075 mdB/K (sample 8)
   * - residual offset of the pair averages, chopped (chop_offset bench)
     - 5
     - -0.04 uV, 9.49 uV
     - 0.00 uV, 10.32 uV
     - 0.05 uV, 11.88 uV
     - +0.8 nV/K, 23 nV/K, -35 nV/K (sample 5)
   * - gain from the pair averages, chopped (chop_gain bench)
     - nominal
     - 39.970 dB
     - 39.973 dB
     - 39.976 dB
     - +0.054 mdB/K

The plain offset of a sample moves by at most 31 uV over the range, about a tenth of the offset's sigma. The three chopped samples with the largest residuals keep their sign and grow by 25% to 27% from -20 C to 85 C, so the residual's sigma over these 5 samples passes the chopped row's 10 uV at 27 C and 85 C. The gain changes by about 6 mdB over the range in both variants.

Real-number model
-----------------

model/dunlin_bridge.sv is a real-number SystemVerilog model of the channel for Icarus Verilog, with the macro's ports (avdd, avss, inp, inn, outp and outn as real, ena as logic) and the phases of the chopped variant (phase_a and phase_b as logic, used when CHOPPED is 1). The model bench measures its parameters on the transistors at each corner and runs it there, so the model that a chip's verification uses should take the parameters of the corner that it runs at. The document "Real-number model" gives its equations and parameters. The table gives the model's figures against the transistors' at each corner from the model bench of the sign-off run, which runs the same command as ``signoff sim signoff/dunlin_bridge.toml model --corner tt,slow,fast``. The transistors' THD is the thd bench's in the sign-off run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, model / transistors
     - slow
     - fast
   * - gain at 100 Hz
     - 39.974 / 39.974 dB
     - 40.015 / 40.015 dB
     - 39.912 / 39.912 dB
   * - bandwidth
     - 38.60 / 39.39 kHz
     - 30.40 / 30.62 kHz
     - 50.18 / 51.84 kHz
   * - noise, 0.5 Hz to 100 Hz
     - 1.21 / 1.18 uVrms
     - 1.14 / 1.12 uVrms
     - 1.29 / 1.26 uVrms
   * - wake-up to 0.1%
     - 28.17 / 27.17 us
     - 35.99 / 35.24 us
     - 21.85 / 21.08 us
   * - THD at 100 Hz, 10 mV peak
     - -87.89 / -88.39 dB
     - -86.97 / -91.01 dB
     - -86.74 / -79.66 dB

The model carries the first stage's offset (VOS1), the channel's static nonlinearity fitted to a dc sweep of the transistors at the corner, and its output limit. It has no slewing and no common-mode loop settling. Its THD follows the transistors' within 0.5 dB at tt only. At slow and fast the transistors' distortion at 100 Hz has a part that the dc sweep and the loop gain do not give, so the model's THD is printed and held to no row. Over a bridge imbalance of -15 mV to +15 mV the model's gain is 99.681 V/V with a largest deviation from the line of 6.36e-3% of full scale, the channel's compression at the ends (``make linearity``, tt parameters of the model run). A seeded 524 s noise record gives 1.1855 uVrms from 0.5 Hz to 100 Hz against 1.1737 uVrms from the integral of the density (``make noise-record``, same parameters).

At the nominal corners the channel is symmetric, so the model's CMRR is unbounded there. The model_sample run (``signoff sim signoff/dunlin_bridge.toml model_sample --corner tt,slow,fast --samples 2``, the bench of rows model_sample_offset and model_sample_cmrr in the sign-off configuration) measures the parameters on each of two fixed mismatch samples and compares the model with the transistors on the same sample.

.. list-table::
   :header-rows: 1

   * - corner, sample
     - VOS1
     - offset at the input, model / transistors
     - CMRR, model / transistors
   * - tt, 1
     - 126.3 uV
     - 127.144 / 127.143 uV
     - 99.90 / 100.04 dB
   * - tt, 2
     - 27.8 uV
     - 27.975 / 27.974 uV
     - 118.90 / 117.47 dB
   * - slow, 1
     - 123.0 uV
     - 124.390 / 124.389 uV
     - 102.55 / 102.75 dB
   * - slow, 2
     - 33.5 uV
     - 33.870 / 33.871 uV
     - 108.05 / 107.64 dB
   * - fast, 1
     - 133.6 uV
     - 133.625 / 133.625 uV
     - 93.54 / 93.61 dB
   * - fast, 2
     - 20.7 uV
     - 20.881 / 20.877 uV
     - 113.34 / 114.33 dB

The offsets agree within 0.0044 uV (row model_sample_offset, at most 1 uV). The CMRR agrees within 0.41 dB below 110 dB, and differs by 1.43 dB on sample 2 at tt, which misses row model_sample_cmrr (within 1 dB), and by 1.00 dB on sample 2 at fast.

Layout
------

stage1 covers 39414 um2 and rfb 56316 um2, as reported by the whole runs ``signoff run signoff/stage1.toml`` and ``signoff run signoff/rfb.toml``, which were not repeated for this datasheet because the layouts have not changed. Both cells pass DRC (the KLayout deck and Magic) and LVS in those runs. The pictures are made from the built GDS by doc/plot_layout.py (``make plots``), and the documents "Stage 1 layout" and "Feedback network layout (rfb)" describe the floorplans.

.. image:: stage1_layout.png

.. image:: rfb_layout.png

Chopped variant
---------------

dunlin_bridge_chop is the same channel with its first stage chopped, for chips that need microvolt offset and no flicker noise at the bridge's frequencies. An input chopper between the summing nodes and the first stage's gates and an output chopper between the first stage's outputs and the second stage's gates pass straight in phase A and cross in phase B. The first stage's offset then reaches the output as a square wave at f_chop, which the ADC removes by averaging each A half with the B half that follows it. The logic (chop_ctrl) runs on the chip's 1.8 V digital supply, and two level shifters take its phases to avdd. The dunlin_bridge architecture, section Chopped variant, describes the blocks.

::

 inp --Rin--(sump)--[chop in]--(g1p/g1n)-- stage1 --(o1p/o1n)--[chop out]--(g2p/g2n)-- stage2 --+--> outp/outn
             |                                          |                                       |
             |                                o1cap (5 pF + 50 kohm to avdd)                    |
             +-----------------------------Rf || Cf (rfb)---------------------------------------+
 clk --> chop_ctrl (dvdd) --> lshift x2 (pd holds phase A) --> both choppers

Modes
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - mode
     - inputs
     - behaviour
   * - chopped
     - ena and chop_en high, clk running
     - The phases alternate every N clock cycles, each half beginning with one dead cycle. chop_phase is high for the whole B half. The ADC's pair averages carry the channel's gain with a residual offset of microvolts.
   * - unchopped
     - ena high, chop_en low
     - Phase A is held, and the channel behaves as the plain macro, with its offset and flicker noise.
   * - powered down
     - ena low
     - Every current path is open, the outputs are undriven, pd holds the choppers in phase A and chop_ctrl stops its divider's clock.

ena, chop_en and rst_n may change at any time relative to clk. chop_ctrl takes ena and chop_en through two flip-flops each, so a change takes effect at the second or third rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - change
     - what follows
   * - ena rises (powered down to chopped)
     - The macro wakes in phase A, which it already holds. The first A half ends at the first rise of chop_phase, N + 1 to N + 2 cycles after ena rises, and the first A and B pair is valid (section Wake-up and the first pair).
   * - chop_en falls (chopped to unchopped)
     - Phase A is held from the third rising edge of clk. A B half in progress ends early through its dead cycle, and its pair must be dropped (section Cut half-periods). clk must run for three cycles after chop_en falls.
   * - chop_en rises (unchopped to chopped)
     - The A half in progress runs N more cycles from the second or third rising edge and chopping resumes. The logic bench's restart check covers this change in the logic, and no analog run covers it yet.
   * - ena falls (to powered down)
     - pd forces phase A at once, whatever the logic holds, and the supply current falls below 100 nA within 2 us (shutdown bench of the plain macro). Data converted after ena falls is not valid.

Pins
~~~~

The subcircuit is ``.subckt dunlin_bridge_chop avdd avss dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase`` (netlist/dunlin_bridge_chop.spice).

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 58

   * - pin
     - type
     - domain
     - range
   * - avdd
     - supply
     - analog
     - 3.0 V to 3.6 V, also the bridge's excitation
   * - dvdd
     - supply
     - digital
     - 1.62 V to 1.98 V, feeds chop_ctrl only
   * - avss
     - ground
     - both
     - 0 V
   * - inp, inn
     - analog input
     - avdd
     - bridge outputs, common mode avdd/2 with the 100 mV peak, 50 Hz tone
   * - outp, outn
     - analog output
     - avdd
     - common mode avdd/2, 2 pF load each
   * - ena
     - logic input
     - dvdd
     - 0 V or dvdd, high enables. The enable cell and chop_ctrl both read it.
   * - clk
     - logic input
     - dvdd
     - 1.9 MHz to 2.1 MHz with div = 1 (section Clock settings)
   * - rst_n
     - logic input
     - dvdd
     - low resets chop_ctrl asynchronously, released through two flip-flops
   * - chop_en
     - logic input
     - dvdd
     - high chops, low holds phase A
   * - div0, div1
     - logic input
     - dvdd
     - static, div0 high and div1 low (div = 1)
   * - chop_phase
     - logic output
     - dvdd
     - high for the whole B half, driven through about 1 kohm

The logic inputs switch at dvdd/2 and have no pull-up or pull-down.

Supply sequencing
~~~~~~~~~~~~~~~~~

ena belongs to the dvdd domain. avdd and dvdd may rise in either order while ena is low, and the macro is then powered down with its choppers in phase A. rst_n must be low while dvdd rises and is released once clk runs, because chop_ctrl's flip-flops power up in no defined state. ena may rise after that release, and it must fall before dvdd does. The runs release rst_n 2.25 cycles and ena 20.25 cycles after clk starts.

If the sequence is broken, the macro still comes to a defined state. With dvdd at 0 V and ena high, a keeper in each shifter takes the choppers to phase A at no static current, and the macro runs unchopped at its normal current (rows chop_dvdd_off_phase, chop_dvdd_off_idd and chop_dvdd_off_excess below). A shifter that holds phase B when dvdd falls with ena high keeps phase B, still unchopped at the normal current, until ena next falls.

Clock settings
~~~~~~~~~~~~~~

f_chop = f_clk / (2 N), where N is the count that div[1:0] selects in chop_ctrl. A setting is offered only with its runs, and today that is div = 1 alone.

.. list-table::
   :header-rows: 1

   * - div[1:0]
     - N
     - clk
     - f_chop
     - half-period
     - runs
   * - 1
     - 93
     - 1.9 MHz to 2.1 MHz
     - 10.22 kHz to 11.29 kHz
     - 48.9 us to 44.3 us
     - table below

chop_ctrl also holds N = 46, 186 and 372 for div = 0, 2 and 3, meant for clocks near 1 MHz, 4 MHz and 8 MHz, but no run covers them and they are not offered.

The runs of div = 1 cover the clock range at its ends. The benches take the clock from the parameter fclk (2 MHz unless a row or the command sets it) and print it as clock_mhz.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 30 20

   * - bench
     - corners
     - clk
     - worst figure
     - run
   * - chop_gain
     - tt, slow, fast
     - 2 MHz
     - 39.91 dB to 40.02 dB (fast, slow)
     - signoff
   * - chop_gain
     - tt, slow, fast
     - 1.9 MHz, 2.1 MHz
     - 39.91 dB to 40.02 dB (fast, slow) at both
     - ``signoff sim signoff/dunlin_bridge.toml chop_gain --corner tt,slow,fast --at fclk=1.9e6,2.1e6``
   * - chop_offset
     - tt, slow, fast, 10 samples each
     - 2 MHz, 2.1 MHz
     - offset sigma 10.46 uV (fast, missed), square wave settled in 28.45 us at 2 MHz and 28.20 us at 2.1 MHz (slow, sample 6)
     - signoff
   * - chop_offset
     - tt, slow, fast, 10 samples each
     - 1.9 MHz
     - offset sigma 10.46 uV (fast, missed), square wave settled in 28.69 us (slow, sample 6)
     - ``signoff sim signoff/dunlin_bridge.toml chop_offset --corner tt,slow,fast --at fclk=1.9e6`` at commit 9f051e3
   * - chop_wakeup
     - tt, slow, fast, 10 samples each
     - 1.9 MHz, 2 MHz, 2.1 MHz
     - 98.82 us, 93.88 us and 89.41 us, every corner and sample
     - signoff
   * - chop_noise
     - tt
     - 1.9 MHz, 2 MHz
     - 0.713 uVrms and 0.706 uVrms as the ADC's quarter windows see them (estimates)
     - signoff

Timing
~~~~~~

Every half-period is N cycles of clk and begins with one dead cycle, in which phase_a and phase_b are both low. chop_phase changes at the rising edge that starts the dead cycle. The ADC converts over the last quarter of each half, from 0.75 N cycles after chop_phase's edge to the next edge, and averages each A half with the B half that follows it. The window opens 0.75 N - 1 cycles after the new phase turns on, 34.4 us at 2 MHz and 32.7 us at 2.1 MHz. The diagram counts rising edges of clk from the start of an A half. The phases are drawn at the logic's output, and the level shifters add a few ns, with each phase turning on about 3 ns after the other has turned off.

::

  rising edge of clk  0    1                0.75N   N    N+1               1.75N   2N   2N+1
                      :    :                :       :    :                 :       :    :
  phase_a        __________-------------------------____________________________________--------
  phase_b        -----___________________________________--------------------------_____________
  chop_phase     -----______________________________-------------------------------_____________
  ADC window     ___________________________========_______________________========_____________
                      <----- A half, N cycles -----><------ B half, N cycles ----->


Wake-up and the first pair
~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro is in phase A while powered down, and the first half after ena rises is phase A. It ends at the first rise of chop_phase, N + 1 to N + 2 cycles after ena, the part cycle coming from the synchronisers. The first A and B pair therefore ends 2 N + 1 to 2 N + 2 cycles after ena rises, 98.4 us to 98.9 us at 1.9 MHz, 93.5 us to 94.0 us at 2 MHz and 89.0 us to 89.5 us at 2.1 MHz. In every run that pair is already within 0.1% of the settled pair, so the first pair after wake-up is valid and the chip needs to drop none. The margin is least at slow and 2.1 MHz, where the first phase A settles within 0.1% 33.80 us after ena rises (chop_wakeup.phase_settle_us, worst of 10 samples in the sign-off run) and its window opens 33.7 us to 34.2 us after ena rises. The ADC needs a count of its own to find the first A window, because no edge of chop_phase marks the start of that half.

Cut half-periods
~~~~~~~~~~~~~~~~

When chop_en falls in phase B, the second rising edge of clk after the fall starts a dead cycle and the third turns phase A on, so that B half is cut short. chop_phase falls early, at the start of that dead cycle, and this early fall is the only mark of the cut (the logic bench's cut_half check). The pair that the cut half closes is not a valid measurement, because its B window is cut or missing and the output has not settled to its B level, so the ADC must drop any pair whose chop_phase-high half is shorter than N cycles. A fall that chop_ctrl sees in the dead cycle ahead of a B half leaves chop_phase high for that one cycle, a cut half with no phase B in it, which the same rule drops. A fall of chop_en in phase A cuts no B half, and the conversions that follow are unchopped. ena falling powers the macro down, and no pair converted after it is valid.

Results of the chopped variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row below is a row of the project's own in signoff/dunlin_bridge.toml, at the budgets of the dunlin_bridge architecture, section Budgets of the chopped variant, and every figure comes from the sign-off run. The source is called extracted as for the plain macro. stage1 and rfb are extracted from their layouts, and chopper, lshift, o1cap, enable, bias and stage2 are simulated from their schematics with estimated wire loads, those of the chopped top level included. In every transient chop_ctrl runs as RTL in Icarus through d_cosim. The ac and noise benches cannot clock the logic, so they hold its four outputs static, once in each phase (and in the dead state for the loops), and take the chopped figure from the states. The clock is 2 MHz unless the row names another, and rows with mismatch ran 10 samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 18 26 14 12 14 16

   * - row
     - figure
     - limit
     - worst
     - where
     - source
   * - chop_gain
     - gain from the pair averages, +5 mV then -5 mV
     - 39.7 dB to 40.3 dB
     - 39.91 dB to 40.02 dB
     - fast, slow (39.97 dB at tt)
     - extracted
   * - chop_offset
     - residual offset of the pair averages, sigma of 10 samples
     - at most 10 uV
     - 10.46 uV (missed)
     - fast (8.31 uV at tt)
     - extracted
   * - chop_step_settle
     - square wave settled within 0.5 mV after each phase change
     - at most 34.3 us
     - 28.45 us
     - slow, sample 6
     - extracted
   * - chop_step_settle_2m1
     - the same with clk at 2.1 MHz
     - at most 32.7 us
     - 28.20 us
     - slow, sample 6
     - extracted
   * - chop_cmrr
     - CMRR at 50 Hz, mean of phases A and B, least of 10 samples and three input common modes
     - at least 90 dB
     - 93.16 dB
     - fast, sample 2
     - extracted, phases held
   * - chop_noise
     - noise 0.5 Hz to 100 Hz, continuous-time (estimate)
     - at most 0.45 uVrms
     - 0.432 uVrms
     - tt
     - extracted, phases held
   * - chop_noise_adc
     - the same as the ADC's quarter windows see it (estimate)
     - at most 0.75 uVrms
     - 0.706 uVrms
     - tt
     - extracted, phases held
   * - chop_noise_adc_1m9
     - the same with clk at 1.9 MHz (estimate)
     - at most 0.75 uVrms
     - 0.713 uVrms
     - tt
     - extracted, phases held
   * - chop_wakeup
     - from ena's release to the first pair within 0.1% of the final pair, 5 mV input
     - at most 100 us
     - 93.88 us
     - every corner and sample
     - extracted
   * - chop_wakeup_1m9
     - the same with clk at 1.9 MHz
     - at most 100 us
     - 98.82 us
     - every corner and sample
     - extracted
   * - chop_wakeup_2m1
     - the same with clk at 2.1 MHz
     - at most 100 us
     - 89.41 us
     - every corner and sample
     - extracted
   * - chop_idd_active
     - avdd current while chopping
     - at most 120 uA
     - 102.38 uA
     - tt, 27 C
     - extracted
   * - chop_idd_pd
     - avdd current powered down, clock running
     - at most 100 nA
     - 1.51 nA
     - tt, 85 C (0.32 nA at 27 C)
     - extracted
   * - chop_stability_dm
     - phase margin, differential loop, worse of phases A and B
     - at least 45 deg
     - 133.1 deg
     - fast
     - extracted, phases held
   * - chop_stability_cm1
     - phase margin, first-stage cm loop, worst of phases A and B and the dead cycle
     - at least 45 deg
     - 54.0 deg
     - fast, dead cycle
     - extracted, phases held
   * - chop_stability_cm2
     - phase margin, second-stage cm loop, worst of the three
     - at least 45 deg
     - 93.8 deg
     - slow
     - extracted, phases held
   * - chop_stability_cm1_clearance
     - first-stage cm loop's clearance from -180 deg, worst of the three
     - at least 30 deg
     - 43.5 deg
     - slow
     - extracted, phases held
   * - chop_stop_o1_cm
     - stage-1 outputs' common mode with clk stopped 20 us in a dead cycle
     - at most 50 mV
     - 0.95 mV
     - tt
     - extracted
   * - lshift_gap
     - gap between the phases at avdd levels through the dead cycle
     - at least 250 ns
     - 503.06 ns
     - fast
     - extracted
   * - lshift_break
     - gap where both phases change on one edge
     - at least 1 ns
     - 3.06 ns
     - fast
     - extracted
   * - chop_pd_phase
     - phases while powered down, latches started in phase B
     - at most 50 mV from phase A
     - 0.0003 mV
     - fast
     - extracted
   * - chop_dvdd_off_phase
     - phases with dvdd at 0 V and ena high, latches started at mid-rail
     - at most 50 mV from phase A
     - 0.0003 mV
     - fast
     - extracted
   * - chop_dvdd_off_idd
     - avdd current in that state
     - at most 120 uA
     - 102.36 uA
     - tt, 27 C
     - extracted
   * - chop_dvdd_off_excess
     - the shifters' share of it
     - at most 1 uA
     - 0.0124 uA
     - slow
     - extracted
   * - chopper_ron
     - input chopper's on-resistance, both ends at 1.6 V
     - at most 1.5 kohm
     - 0.611 kohm
     - slow
     - schematic (enable, lshift, chopper)
   * - chopper_isolation
     - share of a path's current through the other phase's switch
     - at most 0.1%
     - 0.0005%
     - fast
     - schematic (enable, lshift, chopper)

The residual offset reads 8.31 uV at tt and 7.71 uV at slow, and misses its 10 uV at fast. It is set by the mismatch of stage 2, which the choppers do not enclose, divided by the first stage's gain (design-failure note "Chopped residual offset set by stage 2"), and the row stands in signoff/pending. Every wake-up row gives the same figure in every sample at every corner, because the first pair after the release is already within 0.1% of the final one. With the output near 0.5 V, every half of chop_gain settles within 0.5 mV of its window's mean in at most 16.45 us (slow, printed as chop_gain.step_settle_us and not judged), because the glitch that the dead cycle leaves grows with the output. The first pair after a 20 us stop of clk in a dead cycle lies within 0.001 uV of the pair before it, referred to the input (chop_stop.pair_error_uv, printed). The shifters' one-edge gap is 2.79 ns at slow transistors, -20 C, avdd 3.6 V and dvdd 1.62 V (``signoff sim crossings/dunlin_bridge_crossings.toml lshift --corner slow_cold_high``, with o1cap and the present chop_ctrl in place). The chopped variant has not yet run at the other crossings of the specification's ranges, and chopper, lshift and o1cap are not drawn yet (signoff/pending).

Noise and the ADC's sampling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so every chopped noise figure is an estimate from .noise with the phases held (chop_noise bench). benches/measure.tcl moves the first stage's density to the odd multiples of f_chop, where chopping brings it from, and folds into the band the aliases that the ADC's sampling brings. The continuous-time figure is what an ideal pair average over whole halves would see. The ADC's quarter window passes the even multiples of f_chop with a sinc weight, and one sample per half folds them whole.

The figures are from the sign-off run at tt, from the chop_noise bench at 2 MHz and at 1.9 MHz, where f_chop is lowest and the band folds most.

.. list-table::
   :header-rows: 1

   * - way of sampling
     - 2 MHz
     - 1.9 MHz
     - limit
   * - continuous-time, pair average over whole halves
     - 0.432 uVrms
     - 0.432 uVrms
     - at most 0.45 uVrms
   * - the ADC's quarter window in each half, pair-averaged
     - 0.706 uVrms
     - 0.713 uVrms
     - at most 0.75 uVrms
   * - one sample per half, pair-averaged
     - 0.976 uVrms
     - 1.001 uVrms
     - none
   * - phase A held (unchopped), for comparison
     - 1.184 uVrms
     - 1.184 uVrms
     - 3 uVrms (plain macro)

The first stage's density, moved to the odd multiples of f_chop, adds 10.24 nV/rtHz at 2 MHz and 10.33 nV/rtHz at 1.9 MHz to the band. None of the input chopper's switches reads nan in .noise, so the hand term for them is 0 in both phases. An ADC that samples once per half should expect the one-sample figure.

Curves of the chopped variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The curves are made by ``tclsh doc/plot_chop_curves.tcl`` (part of ``make curves``). The wake-up curve shows the differential output of two mismatch samples at tt with a 5 mV bridge signal and clk at 2 MHz (curves run, chop_wakeup bench), with the square wave that each sample's first-stage offset leaves, and below it every pair average against the last one. The first pair ends 93.88 us after ena rises and lies within 0.003% of the last in both samples.

.. image:: curve_chop_wakeup.png

The noise curve shows the input-referred density at tt with each phase held, where the first stage's flicker noise dominates, and the same density with the first stage's share replaced by its chopped value, from ``chop_noise`` in the curves run. The two phases give the same densities to within the line width.

.. image:: curve_chop_noise.png

The histograms show the residual offset of the pair averages in 5 mismatch samples at tt and at -20 C, 27 C and 85 C (datasheet run, chop_offset bench, section Temperature drift). The sign-off run's 10 samples at each corner are summarised in section Results of the chopped variant.

.. image:: curve_chop_offset.png

Real-number model in chopped mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CHOPPED set to 1 the model follows phase_a and phase_b as the choppers see them. The first stage's offset (VOS1) and noise enter with the sign of the phase, so the output carries the offset's square wave, settling with the channel's own dynamics, while the signal keeps its sign. With both phases low both choppers are open, and the model holds its stage states and outputs. With ena low it takes phase A whatever the phases are, as pd does to the level shifters, and it stops on both phases high or an unknown phase. The parameters, VOS1 among them, come from the model bench at the corner, and on a mismatch sample from the model_sample bench (section Real-number model). The document "Real-number model" gives the details and what the model leaves out of the dead cycle.

The logic bench runs chop_ctrl in front of three copies of the model at the tt parameters with VOS1 of 100 uV and 2 mV on the bridge: chopped with the offset, chopped without it, and unchopped with it. Each pair average, taken over the last quarter of each half as the ADC takes it, lies within 0.5 uV at the input of the offset-free copy's (row logic_bench, figure pair_error_uv, which reads 0 in the logic run), and each half carries the unchopped copy's offset response with the sign of its phase within 2%. The model is linear in its offset, so the pairs cancel exactly in it. The residual offset of the transistors, set by the mismatch of stage 2, is in section Results of the chopped variant.

Logic
~~~~~

chop_ctrl is synthesised from rtl/chop_ctrl.sv onto sky130_fd_sc_hd cells on dvdd. The document "Chopper logic" describes the block, its two benches and the flow script. The figures below come from the logic run (``signoff sim signoff/dunlin_bridge.toml logic``) and the flow run (``signoff sim signoff/dunlin_bridge.toml flow``), which run the same commands as the sign-off run's benches logic and flow.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - conditions
   * - logic_bench, failed checks of the self-checking bench
     - 0
     - 0
     - Icarus, phases and sequences at 2 MHz, and the model at the tt parameters
   * - logic_reset, outputs unknown after reset
     - 0
     - 0
     - Icarus, on the RTL and on the flow's synthesised netlist
   * - flow_setup, worst setup slack
     - at least 0 ns
     - 19.37 ns
     - slow Liberty corner (ss, 100 C, 1.60 V), clk at 2.1 MHz, 5% derate, set by the 20 ns bound on the asynchronous div input (233.96 ns between registers)
   * - flow_hold, worst hold slack
     - at least 0 ns
     - 0.11 ns
     - fast Liberty corner (ff, -40 C, 1.95 V), 5% derate
   * - flow_route, violations after detailed routing
     - 0
     - 0
     - the stock OpenROAD flow for sky130hd, CORNERS = slow fast
   * - dvdd_power
     - at most 9 uW
     - 5.23 uW
     - routed block at the tt Liberty corner (25 C, 1.8 V), clk at 2 MHz, chopping with div = 1, activity from a record of the routed netlist

The clock tree takes about 60% of the dvdd power. While ena or chop_en is low the block stops its divider's clock with the kit's clock-gate cell, so its dvdd power is then that of the synchronisers alone.

The logic bench checks, among others, that the phases never overlap, that every change of phase has exactly one dead cycle, that every half-period is N cycles for each div, and that chop_phase falls with phase_b on a cut half. It drives reset in phase B, ena and chop_en falling and rising at every count of a pair, div changing at every count, clk stopped three edges after a fall and inside a dead cycle, and the idle state with the clock gated.

Curves
------

The curves are PNG files in doc/, made by ``make curves``, which runs ``tclsh doc/plot_curves.tcl`` for the plain macro and ``tclsh doc/plot_chop_curves.tcl`` for the chopped variant. Both run their simulations through ``signoff sim`` into build/curves/ and plot them with gnuplot, which is installed from the Debian packages (gnuplot-nox) when it is missing. The chopped offset histogram reads the samples of the datasheet run, so ``make datasheet-runs`` must come first. ``--reuse`` plots the runs already in build/ again. The scripts' own measurements (the noise grouping and the chopped density, the statistics, the loop phase, the release time, the pair errors and the drift) are tested by tests/curves_test.tcl and tests/chop_curves_test.tcl, which ``make test`` runs.
