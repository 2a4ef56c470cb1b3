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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=86.5 L=86.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=o1p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=avdd}
T {15 pf, so that cmfb1 keeps 45 degrees in the dead cycle, when the open output chopper takes cc off o1 (51.3 to 52.9 degrees at the three corners, 5 pf gives 25). to avdd, because cmfb1 and the stage-2 pmos hold o1 from avdd, so an avdd step leaves the stage-2 gate drive alone where cmfb1 cannot follow} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 W=86.5 L=86.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=o1n}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=avdd}
T {matches c1} 660 -20 0 0 0.2 0.2 {}
