v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pd_b}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {opin.sym} -400 280 0 0 {name=p8 lab=out_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=latch}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=avss}
T {pull-down, 4/0.5 flips the latch with its gate down to 1.1 v at ss, 3.6 v, -20 c, where 1.62 v is the least drive} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l5 lab=latch_b}
C {lab_pin.sym} 620 330 0 0 {name=l6 lab=avss}
C {lab_pin.sym} 580 300 0 0 {name=l7 lab=in_b}
C {lab_pin.sym} 620 300 0 0 {name=l8 lab=avss}
T {matches m1} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=latch}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=latch_b}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=avdd}
T {latch, 0.5/1 is weak so that m1 wins against it at 3.6 v, and the slower output edge still follows its input within 3 ns} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M4 W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=latch_b}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=avdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=latch}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=avdd}
T {matches m3} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=avdd}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=latch}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=avdd}
T {nand, 4/0.5 moves four 20/0.5 chopper gates and 50 ff in under 1 ns} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 lab=avdd}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=pd_b}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=avdd}
T {holds out high in power-down, as m5} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1220 330 0 0 {name=l26 lab=stack}
C {lab_pin.sym} 1180 300 0 0 {name=l27 lab=latch}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=avss}
T {nand stack, 4/0.5 in series so that out falls as fast as it rises} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=stack}
C {lab_pin.sym} 1820 330 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 1780 300 0 0 {name=l31 lab=pd_b}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=avss}
T {power-down side of the stack, as m7} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M9 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=stack_b}
C {lab_pin.sym} 2420 -30 0 0 {name=l34 lab=avdd}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=pd}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=avdd}
T {nor stack, power-down side, 8/0.5 in series so that the edges of out_b match those of out} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=M10 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l37 lab=out_b}
C {lab_pin.sym} 3020 -30 0 0 {name=l38 lab=stack_b}
C {lab_pin.sym} 2980 0 0 0 {name=l39 lab=latch_b}
C {lab_pin.sym} 3020 0 0 0 {name=l40 lab=avdd}
T {nor stack, as m9} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l41 lab=out_b}
C {lab_pin.sym} 2420 330 0 0 {name=l42 lab=avss}
C {lab_pin.sym} 2380 300 0 0 {name=l43 lab=latch_b}
C {lab_pin.sym} 2420 300 0 0 {name=l44 lab=avss}
T {nor, 2/0.5 alone matches the edge of the 8/0.5 pair} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 300 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l45 lab=out_b}
C {lab_pin.sym} 3020 330 0 0 {name=l46 lab=avss}
C {lab_pin.sym} 2980 300 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 3020 300 0 0 {name=l48 lab=avss}
T {pulls out_b low in power-down, as m11} 3060 280 0 0 0.2 0.2 {}
