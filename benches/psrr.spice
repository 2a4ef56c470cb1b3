* dunlin_bridge supply rejection at 50 Hz and 1 kHz
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

* one volt of ac on avdd reaches both copies of the macro
* the first bridge hangs on the same rail, as on the chip, and the second on a quiet one
vsupply avdd 0 dc {vdd} ac 1
vquiet quiet 0 dc {vdd}
xena ena ena_on

xbridge_rail avdd inp_rail inn_rail bridge
xdut_rail avdd 0 ena inp_rail inn_rail outp_rail outn_rail dunlin_bridge
xload_rail outp_rail outn_rail adc_load

xbridge_quiet quiet inp_quiet inn_quiet bridge
xdut_quiet avdd 0 ena inp_quiet inn_quiet outp_quiet outn_quiet dunlin_bridge
xload_quiet outp_quiet outn_quiet adc_load

.control
op
ac lin 1 50 50
let dm_rail_50hz_db = db(v(outp_rail) - v(outn_rail))
let cm_rail_50hz_db = db((v(outp_rail) + v(outn_rail)) / 2)
let dm_quiet_50hz_db = db(v(outp_quiet) - v(outn_quiet))
let cm_quiet_50hz_db = db((v(outp_quiet) + v(outn_quiet)) / 2)
print dm_rail_50hz_db cm_rail_50hz_db dm_quiet_50hz_db cm_quiet_50hz_db

ac lin 1 1k 1k
let dm_rail_1khz_db = db(v(outp_rail) - v(outn_rail))
let cm_rail_1khz_db = db((v(outp_rail) + v(outn_rail)) / 2)
let dm_quiet_1khz_db = db(v(outp_quiet) - v(outn_quiet))
let cm_quiet_1khz_db = db((v(outp_quiet) + v(outn_quiet)) / 2)
print dm_rail_1khz_db cm_rail_1khz_db dm_quiet_1khz_db cm_quiet_1khz_db
.endc
.end
