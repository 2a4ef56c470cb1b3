* rfb closed-loop ratio and corner frequency of the feedback network
.include bridge.spice

* two copies of the network, one driven from the bridge and one from the outputs; with the
* summing nodes held still by the loop, the gain is -(bridge term)/(output term) at each frequency
vsupply avdd 0 {vdd}
xin avdd 0 in_p in_n sum_in_p sum_in_n fb_in_p fb_in_n rfb
xout avdd 0 out_p out_n sum_out_p sum_out_n pin_out_p fb_out_n rfb

* bridge, 2.5 kohm per side
xbridge_in avdd bridge_in_p in_n bridge acdm=1
xbridge_out avdd out_p out_n bridge

* meters for one rin and one rf
vmeter_rin bridge_in_p in_p dc 0
vmeter_rf fb_out_p pin_out_p dc 0

* stage 1's measured input admittance at 35 khz, miller part included: 6.47 pf and 0.216 us per
* side at tt in the closed channel with stage1 extracted (stage1_input bench of the dunlin_bridge
* configuration, which reads 6.28 pf at slow and 6.76 pf at fast). The ratio of the two copies
* does not depend on this load, because it divides out of both summing-node responses
cin_in_p sum_in_p 0 6.47p
cin_in_n sum_in_n 0 6.47p
cin_out_p sum_out_p 0 6.47p
cin_out_n sum_out_n 0 6.47p
rgate_in_p sum_in_p 0 4.63meg
rgate_in_n sum_in_n 0 4.63meg
rgate_out_p sum_out_p 0 4.63meg
rgate_out_n sum_out_n 0 4.63meg

* outputs at avdd/2 through 1 kohm with the adc loads; the figures use the node voltages,
* so the source resistance drops out
vdrive_in_p drive_in_p 0 dc {vdd/2}
vdrive_in_n drive_in_n 0 dc {vdd/2}
vdrive_out_p drive_out_p 0 dc {vdd/2} ac 0.5
vdrive_out_n drive_out_n 0 dc {vdd/2} ac -0.5
rdrive_in_p drive_in_p fb_in_p 1k
rdrive_in_n drive_in_n fb_in_n 1k
rdrive_out_p drive_out_p fb_out_p 1k
rdrive_out_n drive_out_n fb_out_n 1k
xload_in fb_in_p fb_in_n adc_load
xload_out fb_out_p fb_out_n adc_load

.control
op
ac dec 50 10 10meg

* sum = a * bridge + b * outputs, for an unloaded bridge difference of 1
let b = (v(sum_out_p) - v(sum_out_n)) / (v(fb_out_p) - v(fb_out_n))
let a = v(sum_in_p) - v(sum_in_n) - b * (v(fb_in_p) - v(fb_in_n))
let ratio = mag(-a / b)
meas ac ratio_100hz find ratio at=100
let corner_level = ratio_100hz / sqrt(2)
meas ac corner_hz when ratio=$&corner_level fall=1

* branch resistances from the real part of their admittances at 100 hz
let conductance_rin = real(i(vmeter_rin) / (v(in_p) - v(sum_in_p)))
let conductance_rf = real(i(vmeter_rf) / (v(fb_out_p) - v(sum_out_n)))
meas ac rin_siemens find conductance_rin at=100
meas ac rf_siemens find conductance_rf at=100

let gain_db = db(ratio_100hz)
let corner_khz = corner_hz / 1e3
let rin_kohm = 1e-3 / rin_siemens
let rf_mohm = 1e-6 / rf_siemens
print gain_db corner_khz rin_kohm rf_mohm
.endc
.end
