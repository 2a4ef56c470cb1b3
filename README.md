# dunlin_bridge

dunlin_bridge is the bridge-sensor front end of a resistive pressure-sensor chip, built as a SKY130 hard macro from the kit's 5 V devices. It amplifies the millivolt signal of a 5 kohm bridge by 40 dB with a fully differential two-stage amplifier inside a resistive loop, and drives the 2 pF sampling capacitors of the chip's ADC. It runs from the 3.3 V analog supply (3.0 V to 3.6 V) over -20 C to 85 C. The chip duty-cycles it through the enable pin, and it wakes from power-down in well under 100 us. A chopped variant, dunlin_bridge_chop, chops the first stage for microvolt offset, with its logic on the chip's 1.8 V digital supply.

The first stage is a current-reuse OTA. Its NMOS and PMOS input pairs share their gates and one 30 uA bias current, so each side's transconductance is the sum of both pairs and no load devices are needed. Its common-mode feedback (CMFB1) acts on a small controlled part of the PMOS tail, and its reference is a replica of the second-stage PMOS, which sets the second stage's current by mirroring. The second stage is a PMOS common-source Miller stage with its own resistive-sense common-mode feedback (CMFB2). Rin, Rf and Cf of both halves are built from one res_high_po unit.

```
             +--------------------- Rf || Cf (rfb) ----------------------+
             |                                                           |
 inp --Rin--(sump)--+                                                    |
                    | stage1: current-reuse OTA --o1p/o1n-- stage2 ------+--> outp
 inn --Rin--(sumn)--+  CMFB1 on the PMOS tail      PMOS CS, Cc, CMFB2 ---+--> outn
             |                                                           |
             +--------------------- Rf || Cf (rfb) ----------------------+

 ena --> enable (level shifter) --> pd, pd_b --> every block
         bias (beta multiplier, start-up, vocm = avdd/2) --> stage1, stage2
```

The outputs are crossed, so outp - outn = +100 (inp - inn), with the gain referred to the bridge's unloaded differential voltage.

## Ports

| port | direction | description |
|---|---|---|
| avdd | supply | 3.0 V to 3.6 V |
| avss | ground | |
| ena | input | high enables, low powers down; 1.8 V or 3.3 V logic |
| inp, inn | input | bridge outputs, common mode avdd/2 |
| outp, outn | output | differential output, common mode avdd/2, 2 pF each |

The subcircuit is `.subckt dunlin_bridge avdd avss ena inp inn outp outn`. In power-down the outputs are not driven and rest near the bridge's common mode through Rf.

## Layout

The first stage with CMFB1 (stage1) and the feedback network (rfb) are drawn in Magic by one Tcl script each in layout/, from the kit's own device generators. The input pairs and the CMFB1 sense quad are interdigitated in common-centroid order with dummy fingers, and the Rin and Rf units of both halves are interleaved in one row with dummies at both ends. doc/stage1_layout.rst and doc/rfb_layout.rst describe both cells, and the pictures doc/stage1_layout.png and doc/rfb_layout.png are made from the built GDS by doc/plot_layout.py (`make plots`).

| cell | area | wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| stage1 | 39414 um2 | 2039 fF | clean (KLayout deck and Magic) | match |
| rfb | 56316 um2 | 798 fF | clean (KLayout deck and Magic) | match |

Each drawn cell has a configuration of its own (signoff/stage1.toml, signoff/rfb.toml) with one row on that block, and both end SIGNOFF PASS in `signoff run signoff/stage1.toml` and `signoff run signoff/rfb.toml`. The planted layout fault tests/faults/stage1_finger_swap.patch wires one finger of M1 into the M2 half, and stage1's LVS refuses it.

## Results

Every figure below comes from the sign-off run `signoff run signoff/dunlin_bridge.toml` at commit 9f051e3, in which stage1 and rfb are extracted from their layouts (capacitance only) and enable, bias and stage2 are simulated as netlisted from cells/ with estimated wire loads in the top level. That source is called "extracted" below. Where a row covers several corners or mismatch samples, the worst value is given with the place where it occurred. The model row compares the real-number model, whose parameters the model bench measures on the same extracted blocks at each corner, with the transistors. doc/datasheet.rst gives the same rows with their typical figures, the curves and the datasheet's own runs for both variants, and doc/architecture.rst describes the design.

