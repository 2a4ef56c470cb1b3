Feedback network layout (rfb)
=============================

The feedback network holds Rin, Rf and Cf of both halves of the channel. Its 342 res_high_po_0p69 units (L = 105.05 um, about 50 kohm each) stand in one row at a pitch of 1.17 um, with both feedback capacitors beyond the ends of the row and one substrate ring around the whole cell. layout/rfb.tcl draws it in Magic from the kit's own device generators and writes build/layout/rfb.gds (``make build/layout/rfb.gds``). The units are generated without their own guard rings, and every wire is drawn explicitly by the script.

.. image:: rfb_layout.png

The picture is made from the built GDS by ``$PYTHON_EXE doc/plot_layout.py rfb``.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - size and place
   * - unit array
     - 342 slots at 1.17 um, 400 um long, heads at 52.4 um to 54.6 um above and below the row's centre line
   * - routing channels
     - seven met2 tracks above and seven below the heads, 0.4 um wide at a pitch of 0.8 um
   * - Cf p and Cf n
     - cap_mim_m3_1 of 17.7 um by 17.7 um, centred 14.13 um beyond the last unit at each end
   * - substrate ring
     - psubdiff, local interconnect and met1, 1 um wide, 453 um by 124 um outside
   * - cell
     - 56316 um2

The first two and the last two slots hold dummy units, whose heads are tied to the ring like the schematic's dummies. The bodies of all units lie on the substrate, which the ring ties to avss, as the schematic's body pins are.

Interdigitation
---------------

Units of the p half stand in the even slots and units of the n half in the odd slots, so every pair of neighbouring units holds one of each. Along its own 169 slots the p half follows this pattern, counted in units:

    Rf 11, Rin 8, Rf 12, Rin 8, Rf 12, Rin 8, Rf 12, Rin 8, Rf 11, Rin 8, Rf 12, Rin 8, Rf 12, Rin 8, Rf 12, Rin 8, Rf 11

Each group of 8 is one Rin string of 8 units in series, so the 8 strings of a half are spread evenly through the row. The pattern is symmetric about its middle, so Rin p and Rf p have the same centroid (slot 170). The n half is the p half turned 180 degrees about the centre of the array: the unit in slot 341 - s has the role of the p unit in slot s, with its heads exchanged. Every Rin n unit therefore stands beside a Rin p unit, and Rin n and Rf n share their centroid at slot 171.

A linear gradient along the row moves the Rin and Rf of a half by the same fraction, so neither ratio changes. A gradient that is even about the centre of the array moves both halves alike.

Wiring
------

Each unit head has a met1 stub that rises straight to its track, where a via1 lands it on a met2 wire. A stub crosses the tracks nearer the row without touching them, so no two nets meet except on purpose. The tracks of the p half are listed below. The n half uses the same track numbers on the opposite side, and its wires are exact turned copies of the p half's.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - track
     - p-half wires
   * - t0, b1
     - hops between neighbouring units of the p half (two slots apart), at the top and at the bottom
   * - b2, t3
     - Rf jumps over a Rin block, at the bottom in the left half of the row and at the top in the right half
   * - t4
     - inp, to the first unit of every Rin p string
   * - t5
     - sump, to the last unit of every Rin p string, the first Rf p unit and the top plate of Cf p
   * - b6
     - fbn, from the last Rf p unit to the bottom plate of Cf p

Rf p starts at the top of slot 2 and turns at every unit, so the chain crosses the first four Rin blocks at the bottom and the last four at the top. Both ends of every Rin string sit at the top because a string has an even number of units. The top plate of Cf p leaves on met4 and steps down to the sump track through via3 and via2, and the bottom plate leaves on met3 and steps down to the fbn track through via2.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - port
     - layer
     - place
   * - avdd
     - met2
     - a lone pad inside the ring at the top left, because no device of the cell connects to avdd
   * - avss
     - met1
     - the ring, on its left side
   * - inp, sump
     - met2
     - tracks t4 and t5 at the centre of the row
   * - inn, sumn
     - met2
     - tracks b4 and b5 at the centre of the row
   * - fbp
     - met2
     - track t6 at Cf n, left end
   * - fbn
     - met2
     - track b6 at Cf p, right end

Feedback capacitor
------------------

Each Cf is one cap_mim_m3_1 of 17.7 um by 17.7 um, 0.640 pF by the kit's model. It sets the channel's closed-loop bandwidth, which must lie in the 35 kHz to 50 kHz window at typical (the dunlin_bridge architecture, section Signal path) and reach 29.7 kHz at slow, where the chopped variant's square wave must settle before the ADC's window opens at the fastest clock (section Chopping frequency). Magic's extraction with the kit's rules adds 28.5 fF from the metal4 over each capacitor to its metal3 bottom plate, in parallel with the device, because the kit orders the MIM plane out of sequence. The MIM's own top plate lies between the two metals, so that coupling is not real, and the extracted Cf reads 4.5% high. The size is chosen so that the bandwidth lies inside the window both with the term, as every row judges it, and without it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - channel netlist
     - tt
     - slow
     - fast
   * - stage1 and rfb extracted
     - 39.39 kHz
     - 30.62 kHz
     - 51.84 kHz
   * - the same without the coupling across Cf
     - 40.99 kHz
     - 31.67 kHz
     -
   * - every leaf from its schematic
     - 35.00 kHz
     - 27.68 kHz
     - 45.18 kHz

