v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=o1p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=o1n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=cm1p}
C {iopin.sym} -400 280 0 0 {name=p8 lab=cm1n}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ib1p}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ib1n}
C {iopin.sym} -400 400 0 0 {name=p11 lab=pd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=pd_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=200 L=5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=o1p}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ntail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sump}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {n input, 15 uA, 1000 um2 for flicker and vth matching, 4 fingers interleaved abba abba with m2} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 W=200 L=5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=o1n}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=ntail}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=sumn}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=avss}
T {n input, matches m1} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 W=400 L=4 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=ptail}
C {lab_pin.sym} 1220 30 0 0 {name=l10 lab=o1p}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=sump}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=ptail}
T {p input, 15 uA near weak inversion, body on its own source, 8 fingers interleaved with m4} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M4 W=400 L=4 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=ptail}
C {lab_pin.sym} 1820 30 0 0 {name=l14 lab=o1n}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=sumn}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=ptail}
T {p input, matches m3} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M5 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=ib1n}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=avss}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=ib1n}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=avss}
T {diode for ib1n, 2 uA} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M6 W=120 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=ntail}
C {lab_pin.sym} 620 330 0 0 {name=l22 lab=avss}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=ib1n}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=avss}
T {n tail, 15x the diode for 30 uA} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M7 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=vrep}
C {lab_pin.sym} 1220 330 0 0 {name=l26 lab=avss}
C {lab_pin.sym} 1180 300 0 0 {name=l27 lab=ib1n}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=avss}
T {replica sink, 2 uA} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M8 W=1.0 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=cmtaila}
C {lab_pin.sym} 1820 330 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 1780 300 0 0 {name=l31 lab=ib1n}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=avss}
T {cmfb1 tail a, about 0.2 uA} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=M9 W=1.0 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l33 lab=cmtailb}
C {lab_pin.sym} 2420 330 0 0 {name=l34 lab=avss}
C {lab_pin.sym} 2380 300 0 0 {name=l35 lab=ib1n}
C {lab_pin.sym} 2420 300 0 0 {name=l36 lab=avss}
T {cmfb1 tail b, matches m8} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M10 W=30 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 20 630 0 0 {name=l38 lab=ib1p}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=ib1p}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=avdd}
T {diode for ib1p, 2 uA} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M11 W=360 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 620 630 0 0 {name=l42 lab=ptail}
C {lab_pin.sym} 580 600 0 0 {name=l43 lab=ib1p}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=avdd}
T {fixed p tail, 12x the diode for 24 uA, vdsat well under 0.1 v} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M12 W=180 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 1220 630 0 0 {name=l46 lab=ptail}
C {lab_pin.sym} 1180 600 0 0 {name=l47 lab=cmfb}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=avdd}
T {controlled p tail, 6 uA nominal, sized for 12 uA at the density of m11} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=M13 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 1820 630 0 0 {name=l50 lab=vrep}
C {lab_pin.sym} 1780 600 0 0 {name=l51 lab=vrep}
C {lab_pin.sym} 1820 600 0 0 {name=l52 lab=avdd}
T {one stage-2 unit device at 2 uA} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M14 W=1 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=cmsense}
C {lab_pin.sym} 20 930 0 0 {name=l54 lab=cmtaila}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=cm1p}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=avss}
T {cmfb1 sense, 0.1 uA keeps its gm low, 2 fingers in a common-centroid row with m15 to m17} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=M15 W=1 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l57 lab=cmout}
C {lab_pin.sym} 620 930 0 0 {name=l58 lab=cmtaila}
C {lab_pin.sym} 580 900 0 0 {name=l59 lab=vrep}
C {lab_pin.sym} 620 900 0 0 {name=l60 lab=avss}
T {cmfb1 reference side, matches m14} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=M16 W=1 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=cmsense}
C {lab_pin.sym} 1220 930 0 0 {name=l62 lab=cmtailb}
C {lab_pin.sym} 1180 900 0 0 {name=l63 lab=cm1n}
C {lab_pin.sym} 1220 900 0 0 {name=l64 lab=avss}
T {cmfb1 sense, matches m14} 1260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 900 0 0 {name=M17 W=1 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l65 lab=cmout}
C {lab_pin.sym} 1820 930 0 0 {name=l66 lab=cmtailb}
C {lab_pin.sym} 1780 900 0 0 {name=l67 lab=vrep}
C {lab_pin.sym} 1820 900 0 0 {name=l68 lab=avss}
T {cmfb1 reference side, matches m14} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 900 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 2420 930 0 0 {name=l70 lab=cmsense}
C {lab_pin.sym} 2380 900 0 0 {name=l71 lab=cmsense}
C {lab_pin.sym} 2420 900 0 0 {name=l72 lab=avdd}
T {cmfb1 load diode, short so the lower cmout resistance shortens the lag of c1} 2460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 900 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 3020 930 0 0 {name=l74 lab=cmout}
C {lab_pin.sym} 2980 900 0 0 {name=l75 lab=cmsense}
C {lab_pin.sym} 3020 900 0 0 {name=l76 lab=avdd}
T {cmfb1 load mirror, matches m18} 3060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M33 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l77 lab=avdd}
C {lab_pin.sym} 20 1230 0 0 {name=l78 lab=cmref}
C {lab_pin.sym} -20 1200 0 0 {name=l79 lab=cmref}
C {lab_pin.sym} 20 1200 0 0 {name=l80 lab=avdd}
T {long and weak, its 1/gm in series with c1 sets the zero of the integrator} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M34 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l81 lab=cmref}
C {lab_pin.sym} 620 1230 0 0 {name=l82 lab=avss}
C {lab_pin.sym} 580 1200 0 0 {name=l83 lab=ib1n}
C {lab_pin.sym} 620 1200 0 0 {name=l84 lab=avss}
T {weak sink for m33, so its 1/gm puts the zero of c1 near its pole} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l85 lab=cmout}
C {lab_pin.sym} 1200 1230 0 0 {name=l86 lab=cmref}
T {integrator for cmfb1, both plates high in power-down}  1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M20 W=0.5 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 1820 1230 0 0 {name=l88 lab=cmdrive}
C {lab_pin.sym} 1780 1200 0 0 {name=l89 lab=cmout}
C {lab_pin.sym} 1820 1200 0 0 {name=l90 lab=avdd}
T {long and narrow for low gm, 1.3 uA} 1860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M21 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l91 lab=cmdrive}
C {lab_pin.sym} 2420 1230 0 0 {name=l92 lab=avss}
C {lab_pin.sym} 2380 1200 0 0 {name=l93 lab=cmdrive}
C {lab_pin.sym} 2420 1200 0 0 {name=l94 lab=avss}
T {diode for the cmfb1 drive current} 2460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1200 0 0 {name=M22 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l95 lab=cmfb}
C {lab_pin.sym} 3020 1230 0 0 {name=l96 lab=avss}
C {lab_pin.sym} 2980 1200 0 0 {name=l97 lab=cmdrive}
C {lab_pin.sym} 3020 1200 0 0 {name=l98 lab=avss}
T {cmfb1 drive mirror, matches m21} 3060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1200 0 0 {name=M23 W=30.0 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 3620 1230 0 0 {name=l100 lab=cmfb}
C {lab_pin.sym} 3580 1200 0 0 {name=l101 lab=cmfb}
C {lab_pin.sym} 3620 1200 0 0 {name=l102 lab=avdd}
T {m12 mirrors this 6x} 3660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l103 lab=avdd}
C {lab_pin.sym} 20 1530 0 0 {name=l104 lab=o1p}
C {lab_pin.sym} -20 1500 0 0 {name=l105 lab=pd_b}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=avdd}
T {power-down pull-up} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1500 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l107 lab=avdd}
C {lab_pin.sym} 620 1530 0 0 {name=l108 lab=o1n}
C {lab_pin.sym} 580 1500 0 0 {name=l109 lab=pd_b}
C {lab_pin.sym} 620 1500 0 0 {name=l110 lab=avdd}
T {power-down pull-up} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l111 lab=ib1n}
C {lab_pin.sym} 1220 1530 0 0 {name=l112 lab=avss}
C {lab_pin.sym} 1180 1500 0 0 {name=l113 lab=pd}
C {lab_pin.sym} 1220 1500 0 0 {name=l114 lab=avss}
T {power-down, n bias gate low} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1500 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l115 lab=cmdrive}
C {lab_pin.sym} 1820 1530 0 0 {name=l116 lab=avss}
C {lab_pin.sym} 1780 1500 0 0 {name=l117 lab=pd}
C {lab_pin.sym} 1820 1500 0 0 {name=l118 lab=avss}
T {power-down, n bias gate low} 1860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1500 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 2420 1530 0 0 {name=l120 lab=ib1p}
C {lab_pin.sym} 2380 1500 0 0 {name=l121 lab=pd_b}
C {lab_pin.sym} 2420 1500 0 0 {name=l122 lab=avdd}
T {power-down, p bias gate high} 2460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1500 0 0 {name=M29 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l123 lab=avdd}
C {lab_pin.sym} 3020 1530 0 0 {name=l124 lab=cmfb}
C {lab_pin.sym} 2980 1500 0 0 {name=l125 lab=pd_b}
C {lab_pin.sym} 3020 1500 0 0 {name=l126 lab=avdd}
T {power-down, p bias gate high} 3060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1500 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 0 {name=l127 lab=avdd}
C {lab_pin.sym} 3620 1530 0 0 {name=l128 lab=cmsense}
C {lab_pin.sym} 3580 1500 0 0 {name=l129 lab=pd_b}
C {lab_pin.sym} 3620 1500 0 0 {name=l130 lab=avdd}
T {power-down, p bias gate high} 3660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 1500 0 0 {name=M31 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 1470 0 0 {name=l131 lab=avdd}
C {lab_pin.sym} 4220 1530 0 0 {name=l132 lab=cmout}
C {lab_pin.sym} 4180 1500 0 0 {name=l133 lab=pd_b}
C {lab_pin.sym} 4220 1500 0 0 {name=l134 lab=avdd}
T {power-down, p bias gate high, empties c1} 4260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 1500 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 1470 0 0 {name=l135 lab=avdd}
C {lab_pin.sym} 4820 1530 0 0 {name=l136 lab=vrep}
C {lab_pin.sym} 4780 1500 0 0 {name=l137 lab=pd_b}
C {lab_pin.sym} 4820 1500 0 0 {name=l138 lab=avdd}
T {power-down, replica gate high} 4860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 1500 0 0 {name=M35 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 1470 0 0 {name=l139 lab=avdd}
C {lab_pin.sym} 5420 1530 0 0 {name=l140 lab=cmref}
C {lab_pin.sym} 5380 1500 0 0 {name=l141 lab=pd_b}
C {lab_pin.sym} 5420 1500 0 0 {name=l142 lab=avdd}
T {power-down, p bias gate high} 5460 1480 0 0 0.2 0.2 {}