| row | limit | figure | where | source |
|---|---|---|---|---|
| CMRR at 50 Hz, least of 40 samples and three input common modes | at least 75 dB | 89.18 dB | slow, sample 23 | extracted |
| CMRR stretch | at least 90 dB | 89.18 dB (missed) | slow, sample 23 | extracted |
| offset sigma (stretch) | at most 0.5 mV | 0.344 mV | tt, 40 samples | extracted |
| gain at 100 Hz | 39.7 dB to 40.3 dB | 39.91 dB to 40.02 dB | fast, slow | extracted |
| THD at 100 Hz, 10 mV peak | at most -60 dB | -79.66 dB | fast | extracted |
| noise, 0.5 Hz to 100 Hz | at most 3 uVrms | 1.18 uVrms | tt | extracted |
| wake-up to 0.1% | at most 100 us | 35.24 us | slow | extracted |
| supply current, active | at most 120 uA | 102.4 uA | tt, 27 C | extracted |
| supply current, powered down | at most 100 nA | 0.32 nA | tt, 85 C | extracted |
| channel gain, +10 mV and -10 mV | 39.7 dB to 40.3 dB | 39.91 dB to 40.01 dB | fast, slow | extracted |
| duty-cycle settling error | at most 0.1% | 0.0003% | tt | extracted |
| phase margin, differential loop | at least 45 deg | 132.4 deg | fast | extracted |
| phase margin, first-stage cm loop | at least 45 deg | 118.3 deg | slow | extracted |
| phase margin, second-stage cm loop | at least 45 deg | 97.0 deg | slow | extracted |
| start-up after a 1 ms ramp | at most 100 us | 0 us | every corner | extracted |
| model against transistors, gain at 100 Hz | at most 0.2 dB | 0.0001 dB | fast (model run) | model against extracted |

Rows of the project's own:

| row | limit | figure | where | source |
|---|---|---|---|---|
| first-stage headroom | at least 50 mV | 170 mV | slow, PMOS fixed tail | stage1 schematic, the rest extracted |
| first-stage cm loop, least clearance from -180 degrees while its gain is above one, 10 samples | at least 30 deg | 36.2 deg | slow, sample 9 | extracted |
| recovery from a 30 mV overload stepped to 5 mV, 10 samples | at most 100 us | 47.15 us | slow, sample 1 | extracted |
| outputs inside the rails through power-down | at least 0 mV | 1193 mV | slow | extracted |
| the same at tt, 85 C | at least 0 mV | 1285 mV | tt, 85 C | extracted |
| wake-up after ena is low for 20 ns to 3 us, given only with the supply current back at its settled value | at most 100 us | 35.62 us | slow, 3 us low | extracted |
| bias start with ena high from the beta multiplier at zero current | at most 100 us | 0.19 us | slow | extracted |
| stage1: first-stage gain at 100 Hz, in the channel (signoff/stage1.toml) | at least 54 dB | 54.75 dB | fast | stage1 extracted, the rest schematic |
| rfb: gain set by the network with the bridge (signoff/rfb.toml) | 39.85 dB to 40.15 dB | 39.95 dB to 40.04 dB | fast, slow | rfb extracted |
| model's own gain at 100 Hz | 39.7 dB to 40.3 dB | 39.91 dB to 40.02 dB | fast, slow | model, parameters from extracted |
| model's own wake-up to 0.1% | at most 100 us | 35.99 us | slow | model, parameters from extracted |

The two model rows were judged with `signoff sim signoff/dunlin_bridge.toml model` at tt, slow and fast, which gives the same figures as the model bench of the sign-off run. The idd bench gives the active current only when the voltage across the resistor of the bias cell's beta multiplier is above 20 mV and the current above 40 uA, so a macro whose bias never started gives no figure. The planted fault tests/faults/bias_unit_ratio.patch makes the multiplier's mirror ratio 1:1, which leaves the bias off, and the idd_active row fails.

The closed-loop bandwidth, printed by the gain bench, is 39.39 kHz at tt, 30.62 kHz at slow and 51.84 kHz at fast in the same run, inside the 35 kHz to 50 kHz at typical that the dunlin_bridge architecture sets in its section Signal path, and 40.99 kHz at tt without the coupling that Magic counts across each Cf (feedback network layout, section Feedback capacitor). Cf is 17.7 um by 17.7 um, so that the chopped variant's square wave settles before the ADC's window opens at 2.1 MHz. The headroom is read on the stage1 schematic because the extracted netlist renames its devices, and a capacitance-only extraction leaves the operating point unchanged.

