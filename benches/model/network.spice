* dunlin_bridge feedback network: rin, rf and the corner of rf with cf, both halves
.include ../bridge.spice

* one copy of rfb for each branch, driven at that branch's far end alone, with both summing
* nodes held at mid-supply, so every branch is read as a transfer impedance
vsupply avdd 0 {vdd}
vmid mid 0 dc {vdd/2}
xrin_p avdd 0 drive_rin_p mid sum_rin_p hold_rin_p mid mid rfb
xrin_n avdd 0 mid drive_rin_n hold_rin_n sum_rin_n mid mid rfb
xrf_p avdd 0 mid mid sum_rf_p hold_rf_p mid drive_rf_p rfb
xrf_n avdd 0 mid mid hold_rf_n sum_rf_n drive_rf_n mid rfb
vdrive_rin_p drive_rin_p 0 dc {vdd/2} ac 1
vdrive_rin_n drive_rin_n 0 dc {vdd/2} ac 1
vdrive_rf_p drive_rf_p 0 dc {vdd/2} ac 1
vdrive_rf_n drive_rf_n 0 dc {vdd/2} ac 1
vsum_rin_p sum_rin_p 0 dc {vdd/2}
vsum_rin_n sum_rin_n 0 dc {vdd/2}
vsum_rf_p sum_rf_p 0 dc {vdd/2}
vsum_rf_n sum_rf_n 0 dc {vdd/2}
vhold_rin_p hold_rin_p 0 dc {vdd/2}
vhold_rin_n hold_rin_n 0 dc {vdd/2}
vhold_rf_p hold_rf_p 0 dc {vdd/2}
vhold_rf_n hold_rf_n 0 dc {vdd/2}

* rf_p runs from sump to fbn
.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 100 100meg
let rin_p = mag(1 / i(vsum_rin_p))
let rin_n = mag(1 / i(vsum_rin_n))
let rf_p = mag(1 / i(vsum_rf_p))
let rf_n = mag(1 / i(vsum_rf_n))
wrdata network.dat rin_p rin_n rf_p rf_n
.endc
.end
