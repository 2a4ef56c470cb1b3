Stage 1 layout
==============

The first stage (current-reuse OTA, CMFB1 and its power-down switches) is drawn by layout/stage1.tcl, a Magic script run in batch by ``make build/layout/stage1.gds``. Every device is placed by the kit's own generator with its guard ring, and every wire is painted by the script. The cell covers 39414 um2 (the area signoff reports in ``signoff run signoff/stage1.toml``).

.. image:: stage1_layout.png

The picture is made from the built GDS by ``$PYTHON_EXE doc/plot_layout.py stage1`` (``make plots``).

Floorplan
---------

The NMOS devices stand in one row at the bottom and the PMOS devices in one row at the top, both facing a routing channel between them. The channel holds two bands of metal3 tracks, one for each row, with one track for each net. Each terminal (source or drain stripe, joined gate bar, guard ring) reaches its net's track by a via1, a vertical metal2 stub and a via2. Nets used by both rows are joined across the bands by metal4 jumpers. C1 stands to the right of the rows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - place
     - devices
   * - NMOS row, centre
     - input pair M1/M2 with dummies
   * - NMOS row, left
     - tail M6, its diode M5, switch M26
   * - NMOS row, right
     - CMFB1 tails M8 and M9 on either side of the sense and reference quad M14 to M17, then M7, M34, M21, M22, M27
   * - PMOS row, centre
     - input pair M3/M4 with dummies, in one n-well tied to ptail
   * - PMOS row, left
     - o1p pull-up M24, fixed tail M11, its diode M10, switch M28
   * - PMOS row, right
     - o1n pull-up M25, controlled tail M12, M23, M29, replica M13, M32, loads M18 and M19, M30, M20, M31, M33, M35
   * - right of the rows
     - C1

Every PMOS device other than the input pair has an n-well and ring of its own, tied to avdd. The input pair's well and ring are tied to ptail, the pair's common source, and are 2 um or more from the avdd wells.

Matching
--------

Each input pair is split into equal fingers that are interleaved ABBA ABBA along its row, with one dummy finger at each end.

.. list-table::
   :header-rows: 1
   :widths: 25 20 15 40

   * - devices
     - finger W/L (um)
     - fingers each
     - order
   * - M1, M2
     - 50/5
     - 4
     - D 1 2 2 1 1 2 2 1 D
   * - M3, M4
     - 50/4
     - 8
     - D 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 D
   * - M14, M15, M16, M17
     - 0.5/4
     - 2
     - D 14 15 16 17 17 16 15 14 D

The dummies have gate, source, drain and body on one net (avss for the NMOS rows, ptail in the PMOS pair), so LVS drops them as shorted devices and the schematic does not list them. The PMOS pair fingers share their guard rings. The NMOS fingers keep rings of their own, 0.7 um apart, because shared rings put the high-voltage n-tip implants of neighbouring fingers 0.68 um apart against a 0.7 um rule.

Both halves of each matched group are routed alike. Every stub of a group runs to the group's farthest track, so each finger's drain, gate and source stubs have the same length and cross the same tracks whichever half they belong to. The group's tracks all span the group's full width. The jumpers of o1p, sump, sumn and o1n sit mirrored about the pairs' common centre line (at -2, -1, +1 and +2 um) and all run the same length.

The schematic gives the split devices the same fingers through nf (M1 and M2 nf=4, M3 and M4 nf=8, M14 to M17 nf=2, M6 nf=4, M11 nf=12, M12 nf=6). Every total W and L is unchanged.

Compensation parts
------------------

C1, M20, M33 and M34 take their sizes from variables at the top of layout/stage1.tcl, so a change of size is a one-line edit there and in the schematic. M33 (0.42/20) and M34 (1/4), with the short CMFB1 loads M18 and M19 (1/0.5), set the zero of the integrator close to its pole (design-failure note "First-stage common-mode loop conditionally stable"). The gate and drain stubs of a diode with L = 0.5 um lie closer than via2 spacing allows, so they share one via2. The kit's MIM generator stops at 30 um on a side, so C1 (50 um by 50 um in the schematic) is drawn as four units of 25 um by 25 um stacked in one column. Their bottom plates share one metal3 sheet that the cmref track runs into, and their top plates are joined by a metal4 spine that cmout reaches on metal4. LVS merges the four units into one device of the same area. The drawn units have twice the perimeter of one 50 um plate, which adds 38 fF (0.8%) to the 5.04 pF.