The bias cell's start-up has no stable state at zero current while ena is high, so a power-down of any width wakes the channel. Pulses of 20 ns and 30 ns take the output out of its 0.1% band for at most 0.89 us, and every longer pulse wakes the channel within the figure above. The run ends SIGNOFF OPEN. Every locked row is met at every corner, and the twelve planted faults of the configuration are caught. Two rows of the project's own are missed, the chopped variant's residual offset and the model's CMRR on one mismatch sample (sections Chopped variant and Model). They stand in signoff/pending, which CI prints, with the stretch CMRR row, which gates nothing, and the figures that miss the dunlin_bridge architecture's budgets. ngspice draws each device's mismatch in netlist order, so a change in the number of devices of a leaf gives every later device a new draw, and the mismatch figures of this run differ from those of runs before commit 9f051e3.

## Chopped variant

dunlin_bridge_chop is the same channel with its first stage chopped, for chips that need microvolt offset and no flicker noise at the bridge's frequencies. The input chopper sits between the summing nodes and the gates of the first stage, and the output chopper between the first stage's outputs and the second stage's gates. Both are one cell (chopper), four transmission gates of 20/0.5 devices, driven by the same two non-overlapping phases. They pass straight in phase A and cross in phase B, so the loop keeps its polarity in both phases. CMFB1 senses the first stage's outputs ahead of the output chopper, so its loop stays closed through the dead cycle, when the open output chopper takes Cc off the stage-1 outputs. A leaf of its own, o1cap, then holds that loop stable with 5 pF in series with 50 kohm from each stage-1 output to avdd. The plain macro is unchanged apart from Cf, which both share.

```
 inp --Rin--(sump)--[chop in]--(g1p/g1n)-- stage1 --(o1p/o1n)--[chop out]--(g2p/g2n)-- stage2 --+--> outp/outn
             |                                          |                                       |
             |                                o1cap (5 pF + 50 kohm to avdd)                    |
             +-----------------------------Rf || Cf (rfb)---------------------------------------+
 clk --> chop_ctrl (dvdd, Icarus through d_cosim) --> lshift x2 (pd holds phase A) --> both choppers
```

chop_ctrl (rtl/chop_ctrl.sv) divides clk into half-periods of N cycles, each of which begins with one dead cycle in which both phases are low. It gives chop_phase, high for the whole B half-period, to the chip's ADC, which converts over the last quarter of each half-period and averages each A and B pair. The first stage's offset then reaches the output as a square wave that the pair cancels. rst_n resets the block asynchronously and is released by two flip-flops, ena, chop_en and both bits of div pass two flip-flops each, and while ena or chop_en is low the block returns through the dead cycle to phase A, holds it and stops its divider's clock with the kit's clock-gate cell. A change of div takes effect at the first phase change two or more rising edges after it. Two level shifters (lshift) take each phase and its complement from the logic to avdd, with no static current. Each ends in a non-overlap stage whose pin fall_late picks the edge that waits, so that every switch turns off at once and turns on about 3 ns later, also where both phases change on one edge (reset or power-down in phase B). pd forces phase A on and phase B off whatever the latches hold, and resets the latches to phase A. A keeper makes phase A the state that a latch holds with both inputs low, so that with dvdd off and ena high the choppers sit in phase A. A latch that holds phase B when dvdd falls with ena high stays in phase B, unchopped at its normal current, until ena next falls.

| div[1:0] | N | clk | f_chop | half-period |
|---|---|---|---|---|
| 1 | 93 | 1.9 MHz to 2.1 MHz | 10.2 kHz to 11.3 kHz | 48.9 us to 44.3 us |

div = 1 is the only setting offered, because only it has runs of chop_gain, chop_offset and chop_wakeup, listed below. chop_ctrl also holds N = 46, 186 and 372 for div = 0, 2 and 3, which keep the half-period near 48 us with clocks near 1 MHz, 4 MHz and 8 MHz, but no run covers them. No power of two serves both ends of the clock range. The first pair after ena rises must end within 100 us at 1.9 MHz, which limits N to 94, and at 2.1 MHz the ADC's window opens 0.75 N - 1 cycles after a phase change (32.7 us with N = 93), by which time the output's square wave must have settled. That settling sets the closed-loop bandwidth at 29.7 kHz or more at slow, through Cf (design-failure note "Chopped rows lost at the ends of the clock range").

