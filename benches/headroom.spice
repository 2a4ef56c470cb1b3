* dunlin_bridge first-stage headroom at the tone's crest and trough
.include ../netlist/dunlin_bridge.spice
.include ../build/xschem/stage1_schematic.spice
.include bridge.spice

* the drawn stage1 is extracted with capacitance only and renames its devices, so the margins
* are read on its schematic, whose operating point is the same; the other leaves are as in the macro
.subckt headroom_channel avdd avss ena inp inn outp outn
xenable avdd avss ena pd pd_b enable
xbias avdd avss pd pd_b ib1p ib1n ib2n vocm bias
xstage1 avdd avss sump sumn o1p o1n o1p o1n ib1p ib1n pd pd_b stage1_schematic
xstage2 avdd avss o1p o1n outp outn outp outn vocm ib2n pd pd_b stage2
xrfb avdd avss inp inn sump sumn outp outn rfb
.ends headroom_channel

vsupply avdd 0 {vdd}
xena ena ena_on
xbridge avdd inp inn bridge
xdut avdd 0 ena inp inn outp outn headroom_channel
xload outp outn adc_load

* margin is |vds| - |vdsat| of the four input devices and both tails, least over the three common modes
.control
set roles = ( input_n_p input_n_n input_p_p input_p_n tail_n tail_p_fixed tail_p_cmfb )
set devices = ( xm1 xm2 xm3 xm4 xm6 xm11 xm12 )
set models = ( nfet nfet pfet pfet nfet pfet pfet )
set margins = ( start )
foreach shift 0 0.1 -0.1
  alter @v.xbridge.vtone_p[dc] = $shift
  alter @v.xbridge.vtone_n[dc] = $shift
  op
  let common_mode = v(xdut.sump)
  echo "input common mode $&common_mode V"
  let index = 1
  foreach role $roles
    set device = m.xdut.xstage1.$devices[$&index].msky130_fd_pr__$models[$&index]_g5v0d10v5
    let margin = 1000 * (abs(@{$device}[vds]) - abs(@{$device}[vdsat]))
    echo "  $role margin $&margin mV"
    set margins = ( $margins $&margin )
    let index = index + 1
  end
end

* margins holds a placeholder, then seven values for each common mode in turn
set worst = 10000
let index = 1
foreach role $roles
  let first = index + 1
  let second = index + 8
  let third = index + 15
  set least = $margins[$&first]
  if $margins[$&second] < $least
    set least = $margins[$&second]
  end
  if $margins[$&third] < $least
    set least = $margins[$&third]
  end
  echo "margin_{$role}_mv = $least"
  if $least < $worst
    set worst = $least
  end
  let index = index + 1
end
echo "margin_min_mv = $worst"
.endc
.end
