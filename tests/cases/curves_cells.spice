* stage1 and rfb reduced to the nets that the noise grouping reads
.subckt stage1 avdd avss sump sumn o1p o1n cm1p cm1n ib1p ib1n pd pd_b
X1 o1p sump ntail avss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=5
X2 o1p ib1n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
X3 o1n sumn ptail ptail sky130_fd_pr__pfet_g5v0d10v5
+ w=50 l=4
C1 sump avss 1f
.ends

.subckt rfb avdd avss inp inn sump sumn fbp fbn
X0 inp n1 avss sky130_fd_pr__res_high_po_0p69 l=105.05
X5 n1 sump avss sky130_fd_pr__res_high_po_0p69 l=105.05
X1 sump n2 avss sky130_fd_pr__res_high_po_0p69 l=105.05
X6 n2 n3 avss sky130_fd_pr__res_high_po_0p69 l=105.05
X7 n3 fbn avss sky130_fd_pr__res_high_po_0p69 l=105.05
X2 avss avss avss sky130_fd_pr__res_high_po_0p69 l=105.05
X3 inn sumn avss sky130_fd_pr__res_high_po_0p69 l=105.05
X4 sumn fbp avss sky130_fd_pr__res_high_po_0p69 l=105.05
C1 sump fbn 730f
.ends
