# dunlin_bridge

dunlin_bridge is the bridge-sensor front end of a resistive pressure-sensor chip, built as a SKY130 hard macro from the kit's 5 V devices. It amplifies the millivolt signal of a 5 kohm bridge by 40 dB with a fully differential two-stage amplifier inside a resistive loop, and drives the 2 pF sampling capacitors of the chip's ADC. It runs from the 3.3 V analog supply (3.0 V to 3.6 V) over -20 C to 85 C. The chip duty-cycles it through the enable pin, and it wakes from power-down in well under 100 us.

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

Every figure below comes from the sign-off run `signoff run signoff/dunlin_bridge.toml`, in which stage1 and rfb are extracted from their layouts (capacitance only) and enable, bias and stage2 are simulated as netlisted from cells/ with estimated wire loads in the top level. That source is called "extracted" below. Where a row covers several corners or mismatch samples, the worst value is given with the place where it occurred. The model row compares the real-number model, whose parameters the model bench measures on the same extracted blocks at each corner, with the transistors. doc/datasheet.rst gives the same rows with their typical figures, and the curves.

| row | limit | figure | where | source |
|---|---|---|---|---|
| CMRR at 50 Hz, least of 40 samples and three input common modes | at least 75 dB | 87.12 dB | fast, sample 4 | extracted |
| CMRR stretch | at least 90 dB | 87.12 dB (missed) | fast, sample 4 | extracted |
| offset sigma (stretch) | at most 0.5 mV | 0.370 mV | tt, 40 samples | extracted |
| gain at 100 Hz | 39.7 dB to 40.3 dB | 39.91 dB to 40.02 dB | fast, slow | extracted |
| THD at 100 Hz, 10 mV peak | at most -60 dB | -79.66 dB | fast | extracted |
| noise, 0.5 Hz to 100 Hz | at most 3 uVrms | 1.18 uVrms | tt | extracted |
| wake-up to 0.1% | at most 100 us | 39.75 us | slow | extracted |
| supply current, active | at most 120 uA | 102.2 uA | tt, 27 C | extracted |
| supply current, powered down | at most 100 nA | 0.33 nA | tt, 85 C | extracted |
| channel gain, +10 mV and -10 mV | 39.7 dB to 40.3 dB | 39.91 dB to 40.01 dB | fast, slow | extracted |
| duty-cycle settling error | at most 0.1% | 0.0003% | tt | extracted |
| phase margin, differential loop | at least 45 deg | 124.8 deg | fast | extracted |
| phase margin, first-stage cm loop | at least 45 deg | 118.2 deg | slow | extracted |
| phase margin, second-stage cm loop | at least 45 deg | 97.0 deg | slow | extracted |
| start-up after a 1 ms ramp | at most 100 us | 0 us | every corner | extracted |
| model against transistors, gain at 100 Hz | at most 0.2 dB | below 0.0001 dB | every corner | model against extracted |

Rows of the project's own:

| row | limit | figure | where | source |
|---|---|---|---|---|
| first-stage headroom | at least 50 mV | 170 mV | slow, PMOS fixed tail | stage1 schematic, the rest extracted |
| first-stage cm loop, least clearance from -180 degrees while its gain is above one, 10 samples | at least 30 deg | 36.6 deg | slow, sample 1 | extracted |
| recovery from a 30 mV overload stepped to 5 mV, 10 samples | at most 100 us | 53.85 us | slow, sample 1 | extracted |
| outputs inside the rails through power-down | at least 0 mV | 1187 mV | slow | extracted |
| the same at tt, 85 C | at least 0 mV | 1276 mV | tt, 85 C | extracted |
| stage1: first-stage gain at 100 Hz, in the channel (signoff/stage1.toml) | at least 54 dB | 54.75 dB | fast | stage1 extracted, the rest schematic |
| rfb: gain set by the network with the bridge (signoff/rfb.toml) | 39.85 dB to 40.15 dB | 39.95 dB to 40.04 dB | fast, slow | rfb extracted |
| model's own gain at 100 Hz | 39.7 dB to 40.3 dB | 39.91 dB to 40.02 dB | fast, slow | model, parameters from extracted |
| model's own wake-up to 0.1% | at most 100 us | 40.17 us | slow | model, parameters from extracted |

The two model rows were judged with `signoff sim signoff/dunlin_bridge.toml model` at tt, slow and fast, which gives the same figures as the model bench of the sign-off run. The idd bench gives the active current only when the voltage across the resistor of the bias cell's beta multiplier is above 20 mV and the current above 40 uA, so a macro whose bias never started gives no figure. The planted fault tests/faults/bias_unit_ratio.patch makes the multiplier's mirror ratio 1:1, which leaves the bias off, and the idd_active row fails.

