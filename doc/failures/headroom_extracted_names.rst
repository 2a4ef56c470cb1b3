Headroom bench found no devices in the extracted first stage
============================================================

The first sign-off run with stage1 extracted gave no headroom figure at any corner: ngspice reported "no such device or model name m.xdut.xcore.xstage1.xm1..." (``signoff run signoff/dunlin_bridge.toml``).

Cause. The bench reads vds and vdsat of named devices (xm1, xm2, xm3, xm4, xm6, xm11, xm12). The extracted netlist is flat and numbers its devices anew, and each split device becomes several finger devices, so the names no longer exist.

Fix. The Makefile writes build/xschem/stage1_schematic.spice, a copy of the netlisted stage1 under the name stage1_schematic, and the headroom bench builds its channel around that copy with the other leaves as in the macro. The extraction adds capacitance only, so the operating point and the margins are those of the drawn cell. The same run then read 170.2 mV at slow, 386.1 mV at tt and 416.7 mV at fast.