| bench | corners | clk | worst figure | run |
|---|---|---|---|---|
| chop_gain | tt, slow, fast | 2 MHz | 39.91 dB to 40.02 dB (fast, slow) | sign-off run |
| chop_gain | tt, slow, fast | 1.9 MHz, 2.1 MHz | 39.91 dB to 40.02 dB (fast, slow) at both | `signoff sim signoff/dunlin_bridge.toml chop_gain --corner tt,slow,fast --at fclk=1.9e6,2.1e6` |
| chop_offset | tt, slow, fast, 10 samples each | 2 MHz, 2.1 MHz | offset sigma 10.46 uV (fast), square wave settled in 28.45 us at 2 MHz and 28.20 us at 2.1 MHz (slow) | sign-off run |
| chop_offset | tt, slow, fast, 10 samples each | 1.9 MHz | offset sigma 10.46 uV (fast, missed), square wave settled in 28.69 us (slow) | `signoff sim signoff/dunlin_bridge.toml chop_offset --corner tt,slow,fast --at fclk=1.9e6` at commit 9f051e3 |
| chop_wakeup | tt, slow, fast, 10 samples each | 1.9 MHz, 2 MHz, 2.1 MHz | 98.82 us, 93.88 us and 89.41 us, every corner and sample | sign-off run |

The sign-off run is `signoff run signoff/dunlin_bridge.toml` at commit 9f051e3. Every run has stage1 and rfb extracted and the other leaves as netlisted. The chopped benches take the clock from the parameter fclk (2 MHz unless a row sets it, for example `at = {fclk = 1.9e6}`) and print it as clock_mhz.

| port | direction | description |
|---|---|---|
| avdd, avss, inp, inn, outp, outn | | as in the plain macro |
| ena | input | high enables, low powers down, at dvdd levels |
| dvdd | supply | 1.8 V digital supply, 1.62 V to 1.98 V |
| clk | input | chip clock at dvdd levels, 1.9 MHz to 2.1 MHz |
| rst_n | input | active-low reset of the logic |
| chop_en | input | high to chop, low to hold phase A |
| div0, div1 | input | div0 high and div1 low (div = 1, N = 93) |
| chop_phase | output | high during phase B and the dead cycle ahead of it, at dvdd levels |

The subcircuit is `.subckt dunlin_bridge_chop avdd avss dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase` (netlist/dunlin_bridge_chop.spice). The macro is powered down with ena low, chops with ena and chop_en high and clk running, and behaves as the plain macro in phase A with chop_en low. clk must run for three cycles after chop_en falls. The first A and B pair after ena rises ends 2N + 1 to 2N + 2 clock cycles later, 98.4 us to 98.9 us at 1.9 MHz and 89.0 us to 89.5 us at 2.1 MHz.

Every chopped transient runs chop_ctrl in Icarus through d_cosim, behind adc_bridge and dac_bridge models at dvdd levels with 2 ns edges and 1 kohm on every logic output (netlist/chop_logic.spice), with clk from a source with 5 ns edges through 1 kohm. ac and .noise cannot clock the logic, so chop_cmrr, chop_loops and chop_noise hold its four phase outputs from dvdd-level sources through the same 1 kohm, once in each phase, and compute the chopped figure from the two. The noise figures are estimates from .noise, made by benches/measure.tcl, which moves the first stage's density to the odd multiples of f_chop and folds the aliases that the ADC's sampling brings into the band.

The figures below come from the sign-off run `signoff run signoff/dunlin_bridge.toml` at commit 9f051e3, with stage1 and rfb extracted from their layouts and the other leaves, chopper, lshift and o1cap among them, simulated as netlisted from cells/ with wire-load estimates. Rows with mismatch ran 10 samples at each corner. The clock is 2 MHz unless the row names another. All are rows of the project's own, at the budgets that the dunlin_bridge architecture sets in its section Budgets of the chopped variant.

