* dunlin_bridge cmrr at 50 Hz and input offset
.include ../netlist/dunlin_bridge.spice
.include bridge.spice

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn dunlin_bridge
xload outp outn adc_load

* the tone's dc value puts the input common mode at its crest and trough in turn
.control
set worst = 1000
foreach shift 0 0.1 -0.1
  alter @v.xbridge.vtone_p[dc] = $shift
  alter @v.xbridge.vtone_n[dc] = $shift
  op
  if $shift = 0
    let offset = 1000 * (v(outp) - v(outn)) / 100
    set offset_text = "$&offset"
  end

  alter @v.xbridge.vtone_p[acmag] = 1
  alter @v.xbridge.vtone_n[acmag] = 1
  alter @v.xbridge.vtone_n[acphase] = 0
  ac lin 1 50 50
  let acm = abs(v(outp) - v(outn))
  set acm_text = "$&acm"

  alter @v.xbridge.vtone_p[acmag] = 0.5
  alter @v.xbridge.vtone_n[acmag] = 0.5
  alter @v.xbridge.vtone_n[acphase] = 180
  ac lin 1 50 50
  let here = db(abs(v(outp) - v(outn)) / $acm_text)
  echo "cmrr at common-mode shift $shift V: $&here dB"
  if here < $worst
    set worst = "$&here"
  end
end
echo "cmrr_db = $worst"
echo "offset_mv = $offset_text"
.endc
.end
