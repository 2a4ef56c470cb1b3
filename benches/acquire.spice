* dunlin_bridge acquisition of the adc's sampling capacitors, 10 mV bridge signal
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

.param t_sample = 20u
.param r_switch = 1k

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge delta={10m/vdd}
xdut avdd 0 ena inp inn outp outn dunlin_bridge

* adc input pins between samples: switch junctions and routing
cpin_p outp 0 100f
cpin_n outn 0 100f

* sampling capacitors, reset to avdd/2 and switched on 10 ns after the reset opens
* each switch is a plain 1 kohm, the order of a 3.3 V cmos transmission gate near mid-supply
vmid mid 0 dc {vdd/2}
vreset reset 0 pwl(0 1 {t_sample} 1 {t_sample+1n} 0)
vtrack track 0 pwl(0 0 {t_sample+10n} 0 {t_sample+11n} 1)
sreset_p sample_p mid reset 0 adc_switch
sreset_n sample_n mid reset 0 adc_switch
strack_p outp sample_p track 0 adc_switch
strack_n outn sample_n track 0 adc_switch
csample_p sample_p 0 2p
csample_n sample_n 0 2p
.model adc_switch sw vt=0.5 vh=0.1 ron={r_switch} roff=1e12

.control
save outp outn sample_p sample_n
tran 2n 140u 0 2n
let vd = v(outp) - v(outn)
let vs = v(sample_p) - v(sample_n)
let t_connect = 20.011u
meas tran before avg vd from=15u to=20u
meas tran final avg vd from=120u to=140u
meas tran sampled avg vs from=120u to=140u
meas tran dip min vd from=20u to=40u
let output_out = abs(vd - final) gt (0.001 * abs(final))
let sample_out = abs(vs - final) gt (0.001 * abs(final))
let coarse_out = abs(vd - final) gt (0.002 * abs(final))
let after = time gt t_connect
let output_last = vecmax(time * output_out * after)
let sample_last = vecmax(time * sample_out * after)
let coarse_last = vecmax(time * coarse_out * after)
let acquire_output_us = (output_last - t_connect) * 1e6
let acquire_sample_us = (sample_last - t_connect) * 1e6
let acquire_coarse_us = (coarse_last - t_connect) * 1e6

* the slow tail that follows the first recovery
let late = time gt (t_connect + 1u)
let tail_mv = vecmax(abs(vd - final) * late) * 1e3
let dip_v = before - dip
echo "acquire: output $&before V before the switch, $&final V after, deepest $&dip V, capacitors $&sampled V"
wrdata acquire.txt vd vs

* a channel that is not working has no output to acquire
if abs(final - 1) < 0.05
  if output_last < 110u
    echo "acquire_output_us = $&acquire_output_us"
    echo "acquire_sample_us = $&acquire_sample_us"
    echo "acquire_0p2_us = $&acquire_coarse_us"
    echo "tail_mv = $&tail_mv"
    echo "acquire_dip_v = $&dip_v"
  else
    echo "acquire: output still outside the 0.1% band near the end of the record, no figure"
  end
else
  echo "acquire: settled output is not within 5% of 100 times the 10 mV signal, no figure"
end
.endc
.end
