v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=o1p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=o1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=avdd}
T {5 pf, the dominant pole of cmfb1 while the open output chopper takes cc off o1. 15 pf alone was needed without r1, and it slowed o1's common mode so much on wake-up that the first phase-a window missed at slow. to avdd, because cmfb1 and the stage-2 pmos hold o1 from avdd} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R1 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l3 lab=o1p}
C {lab_pin.sym} 0 330 0 0 {name=l4 lab=tp}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=avss}
T {50 kohm, one rfb unit. its zero with c1 sits near the dead-cycle crossover and lifts cmfb1's margin there from 25 to 57 degrees at tt} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l6 lab=tn}
C {lab_pin.sym} 600 30 0 0 {name=l7 lab=avdd}
T {matches c1} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=R2 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l8 lab=o1n}
C {lab_pin.sym} 600 330 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 580 300 0 0 {name=l10 lab=avss}
T {matches r1} 660 280 0 0 0.2 0.2 {}
