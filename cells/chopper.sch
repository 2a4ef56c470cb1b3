v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in_p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phase_a}
C {ipin.sym} -400 280 0 0 {name=p8 lab=phase_a_b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=phase_b}
C {ipin.sym} -400 360 0 0 {name=p10 lab=phase_b_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=phase_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {phase a, in_p to out_p. with m2 0.61 kohm at 1.6 v and below 1.15 kohm from 1.2 v to 2.3 v at the slow corner, under the 1.5 kohm allowed at the input. minimum l for the least channel charge} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M2 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 20 270 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=phase_a_b}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=avdd}
T {same size as m1, so that its gate moves as much charge as m1's the other way. the two channels do not hold equal charge at the signal's level, and with the shifter's edges matched within 0.26 ns about +28 mv is left on o1p and o1n alike at tt as phase a opens: common mode, which the pair average does not see} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=phase_a}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=avss}
T {phase a, in_n to out_n, matches m1} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=M4 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 620 270 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 580 300 0 0 {name=l15 lab=phase_a_b}
C {lab_pin.sym} 620 300 0 0 {name=l16 lab=avdd}
T {matches m2} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=in_p}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=phase_b}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=avss}
T {phase b, in_p to out_n, matches m1 so that both phases inject alike} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M6 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 1220 270 0 0 {name=l22 lab=in_p}
C {lab_pin.sym} 1180 300 0 0 {name=l23 lab=phase_b_b}
C {lab_pin.sym} 1220 300 0 0 {name=l24 lab=avdd}
T {matches m2} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M7 W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=phase_b}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=avss}
T {phase b, in_n to out_p, matches m1} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=M8 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1820 270 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 1780 300 0 0 {name=l31 lab=phase_b_b}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=avdd}
T {matches m2} 1860 280 0 0 0.2 0.2 {}
T {sources on the in side and drains on the out side, so that in_p and in_n, and out_p and out_n, carry the same junctions} 0 500 0 0 0.2 0.2 {}