The first row is ``signoff sim signoff/dunlin_bridge.toml gain --corner tt,slow,fast`` and the last the same with ``--schematic``. The second row reran copies of the first row's tt and slow decks with the two coupling capacitors (Cw330 and Cw333 of the extracted rfb) deleted. The schematic netlists hold none of the wiring along Rf, whose coupling between the two halves raises the bandwidth (section Ratio and corner frequency), so they read lowest. Only the typical corner is bounded by the window.

Verification
------------

``signoff run signoff/rfb.toml --only drc,lvs`` passes both checks with the 17.7 um Cf. The KLayout deck and Magic's full rules find no violation, and LVS matches 344 devices and 8 ports after series and parallel units are merged. The wiring capacitance of 798.1 fF and the SIGNOFF PASS of the whole configuration were given by ``signoff run signoff/rfb.toml`` with the earlier Cf of 19 um by 19 um, and that whole run has not been repeated.

Extracted capacitance of the ports, from the extracted rfb of ``signoff sim signoff/dunlin_bridge.toml gain --corner tt``:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - nodes
     - to avss
     - largest coupling
   * - sump, sumn
     - 35.3 fF each
     - 28.5 fF to fbn and fbp (across Cf), 23.9 fF to inp and inn
   * - inp, inn
     - 13.3 fF each
     - 23.9 fF to sump and sumn
   * - fbp, fbn
     - 16.9 fF each
     - 28.5 fF to sumn and sump

Of the 28.5 fF across each Cf, 28.4 fF is the per-area (84 aF/um2) and per-perimeter (29 aF/um) term of the 17.7 um plate, which Magic counts beside the MIM device.

Ratio and corner frequency
--------------------------

The testbench benches/rfb_ratio.spice drives two copies of the cell, one from the bridge (2.5 kohm per side) and one from the outputs (avdd/2 through 1 kohm, with the 2 pF ADC loads). Each summing node carries the first stage's measured input admittance at 35 kHz, 6.47 pF in parallel with 4.63 Mohm per side, which the stage1_input bench reads in the closed channel at tt with stage1 extracted (Miller part included, 6.28 pF at slow and 6.76 pF at fast). The ratio of the two copies does not depend on that load, because it divides out of both summing-node responses: the corner reads 77.88 kHz at tt with this load and with the 4.3 pF of the input devices' cgg that the testbench carried before. With the summing nodes held still by the loop, the gain is the ratio of the two copies' summing-node responses at each frequency, which is the closed-loop gain with unlimited loop gain. The corner frequency is where that gain falls by 3 dB from its value at 100 Hz.

.. list-table::
   :header-rows: 1
   :widths: 12 17 17 17 17 10 10

   * - corner
     - gain, schematic
     - gain, extracted
     - corner, schematic
     - corner, extracted
     - Rin
     - Rf
   * - tt
     - 40.000 dB
     - 40.000 dB
     - 63.2 kHz
     - 77.9 kHz
     - 50.00 kohm
     - 5.250 Mohm
   * - slow
     - 40.037 dB
     - 40.037 dB
     - 52.5 kHz
     - 63.3 kHz
     - 54.85 kohm
     - 5.759 Mohm
   * - fast
     - 39.952 dB
     - 39.952 dB
     - 77.5 kHz
     - 98.1 kHz
     - 44.76 kohm
     - 4.700 Mohm

Extracted figures come from ``signoff sim signoff/rfb.toml rfb_ratio --corner tt,slow,fast`` and schematic figures from the same with ``--schematic``. Rin and Rf are the real parts of one branch's admittance at 100 Hz and agree between the two netlists within 0.001%. The gain moves with the corners only through the bridge's fixed 2.5 kohm against Rin.

The corner lies well above 1/(2 pi Rf Cf), which is 47.4 kHz at tt with 0.640 pF of Cf. With both ends of Rf held, the capacitance spread along its 105 units lowers its transfer admittance, and this acts as a negative capacitance of about one sixth of the spread capacitance in parallel with Cf. The effective feedback capacitance 1/(2 pi Rf fc) is 0.480 pF on the schematic, where the spread capacitance is the kit model's body capacitance alone. It is 0.389 pF when extracted, where the inner nodes add wiring and coupling to their neighbours of the other half, which move in the opposite direction. The closed-loop bandwidth of the channel stays below this corner and has to be judged in the channel with the extracted cell.