The closed-loop bandwidth, printed by the gain bench, is 34.6 kHz at tt, 27.1 kHz at slow and 45.3 kHz at fast in the same run, just under the 35 kHz to 50 kHz at typical that the dunlin_bridge architecture sets in its section Signal path. The headroom is read on the stage1 schematic because the extracted netlist renames its devices, and a capacitance-only extraction leaves the operating point unchanged. The run ends SIGNOFF PASS, with every locked row met at every corner and the five planted faults of the configuration caught. The stretch CMRR row, which gates nothing, and the figures that miss the dunlin_bridge architecture's budgets are listed in signoff/pending, which CI prints.

## Model

model/dunlin_bridge.sv is a real-number SystemVerilog model of the channel for Icarus Verilog, with the macro's ports. The model bench (`tclsh benches/model.tcl`, bench model in signoff/dunlin_bridge.toml) simulates the blocks at each corner, writes the model's parameters (stage gains, the open loop's poles, Rin, Rf, Cf, the summing-node capacitance, the noise densities, the bias start, the currents and the output range), runs the model and prints its figures beside those of the transistors at the same corner. doc/model.rst describes the model's equations and parameters. The figures below come from the model bench in the sign-off run, model against extracted transistors.

| figure | tt | slow | fast |
|---|---|---|---|
| gain at 100 Hz | 39.974 / 39.974 dB | 40.015 / 40.015 dB | 39.912 / 39.912 dB |
| bandwidth | 33.93 / 34.65 kHz | 26.86 / 27.10 kHz | 43.88 / 45.31 kHz |
| noise, 0.5 Hz to 100 Hz | 1.21 / 1.18 uVrms | 1.14 / 1.12 uVrms | 1.29 / 1.26 uVrms |
| wake-up to 0.1% | 31.69 / 30.98 us | 40.17 / 39.75 us | 24.43 / 23.74 us |

Records too long for CI run on the model with the tt parameters of the model bench. `make linearity` sweeps the bridge's imbalance from -15 mV to +15 mV and gives a gain of 99.696 V/V with a largest deviation from the line of 1.5e-12% of full scale, because the model's only nonlinearity is its output limit. `make noise-record` takes a seeded 524 s record and gives 1.1855 uVrms from 0.5 Hz to 100 Hz against 1.1737 uVrms from the integral of the density. The planted fault tests/faults/rfb_short_rin_strap.patch leaves one Rin string of each half unstrapped; the gain row fails, and the model's parameters follow the slip. The planted fault tests/faults/miller_plate_size.patch enters the Miller plates of stage 2 at 73 um square instead of 35 um, so Cc is about 4.3 times its value. The model follows the measured open loop, its wake-up reaches 104.89 us at slow and the model_wakeup row fails (Design review findings, sections Planted faults and Review of the drawn macro).

## Use

The main job, the three-cycle duty record at the typical corner:

    make duty

The tests of the project's own measurements, the model and its bench, and the curve script:

    make test

`make sim BENCH=wakeup CORNER=slow` runs any bench at one corner, `make layout` draws stage1 and rfb into build/layout/, and `make signoff` runs every configuration in signoff/ whole. `make crossings` runs the short benches at the crossings of the specification's ranges, outside CI, and doc/crossings.rst records what they gave. `make linearity` and `make noise-record` run the model's long records, `make datasheet-runs` runs the datasheet's own benches (configuration datasheet/dunlin_bridge_datasheet.toml) and `make curves` makes the datasheet's curves. CI (`bash .ci/run`) netlists the leaves, draws the layouts, runs `make test`, prints the pending list and runs every configuration in signoff/ whole.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row against the locked limits in signoff/dunlin_bridge.limits.toml, and only its verdict SIGNOFF PASS means signed off. It also needs xschem, ngspice, Magic, netgen and KLayout, the sky130A PDK under PDK_ROOT (default /opt/pdk), tclsh, make and Icarus Verilog (iverilog and vvp, for the model). The layout pictures need the Python that has the klayout module ($PYTHON_EXE), and the curves need gnuplot, which doc/plot_curves.tcl installs from Debian's packages when it is missing.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the five xschem leaves (enable, bias, stage1, stage2, rfb); rfb.sch is generated by rfb_gen.tcl |
| layout/ | the Magic scripts that draw stage1 and rfb |
| netlist/ | the macro in SPICE, with the loop-break points of its core |
| benches/ | one ngspice deck per figure, the shared bridge fixture and measure.tcl, which reads the fourier and loop-gain output; the model bench (model.tcl, its extraction procedures in model_extract.tcl and its decks in benches/model/) |
| model/ | the real-number model, its testbench and the testbenches of the long records |
| signoff/ | the sign-off configuration of the macro, the configurations of the drawn cells, the copy of the locked limits and the pending list |
| crossings/ | the configuration that adds the crossing corners to the sign-off one |
| datasheet/ | the configuration of the datasheet's own benches, outside CI |
| tests/ | tests of measure.tcl, the model, the model bench's extraction and the curve script, with their cases, and the planted faults |
| doc/ | the datasheet and its curves (made by plot_curves.tcl), the model's manual, the design review table, the layout descriptions and pictures, the crossings record and the notes on design failures |