Magic's extraction with the kit's rules adds a coupling capacitor between the metal4 above each MIM and the metal3 below it, in parallel with the device, because the kit orders the MIM plane out of sequence. The top plate lies between the two metals, so the coupling is not real. In stage1 the only MIM is C1, the integrator of CMFB1 from cmout (top plates and the metal4 spine) to cmref (bottom plates on the metal3 sheet). The extracted netlist gives it 230.4 fF from cmout to cmref (Cw61 in the stage1 netlist of ``signoff sim signoff/dunlin_bridge.toml gain --corner tt``), 4.5% of the 5.08 pF of the four drawn units. About 222 fF of it is the per-area and per-perimeter term of the four 25 um plates, and the rest is the spine where it crosses the metal3 sheet between the units. The extracted CMFB1 integrator is therefore 4.5% larger than the drawn one. Every row is held with the term in place. It hardly moves the common-mode loop, because the loop crosses over above the zero that C1 makes with M33, where C1 acts as a short. Copies of the nominal loops decks of ``signoff sim signoff/dunlin_bridge.toml loops --corner tt,slow,fast`` with that capacitor deleted give the same pm_cm1 (119.7 degrees at tt, 118.3 degrees at slow) and a cm1 clearance within 0.1 degree (48.5 against 48.6 degrees at tt, 43.6 degrees at slow either way).

Verification
------------

All figures below come from ``signoff run signoff/stage1.toml`` on the extracted layout (parasitics "c") unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - check
     - result
   * - DRC, KLayout deck of the kit
     - no errors
   * - DRC, Magic full rules
     - no errors
   * - LVS
     - match
   * - area
     - 39414 um2
   * - wiring capacitance (stage1.wiring_fF)
     - 2039 fF
   * - planted fault (tests/faults/stage1_finger_swap.patch)
     - caught by lvs: M1 150/5 and M2 250/5 in the layout against 200/5 in the schematic

Of the wiring capacitance, each summing node carries 169 fF and each stage-1 output 170 fF, of which 66 fF couples each output to its own summing node (mostly drain stripes beside the input gates). The two halves agree within 0.2 fF on each of these figures (read from build/extracted/stage1.spice after ``signoff extract signoff/stage1.toml stage1``).

The cell's own row is the first-stage differential gain at 100 Hz, read in benches/stage1_gain.spice. The bench closes the channel through the schematic rfb with the bridge fixture, the schematic stage 2 and bias as the real loads and biases, and the enable cell driven by ena_on. The ratio of the stage-1 differential output to its differential input then gives the gain at the stage's real operating point.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - a1_db, extracted
     - a1_db, schematic
     - a2_db, extracted
     - o1 common mode
   * - tt
     - 56.23 dB
     - 56.24 dB
     - 33.40 dB
     - 1.870 V
   * - slow
     - 56.07 dB
     - 56.08 dB
     - 34.36 dB
     - 1.558 V
   * - fast
     - 54.75 dB
     - 54.76 dB
     - 31.79 dB
     - 2.140 V

The per-corner figures come from ``signoff sim signoff/stage1.toml stage1_gain --corner CORNER``, with ``--schematic`` for the schematic column. The row's limit is 54 dB. The Budgets section of the dunlin_bridge architecture asks 100 dB of open-loop gain at 100 Hz from the whole amplifier, and stage 1 cannot hold a cascode at the slow corner, so its share is what its input devices give at their weakest corner. The two stages together give 86.5 dB to 90.4 dB, short of that budget (see the design-failure note "Open-loop gain at 100 Hz below its budget").

With stage1 and rfb extracted, the channel at tt reads a gain of 39.974 dB, phase margins of 127.7, 119.5 and 104.1 degrees (differential, first-stage and second-stage common mode) and a least CMRR of 90.63 dB over 40 mismatch samples with an offset sigma of 0.370 mV, in the sign-off run ``signoff run signoff/dunlin_bridge.toml``.
