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

## Results

Every figure below comes from the schematic (the five leaves netlisted from cells/ with estimated wire loads in the top level) in the sign-off run `signoff run signoff/dunlin_bridge.toml`. Where a row covers several corners or mismatch samples, the worst value is given with the place where it occurred. No row is yet judged on an extracted layout or on the model.

| row | limit | figure | where | source |
|---|---|---|---|---|
| CMRR at 50 Hz, least of 40 samples and three input common modes | at least 75 dB | 89.99 dB | slow, sample 31 | schematic |
| CMRR stretch | at least 90 dB | 89.99 dB (missed) | slow, sample 31 | schematic |
| offset sigma (stretch) | at most 0.5 mV | 0.297 mV | tt, 40 samples | schematic |
| gain at 100 Hz | 39.7 dB to 40.3 dB | 39.91 dB to 40.02 dB | fast, slow | schematic |
| THD at 100 Hz, 10 mV peak | at most -60 dB | -78.96 dB | fast | schematic |
| noise, 0.5 Hz to 100 Hz | at most 3 uVrms | 1.18 uVrms | tt | schematic |
| wake-up to 0.1% | at most 100 us | 41.2 us | slow | schematic |
| supply current, active | at most 120 uA | 98.9 uA | tt, 27 C | schematic |
| supply current, powered down | at most 100 nA | 12.1 nA | tt, 85 C | schematic |
| channel gain, +10 mV and -10 mV | 39.7 dB to 40.3 dB | 39.91 dB to 40.01 dB | fast, slow | schematic |
| duty-cycle settling error | at most 0.1% | 0.00035% | tt | schematic |
| phase margin, differential loop | at least 45 deg | 122.7 deg | fast | schematic |
| phase margin, first-stage cm loop | at least 45 deg | 111.4 deg | slow | schematic |
| phase margin, second-stage cm loop | at least 45 deg | 103.6 deg | slow | schematic |
| start-up after a 1 ms ramp | at most 100 us | 0 us | every corner | schematic |
| model against transistors | at most 0.2 dB | not built | | |
| first-stage headroom (project's own row) | at least 50 mV | 170 mV | slow, 1.6 V input common mode, PMOS tail | schematic |

The verdict is SIGNOFF OPEN. Everything that is not met or not built yet is listed in signoff/pending, which CI prints.

## Use

The main job, the three-cycle duty record at the typical corner:

    make duty

The tests of the project's own measurement script:

    make test

`make sim BENCH=wakeup CORNER=slow` runs any bench at one corner, and `make signoff` runs the whole sign-off. CI (`bash .ci/run`) netlists the leaves, runs `make test`, prints the pending list and runs the whole sign-off.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row against the locked limits in signoff/dunlin_bridge.limits.toml, and only its verdict SIGNOFF PASS means signed off. It also needs xschem and ngspice, the sky130A PDK under PDK_ROOT (default /opt/pdk), tclsh and make.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the five xschem leaves (enable, bias, stage1, stage2, rfb); rfb.sch is generated by rfb_gen.tcl |
| netlist/ | the macro in SPICE, with the loop-break points of its core |
| benches/ | one ngspice deck per figure, the shared bridge fixture and measure.tcl, which reads the fourier and loop-gain output |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of measure.tcl and their cases |
| doc/ | the design review table and the notes on design failures |
