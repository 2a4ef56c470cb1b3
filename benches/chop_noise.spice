* dunlin_bridge_chop input-referred noise, 0.5 Hz to 100 Hz, estimated from .noise in both static phases
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

* .noise cannot clock the logic, so its four outputs are held from dvdd-level sources through
* the same 1 kohm, once in each phase. ngspice has no periodic noise analysis: the chopped
* figures are an estimate made by benches/measure.tcl from these records
.param held = 0

vsupply avdd 0 {vdd}
xena ena ena_on level={dvdd}
xhold shift_a shift_a_n shift_b shift_b_n phase_hold level={dvdd} phase={held}
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn outp outn o1p o1n o1p o1n outp outn shift_a shift_a_n shift_b shift_b_n
+ dunlin_bridge_chop_core
xload outp outn adc_load

* per phase: the band itself, the odd multiples of f_chop = fclk / (2 N) from which chopping brings
* the first stage's noise down, and the even multiples that the adc's pair sampling folds into
* the band; each record keeps every device's share
.csparam fclk = {fclk}
.csparam chop_count = {chop_count}
.control
set filetype = ascii
let clock_mhz = fclk / 1e6
echo "clock_mhz = $&clock_mhz"
echo "$&fclk $&chop_count" > chop_noise_clock.txt
let odd_first = fclk / (2 * chop_count)
let odd_last = 15 * odd_first
let even_first = 2 * odd_first
let even_last = 200 * odd_first
foreach phase 0 1
  set name = a
  if $phase = 1
    set name = b
    alterparam held = 1
    reset
  end

  * drain-source conductance of the input chopper's devices, for any that reads nan below
  op
  let gds = vector(8)
  let gds[0] = @m.xdut.xchop_in.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let gds[1] = @m.xdut.xchop_in.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let gds[2] = @m.xdut.xchop_in.xm3.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let gds[3] = @m.xdut.xchop_in.xm4.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let gds[4] = @m.xdut.xchop_in.xm5.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let gds[5] = @m.xdut.xchop_in.xm6.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let gds[6] = @m.xdut.xchop_in.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let gds[7] = @m.xdut.xchop_in.xm8.msky130_fd_pr__pfet_g5v0d10v5[gds]
  echo $&gds > chop_noise_gds_{$name}.txt

  * each noise run leaves its densities in noise1 once the older plots are gone
  destroy all
  noise v(outp, outn) v.xbridge.vtone_p dec 20 0.5 100 1
  setplot noise1
  write chop_noise_band_{$name}.raw
  destroy all
  noise v(outp, outn) v.xbridge.vtone_p lin 8 $&odd_first $&odd_last 1
  setplot noise1
  write chop_noise_odd_{$name}.raw
  destroy all
  noise v(outp, outn) v.xbridge.vtone_p lin 100 $&even_first $&even_last
  setplot noise1
  write chop_noise_even_{$name}.raw
  destroy all
end
.endc
.end
