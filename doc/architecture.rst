dunlin_bridge architecture
==========================

dunlin_bridge is the bridge-sensor front end of a resistive pressure-sensor chip, a SKY130 hard macro built only from nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1. It amplifies the unloaded differential voltage of a 5 kohm bridge by 40 dB and drives the 2 pF sampling capacitor that the chip's ADC puts on each output. It runs from the 3.3 V analog supply (3.0 V to 3.6 V) over -20 C to 85 C, and the chip duty-cycles it through ena. A second macro, dunlin_bridge_chop, is the same channel with its first stage chopped and a small logic block on the chip's 1.8 V digital supply. Both macros share every leaf of the plain channel.

Signal path
-----------

The channel is a fully differential inverting amplifier. Each bridge output drives an input resistor Rin into a summing node (sump, sumn), and Rf with Cf in parallel closes the loop from the opposite output around both stages. The bridge's source resistance (Rs = 2.5 kohm on each output, two 5 kohm arms in parallel) is part of the input branch, so the gain is

::

   G = Rf / (Rin + Rs) = 100

Rin is 50 kohm, so that Rs is only 5% of the input branch and the resistor corners move the gain by less than 0.08 dB, and Rf is 5.25 Mohm. Cf is one cap_mim_m3_1 of 17.7 um by 17.7 um (0.640 pF by the PDK's model). With Rf it sets the closed-loop bandwidth, which must lie between 35 kHz and 50 kHz at typical and reach 29.7 kHz at slow, where Rf and Cf are both about 12% higher. The lower bound comes from the wake-up and from the chopped variant's square wave, and the upper bound keeps broadband noise out of the ADC. The outputs are crossed, so outp - outn = +G (inp - inn).

::

             +--------------------- Rf || Cf (rfb) ----------------------+
             |                                                           |
 inp --Rin--(sump)--+                                                    |
                    | stage1: current-reuse OTA --o1p/o1n-- stage2 ------+--> outp
 inn --Rin--(sumn)--+  CMFB1 on the PMOS tail      PMOS CS, Cc, CMFB2 ---+--> outn
             |                                                           |
             +--------------------- Rf || Cf (rfb) ----------------------+

 ena --> enable --> pd, pd_b --> every block
         bias (beta multiplier, start-up, vocm = avdd/2) --> stage1, stage2

Because Rf is 100 times Rin, the summing nodes follow the input common mode, and the first stage sees the whole 100 mV, 50 Hz tone of the bridge at its gates. The closed-loop CMRR is then set by the mismatch of the two halves' resistor ratios, (1 + G) / delta for a relative gain mismatch delta, and by the first stage's own conversion of common mode to a differential output.

Blocks
------

Leaf cells are xschem schematics in cells/, and everything above them is SPICE in netlist/. A leaf contains only PDK devices, so that it can be drawn and compared by LVS. stage1 and rfb are drawn in Magic (documents "Stage 1 layout" and "Feedback network layout (rfb)"), and the other leaves are simulated from their schematics with wire-load estimates in the top level.

.. list-table::
   :header-rows: 1
   :widths: 16 64 20

   * - cell
     - contents
     - current budget (typical)
   * - enable
     - ratioed level shifter for ena and inverters on avdd that make pd and pd_b
     - 1 uA, 0 powered down
   * - bias
     - beta multiplier with a res_high_po resistor, start-up, power-down switches, bias outputs ib1p, ib1n and ib2n, and the switched divider that makes vocm = avdd/2
     - 12 uA
   * - stage1
     - current-reuse OTA, CMFB1 and the replica of the stage-2 PMOS that sets CMFB1's reference
     - 30 uA + 5 uA + 3 uA
   * - stage2
     - PMOS common-source Miller stage with NMOS loads, Cc and nulling resistor, CMFB2
     - 40 uA + 5 uA
   * - rfb
     - Rin, Rf and Cf of both halves from one res_high_po unit, interdigitated with dummies
     - 0
   * - dunlin_bridge
     - the macro in SPICE, with wire-load estimates on the nets between leaves
     - 96 uA in all

stage1. An NMOS pair (200/5) and a PMOS pair (400/4) share their gates and carry 15 uA per side, so each side's transconductance is gmn + gmp and the stage needs no load devices. The input devices are 1000 um2 or more for flicker noise and threshold matching. The PMOS pair has L = 4 um and its n-well tied to the pair's common source, because at the slow corner (3.0 V, -20 C, PMOS threshold near 1.15 V) the tone's crest at 1.6 V leaves only 0.1 V to 0.25 V for the PMOS tail. The NMOS tail is a fixed 30 uA. The PMOS tail is split into a fixed 24 uA and a controlled 6 uA, so that the common-mode loop's gain from output to tail current stays low. CMFB1 senses both outputs with an NMOS differential-difference pair, which does not load them and restarts from inputs at avdd after power-down. Its reference is the gate of a diode-connected replica of one stage-2 PMOS unit, so the stage-1 output common mode sits at the stage-2 gate voltage and the stage-2 current is set by mirroring. C1 (50 um square) integrates CMFB1's error, and a long, weak device in series with it places the zero near the integrator's pole, because the loop is otherwise conditionally stable (design-failure note "First-stage common-mode loop conditionally stable").

stage2. Each output is a PMOS common-source device in strong inversion (ten 1/2 units) with an NMOS load of 20 uA. Cc is about 9.9 pF per side (four 35 um square plates) with a nulling resistor near 17 kohm. CMFB2 senses the outputs through two strings of 60 rfb units (3 Mohm each), each bypassed by 0.52 pF, against vocm and drives the load gates.

bias. A beta multiplier with a 4:1 ratio makes 2 uA per branch. Its start-up has no memory. Eight long pfets in series, on while pd is low, feed about 0.2 uA into the gate of the kick device M10, and M12, an NMOS on vbn at twice the core's width, holds that gate low while the core conducts. Whenever the enabled core is at zero current the gate rises and M10 pulls vbp down, so the bias has no stable state at zero current, whether it is reached on a supply ramp, after a power-down of any width or with ena high. The start-up draws the stack's 0.2 uA while the bias runs and nothing in power-down. vocm comes from a divider of avdd that is opened in power-down, so the output common mode follows the bridge's.

enable. An NMOS with its gate on ena pulls against a long-channel PMOS load of about 1 uA, so the input accepts 1.8 V or 3.3 V logic and draws no static current while ena is low.

rfb. Every resistor is a res_high_po_0p69 unit of L = 105.05 um (50 kohm). Rin of each half is 8 by 8 units and Rf is 105 units, interleaved in one row with dummies at both ends, so that the resistor mismatch gives about 95 dB of CMRR at three sigma.

Power-down. pd pulls every NMOS bias gate to avss and every PMOS bias gate to avdd, disables the start-up and opens the vocm divider. It pulls both stage-1 outputs to avdd, which holds the stage-2 PMOS devices off, and holds the stage-2 load gates at avss. A PMOS switch opens each Miller path and an NMOS switch shorts each Cc, so that the stage-1 pull-up cannot kick the undriven outputs through Cc. The outputs are then undriven and rest near the bridge's common mode through Rf.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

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
     - differential output, common mode avdd/2, 2 pF each

The subcircuit is ``.subckt dunlin_bridge avdd avss ena inp inn outp outn``.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - quantity
     - budget
     - basis
   * - supply current
     - 96 uA active at typical (per block above), leakage alone powered down
     - 120 uA limit at tt, 27 C; 100 nA limit powered down at tt, 85 C
   * - gain error
     - Rs share 0.08 dB, loop gain 0.02 dB, temperature 0.02 dB, resistor ratio 0.05 dB
     - 40 dB within 0.3 dB at every corner
   * - open-loop gain at 100 Hz
     - 100 dB or more
     - 60 dB of loop gain, so the finite gain errs by 0.1%
   * - CMRR at 50 Hz
     - resistors 90 dB or more and stage1 95 dB or more, both at three sigma
     - 75 dB limit, 90 dB stretch
   * - noise, 0.5 Hz to 100 Hz
     - input pairs' flicker 2.0 uVrms, Rin and bridge 0.42 uVrms, stage1 thermal 0.05 uVrms
     - 3 uVrms limit at typical
   * - offset sigma
     - input pairs near 0.35 mV, stage 2 referred to the input below 0.05 mV
     - 0.5 mV stretch, untrimmed
   * - wake-up at slow
     - level shift 1 us, bias start 15 us, CMFB settling 20 us, linear settling of 7 time constants at 28 kHz or more (40 us), 76 us in all
     - 100 us limit at every corner
   * - phase margin
     - 60 degrees at typical on every loop
     - 45 degrees limit

The signoff pending list records where the built macro departs from these budgets.

Chopped variant
---------------

dunlin_bridge_chop chops the first stage, for chips that need microvolt offset and no flicker noise at the bridge's frequencies. The input chopper sits between the summing nodes and the gates of the first stage (g1p, g1n), and the output chopper between the first stage's outputs and the stage-2 gates (g2p, g2n). Both are one cell, chopper, driven by the same two non-overlapping phases. In phase A they pass straight and in phase B both cross, so the loop keeps its polarity in both phases. No DC current flows through either chopper, so their on-resistance does not enter the gain.

::

 inp --Rin--(sump)--[chop in]--(g1p/g1n)-- stage1 --(o1p/o1n)--[chop out]--(g2p/g2n)-- stage2 --+--> outp/outn
             |                                          |                                       |
             |                                o1cap (5 pF + 50 kohm to avdd)                    |
             +-----------------------------Rf || Cf (rfb)---------------------------------------+
 clk --> chop_ctrl (dvdd) --> lshift x2 (pd holds phase A) --> both choppers

The first stage's offset and flicker noise are moved to the chopping frequency and reach the output as a square wave of about (1 + G) Vos1 in each phase, about 37 mV at one sigma. The ADC averages the two halves of each A and B pair, which cancels the square wave and the first stage's share of low-frequency noise and common-mode conversion. The main residual is the second stage's offset divided by the first stage's gain, which is not chopped.

CMFB1 senses the stage-1 outputs ahead of the output chopper (cm1p and cm1n are tied to o1p and o1n), so its loop stays closed through the dead cycle, when both choppers are open. The open output chopper also takes Cc off the stage-1 outputs, and without more capacitance there CMFB1 is unstable in every dead cycle (design-failure note "First-stage cm loop unstable in the dead cycle"). The cell o1cap (section Dead-cycle capacitors) holds it. In the dead cycle the stage-1 gates hold their charge and the differential loop is open for one clock cycle.

.. list-table::
   :header-rows: 1
   :widths: 16 64 20

   * - cell
     - contents
     - current budget
   * - chopper
     - four transmission gates of 20/0.5 nfet_g5v0d10v5 and pfet_g5v0d10v5 (nf = 2), gates on phase_a, phase_a_b, phase_b and phase_b_b
     - 0
   * - lshift
     - latch from the logic's dvdd levels to avdd with its keeper, pd reset and non-overlap stage, one per phase
     - no static current
   * - o1cap
     - 5 pF in series with 50 kohm from each stage-1 output to avdd
     - 0
   * - chop_ctrl
     - rtl/chop_ctrl.sv on sky130_fd_sc_hd cells at dvdd, simulated in Icarus through d_cosim (netlist/chop_logic.spice)
     - dvdd, section Budgets of the chopped variant

The input chopper's on-resistance and the input pairs' capacitance make a pole inside the differential loop. The loop crosses over at 0.4 MHz to 0.65 MHz, so the on-resistance must stay below 1.5 kohm at slow with both ends at 1.6 V, which puts the pole near 13 MHz. The output chopper is in series with the stage-1 output resistance of about 1 Mohm and is not critical. Sources face the input side and drains the output side in every switch, so that both lines of each pair carry the same junctions.

Ports of the chopped variant
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - port
     - direction
     - description
   * - avdd, avss, inp, inn, outp, outn
     -
     - as in the plain macro
   * - ena
     - input
     - high enables, low powers down, at dvdd levels, because chop_ctrl reads it as well as the enable cell
   * - dvdd
     - supply
     - 1.8 V digital supply, 1.62 V to 1.98 V
   * - clk
     - input
     - chip clock at dvdd levels
   * - rst_n
     - input
     - active-low reset of chop_ctrl
   * - chop_en
     - input
     - high to chop, low to hold phase A
   * - div0, div1
     - input
     - select the count N of chop_ctrl (section Phase scheme)
   * - chop_phase
     - output
     - high for the whole B half-period, at dvdd levels, for the ADC

The subcircuit is ``.subckt dunlin_bridge_chop avdd avss dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase`` (netlist/dunlin_bridge_chop.spice).

Phase scheme
------------

chop_ctrl divides clk into half-periods of N cycles, so f_chop = f_clk / (2 N). N is one of four counts fixed in the logic and selected by div[1:0]. No power of two serves both ends of the clock range, for the reasons below.

.. list-table::
   :header-rows: 1

   * - div[1:0]
     - N
     - clock served
     - half-period
   * - 0
     - 46
     - near 1 MHz
     - 46 us at 1 MHz
   * - 1
     - 93
     - 1.9 MHz to 2.1 MHz
     - 48.9 us to 44.3 us
   * - 2
     - 186
     - near 4 MHz
     - 46.5 us at 4 MHz
   * - 3
     - 372
     - near 8 MHz
     - 46.5 us at 8 MHz

Every half-period begins with one dead cycle, in which phase_a and phase_b are both low, followed by N - 1 cycles of its own phase. chop_phase changes at the start of the dead cycle and is high for the whole B half-period. The ADC converts over the last quarter of each half-period and averages each A half with the B half that follows it. The window therefore opens 0.75 N - 1 cycles after the new phase turns on, 34.4 us at 2 MHz and 32.7 us at 2.1 MHz with N = 93, and the output's square wave must have settled within 0.5 mV by then at slow. A half window would fold less noise into the band but leaves too little time for the first phase A after wake-up.

The first half after ena rises is phase A, which the macro already holds while powered down, so the first offset-free datum is the first A and B pair. It ends 2 N + 1 to 2 N + 2 cycles after the release, the part cycle coming from the synchronisers, and must end within 100 us at the slowest clock. With the clock anywhere from 1.9 MHz to 2.1 MHz the half-period spreads by 10.5%. The wake-up bounds N from above at 1.9 MHz (N of 94 or less), and the settling before the window bounds it from below at 2.1 MHz with a closed-loop bandwidth of 29.7 kHz or more at slow. N = 93 with Cf of 17.7 um square meets both (design-failure note "Chopped rows lost at the ends of the clock range"). The counts for div = 0, 2 and 3 keep the half-period near 46 us at their clocks. A setting is offered in the datasheet only with its runs.

rst_n clears the logic asynchronously and is released through two flip-flops. ena, chop_en and both bits of div pass two flip-flops each, the second on the falling edge of clk, so that a fall of either in phase B reaches held phase A at the third rising edge. While either is low the block leaves phase B through a dead cycle, holds phase A with its count at zero and stops its own divider's clock with sky130_fd_sc_hd__dlclkp_1. Only the ten synchroniser flip-flops stay on the free clock. The count is loaded at every phase change, so a change of div takes effect at the first phase change two or more rising edges after it. clk must run while chop_en is high and for three cycles after it falls, because a clock stopped in a dead cycle leaves the differential loop open.

chop_en falling in phase B cuts that half short. chop_phase falls early, at the dead cycle that ends the cut half, and that early fall is the only mark of the cut. The pair that the cut half closes is not offset-free, so the ADC must drop it (design review, finding D6). A fall seen in the dead cycle ahead of a B half leaves chop_phase high for that one cycle with no phase B, and the same rule drops it.

Level shifter
-------------

Each phase has its own lshift. A cross-coupled 0.5/1 pfet_g5v0d10v5 latch is flipped by 4/0.5 nfet_g5v0d10v5 pull-downs driven by the logic's signal and its complement at dvdd. The pull-downs are sized at slow transistors, -20 C, avdd 3.6 V and dvdd 1.62 V, where their overdrive is least against the strongest latch. The cell draws no static current.

The keeper (a 1/1 nfet on the latch) makes the rest state the only one held actively with both inputs low. With dvdd off and ena high, both latches therefore settle to phase A at no static current instead of floating near mid-rail. A latch that already holds phase B when dvdd falls with ena high stays in phase B, unchopped at its normal current, until ena next falls, because no circuit without static current can tell that case from a held phase.

pd resets the latch to its rest state through a 1/0.5 nfet while pfets of 2/0.5 open its pull-ups, and the output stage forces the rest state whatever the latch holds. A powered-down macro is therefore always in phase A, and every wake-up starts there. In the phase-B shifter the inputs are swapped and the outputs taken the other way round, so that its rest state is phase B off.

The shifter ends in a non-overlap stage on avdd. A chain of long-channel inverters (0.5/4) makes a late copy of the latch's output, and two majority gates, maj(early, late, fall_late), drive the switch gates of both polarities from the same taps. The pin fall_late picks which edge waits. It is tied low in the phase-A shifter and high in the phase-B one, so that each phase turns off at once and turns on about 3 ns later, also where both phases change on one edge (a reset or a power-down in phase B). The dead cycle gives a gap of one clock period between the phases otherwise. The drivers (10/0.5 pfet against 4/0.5 nfet) move the four chopper gates and their line in under 1 ns, and both gates of a switch cross mid-rail within about 0.25 ns of each other, so that the pfet's and nfet's channel charges largely cancel.

Dead-cycle capacitors
---------------------

o1cap places 5 pF (a 50 um square cap_mim_m3_1) in series with 50 kohm (one rfb unit) from each stage-1 output to avdd. In the dead cycle the capacitor is the dominant pole of CMFB1, and the resistor's zero sits near that loop's crossover and raises its margin from 25 to 57 degrees at tt. The capacitors return to avdd, because CMFB1 and the stage-2 PMOS hold o1p and o1n from avdd. A first version of 15 pF alone slowed o1's common mode so much on wake-up that the first phase-A window missed at slow (design-failure note "First-stage cm loop unstable in the dead cycle"). The 50 um plates are larger than the 30 um unit of the PDK's MIM generator and must be drawn as an array of units.

Supplies and modes
------------------

avdd feeds the analog cells and the shifters' avdd side. dvdd (1.62 V to 1.98 V) feeds chop_ctrl only. The chopped macro has three modes.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - mode
     - inputs
     - state
   * - powered down
     - ena low
     - every current path open, choppers held in phase A by pd, chop_ctrl's divider clock gated
   * - chopped
     - ena and chop_en high, clk running
     - phases alternate every N cycles with one dead cycle, chop_phase marks phase B
   * - unchopped
     - ena high, chop_en low
     - phase A held, the plain channel's behaviour and offset

rst_n, ena and chop_en may change at any time relative to clk, and a change of mode takes effect through the synchronisers above. With dvdd off the chip must hold ena low, which powers the macro down. If ena is high with dvdd off, the keepers hold phase A as described under Level shifter.

Budgets of the chopped variant
------------------------------

The chopped variant keeps the plain macro's rows and adds rows of the project's own at these budgets.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - quantity
     - budget
     - basis
   * - residual offset, pair-averaged
     - sigma 10 uV or less
     - stage 2's offset (about 4.3 mV) over a first-stage gain of 54 dB or more, with the switches' charge settled before the window
   * - noise, 0.5 Hz to 100 Hz, continuous-time
     - 0.45 uVrms or less
     - Rin 40.7 nV/rtHz, bridge 9.1 nV/rtHz, Rf 4.2 nV/rtHz, first stage at f_chop about 10 nV/rtHz, switches about 7 nV/rtHz, 43.7 nV/rtHz in all
   * - noise as the ADC sees it
     - 0.75 uVrms or less with the quarter window, printed also for one sample per half-period
     - pair sampling folds the band up to the closed-loop bandwidth into the baseband, about 1.6 times in amplitude with the quarter window and 2.3 times with one sample
   * - output square wave
     - 112 mV at three sigma, settled within 0.5 mV before the window opens at 2.1 MHz, (0.75 N - 1) / 2.1 MHz
     - 6.1 time constants, 5.36 us or less at slow
   * - input chopper on-resistance
     - 1.5 kohm or less at slow, both ends at 1.6 V
     - pole above ten times the loop's crossover
   * - CMRR, pair-averaged
     - 90 dB or more
     - the first stage's conversion is chopped, the resistors' (96 dB at three sigma) is not
   * - gain
     - the plain macro's limits
     - the same loop and feedback network
   * - wake-up to the first settled pair
     - 100 us or less with clk anywhere from 1.9 MHz to 2.1 MHz
     - 2 N + 1 cycles, 98.4 us at 1.9 MHz with N = 93
   * - avdd current
     - the plain budget plus 1 uA
     - the shifters switching at f_chop, about 40 nA
   * - dvdd power
     - 9 uW or less at 2 MHz, from the routed block
     - 23 flip-flops and their clock tree, its divider's part gated while idle (5.23 uW in the flow run at the tt Liberty corner, 60% of it in the clock tree)
