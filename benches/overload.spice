* dunlin_bridge recovery from overload: 30 mV imbalance rails the outputs, then 5 mV
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

.param t_step = 60u

vsupply avdd 0 {vdd}
xena ena ena_on
vctl ctl 0 pwl(0 {30m/vdd} {t_step} {30m/vdd} {t_step+1u} {5m/vdd})
xbridge avdd inp inn ctl bridge_swept
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* recovery is printed only when the output first rails and then settles near 100 times 5 mV;
* the 20% band leaves room for 1 mV of input offset, over three sigma of the mismatch runs
.control
save outp outn xdut.o1p xdut.o1n
tran 0.1u 300u 0 0.1u
let vd = v(outp) - v(outn)
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
meas tran railed avg vd from=40u to=60u
meas tran final avg vd from=270u to=300u
meas tran cm1_railed avg cm1 from=40u to=60u
meas tran cm1_final avg cm1 from=270u to=300u
let outside = abs(vd - final) gt (0.001 * abs(final))
let last_out = vecmax(time * outside)
let recovery = (last_out - 60u) * 1e6
let cm1_outside = abs(cm1 - cm1_final) gt 0.01
let cm1_last_out = vecmax(time * cm1_outside)
let cm1_return = (cm1_last_out - 60u) * 1e6 * (cm1_last_out gt 60u)
let cm1_shift = (cm1_railed - cm1_final) * 1000
echo "overload held output $&railed V, final $&final V, first-stage cm $&cm1_final V"
echo "cm1_shift_mv = $&cm1_shift"
echo "cm1_return_us = $&cm1_return"
if railed > 2
  if abs(final - 0.5) < 0.1
    if last_out < 250u
      echo "overload_recovery_us = $&recovery"
    else
      echo "overload: output still outside the 0.1% band near the end of the record, no figure"
    end
  else
    echo "overload: settled output is not within 20% of 100 times 5 mV, no figure"
  end
else
  echo "overload: the 30 mV imbalance did not rail the output, no figure"
end
.endc
.end
