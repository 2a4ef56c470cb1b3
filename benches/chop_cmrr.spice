* dunlin_bridge_chop cmrr at 50 Hz from the mean of phase A and phase B
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

* ac cannot clock the logic, so its four outputs are held from dvdd-level sources through
* the same 1 kohm, once in each phase; the pair average is the mean of the two responses
.param held = 0

vsupply avdd 0 {vdd}
xena ena ena_on level={dvdd}
xhold shift_a shift_a_n shift_b shift_b_n phase_hold level={dvdd} phase={held}
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn outp outn o1p o1n o1p o1n outp outn shift_a shift_a_n shift_b shift_b_n
+ dunlin_bridge_chop_core
xload outp outn adc_load

* the tone's dc value puts the input common mode at its crest and trough in turn; a sample
* as symmetric as the schematic gives no common-mode response at all, so 1e-20 V/V is added
* to keep the logarithm finite
.control
set worst = 1000
foreach shift 0 0.1 -0.1
  foreach phase 0 1
    alterparam held = $phase
    reset
    alter @v.xbridge.vtone_p[dc] = $shift
    alter @v.xbridge.vtone_n[dc] = $shift
    op

    alter @v.xbridge.vtone_p[acmag] = 1
    alter @v.xbridge.vtone_n[acmag] = 1
    alter @v.xbridge.vtone_n[acphase] = 0
    ac lin 1 50 50
    let acm_re = real(v(outp) - v(outn))
    let acm_im = imag(v(outp) - v(outn))
    set cm_re = "$&acm_re"
    set cm_im = "$&acm_im"

    alter @v.xbridge.vtone_p[acmag] = 0.5
    alter @v.xbridge.vtone_n[acmag] = 0.5
    alter @v.xbridge.vtone_n[acphase] = 180
    ac lin 1 50 50
    let adm_re = real(v(outp) - v(outn))
    let adm_im = imag(v(outp) - v(outn))
    if $phase = 0
      set a_values = ( $cm_re $cm_im "$&adm_re" "$&adm_im" )
    else
      set b_values = ( $cm_re $cm_im "$&adm_re" "$&adm_im" )
    end
    let here = 10 * log10((adm_re^2 + adm_im^2) / (($cm_re)^2 + ($cm_im)^2 + 1e-40))
    echo "phase $phase, common-mode shift $shift V: cmrr $&here dB"
  end

  let cm_re = (($a_values[1]) + ($b_values[1])) / 2
  let cm_im = (($a_values[2]) + ($b_values[2])) / 2
  let dm_re = (($a_values[3]) + ($b_values[3])) / 2
  let dm_im = (($a_values[4]) + ($b_values[4])) / 2
  let paired = 10 * log10((dm_re^2 + dm_im^2) / (cm_re^2 + cm_im^2 + 1e-40))
  echo "pair average, common-mode shift $shift V: cmrr $&paired dB"
  if paired < $worst
    set worst = "$&paired"
  end
end
echo "cmrr_db = $worst"
.endc
.end
