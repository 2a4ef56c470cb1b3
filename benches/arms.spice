* dunlin_bridge gain at 100 Hz against the bridge's arm resistance
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

* the shared fixture with its arms as a parameter, driven by a unit bridge difference
.subckt bridge_arms avdd inp inn arm=5k
rtop_p avdd bp {arm}
rbot_p bp 0 {arm}
rtop_n avdd bn {arm}
rbot_n bn 0 {arm}
vdrive_p inp bp dc 0 ac 0.5
vdrive_n inn bn dc 0 ac -0.5
.ends bridge_arms

vsupply avdd 0 {vdd}
xena ena ena_on

xbridge_1k avdd inp_1k inn_1k bridge_arms arm=1k
xdut_1k avdd 0 ena inp_1k inn_1k outp_1k outn_1k dunlin_bridge
xload_1k outp_1k outn_1k adc_load

xbridge_2k avdd inp_2k inn_2k bridge_arms arm=2k
xdut_2k avdd 0 ena inp_2k inn_2k outp_2k outn_2k dunlin_bridge
xload_2k outp_2k outn_2k adc_load

xbridge_5k avdd inp_5k inn_5k bridge_arms arm=5k
xdut_5k avdd 0 ena inp_5k inn_5k outp_5k outn_5k dunlin_bridge
xload_5k outp_5k outn_5k adc_load

xbridge_10k avdd inp_10k inn_10k bridge_arms arm=10k
xdut_10k avdd 0 ena inp_10k inn_10k outp_10k outn_10k dunlin_bridge
xload_10k outp_10k outn_10k adc_load

xbridge_20k avdd inp_20k inn_20k bridge_arms arm=20k
xdut_20k avdd 0 ena inp_20k inn_20k outp_20k outn_20k dunlin_bridge
xload_20k outp_20k outn_20k adc_load

* spare network with every port on a source, 10 mV across each branch
xnet avdd 0 net_inp net_inn net_sump net_sumn net_fbp net_fbn rfb
vnet_inp net_inp 0 dc {vdd/2 + 10m}
vnet_inn net_inn 0 dc {vdd/2 + 10m}
vnet_fbp net_fbp 0 dc {vdd/2 + 10m}
vnet_fbn net_fbn 0 dc {vdd/2 + 10m}
vnet_sump net_sump 0 dc {vdd/2}
vnet_sumn net_sumn 0 dc {vdd/2}

.control
op
let rin = 10m / (0 - (i(vnet_inp) + i(vnet_inn)) / 2)
let rf = 10m / (0 - (i(vnet_fbp) + i(vnet_fbn)) / 2)
let rin_kohm = rin / 1k
let rf_mohm = rf / 1meg
echo "rin_kohm = $&rin_kohm"
echo "rf_mohm = $&rf_mohm"
set rin_value = "$&rin"
set rf_value = "$&rf"

ac lin 1 100 100
foreach arm 1k 2k 5k 10k 20k
  let simulated = db(v(outp_$arm) - v(outn_$arm))
  let formula = db($rf_value / ($rin_value + $arm / 2))
  let difference = simulated - formula
  echo "gain_db_arm$arm = $&simulated"
  echo "formula_db_arm$arm = $&formula"
  echo "error_db_arm$arm = $&difference"
end
.endc
.end