| row | limit | figure | where |
|---|---|---|---|
| gain from the pair averages, +5 mV then -5 mV | 39.7 dB to 40.3 dB | 39.91 dB to 40.02 dB | fast, slow |
| residual offset of the pair averages, sigma of 10 samples | at most 10 uV | 10.46 uV (missed) | fast (8.31 uV at tt) |
| square wave's settling to 0.5 mV after each phase change | at most 34.3 us (the window's opening at 2 MHz) | 28.45 us | slow, sample 6 |
| the same at 2.1 MHz | at most 32.7 us (the window's opening at 2.1 MHz) | 28.20 us | slow, sample 6 |
| CMRR at 50 Hz, mean of phase A and phase B, least of 10 samples | at least 90 dB | 93.16 dB | fast, sample 2 |
| noise 0.5 Hz to 100 Hz, continuous-time (estimate) | at most 0.45 uVrms | 0.432 uVrms | tt |
| the same as the ADC's quarter windows see it (estimate) | at most 0.75 uVrms | 0.706 uVrms | tt |
| the same at 1.9 MHz, where the band folds most (estimate) | at most 0.75 uVrms | 0.713 uVrms | tt |
| wake-up to the first pair within 0.1% of the final pair | at most 100 us | 93.88 us | every corner and sample |
| the same at 1.9 MHz | at most 100 us | 98.82 us | every corner and sample |
| the same at 2.1 MHz | at most 100 us | 89.41 us | every corner and sample |
| phases while powered down, latches started in phase B | at most 50 mV from phase A | 0.0003 mV | fast |
| phases with dvdd at 0 V and ena high, latches started at mid-rail | at most 50 mV from phase A | 0.0003 mV | fast |
| supply current in that state | at most 120 uA | 102.36 uA | tt, 27 C |
| the shifters' share of it | at most 1 uA | 0.0124 uA | slow |
| supply current while chopping | at most 120 uA | 102.38 uA | tt, 27 C |
| supply current powered down, clock running | at most 100 nA | 1.51 nA | tt, 85 C |
| phase margin, differential loop, worse of phases A and B | at least 45 deg | 133.1 deg | fast |
| phase margin, first-stage cm loop, worst of phases A and B and the dead cycle | at least 45 deg | 54.0 deg | fast, dead cycle |
| phase margin, second-stage cm loop, worst of the three | at least 45 deg | 93.8 deg | slow |
| first-stage cm loop's clearance from -180 degrees, worst of the three | at least 30 deg | 43.5 deg | slow |
| stage-1 outputs' common mode with clk stopped 20 us in a dead cycle | at most 50 mV | 0.95 mV | tt |
| gap between the phases at avdd levels through the dead cycle | at least 250 ns | 503.06 ns | fast |
| gap between the phases where both change on one edge | at least 1 ns | 3.06 ns | fast |
| input chopper's on-resistance at 1.6 V | at most 1.5 kohm | 0.611 kohm | slow |
| share of a path's current through the other phase's switch | at most 0.1% | 0.0005% | fast |

With one ADC sample per half-period in place of the quarter window the noise estimate is 0.976 uVrms at tt. The glitch that the dead cycle leaves grows with the output and o1cap's load, and the halves of chop_gain, with the output near 0.5 V, settle within 0.5 mV of their window's mean in at most 16.45 us (slow, chop_gain.step_settle_us, printed). The first pair after a 20 us stop of clk in a dead cycle is within 0.001 uV of the pair before it, referred to the input (chop_stop.pair_error_uv, printed). The shifters' one-edge gap is 2.79 ns at slow transistors, -20 C, avdd 3.6 V and dvdd 1.62 V (`signoff sim crossings/dunlin_bridge_crossings.toml lshift --corner slow_cold_high`, with o1cap and the present chop_ctrl in place). A latch that holds phase B when dvdd falls with ena high keeps phase B at the macro's normal current until ena next falls (chop_dvdd_off prints held_b_error_mv and after_pd_error_mv). The planted faults of the chopped variant are chopper_gate_phase (the chopper_isolation row reads 19.18% at slow), o1cap_plate_size (chop_stability_cm1 23.8 deg at fast), o1cap_left_out (chop_stop_o1_cm 542 mV at fast) and lshift_fall_late_tie (lshift_break -0.71 ns at fast). The chopper, lshift and o1cap are not drawn yet, and the parts of the chopped variant still to be built are listed in signoff/pending.

chop_ctrl is signed off as logic by two command benches of signoff/dunlin_bridge.toml, described in doc/logic.rst. The logic bench runs a self-checking Icarus testbench of the block's phases and the sequences that can break them, a testbench of the block in front of the real-number model in its chopped mode whose pair averages must cancel a 100 uV first-stage offset, and a reset test on the RTL and on the synthesised netlist. The flow bench takes the block through the kit's stock OpenROAD flow for sky130hd with the slow and fast Liberty corners and a 5% derate, and reads the routed block's timing, routing and dvdd power. The figures come from `signoff sim signoff/dunlin_bridge.toml logic` and `signoff sim signoff/dunlin_bridge.toml flow`.

| row | limit | figure | where |
|---|---|---|---|
| logic_bench, failed checks | 0 | 0 | Icarus, model at the tt parameters |
| logic_reset, outputs unknown after reset | 0 | 0 | RTL and synthesised netlist |
| flow_setup, worst setup slack at 2.1 MHz, 5% derate | at least 0 ns | 19.37 ns | slow (ss, 100 C, 1.60 V), on the 20 ns bound of the asynchronous div input |
| flow_hold, worst hold slack, 5% derate | at least 0 ns | 0.11 ns | fast (ff, -40 C, 1.95 V) |
| flow_route, violations after detailed routing | 0 | 0 | routed block |
| dvdd_power, routed block at 2 MHz while chopping | at most 9 uW | 5.23 uW | tt Liberty corner (1.8 V, 25 C) |

The planted fault chop_dead_cycle drops the dead cycle at the change from B to A, and the logic bench then fails four of its checks (dead_time, half_period, div_change and clock_stop_in_dead_cycle). A chop_en fall in phase B cuts that half short, and chop_phase's early fall marks it. A fall seen in the dead cycle ahead of a B half leaves chop_phase high for one cycle with no phase B. The ADC must drop every pair whose chop_phase-high half is shorter than N cycles (datasheet, section Cut half-periods).

## Model

model/dunlin_bridge.sv is a real-number SystemVerilog model of the channel for Icarus Verilog, with the macro's ports and, for the chopped variant, the phases as the choppers see them (CHOPPED = 1). The model bench (`tclsh benches/model.tcl`, bench model in signoff/dunlin_bridge.toml) simulates the blocks at each corner, writes the model's parameters (stage gains, the open loop's poles, Rin, Rf, Cf, the summing-node capacitance, the first stage's offset, the static nonlinearity from a dc sweep of the channel, the noise densities, the bias start, the currents and the output range), runs the model and prints its figures beside those of the transistors at the same corner. In chopped mode the first stage's offset and noise change sign with the phase, the output holds while both phases are low, and phase A is taken while ena is low. doc/model.rst describes the model's equations and parameters. The figures below come from `signoff sim signoff/dunlin_bridge.toml model --corner tt,slow,fast`, model against extracted transistors, and the transistors' THD from the thd bench of the sign-off run.

| figure | tt | slow | fast |
|---|---|---|---|
| gain at 100 Hz | 39.974 / 39.974 dB | 40.015 / 40.015 dB | 39.912 / 39.912 dB |
| bandwidth | 38.60 / 39.39 kHz | 30.40 / 30.62 kHz | 50.18 / 51.84 kHz |
| noise, 0.5 Hz to 100 Hz | 1.21 / 1.18 uVrms | 1.14 / 1.12 uVrms | 1.29 / 1.26 uVrms |
| wake-up to 0.1% | 28.17 / 27.17 us | 35.99 / 35.24 us | 21.85 / 21.08 us |
| THD at 100 Hz, 10 mV peak | -87.89 / -88.39 dB | -86.97 / -91.01 dB | -86.74 / -79.66 dB |

The model's THD follows the transistors' at tt only, so it is printed and held to no row. On the nominal devices the channel is symmetric and the model's CMRR unbounded, so the model_sample bench (`tclsh benches/model.tcl sample`) measures the parameters on each of the first two fixed mismatch samples and compares the model with the transistors on the same sample. In `signoff sim signoff/dunlin_bridge.toml model_sample --corner tt,slow,fast --samples 2` the offsets agree within 0.0044 uV (row model_sample_offset, at most 1 uV). The model's CMRR lies within 0.41 dB of the transistors' on the four runs below 110 dB, for example 99.90 dB against 100.04 dB on sample 1 at tt, but 1.431 dB above it on sample 2 at tt (117.47 dB) and 1.00 dB below it on sample 2 at fast (114.33 dB). The first of these misses row model_sample_cmrr (within 1 dB), which the sign-off run judges at tt, and the row stands in signoff/pending.

Records too long for CI run on the model with the tt parameters of the model bench. `make linearity` sweeps the bridge's imbalance from -15 mV to +15 mV and gives a gain of 99.681 V/V with a largest deviation from the line of 6.36e-3% of full scale, the channel's compression at the ends. `make noise-record` takes a seeded 524 s record and gives 1.1855 uVrms from 0.5 Hz to 100 Hz against 1.1737 uVrms from the integral of the density. The planted fault tests/faults/rfb_short_rin_strap.patch leaves one Rin string of each half unstrapped; the gain row fails, and the model's parameters follow the slip. The planted fault tests/faults/miller_plate_size.patch enters the Miller plates of stage 2 at 73 um square instead of 35 um, so Cc is about 4.3 times its value. The model follows the measured open loop, its wake-up reaches 101.23 us at slow (faults check of the sign-off run) and the model_wakeup row fails (Design review findings, sections Planted faults and Review of the drawn macro).

## Use

The main job, the three-cycle duty record at the typical corner:

    make duty

The tests of the project's own measurements, the model and its bench, the curve scripts, the logic bench, the flow's report reader and chop_ctrl through d_cosim:

    make test

`make sim BENCH=wakeup CORNER=slow` runs any bench at one corner, `make layout` draws stage1 and rfb into build/layout/, and `make signoff` runs every configuration in signoff/ whole. `make crossings` runs the short benches at the crossings of the specification's ranges, outside CI, and doc/crossings.rst records what they gave. `make linearity` and `make noise-record` run the model's long records, `make datasheet-runs` runs the datasheet's own benches (configuration datasheet/dunlin_bridge_datasheet.toml) and `make curves` makes the datasheet's curves. CI (`bash .ci/run`) netlists the leaves, draws the layouts, runs `make test`, prints the pending list and runs every configuration in signoff/ whole.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row against the locked limits in signoff/dunlin_bridge.limits.toml, and only its verdict SIGNOFF PASS means signed off. It also needs xschem, ngspice, Magic, netgen and KLayout, the sky130A PDK under PDK_ROOT (default /opt/pdk), tclsh, make and Icarus Verilog (iverilog and vvp, for the model and chop_ctrl), with ngspice's ivlng co-simulation library for the chopped benches. chop_ctrl is compiled against the kit's sky130_fd_sc_hd cell models for its clock gate. The flow bench needs OpenROAD, Yosys and the OpenROAD flow scripts with their sky130hd platform under FLOW_HOME (default /opt/orfs/flow). The layout pictures need the Python that has the klayout module ($PYTHON_EXE), and the curves need gnuplot, which doc/plot_curves.tcl installs from Debian's packages when it is missing.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the eight xschem leaves (enable, bias, stage1, stage2, rfb, and chopper, lshift and o1cap for the chopped variant); rfb.sch is generated by rfb_gen.tcl |
| rtl/ | chop_ctrl, the chopped variant's logic, in SystemVerilog |
| flow/ | the stock flow's configuration, constraints and the timing and power scripts of chop_ctrl |
| layout/ | the Magic scripts that draw stage1 and rfb |
| netlist/ | both macros in SPICE, each with the loop-break points of its core, and the d_cosim subcircuit of chop_ctrl |
| benches/ | one ngspice deck per figure, the shared bridge fixture and measure.tcl, which reads the fourier and loop-gain output; the model bench (model.tcl, its extraction procedures in model_extract.tcl and its decks in benches/model/); the logic bench (logic.tcl and its three testbenches) and the flow bench (flow.tcl, flow_reports.tcl) |
| model/ | the real-number model, its testbench and the testbenches of the long records |
| signoff/ | the sign-off configuration of the macro, the configurations of the drawn cells, the copy of the locked limits and the pending list |
| crossings/ | the configuration that adds the crossing corners to the sign-off one |
| datasheet/ | the configuration of the datasheet's own benches, outside CI |
| tests/ | tests of measure.tcl, the model, the model bench's extraction, the curve scripts, the logic bench, the flow's report reader and chop_ctrl through d_cosim, with their cases, and the planted faults |
| doc/ | the architecture description, the logic's description, the datasheet and its curves (made by plot_curves.tcl and plot_chop_curves.tcl), the model's manual, the design review table, the layout descriptions and pictures, the crossings record and the notes on design failures |
