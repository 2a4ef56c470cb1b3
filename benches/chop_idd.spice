* dunlin_bridge_chop supply current while chopping, then powered down with the clock running
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

vsupply avdd 0 {vdd}
* the bridge draws 660 uA from the same rail, so the macro's pin has its own sense source
vsense avdd avdd_macro 0
vdigital dvdd 0 {dvdd}
vena_drive ena_drive 0 pwl(0 {dvdd} 100u {dvdd} 100.005u 0)
rena ena_drive ena 1k
xclock clk chip_clock level={dvdd}
vreset reset_drive 0 pwl(0 0 1u 0 1.005u {dvdd})
rreset reset_drive rst_n 1k
xchop chop_en logic_tie level={dvdd}
xdiv0 div0 logic_tie level={dvdd}
xdiv1 div1 logic_tie level=0
xbridge avdd inp inn bridge
xdut avdd_macro 0 dvdd ena inp inn outp outn clk rst_n chop_en div0 div1 chop_phase dunlin_bridge_chop
xload outp outn adc_load

* active current over one whole chopping period (96 us), and leakage after 220 us of
* power-down; the active figure needs the bias running, because a macro that never woke
* would read a passing current
.control
save outp outn vsense#branch xdut.xcore.ib1n
tran 0.2u 340u 0 0.2u
meas tran active avg vsense#branch from=3u to=99u
meas tran down avg vsense#branch from=320u to=340u
meas tran bias_gate avg v(xdut.xcore.ib1n) from=3u to=99u
let idd_active_ua = active * 1e6
let idd_pd_na = down * 1e9
echo "bias gate ib1n: $&bias_gate V"
if active > 40u
  if bias_gate > 0.5
    echo "idd_active_ua = $&idd_active_ua"
  else
    echo "chop_idd: the bias gate ib1n sits below 0.5 V, so the bias is not running, no active figure"
  end
else
  echo "chop_idd: active current below the 40 uA floor, no active figure"
end
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
