v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=avss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=pd_b}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=ib1p}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=ib1n}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=ib2n}
C {opin.sym} -600 -390 0 0 {name=p8 lab=vocm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=avdd}
T {core mirror diode, same size as the output sources} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 -330 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=avdd}
T {core mirror, drain near 1 v like the ib1n and ib2n loads} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M3 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=avss}
T {unit nmos, 2 uA near 1 v gate} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M4a W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=vres}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=avss}
T {one of four unit copies for the 4:1 ratio} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M4b W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 620 130 0 0 {name=l19 lab=vres}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=avss}
T {one of four unit copies for the 4:1 ratio} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M4c W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=vres}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=avss}
T {one of four unit copies for the 4:1 ratio} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=M4d W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1020 130 0 0 {name=l27 lab=vres}
C {lab_pin.sym} 1020 100 0 0 {name=l28 lab=avss}
T {one of four unit copies for the 4:1 ratio} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=R1 L=44 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l29 lab=vres}
C {lab_pin.sym} 1200 330 0 0 {name=l30 lab=vres1}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=avss}
T {sets 2 uA per branch} 1220 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1350 300 0 0 {name=R2 L=44 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 270 0 0 {name=l32 lab=vres1}
C {lab_pin.sym} 1350 330 0 0 {name=l33 lab=avss}
C {lab_pin.sym} 1330 300 0 0 {name=l34 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=M5 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=ib1p}
C {lab_pin.sym} -20 700 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 20 730 0 0 {name=l37 lab=avss}
C {lab_pin.sym} 20 700 0 0 {name=l38 lab=avss}
T {ib1p sink, copy of m3} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 700 0 0 {name=M6 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l39 lab=ib1n}
C {lab_pin.sym} 280 700 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 320 670 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 320 700 0 0 {name=l42 lab=avdd}
T {ib1n source, copy of m1} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=M7 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l43 lab=ib2n}
C {lab_pin.sym} 580 700 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 620 670 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 620 700 0 0 {name=l46 lab=avdd}
T {ib2n source, copy of m1} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} -20 -700 0 0 {name=l48 lab=pd_b}
C {lab_pin.sym} 20 -730 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 20 -700 0 0 {name=l50 lab=avdd}
T {holds vbp at avdd in power-down} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -700 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 280 -700 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 320 -670 0 0 {name=l53 lab=avss}
C {lab_pin.sym} 320 -700 0 0 {name=l54 lab=avss}
T {holds vbn at avss in power-down} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -700 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1180 -700 0 0 {name=l56 lab=start}
C {lab_pin.sym} 1220 -670 0 0 {name=l57 lab=kick}
C {lab_pin.sym} 1220 -700 0 0 {name=l58 lab=avss}
T {pulls vbp down while start is high} 1240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M11 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l59 lab=kick}
C {lab_pin.sym} 1180 -400 0 0 {name=l60 lab=pd_b}
C {lab_pin.sym} 1220 -370 0 0 {name=l61 lab=avss}
C {lab_pin.sym} 1220 -400 0 0 {name=l62 lab=avss}
T {blocks the start-up in power-down} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M12 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l63 lab=start}
C {lab_pin.sym} 1480 -400 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 1520 -370 0 0 {name=l65 lab=avss}
C {lab_pin.sym} 1520 -400 0 0 {name=l66 lab=avss}
T {twice m3, holds start low while the core conducts} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -700 0 0 {name=M13a W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -670 0 0 {name=l159 lab=pull1}
C {lab_pin.sym} 1780 -700 0 0 {name=l160 lab=pd}
C {lab_pin.sym} 1820 -730 0 0 {name=l161 lab=avdd}
C {lab_pin.sym} 1820 -700 0 0 {name=l162 lab=avdd}
T {eight in series, about 0.2 uA into start while the bias runs} 1840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -700 0 0 {name=M13b W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -670 0 0 {name=l163 lab=pull2}
C {lab_pin.sym} 2080 -700 0 0 {name=l164 lab=pd}
C {lab_pin.sym} 2120 -730 0 0 {name=l165 lab=pull1}
C {lab_pin.sym} 2120 -700 0 0 {name=l166 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -700 0 0 {name=M13c W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 0 {name=l167 lab=pull3}
C {lab_pin.sym} 2380 -700 0 0 {name=l168 lab=pd}
C {lab_pin.sym} 2420 -730 0 0 {name=l169 lab=pull2}
C {lab_pin.sym} 2420 -700 0 0 {name=l170 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -700 0 0 {name=M13d W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -670 0 0 {name=l171 lab=pull4}
C {lab_pin.sym} 2680 -700 0 0 {name=l172 lab=pd}
C {lab_pin.sym} 2720 -730 0 0 {name=l173 lab=pull3}
C {lab_pin.sym} 2720 -700 0 0 {name=l174 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -700 0 0 {name=M13e W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 0 {name=l175 lab=pull5}
C {lab_pin.sym} 2980 -700 0 0 {name=l176 lab=pd}
C {lab_pin.sym} 3020 -730 0 0 {name=l177 lab=pull4}
C {lab_pin.sym} 3020 -700 0 0 {name=l178 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -700 0 0 {name=M13f W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -670 0 0 {name=l179 lab=pull6}
C {lab_pin.sym} 3280 -700 0 0 {name=l180 lab=pd}
C {lab_pin.sym} 3320 -730 0 0 {name=l181 lab=pull5}
C {lab_pin.sym} 3320 -700 0 0 {name=l182 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -700 0 0 {name=M13g W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -670 0 0 {name=l183 lab=pull7}
C {lab_pin.sym} 3580 -700 0 0 {name=l184 lab=pd}
C {lab_pin.sym} 3620 -730 0 0 {name=l185 lab=pull6}
C {lab_pin.sym} 3620 -700 0 0 {name=l186 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -700 0 0 {name=M13h W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3920 -670 0 0 {name=l187 lab=start}
C {lab_pin.sym} 3880 -700 0 0 {name=l188 lab=pd}
C {lab_pin.sym} 3920 -730 0 0 {name=l189 lab=pull7}
C {lab_pin.sym} 3920 -700 0 0 {name=l190 lab=avdd}
T {start rises whenever m12 sees no core current, so the zero-current state cannot hold} 1200 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=M18 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l91 lab=divtop}
C {lab_pin.sym} -20 1100 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 20 1070 0 0 {name=l93 lab=avdd}
C {lab_pin.sym} 20 1100 0 0 {name=l94 lab=avdd}
T {on resistance matched to m19 within 1 kohm} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=M19 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l95 lab=avss}
C {lab_pin.sym} -20 2100 0 0 {name=l96 lab=pd_b}
C {lab_pin.sym} 20 2130 0 0 {name=l97 lab=divbot}
C {lab_pin.sym} 20 2100 0 0 {name=l98 lab=avss}
T {on resistance matched to m18 within 1 kohm} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1400 0 0 {name=R3 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1370 0 0 {name=l99 lab=divtop}
C {lab_pin.sym} 300 1430 0 0 {name=l100 lab=divu1}
C {lab_pin.sym} 280 1400 0 0 {name=l101 lab=avss}
T {upper string, equal to the lower} 320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 1400 0 0 {name=R4 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1370 0 0 {name=l102 lab=divu1}
C {lab_pin.sym} 450 1430 0 0 {name=l103 lab=divu2}
C {lab_pin.sym} 430 1400 0 0 {name=l104 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1400 0 0 {name=R5 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l105 lab=divu2}
C {lab_pin.sym} 600 1430 0 0 {name=l106 lab=divu3}
C {lab_pin.sym} 580 1400 0 0 {name=l107 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 1400 0 0 {name=R6 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 750 1370 0 0 {name=l108 lab=divu3}
C {lab_pin.sym} 750 1430 0 0 {name=l109 lab=divu4}
C {lab_pin.sym} 730 1400 0 0 {name=l110 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1400 0 0 {name=R7 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1370 0 0 {name=l111 lab=divu4}
C {lab_pin.sym} 900 1430 0 0 {name=l112 lab=divu5}
C {lab_pin.sym} 880 1400 0 0 {name=l113 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 1400 0 0 {name=R8 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1370 0 0 {name=l114 lab=divu5}
C {lab_pin.sym} 1050 1430 0 0 {name=l115 lab=divu6}
C {lab_pin.sym} 1030 1400 0 0 {name=l116 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1400 0 0 {name=R9 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l117 lab=divu6}
C {lab_pin.sym} 1200 1430 0 0 {name=l118 lab=divu7}
C {lab_pin.sym} 1180 1400 0 0 {name=l119 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1350 1400 0 0 {name=R10 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1370 0 0 {name=l120 lab=divu7}
C {lab_pin.sym} 1350 1430 0 0 {name=l121 lab=divu8}
C {lab_pin.sym} 1330 1400 0 0 {name=l122 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1400 0 0 {name=R11 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l123 lab=divu8}
C {lab_pin.sym} 1500 1430 0 0 {name=l124 lab=divu9}
C {lab_pin.sym} 1480 1400 0 0 {name=l125 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1650 1400 0 0 {name=R12 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 1370 0 0 {name=l126 lab=divu9}
C {lab_pin.sym} 1650 1430 0 0 {name=l127 lab=vocm}
C {lab_pin.sym} 1630 1400 0 0 {name=l128 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1800 0 0 {name=R13 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1770 0 0 {name=l129 lab=vocm}
C {lab_pin.sym} 300 1830 0 0 {name=l130 lab=divl1}
C {lab_pin.sym} 280 1800 0 0 {name=l131 lab=avss}
T {lower string, equal to the upper} 320 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 1800 0 0 {name=R14 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1770 0 0 {name=l132 lab=divl1}
C {lab_pin.sym} 450 1830 0 0 {name=l133 lab=divl2}
C {lab_pin.sym} 430 1800 0 0 {name=l134 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1800 0 0 {name=R15 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l135 lab=divl2}
C {lab_pin.sym} 600 1830 0 0 {name=l136 lab=divl3}
C {lab_pin.sym} 580 1800 0 0 {name=l137 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 1800 0 0 {name=R16 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 750 1770 0 0 {name=l138 lab=divl3}
C {lab_pin.sym} 750 1830 0 0 {name=l139 lab=divl4}
C {lab_pin.sym} 730 1800 0 0 {name=l140 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1800 0 0 {name=R17 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1770 0 0 {name=l141 lab=divl4}
C {lab_pin.sym} 900 1830 0 0 {name=l142 lab=divl5}
C {lab_pin.sym} 880 1800 0 0 {name=l143 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 1800 0 0 {name=R18 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1770 0 0 {name=l144 lab=divl5}
C {lab_pin.sym} 1050 1830 0 0 {name=l145 lab=divl6}
C {lab_pin.sym} 1030 1800 0 0 {name=l146 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1800 0 0 {name=R19 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l147 lab=divl6}
C {lab_pin.sym} 1200 1830 0 0 {name=l148 lab=divl7}
C {lab_pin.sym} 1180 1800 0 0 {name=l149 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1350 1800 0 0 {name=R20 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1770 0 0 {name=l150 lab=divl7}
C {lab_pin.sym} 1350 1830 0 0 {name=l151 lab=divl8}
C {lab_pin.sym} 1330 1800 0 0 {name=l152 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1800 0 0 {name=R21 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l153 lab=divl8}
C {lab_pin.sym} 1500 1830 0 0 {name=l154 lab=divl9}
C {lab_pin.sym} 1480 1800 0 0 {name=l155 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1650 1800 0 0 {name=R22 L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 1770 0 0 {name=l156 lab=divl9}
C {lab_pin.sym} 1650 1830 0 0 {name=l157 lab=divbot}
C {lab_pin.sym} 1630 1800 0 0 {name=l158 lab=avss}
