v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=o1p}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=o1n}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=cm2p}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=cm2n}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=vocm}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=ib2n}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=pd}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=pd_b}
T {output pmos, 10 x w1 l2 per side, each unit copies the stage-1 replica (2 ua) in strong inversion} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MP1a W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=o1p}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=MP1b W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=avdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=o1p}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=MP1c W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=o1p}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MP1d W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=o1p}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MP1e W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=o1p}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MP1f W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=o1p}
C {lab_pin.sym} 1020 -370 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1020 -400 0 0 {name=l24 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=MP1g W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=o1p}
C {lab_pin.sym} 1220 -370 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 1220 -400 0 0 {name=l28 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=MP1h W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l29 lab=avdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l30 lab=o1p}
C {lab_pin.sym} 1420 -370 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1420 -400 0 0 {name=l32 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MP1i W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l34 lab=o1p}
C {lab_pin.sym} 1620 -370 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1620 -400 0 0 {name=l36 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MP1j W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l38 lab=o1p}
C {lab_pin.sym} 1820 -370 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1820 -400 0 0 {name=l40 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP2a W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} -20 -200 0 0 {name=l42 lab=o1n}
C {lab_pin.sym} 20 -170 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 20 -200 0 0 {name=l44 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP2b W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 180 -200 0 0 {name=l46 lab=o1n}
C {lab_pin.sym} 220 -170 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 220 -200 0 0 {name=l48 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MP2c W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 380 -200 0 0 {name=l50 lab=o1n}
C {lab_pin.sym} 420 -170 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 420 -200 0 0 {name=l52 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MP2d W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l53 lab=avdd}
C {lab_pin.sym} 580 -200 0 0 {name=l54 lab=o1n}
C {lab_pin.sym} 620 -170 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 620 -200 0 0 {name=l56 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=MP2e W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l57 lab=avdd}
C {lab_pin.sym} 780 -200 0 0 {name=l58 lab=o1n}
C {lab_pin.sym} 820 -170 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 820 -200 0 0 {name=l60 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MP2f W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l61 lab=avdd}
C {lab_pin.sym} 980 -200 0 0 {name=l62 lab=o1n}
C {lab_pin.sym} 1020 -170 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1020 -200 0 0 {name=l64 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MP2g W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l66 lab=o1n}
C {lab_pin.sym} 1220 -170 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1220 -200 0 0 {name=l68 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MP2h W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l70 lab=o1n}
C {lab_pin.sym} 1420 -170 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1420 -200 0 0 {name=l72 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MP2i W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l74 lab=o1n}
C {lab_pin.sym} 1620 -170 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1620 -200 0 0 {name=l76 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MP2j W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l77 lab=avdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l78 lab=o1n}
C {lab_pin.sym} 1820 -170 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1820 -200 0 0 {name=l80 lab=avdd}
T {20 ua load, w is 7 x the ncm diode because its higher vds adds about 12 % current, vdsat near 0.3 v} 2200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -400 0 0 {name=MN1 W=14 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 2180 -400 0 0 {name=l82 lab=ncm}
C {lab_pin.sym} 2220 -370 0 0 {name=l83 lab=avss}
C {lab_pin.sym} 2220 -400 0 0 {name=l84 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=MN2 W=14 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2380 -400 0 0 {name=l86 lab=ncm}
C {lab_pin.sym} 2420 -370 0 0 {name=l87 lab=avss}
C {lab_pin.sym} 2420 -400 0 0 {name=l88 lab=avss}
T {nulling resistor near 17 kohm, above 1/gm so the zero lands in the left half plane on the output pole} 2200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 -200 0 0 {name=RZ1 L=35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l89 lab=millerp}
C {lab_pin.sym} 2200 -170 0 0 {name=l90 lab=zp}
C {lab_pin.sym} 2180 -200 0 0 {name=l91 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 -200 0 0 {name=RZ2 L=35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -230 0 0 {name=l92 lab=millern}
C {lab_pin.sym} 2400 -170 0 0 {name=l93 lab=zn}
C {lab_pin.sym} 2380 -200 0 0 {name=l94 lab=avss}
T {miller cap, 4 repeated plates per side} 2600 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -200 0 0 {name=CC1a W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l95 lab=zp}
C {lab_pin.sym} 2600 -170 0 0 {name=l96 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CC2a W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l97 lab=zn}
C {lab_pin.sym} 2600 30 0 0 {name=l98 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -200 0 0 {name=CC1b W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l99 lab=zp}
C {lab_pin.sym} 2800 -170 0 0 {name=l100 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CC2b W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l101 lab=zn}
C {lab_pin.sym} 2800 30 0 0 {name=l102 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -200 0 0 {name=CC1c W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l103 lab=zp}
C {lab_pin.sym} 3000 -170 0 0 {name=l104 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CC2c W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l105 lab=zn}
C {lab_pin.sym} 3000 30 0 0 {name=l106 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -200 0 0 {name=CC1d W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 -230 0 0 {name=l107 lab=zp}
C {lab_pin.sym} 3200 -170 0 0 {name=l108 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CC2d W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l109 lab=zn}
C {lab_pin.sym} 3200 30 0 0 {name=l110 lab=outn}
T {cm sense, 60 units of 50 kohm per side, same unit as the feedback array} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=RS1_1 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l111 lab=cm2p}
C {lab_pin.sym} 0 230 0 0 {name=l112 lab=sp1}
C {lab_pin.sym} -20 200 0 0 {name=l113 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 200 0 0 {name=RS1_2 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l114 lab=sp1}
C {lab_pin.sym} 100 230 0 0 {name=l115 lab=sp2}
C {lab_pin.sym} 80 200 0 0 {name=l116 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 200 0 0 {name=RS1_3 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l117 lab=sp2}
C {lab_pin.sym} 200 230 0 0 {name=l118 lab=sp3}
C {lab_pin.sym} 180 200 0 0 {name=l119 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=RS1_4 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l120 lab=sp3}
C {lab_pin.sym} 300 230 0 0 {name=l121 lab=sp4}
C {lab_pin.sym} 280 200 0 0 {name=l122 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=RS1_5 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l123 lab=sp4}
C {lab_pin.sym} 400 230 0 0 {name=l124 lab=sp5}
C {lab_pin.sym} 380 200 0 0 {name=l125 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 200 0 0 {name=RS1_6 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l126 lab=sp5}
C {lab_pin.sym} 500 230 0 0 {name=l127 lab=sp6}
C {lab_pin.sym} 480 200 0 0 {name=l128 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 200 0 0 {name=RS1_7 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l129 lab=sp6}
C {lab_pin.sym} 600 230 0 0 {name=l130 lab=sp7}
C {lab_pin.sym} 580 200 0 0 {name=l131 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 200 0 0 {name=RS1_8 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l132 lab=sp7}
C {lab_pin.sym} 700 230 0 0 {name=l133 lab=sp8}
C {lab_pin.sym} 680 200 0 0 {name=l134 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 200 0 0 {name=RS1_9 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l135 lab=sp8}
C {lab_pin.sym} 800 230 0 0 {name=l136 lab=sp9}
C {lab_pin.sym} 780 200 0 0 {name=l137 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 200 0 0 {name=RS1_10 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l138 lab=sp9}
C {lab_pin.sym} 900 230 0 0 {name=l139 lab=sp10}
C {lab_pin.sym} 880 200 0 0 {name=l140 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 200 0 0 {name=RS1_11 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l141 lab=sp10}
C {lab_pin.sym} 1000 230 0 0 {name=l142 lab=sp11}
C {lab_pin.sym} 980 200 0 0 {name=l143 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 200 0 0 {name=RS1_12 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 0 {name=l144 lab=sp11}
C {lab_pin.sym} 1100 230 0 0 {name=l145 lab=sp12}
C {lab_pin.sym} 1080 200 0 0 {name=l146 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=RS1_13 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l147 lab=sp12}
C {lab_pin.sym} 1200 230 0 0 {name=l148 lab=sp13}
C {lab_pin.sym} 1180 200 0 0 {name=l149 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 200 0 0 {name=RS1_14 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l150 lab=sp13}
C {lab_pin.sym} 1300 230 0 0 {name=l151 lab=sp14}
C {lab_pin.sym} 1280 200 0 0 {name=l152 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 200 0 0 {name=RS1_15 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l153 lab=sp14}
C {lab_pin.sym} 1400 230 0 0 {name=l154 lab=sp15}
C {lab_pin.sym} 1380 200 0 0 {name=l155 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 200 0 0 {name=RS1_16 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l156 lab=sp15}
C {lab_pin.sym} 1500 230 0 0 {name=l157 lab=sp16}
C {lab_pin.sym} 1480 200 0 0 {name=l158 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 200 0 0 {name=RS1_17 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l159 lab=sp16}
C {lab_pin.sym} 1600 230 0 0 {name=l160 lab=sp17}
C {lab_pin.sym} 1580 200 0 0 {name=l161 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 200 0 0 {name=RS1_18 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l162 lab=sp17}
C {lab_pin.sym} 1700 230 0 0 {name=l163 lab=sp18}
C {lab_pin.sym} 1680 200 0 0 {name=l164 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 200 0 0 {name=RS1_19 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l165 lab=sp18}
C {lab_pin.sym} 1800 230 0 0 {name=l166 lab=sp19}
C {lab_pin.sym} 1780 200 0 0 {name=l167 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 200 0 0 {name=RS1_20 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l168 lab=sp19}
C {lab_pin.sym} 1900 230 0 0 {name=l169 lab=sp20}
C {lab_pin.sym} 1880 200 0 0 {name=l170 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 200 0 0 {name=RS1_21 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l171 lab=sp20}
C {lab_pin.sym} 2000 230 0 0 {name=l172 lab=sp21}
C {lab_pin.sym} 1980 200 0 0 {name=l173 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 200 0 0 {name=RS1_22 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l174 lab=sp21}
C {lab_pin.sym} 2100 230 0 0 {name=l175 lab=sp22}
C {lab_pin.sym} 2080 200 0 0 {name=l176 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 200 0 0 {name=RS1_23 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l177 lab=sp22}
C {lab_pin.sym} 2200 230 0 0 {name=l178 lab=sp23}
C {lab_pin.sym} 2180 200 0 0 {name=l179 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 200 0 0 {name=RS1_24 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 0 0 {name=l180 lab=sp23}
C {lab_pin.sym} 2300 230 0 0 {name=l181 lab=sp24}
C {lab_pin.sym} 2280 200 0 0 {name=l182 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 200 0 0 {name=RS1_25 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l183 lab=sp24}
C {lab_pin.sym} 2400 230 0 0 {name=l184 lab=sp25}
C {lab_pin.sym} 2380 200 0 0 {name=l185 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 200 0 0 {name=RS1_26 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 0 {name=l186 lab=sp25}
C {lab_pin.sym} 2500 230 0 0 {name=l187 lab=sp26}
C {lab_pin.sym} 2480 200 0 0 {name=l188 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 200 0 0 {name=RS1_27 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l189 lab=sp26}
C {lab_pin.sym} 2600 230 0 0 {name=l190 lab=sp27}
C {lab_pin.sym} 2580 200 0 0 {name=l191 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 200 0 0 {name=RS1_28 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 170 0 0 {name=l192 lab=sp27}
C {lab_pin.sym} 2700 230 0 0 {name=l193 lab=sp28}
C {lab_pin.sym} 2680 200 0 0 {name=l194 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 200 0 0 {name=RS1_29 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 0 {name=l195 lab=sp28}
C {lab_pin.sym} 2800 230 0 0 {name=l196 lab=sp29}
C {lab_pin.sym} 2780 200 0 0 {name=l197 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 200 0 0 {name=RS1_30 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 170 0 0 {name=l198 lab=sp29}
C {lab_pin.sym} 2900 230 0 0 {name=l199 lab=sp30}
C {lab_pin.sym} 2880 200 0 0 {name=l200 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 400 0 0 {name=RS1_31 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l201 lab=sp30}
C {lab_pin.sym} 0 430 0 0 {name=l202 lab=sp31}
C {lab_pin.sym} -20 400 0 0 {name=l203 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 400 0 0 {name=RS1_32 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l204 lab=sp31}
C {lab_pin.sym} 100 430 0 0 {name=l205 lab=sp32}
C {lab_pin.sym} 80 400 0 0 {name=l206 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 400 0 0 {name=RS1_33 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l207 lab=sp32}
C {lab_pin.sym} 200 430 0 0 {name=l208 lab=sp33}
C {lab_pin.sym} 180 400 0 0 {name=l209 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 400 0 0 {name=RS1_34 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l210 lab=sp33}
C {lab_pin.sym} 300 430 0 0 {name=l211 lab=sp34}
C {lab_pin.sym} 280 400 0 0 {name=l212 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 400 0 0 {name=RS1_35 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l213 lab=sp34}
C {lab_pin.sym} 400 430 0 0 {name=l214 lab=sp35}
C {lab_pin.sym} 380 400 0 0 {name=l215 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 400 0 0 {name=RS1_36 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 370 0 0 {name=l216 lab=sp35}
C {lab_pin.sym} 500 430 0 0 {name=l217 lab=sp36}
C {lab_pin.sym} 480 400 0 0 {name=l218 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 400 0 0 {name=RS1_37 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l219 lab=sp36}
C {lab_pin.sym} 600 430 0 0 {name=l220 lab=sp37}
C {lab_pin.sym} 580 400 0 0 {name=l221 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 400 0 0 {name=RS1_38 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 0 {name=l222 lab=sp37}
C {lab_pin.sym} 700 430 0 0 {name=l223 lab=sp38}
C {lab_pin.sym} 680 400 0 0 {name=l224 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 400 0 0 {name=RS1_39 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l225 lab=sp38}
C {lab_pin.sym} 800 430 0 0 {name=l226 lab=sp39}
C {lab_pin.sym} 780 400 0 0 {name=l227 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 400 0 0 {name=RS1_40 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l228 lab=sp39}
C {lab_pin.sym} 900 430 0 0 {name=l229 lab=sp40}
C {lab_pin.sym} 880 400 0 0 {name=l230 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 400 0 0 {name=RS1_41 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l231 lab=sp40}
C {lab_pin.sym} 1000 430 0 0 {name=l232 lab=sp41}
C {lab_pin.sym} 980 400 0 0 {name=l233 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 400 0 0 {name=RS1_42 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 0 {name=l234 lab=sp41}
C {lab_pin.sym} 1100 430 0 0 {name=l235 lab=sp42}
C {lab_pin.sym} 1080 400 0 0 {name=l236 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 400 0 0 {name=RS1_43 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l237 lab=sp42}
C {lab_pin.sym} 1200 430 0 0 {name=l238 lab=sp43}
C {lab_pin.sym} 1180 400 0 0 {name=l239 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 400 0 0 {name=RS1_44 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l240 lab=sp43}
C {lab_pin.sym} 1300 430 0 0 {name=l241 lab=sp44}
C {lab_pin.sym} 1280 400 0 0 {name=l242 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 400 0 0 {name=RS1_45 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l243 lab=sp44}
C {lab_pin.sym} 1400 430 0 0 {name=l244 lab=sp45}
C {lab_pin.sym} 1380 400 0 0 {name=l245 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 400 0 0 {name=RS1_46 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l246 lab=sp45}
C {lab_pin.sym} 1500 430 0 0 {name=l247 lab=sp46}
C {lab_pin.sym} 1480 400 0 0 {name=l248 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 400 0 0 {name=RS1_47 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l249 lab=sp46}
C {lab_pin.sym} 1600 430 0 0 {name=l250 lab=sp47}
C {lab_pin.sym} 1580 400 0 0 {name=l251 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 400 0 0 {name=RS1_48 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 370 0 0 {name=l252 lab=sp47}
C {lab_pin.sym} 1700 430 0 0 {name=l253 lab=sp48}
C {lab_pin.sym} 1680 400 0 0 {name=l254 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 400 0 0 {name=RS1_49 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l255 lab=sp48}
C {lab_pin.sym} 1800 430 0 0 {name=l256 lab=sp49}
C {lab_pin.sym} 1780 400 0 0 {name=l257 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 400 0 0 {name=RS1_50 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 370 0 0 {name=l258 lab=sp49}
C {lab_pin.sym} 1900 430 0 0 {name=l259 lab=sp50}
C {lab_pin.sym} 1880 400 0 0 {name=l260 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 400 0 0 {name=RS1_51 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l261 lab=sp50}
C {lab_pin.sym} 2000 430 0 0 {name=l262 lab=sp51}
C {lab_pin.sym} 1980 400 0 0 {name=l263 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 400 0 0 {name=RS1_52 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 0 {name=l264 lab=sp51}
C {lab_pin.sym} 2100 430 0 0 {name=l265 lab=sp52}
C {lab_pin.sym} 2080 400 0 0 {name=l266 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 400 0 0 {name=RS1_53 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l267 lab=sp52}
C {lab_pin.sym} 2200 430 0 0 {name=l268 lab=sp53}
C {lab_pin.sym} 2180 400 0 0 {name=l269 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 400 0 0 {name=RS1_54 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 370 0 0 {name=l270 lab=sp53}
C {lab_pin.sym} 2300 430 0 0 {name=l271 lab=sp54}
C {lab_pin.sym} 2280 400 0 0 {name=l272 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 400 0 0 {name=RS1_55 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=l273 lab=sp54}
C {lab_pin.sym} 2400 430 0 0 {name=l274 lab=sp55}
C {lab_pin.sym} 2380 400 0 0 {name=l275 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 400 0 0 {name=RS1_56 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 370 0 0 {name=l276 lab=sp55}
C {lab_pin.sym} 2500 430 0 0 {name=l277 lab=sp56}
C {lab_pin.sym} 2480 400 0 0 {name=l278 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 400 0 0 {name=RS1_57 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 370 0 0 {name=l279 lab=sp56}
C {lab_pin.sym} 2600 430 0 0 {name=l280 lab=sp57}
C {lab_pin.sym} 2580 400 0 0 {name=l281 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 400 0 0 {name=RS1_58 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 370 0 0 {name=l282 lab=sp57}
C {lab_pin.sym} 2700 430 0 0 {name=l283 lab=sp58}
C {lab_pin.sym} 2680 400 0 0 {name=l284 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 400 0 0 {name=RS1_59 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 370 0 0 {name=l285 lab=sp58}
C {lab_pin.sym} 2800 430 0 0 {name=l286 lab=sp59}
C {lab_pin.sym} 2780 400 0 0 {name=l287 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 400 0 0 {name=RS1_60 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 370 0 0 {name=l288 lab=sp59}
C {lab_pin.sym} 2900 430 0 0 {name=l289 lab=cms}
C {lab_pin.sym} 2880 400 0 0 {name=l290 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=RS2_1 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l291 lab=cm2n}
C {lab_pin.sym} 0 630 0 0 {name=l292 lab=sn1}
C {lab_pin.sym} -20 600 0 0 {name=l293 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 600 0 0 {name=RS2_2 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 0 {name=l294 lab=sn1}
C {lab_pin.sym} 100 630 0 0 {name=l295 lab=sn2}
C {lab_pin.sym} 80 600 0 0 {name=l296 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 600 0 0 {name=RS2_3 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l297 lab=sn2}
C {lab_pin.sym} 200 630 0 0 {name=l298 lab=sn3}
C {lab_pin.sym} 180 600 0 0 {name=l299 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 600 0 0 {name=RS2_4 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l300 lab=sn3}
C {lab_pin.sym} 300 630 0 0 {name=l301 lab=sn4}
C {lab_pin.sym} 280 600 0 0 {name=l302 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 600 0 0 {name=RS2_5 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l303 lab=sn4}
C {lab_pin.sym} 400 630 0 0 {name=l304 lab=sn5}
C {lab_pin.sym} 380 600 0 0 {name=l305 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 600 0 0 {name=RS2_6 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l306 lab=sn5}
C {lab_pin.sym} 500 630 0 0 {name=l307 lab=sn6}
C {lab_pin.sym} 480 600 0 0 {name=l308 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 600 0 0 {name=RS2_7 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l309 lab=sn6}
C {lab_pin.sym} 600 630 0 0 {name=l310 lab=sn7}
C {lab_pin.sym} 580 600 0 0 {name=l311 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 600 0 0 {name=RS2_8 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 570 0 0 {name=l312 lab=sn7}
C {lab_pin.sym} 700 630 0 0 {name=l313 lab=sn8}
C {lab_pin.sym} 680 600 0 0 {name=l314 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 600 0 0 {name=RS2_9 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l315 lab=sn8}
C {lab_pin.sym} 800 630 0 0 {name=l316 lab=sn9}
C {lab_pin.sym} 780 600 0 0 {name=l317 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 600 0 0 {name=RS2_10 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l318 lab=sn9}
C {lab_pin.sym} 900 630 0 0 {name=l319 lab=sn10}
C {lab_pin.sym} 880 600 0 0 {name=l320 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 600 0 0 {name=RS2_11 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l321 lab=sn10}
C {lab_pin.sym} 1000 630 0 0 {name=l322 lab=sn11}
C {lab_pin.sym} 980 600 0 0 {name=l323 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 600 0 0 {name=RS2_12 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 570 0 0 {name=l324 lab=sn11}
C {lab_pin.sym} 1100 630 0 0 {name=l325 lab=sn12}
C {lab_pin.sym} 1080 600 0 0 {name=l326 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=RS2_13 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l327 lab=sn12}
C {lab_pin.sym} 1200 630 0 0 {name=l328 lab=sn13}
C {lab_pin.sym} 1180 600 0 0 {name=l329 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 600 0 0 {name=RS2_14 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 570 0 0 {name=l330 lab=sn13}
C {lab_pin.sym} 1300 630 0 0 {name=l331 lab=sn14}
C {lab_pin.sym} 1280 600 0 0 {name=l332 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 600 0 0 {name=RS2_15 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l333 lab=sn14}
C {lab_pin.sym} 1400 630 0 0 {name=l334 lab=sn15}
C {lab_pin.sym} 1380 600 0 0 {name=l335 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 600 0 0 {name=RS2_16 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l336 lab=sn15}
C {lab_pin.sym} 1500 630 0 0 {name=l337 lab=sn16}
C {lab_pin.sym} 1480 600 0 0 {name=l338 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 600 0 0 {name=RS2_17 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l339 lab=sn16}
C {lab_pin.sym} 1600 630 0 0 {name=l340 lab=sn17}
C {lab_pin.sym} 1580 600 0 0 {name=l341 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 600 0 0 {name=RS2_18 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 570 0 0 {name=l342 lab=sn17}
C {lab_pin.sym} 1700 630 0 0 {name=l343 lab=sn18}
C {lab_pin.sym} 1680 600 0 0 {name=l344 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 600 0 0 {name=RS2_19 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l345 lab=sn18}
C {lab_pin.sym} 1800 630 0 0 {name=l346 lab=sn19}
C {lab_pin.sym} 1780 600 0 0 {name=l347 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 600 0 0 {name=RS2_20 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 570 0 0 {name=l348 lab=sn19}
C {lab_pin.sym} 1900 630 0 0 {name=l349 lab=sn20}
C {lab_pin.sym} 1880 600 0 0 {name=l350 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 600 0 0 {name=RS2_21 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l351 lab=sn20}
C {lab_pin.sym} 2000 630 0 0 {name=l352 lab=sn21}
C {lab_pin.sym} 1980 600 0 0 {name=l353 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 600 0 0 {name=RS2_22 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 0 {name=l354 lab=sn21}
C {lab_pin.sym} 2100 630 0 0 {name=l355 lab=sn22}
C {lab_pin.sym} 2080 600 0 0 {name=l356 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 600 0 0 {name=RS2_23 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 0 {name=l357 lab=sn22}
C {lab_pin.sym} 2200 630 0 0 {name=l358 lab=sn23}
C {lab_pin.sym} 2180 600 0 0 {name=l359 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 600 0 0 {name=RS2_24 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 570 0 0 {name=l360 lab=sn23}
C {lab_pin.sym} 2300 630 0 0 {name=l361 lab=sn24}
C {lab_pin.sym} 2280 600 0 0 {name=l362 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 600 0 0 {name=RS2_25 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l363 lab=sn24}
C {lab_pin.sym} 2400 630 0 0 {name=l364 lab=sn25}
C {lab_pin.sym} 2380 600 0 0 {name=l365 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 600 0 0 {name=RS2_26 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 570 0 0 {name=l366 lab=sn25}
C {lab_pin.sym} 2500 630 0 0 {name=l367 lab=sn26}
C {lab_pin.sym} 2480 600 0 0 {name=l368 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 600 0 0 {name=RS2_27 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l369 lab=sn26}
C {lab_pin.sym} 2600 630 0 0 {name=l370 lab=sn27}
C {lab_pin.sym} 2580 600 0 0 {name=l371 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 600 0 0 {name=RS2_28 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 570 0 0 {name=l372 lab=sn27}
C {lab_pin.sym} 2700 630 0 0 {name=l373 lab=sn28}
C {lab_pin.sym} 2680 600 0 0 {name=l374 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 600 0 0 {name=RS2_29 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 0 {name=l375 lab=sn28}
C {lab_pin.sym} 2800 630 0 0 {name=l376 lab=sn29}
C {lab_pin.sym} 2780 600 0 0 {name=l377 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 600 0 0 {name=RS2_30 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 570 0 0 {name=l378 lab=sn29}
C {lab_pin.sym} 2900 630 0 0 {name=l379 lab=sn30}
C {lab_pin.sym} 2880 600 0 0 {name=l380 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=RS2_31 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l381 lab=sn30}
C {lab_pin.sym} 0 830 0 0 {name=l382 lab=sn31}
C {lab_pin.sym} -20 800 0 0 {name=l383 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 800 0 0 {name=RS2_32 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 770 0 0 {name=l384 lab=sn31}
C {lab_pin.sym} 100 830 0 0 {name=l385 lab=sn32}
C {lab_pin.sym} 80 800 0 0 {name=l386 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 800 0 0 {name=RS2_33 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l387 lab=sn32}
C {lab_pin.sym} 200 830 0 0 {name=l388 lab=sn33}
C {lab_pin.sym} 180 800 0 0 {name=l389 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 800 0 0 {name=RS2_34 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l390 lab=sn33}
C {lab_pin.sym} 300 830 0 0 {name=l391 lab=sn34}
C {lab_pin.sym} 280 800 0 0 {name=l392 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 800 0 0 {name=RS2_35 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l393 lab=sn34}
C {lab_pin.sym} 400 830 0 0 {name=l394 lab=sn35}
C {lab_pin.sym} 380 800 0 0 {name=l395 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 800 0 0 {name=RS2_36 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 770 0 0 {name=l396 lab=sn35}
C {lab_pin.sym} 500 830 0 0 {name=l397 lab=sn36}
C {lab_pin.sym} 480 800 0 0 {name=l398 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 800 0 0 {name=RS2_37 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l399 lab=sn36}
C {lab_pin.sym} 600 830 0 0 {name=l400 lab=sn37}
C {lab_pin.sym} 580 800 0 0 {name=l401 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 800 0 0 {name=RS2_38 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 770 0 0 {name=l402 lab=sn37}
C {lab_pin.sym} 700 830 0 0 {name=l403 lab=sn38}
C {lab_pin.sym} 680 800 0 0 {name=l404 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 800 0 0 {name=RS2_39 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l405 lab=sn38}
C {lab_pin.sym} 800 830 0 0 {name=l406 lab=sn39}
C {lab_pin.sym} 780 800 0 0 {name=l407 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 800 0 0 {name=RS2_40 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 770 0 0 {name=l408 lab=sn39}
C {lab_pin.sym} 900 830 0 0 {name=l409 lab=sn40}
C {lab_pin.sym} 880 800 0 0 {name=l410 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 800 0 0 {name=RS2_41 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l411 lab=sn40}
C {lab_pin.sym} 1000 830 0 0 {name=l412 lab=sn41}
C {lab_pin.sym} 980 800 0 0 {name=l413 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 800 0 0 {name=RS2_42 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 770 0 0 {name=l414 lab=sn41}
C {lab_pin.sym} 1100 830 0 0 {name=l415 lab=sn42}
C {lab_pin.sym} 1080 800 0 0 {name=l416 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 800 0 0 {name=RS2_43 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l417 lab=sn42}
C {lab_pin.sym} 1200 830 0 0 {name=l418 lab=sn43}
C {lab_pin.sym} 1180 800 0 0 {name=l419 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 800 0 0 {name=RS2_44 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 770 0 0 {name=l420 lab=sn43}
C {lab_pin.sym} 1300 830 0 0 {name=l421 lab=sn44}
C {lab_pin.sym} 1280 800 0 0 {name=l422 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 800 0 0 {name=RS2_45 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=l423 lab=sn44}
C {lab_pin.sym} 1400 830 0 0 {name=l424 lab=sn45}
C {lab_pin.sym} 1380 800 0 0 {name=l425 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 800 0 0 {name=RS2_46 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l426 lab=sn45}
C {lab_pin.sym} 1500 830 0 0 {name=l427 lab=sn46}
C {lab_pin.sym} 1480 800 0 0 {name=l428 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 800 0 0 {name=RS2_47 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 0 {name=l429 lab=sn46}
C {lab_pin.sym} 1600 830 0 0 {name=l430 lab=sn47}
C {lab_pin.sym} 1580 800 0 0 {name=l431 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 800 0 0 {name=RS2_48 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 770 0 0 {name=l432 lab=sn47}
C {lab_pin.sym} 1700 830 0 0 {name=l433 lab=sn48}
C {lab_pin.sym} 1680 800 0 0 {name=l434 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 800 0 0 {name=RS2_49 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 0 {name=l435 lab=sn48}
C {lab_pin.sym} 1800 830 0 0 {name=l436 lab=sn49}
C {lab_pin.sym} 1780 800 0 0 {name=l437 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 800 0 0 {name=RS2_50 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 770 0 0 {name=l438 lab=sn49}
C {lab_pin.sym} 1900 830 0 0 {name=l439 lab=sn50}
C {lab_pin.sym} 1880 800 0 0 {name=l440 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 800 0 0 {name=RS2_51 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 0 {name=l441 lab=sn50}
C {lab_pin.sym} 2000 830 0 0 {name=l442 lab=sn51}
C {lab_pin.sym} 1980 800 0 0 {name=l443 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 800 0 0 {name=RS2_52 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 770 0 0 {name=l444 lab=sn51}
C {lab_pin.sym} 2100 830 0 0 {name=l445 lab=sn52}
C {lab_pin.sym} 2080 800 0 0 {name=l446 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 800 0 0 {name=RS2_53 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 770 0 0 {name=l447 lab=sn52}
C {lab_pin.sym} 2200 830 0 0 {name=l448 lab=sn53}
C {lab_pin.sym} 2180 800 0 0 {name=l449 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 800 0 0 {name=RS2_54 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 770 0 0 {name=l450 lab=sn53}
C {lab_pin.sym} 2300 830 0 0 {name=l451 lab=sn54}
C {lab_pin.sym} 2280 800 0 0 {name=l452 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 800 0 0 {name=RS2_55 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 770 0 0 {name=l453 lab=sn54}
C {lab_pin.sym} 2400 830 0 0 {name=l454 lab=sn55}
C {lab_pin.sym} 2380 800 0 0 {name=l455 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 800 0 0 {name=RS2_56 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 770 0 0 {name=l456 lab=sn55}
C {lab_pin.sym} 2500 830 0 0 {name=l457 lab=sn56}
C {lab_pin.sym} 2480 800 0 0 {name=l458 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 800 0 0 {name=RS2_57 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 770 0 0 {name=l459 lab=sn56}
C {lab_pin.sym} 2600 830 0 0 {name=l460 lab=sn57}
C {lab_pin.sym} 2580 800 0 0 {name=l461 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 800 0 0 {name=RS2_58 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 770 0 0 {name=l462 lab=sn57}
C {lab_pin.sym} 2700 830 0 0 {name=l463 lab=sn58}
C {lab_pin.sym} 2680 800 0 0 {name=l464 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 800 0 0 {name=RS2_59 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 770 0 0 {name=l465 lab=sn58}
C {lab_pin.sym} 2800 830 0 0 {name=l466 lab=sn59}
C {lab_pin.sym} 2780 800 0 0 {name=l467 lab=avss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 800 0 0 {name=RS2_60 L=105.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 770 0 0 {name=l468 lab=sn59}
C {lab_pin.sym} 2900 830 0 0 {name=l469 lab=cms}
C {lab_pin.sym} 2880 800 0 0 {name=l470 lab=avss}
T {bypass, holds the sense pole above the cm crossover} 3200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=CS1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 170 0 0 {name=l471 lab=cm2p}
C {lab_pin.sym} 3200 230 0 0 {name=l472 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 200 0 0 {name=CS2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l473 lab=cm2n}
C {lab_pin.sym} 3400 230 0 0 {name=l474 lab=cms}
T {ib2n diode, 2 ua in} 0 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MN3 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l475 lab=ib2n}
C {lab_pin.sym} -20 1200 0 0 {name=l476 lab=ib2n}
C {lab_pin.sym} 20 1230 0 0 {name=l477 lab=avss}
C {lab_pin.sym} 20 1200 0 0 {name=l478 lab=avss}
T {5 ua tail, 2.5 x the diode} 200 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=MN4 W=10 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l479 lab=tail}
C {lab_pin.sym} 180 1200 0 0 {name=l480 lab=ib2n}
C {lab_pin.sym} 220 1230 0 0 {name=l481 lab=avss}
C {lab_pin.sym} 220 1200 0 0 {name=l482 lab=avss}
T {input pair, 2.5 ua each, gm/id near 16} 400 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MN5 W=10 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l483 lab=pa}
C {lab_pin.sym} 380 1200 0 0 {name=l484 lab=cms}
C {lab_pin.sym} 420 1230 0 0 {name=l485 lab=tail}
C {lab_pin.sym} 420 1200 0 0 {name=l486 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=MN6 W=10 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l487 lab=pb}
C {lab_pin.sym} 580 1200 0 0 {name=l488 lab=vocm}
C {lab_pin.sym} 620 1230 0 0 {name=l489 lab=tail}
C {lab_pin.sym} 620 1200 0 0 {name=l490 lab=avss}
T {pair loads, diodes keep the amplifier gain low} 800 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MP3 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l491 lab=avdd}
C {lab_pin.sym} 780 1200 0 0 {name=l492 lab=pa}
C {lab_pin.sym} 820 1230 0 0 {name=l493 lab=pa}
C {lab_pin.sym} 820 1200 0 0 {name=l494 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=MP4 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l495 lab=avdd}
C {lab_pin.sym} 980 1200 0 0 {name=l496 lab=pb}
C {lab_pin.sym} 1020 1230 0 0 {name=l497 lab=pb}
C {lab_pin.sym} 1020 1200 0 0 {name=l498 lab=avdd}
T {mirror into the load diode, 1:1} 1200 1120 0 0 0.2 0.2 {}
T {load diode, 2.5 ua} 1400 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MP5 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l499 lab=avdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l500 lab=pa}
C {lab_pin.sym} 1220 1230 0 0 {name=l501 lab=ncm}
C {lab_pin.sym} 1220 1200 0 0 {name=l502 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=MN7 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l503 lab=ncm}
C {lab_pin.sym} 1380 1200 0 0 {name=l504 lab=ncm}
C {lab_pin.sym} 1420 1230 0 0 {name=l505 lab=avss}
C {lab_pin.sym} 1420 1200 0 0 {name=l506 lab=avss}
T {power-down clamps, minimum size} 0 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MN8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l507 lab=ncm}
C {lab_pin.sym} -20 1400 0 0 {name=l508 lab=pd}
C {lab_pin.sym} 20 1430 0 0 {name=l509 lab=avss}
C {lab_pin.sym} 20 1400 0 0 {name=l510 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=MN9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l511 lab=ib2n}
C {lab_pin.sym} 180 1400 0 0 {name=l512 lab=pd}
C {lab_pin.sym} 220 1430 0 0 {name=l513 lab=avss}
C {lab_pin.sym} 220 1400 0 0 {name=l514 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=MP6 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l515 lab=avdd}
C {lab_pin.sym} 380 1400 0 0 {name=l516 lab=pd_b}
C {lab_pin.sym} 420 1430 0 0 {name=l517 lab=pa}
C {lab_pin.sym} 420 1400 0 0 {name=l518 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1400 0 0 {name=MP7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l519 lab=avdd}
C {lab_pin.sym} 580 1400 0 0 {name=l520 lab=pd_b}
C {lab_pin.sym} 620 1430 0 0 {name=l521 lab=pb}
C {lab_pin.sym} 620 1400 0 0 {name=l522 lab=avdd}
T {miller path opened in power-down, so the stage-1 pull-up cannot kick the undriven outputs through cc. pmos only, because a fully-on nfet_g5v0d10v5 reads negative thermal noise} 3600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -400 0 0 {name=MS1 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l523 lab=o1p}
C {lab_pin.sym} 3580 -400 0 0 {name=l524 lab=pd}
C {lab_pin.sym} 3620 -370 0 0 {name=l525 lab=millerp}
C {lab_pin.sym} 3620 -400 0 0 {name=l526 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -400 0 0 {name=MS2 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 0 {name=l527 lab=o1n}
C {lab_pin.sym} 3780 -400 0 0 {name=l528 lab=pd}
C {lab_pin.sym} 3820 -370 0 0 {name=l529 lab=millern}
C {lab_pin.sym} 3820 -400 0 0 {name=l530 lab=avdd}
T {shorts cc in power-down, so it wakes near its working charge and no node floats} 3600 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -200 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l531 lab=zp}
C {lab_pin.sym} 3580 -200 0 0 {name=l532 lab=pd}
C {lab_pin.sym} 3620 -170 0 0 {name=l533 lab=outp}
C {lab_pin.sym} 3620 -200 0 0 {name=l534 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 -200 0 0 {name=MS4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 0 {name=l535 lab=zn}
C {lab_pin.sym} 3780 -200 0 0 {name=l536 lab=pd}
C {lab_pin.sym} 3820 -170 0 0 {name=l537 lab=outn}
C {lab_pin.sym} 3820 -200 0 0 {name=l538 lab=avss}
