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
C {ipin.sym} -400 240 0 0 {name=p7 lab=fall_late}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
C {opin.sym} -400 320 0 0 {name=p9 lab=out_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=latch}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {pull-down, 4/0.5 flips the latch with its gate down to 1.1 v at ss, 3.6 v, -20 c, where 1.62 v is the least drive} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=latch_b}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=avss}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=in_b}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=avss}
T {matches m1} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=cut}
C {lab_pin.sym} 1220 30 0 0 {name=l10 lab=latch}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=latch_b}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=avdd}
T {latch, 0.5/1 is weak so that m1 wins against it at 3.6 v} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M4 W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=cut_b}
C {lab_pin.sym} 1820 30 0 0 {name=l14 lab=latch_b}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=latch}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=avdd}
T {matches m3} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 2420 30 0 0 {name=l18 lab=cut}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=avdd}
T {opens the pull-up in power-down so that m7 resets the latch at no current; 2/0.5 adds little to m3} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=cut_b}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=avdd}
T {as m5, so that m2 and m4 never fight while pd is high} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=latch}
C {lab_pin.sym} 620 330 0 0 {name=l26 lab=avss}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=pd}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=avss}
T {reset, pd puts the latch in its rest state, phase a at the choppers} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=latch}
C {lab_pin.sym} 1220 330 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=latch_b}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=avss}
T {keeper, 1/1 outruns m3 from mid-rail, so with both inputs low the rest state is the only one held actively} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 1820 330 0 0 {name=l34 lab=request}
C {lab_pin.sym} 1780 300 0 0 {name=l35 lab=latch}
C {lab_pin.sym} 1820 300 0 0 {name=l36 lab=avdd}
T {nand, request is high at rest or in power-down; small because it drives only the chain} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 300 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 2420 330 0 0 {name=l38 lab=request}
C {lab_pin.sym} 2380 300 0 0 {name=l39 lab=pd_b}
C {lab_pin.sym} 2420 300 0 0 {name=l40 lab=avdd}
T {power-down side of the nand, as m9} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=request}
C {lab_pin.sym} 20 630 0 0 {name=l42 lab=stack}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=latch}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=avss}
T {nand stack, as m9} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=stack}
C {lab_pin.sym} 620 630 0 0 {name=l46 lab=avss}
C {lab_pin.sym} 580 600 0 0 {name=l47 lab=pd_b}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=avss}
T {nand stack, as m9} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 1220 630 0 0 {name=l50 lab=early_b}
C {lab_pin.sym} 1180 600 0 0 {name=l51 lab=request}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=avdd}
T {first of the chain; early_b and early are one small stage apart, so the two majority gates below see the same edges} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l53 lab=early_b}
C {lab_pin.sym} 1820 630 0 0 {name=l54 lab=avss}
C {lab_pin.sym} 1780 600 0 0 {name=l55 lab=request}
C {lab_pin.sym} 1820 600 0 0 {name=l56 lab=avss}
T {as m13} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l57 lab=avdd}
C {lab_pin.sym} 2420 630 0 0 {name=l58 lab=early}
C {lab_pin.sym} 2380 600 0 0 {name=l59 lab=early_b}
C {lab_pin.sym} 2420 600 0 0 {name=l60 lab=avdd}
T {as m13} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l61 lab=early}
C {lab_pin.sym} 20 930 0 0 {name=l62 lab=avss}
C {lab_pin.sym} -20 900 0 0 {name=l63 lab=early_b}
C {lab_pin.sym} 20 900 0 0 {name=l64 lab=avss}
T {as m13} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=M17 W=0.5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 620 930 0 0 {name=l66 lab=slow_b}
C {lab_pin.sym} 580 900 0 0 {name=l67 lab=early}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=avdd}
T {delay, long channels set the break-before-make gap, about 3 ns at tt} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=M18 W=0.5 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l69 lab=slow_b}
C {lab_pin.sym} 1220 930 0 0 {name=l70 lab=avss}
C {lab_pin.sym} 1180 900 0 0 {name=l71 lab=early}
C {lab_pin.sym} 1220 900 0 0 {name=l72 lab=avss}
T {as m17} 1260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=M19 W=0.5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 1820 930 0 0 {name=l74 lab=slow}
C {lab_pin.sym} 1780 900 0 0 {name=l75 lab=slow_b}
C {lab_pin.sym} 1820 900 0 0 {name=l76 lab=avdd}
T {as m17} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 900 0 0 {name=M20 W=0.5 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l77 lab=slow}
C {lab_pin.sym} 2420 930 0 0 {name=l78 lab=avss}
C {lab_pin.sym} 2380 900 0 0 {name=l79 lab=slow_b}
C {lab_pin.sym} 2420 900 0 0 {name=l80 lab=avss}
T {as m17} 2460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=late_b}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=slow}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=avdd}
T {squares the slow edge again, as m13} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l85 lab=late_b}
C {lab_pin.sym} 620 1230 0 0 {name=l86 lab=avss}
C {lab_pin.sym} 580 1200 0 0 {name=l87 lab=slow}
C {lab_pin.sym} 620 1200 0 0 {name=l88 lab=avss}
T {as m21} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l89 lab=avdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l90 lab=late}
C {lab_pin.sym} 1180 1200 0 0 {name=l91 lab=late_b}
C {lab_pin.sym} 1220 1200 0 0 {name=l92 lab=avdd}
T {as m21} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l93 lab=late}
C {lab_pin.sym} 1820 1230 0 0 {name=l94 lab=avss}
C {lab_pin.sym} 1780 1200 0 0 {name=l95 lab=late_b}
C {lab_pin.sym} 1820 1200 0 0 {name=l96 lab=avss}
T {as m21} 1860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M25 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l97 lab=avdd}
C {lab_pin.sym} 2420 1230 0 0 {name=l98 lab=fall_late_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l99 lab=fall_late}
C {lab_pin.sym} 2420 1200 0 0 {name=l100 lab=avdd}
T {static inverter of the tied polarity pin} 2460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=M26 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=fall_late_b}
C {lab_pin.sym} 20 1530 0 0 {name=l102 lab=avss}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=fall_late}
C {lab_pin.sym} 20 1500 0 0 {name=l104 lab=avss}
T {as m25} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l105 lab=gate_on}
C {lab_pin.sym} 620 1530 0 0 {name=l106 lab=pair}
C {lab_pin.sym} 580 1500 0 0 {name=l107 lab=early}
C {lab_pin.sym} 620 1500 0 0 {name=l108 lab=avss}
T {majority gate, out = maj(early, late, fall_late): with fall_late low out rises late and falls early, with it high the reverse} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l109 lab=pair}
C {lab_pin.sym} 1220 1530 0 0 {name=l110 lab=avss}
C {lab_pin.sym} 1180 1500 0 0 {name=l111 lab=late}
C {lab_pin.sym} 1220 1500 0 0 {name=l112 lab=avss}
T {as m27} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1500 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l113 lab=gate_on}
C {lab_pin.sym} 1820 1530 0 0 {name=l114 lab=either}
C {lab_pin.sym} 1780 1500 0 0 {name=l115 lab=fall_late}
C {lab_pin.sym} 1820 1500 0 0 {name=l116 lab=avss}
T {as m27} 1860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1500 0 0 {name=M30 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l117 lab=either}
C {lab_pin.sym} 2420 1530 0 0 {name=l118 lab=avss}
C {lab_pin.sym} 2380 1500 0 0 {name=l119 lab=early}
C {lab_pin.sym} 2420 1500 0 0 {name=l120 lab=avss}
T {as m27} 2460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=M31 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l121 lab=either}
C {lab_pin.sym} 20 1830 0 0 {name=l122 lab=avss}
C {lab_pin.sym} -20 1800 0 0 {name=l123 lab=late}
C {lab_pin.sym} 20 1800 0 0 {name=l124 lab=avss}
T {as m27} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=M32 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l125 lab=pair_p}
C {lab_pin.sym} 620 1830 0 0 {name=l126 lab=gate_on}
C {lab_pin.sym} 580 1800 0 0 {name=l127 lab=early}
C {lab_pin.sym} 620 1800 0 0 {name=l128 lab=avdd}
T {as m27, pfets twice the nfets} 660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=M33 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l129 lab=avdd}
C {lab_pin.sym} 1220 1830 0 0 {name=l130 lab=pair_p}
C {lab_pin.sym} 1180 1800 0 0 {name=l131 lab=late}
C {lab_pin.sym} 1220 1800 0 0 {name=l132 lab=avdd}
T {as m32} 1260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1800 0 0 {name=M34 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l133 lab=either_p}
C {lab_pin.sym} 1820 1830 0 0 {name=l134 lab=gate_on}
C {lab_pin.sym} 1780 1800 0 0 {name=l135 lab=fall_late}
C {lab_pin.sym} 1820 1800 0 0 {name=l136 lab=avdd}
T {as m32} 1860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1800 0 0 {name=M35 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l137 lab=avdd}
C {lab_pin.sym} 2420 1830 0 0 {name=l138 lab=either_p}
C {lab_pin.sym} 2380 1800 0 0 {name=l139 lab=early}
C {lab_pin.sym} 2420 1800 0 0 {name=l140 lab=avdd}
T {as m32} 2460 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=M36 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l141 lab=avdd}
C {lab_pin.sym} 20 2130 0 0 {name=l142 lab=either_p}
C {lab_pin.sym} -20 2100 0 0 {name=l143 lab=late}
C {lab_pin.sym} 20 2100 0 0 {name=l144 lab=avdd}
T {as m32} 60 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2100 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l145 lab=gate_off}
C {lab_pin.sym} 620 2130 0 0 {name=l146 lab=pair_b}
C {lab_pin.sym} 580 2100 0 0 {name=l147 lab=early_b}
C {lab_pin.sym} 620 2100 0 0 {name=l148 lab=avss}
T {the same majority gate on the complements, so that out_b is the inverse of out; half the width of m27 to m36, which makes up for early_b and late_b leading early and late by one small stage} 660 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=M38 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l149 lab=pair_b}
C {lab_pin.sym} 1220 2130 0 0 {name=l150 lab=avss}
C {lab_pin.sym} 1180 2100 0 0 {name=l151 lab=late_b}
C {lab_pin.sym} 1220 2100 0 0 {name=l152 lab=avss}
T {as m37} 1260 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2100 0 0 {name=M39 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l153 lab=gate_off}
C {lab_pin.sym} 1820 2130 0 0 {name=l154 lab=either_b}
C {lab_pin.sym} 1780 2100 0 0 {name=l155 lab=fall_late_b}
C {lab_pin.sym} 1820 2100 0 0 {name=l156 lab=avss}
T {as m37} 1860 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2100 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l157 lab=either_b}
C {lab_pin.sym} 2420 2130 0 0 {name=l158 lab=avss}
C {lab_pin.sym} 2380 2100 0 0 {name=l159 lab=early_b}
C {lab_pin.sym} 2420 2100 0 0 {name=l160 lab=avss}
T {as m37} 2460 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l161 lab=either_b}
C {lab_pin.sym} 20 2430 0 0 {name=l162 lab=avss}
C {lab_pin.sym} -20 2400 0 0 {name=l163 lab=late_b}
C {lab_pin.sym} 20 2400 0 0 {name=l164 lab=avss}
T {as m37} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2400 0 0 {name=M42 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l165 lab=pair_bp}
C {lab_pin.sym} 620 2430 0 0 {name=l166 lab=gate_off}
C {lab_pin.sym} 580 2400 0 0 {name=l167 lab=early_b}
C {lab_pin.sym} 620 2400 0 0 {name=l168 lab=avdd}
T {as m37, pfets twice the nfets} 660 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M43 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l169 lab=avdd}
C {lab_pin.sym} 1220 2430 0 0 {name=l170 lab=pair_bp}
C {lab_pin.sym} 1180 2400 0 0 {name=l171 lab=late_b}
C {lab_pin.sym} 1220 2400 0 0 {name=l172 lab=avdd}
T {as m42} 1260 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2400 0 0 {name=M44 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l173 lab=either_bp}
C {lab_pin.sym} 1820 2430 0 0 {name=l174 lab=gate_off}
C {lab_pin.sym} 1780 2400 0 0 {name=l175 lab=fall_late_b}
C {lab_pin.sym} 1820 2400 0 0 {name=l176 lab=avdd}
T {as m42} 1860 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2400 0 0 {name=M45 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l177 lab=avdd}
C {lab_pin.sym} 2420 2430 0 0 {name=l178 lab=either_bp}
C {lab_pin.sym} 2380 2400 0 0 {name=l179 lab=early_b}
C {lab_pin.sym} 2420 2400 0 0 {name=l180 lab=avdd}
T {as m42} 2460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2700 0 0 {name=M46 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l181 lab=avdd}
C {lab_pin.sym} 20 2730 0 0 {name=l182 lab=either_bp}
C {lab_pin.sym} -20 2700 0 0 {name=l183 lab=late_b}
C {lab_pin.sym} 20 2700 0 0 {name=l184 lab=avdd}
T {as m42} 60 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2700 0 0 {name=M47 W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l185 lab=avdd}
C {lab_pin.sym} 620 2730 0 0 {name=l186 lab=out}
C {lab_pin.sym} 580 2700 0 0 {name=l187 lab=gate_on}
C {lab_pin.sym} 620 2700 0 0 {name=l188 lab=avdd}
T {driver, 10/0.5 against 4/0.5 so that out rises as fast as out_b falls; moves four 20/0.5 chopper gates and the line in under 1 ns} 660 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2700 0 0 {name=M48 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l189 lab=out}
C {lab_pin.sym} 1220 2730 0 0 {name=l190 lab=avss}
C {lab_pin.sym} 1180 2700 0 0 {name=l191 lab=gate_on}
C {lab_pin.sym} 1220 2700 0 0 {name=l192 lab=avss}
T {as m47} 1260 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2700 0 0 {name=M49 W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l193 lab=avdd}
C {lab_pin.sym} 1820 2730 0 0 {name=l194 lab=out_b}
C {lab_pin.sym} 1780 2700 0 0 {name=l195 lab=gate_off}
C {lab_pin.sym} 1820 2700 0 0 {name=l196 lab=avdd}
T {matches m47} 1860 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2700 0 0 {name=M50 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 0 {name=l197 lab=out_b}
C {lab_pin.sym} 2420 2730 0 0 {name=l198 lab=avss}
C {lab_pin.sym} 2380 2700 0 0 {name=l199 lab=gate_off}
C {lab_pin.sym} 2420 2700 0 0 {name=l200 lab=avss}
T {matches m48} 2460 2680 0 0 0.2 0.2 {}
