* dunlin_bridge top level

* core with the three loop-break points brought out
* fbp/fbn: feedback network's output ends (differential loop)
* o1p/o1n: stage-1 outputs, cm1p/cm1n: what they drive (stage-2 gates and CMFB1 sense)
* cm2p/cm2n: CMFB2 sense inputs
.subckt dunlin_bridge_core avdd avss ena inp inn outp outn fbp fbn o1p o1n cm1p cm1n cm2p cm2n
xenable avdd avss ena pd pd_b enable
xbias avdd avss pd pd_b ib1p ib1n ib2n vocm bias
xstage1 avdd avss sump sumn o1p o1n cm1p cm1n ib1p ib1n pd pd_b stage1
xstage2 avdd avss cm1p cm1n outp outn cm2p cm2n vocm ib2n pd pd_b stage2
xrfb avdd avss inp inn sump sumn fbp fbn rfb

* wire estimates for the nets of the leaves not yet drawn; stage1 and rfb bring their own
cw_outp outp avss 40f
cw_outn outn avss 40f
* pd and pd_b reach every block
cw_pd pd avss 80f
cw_pd_b pd_b avss 80f
cw_ib1p ib1p avss 20f
cw_ib1n ib1n avss 20f
cw_ib2n ib2n avss 20f
cw_vocm vocm avss 20f
.ends dunlin_bridge_core

.subckt dunlin_bridge avdd avss ena inp inn outp outn
xcore avdd avss ena inp inn outp outn outp outn o1p o1n o1p o1n outp outn dunlin_bridge_core
.ends dunlin_bridge
