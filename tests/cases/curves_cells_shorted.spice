* an rfb unit chain that joins an input straight to an output
.subckt stage1 avdd avss sump sumn o1p o1n cm1p cm1n ib1p ib1n pd pd_b
X1 o1p sump ntail avss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=5
.ends

.subckt rfb avdd avss inp inn sump sumn fbp fbn
X0 inp n1 avss sky130_fd_pr__res_high_po_0p69 l=105.05
X1 n1 fbn avss sky130_fd_pr__res_high_po_0p69 l=105.05
X3 inn sumn avss sky130_fd_pr__res_high_po_0p69 l=105.05
X4 sumn fbp avss sky130_fd_pr__res_high_po_0p69 l=105.05
.ends
