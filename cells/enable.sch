v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ena}
C {opin.sym} -400 -310 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p5 lab=pd_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=M1a W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 lab=load}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=avdd}
T {upper half of the load, the models stop at l=20} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1b W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=shift}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=avss}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=load}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=avdd}
T {lower half, together about 1 uA when ena is high} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=shift}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=ena}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=avss}
T {pulls shift low against m1 from 1.8 v logic at ss and -20 c} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l13 lab=pd_b}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=shift}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=avdd}
T {drives pd_b and the switch gates, about 0.3 pf} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=pd_b}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=shift}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=avss}
T {small input load on shift, so the 1 uA load charges it quickly} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=pd_b}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=avdd}
T {drives pd and the switch gates, about 0.3 pf} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=pd_b}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=avss}
T {balanced with m5 for the pd edges} 640 140 0 0 0.2 0.2 {}
