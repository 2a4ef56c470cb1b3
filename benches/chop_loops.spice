* dunlin_bridge_chop loop gains by Tian's method in phase A and in phase B
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

* ac cannot clock the logic, so its four outputs are held from dvdd-level sources through
* the same 1 kohm, once in each phase
.param held = 0

vsupply avdd 0 {vdd}
xena ena ena_on level={dvdd}

* differential loop, broken between the outputs and the feedback network, injected antisymmetrically
xbridge_dm avdd inp_dm inn_dm bridge
xhold_dm sa_dm san_dm sb_dm sbn_dm phase_hold level={dvdd} phase={held}
xdm avdd 0 ena inp_dm inn_dm outp_dm outn_dm fbp_dm fbn_dm o1p_dm o1n_dm o1p_dm o1n_dm outp_dm outn_dm
+ sa_dm san_dm sb_dm sbn_dm dunlin_bridge_chop_core
xload_dm outp_dm outn_dm adc_load
vinj_dmp fbp_dm outp_dm dc 0 ac 1
vinj_dmn fbn_dm outn_dm dc 0 ac 1 180
iinj_dmp 0 outp_dm dc 0 ac 0
iinj_dmn 0 outn_dm dc 0 ac 0 180

* first-stage cm loop, broken where the stage-1 outputs reach cmfb1 and the output chopper
xbridge_c1 avdd inp_c1 inn_c1 bridge
xhold_c1 sa_c1 san_c1 sb_c1 sbn_c1 phase_hold level={dvdd} phase={held}
xc1 avdd 0 ena inp_c1 inn_c1 outp_c1 outn_c1 outp_c1 outn_c1 o1p_c1 o1n_c1 cm1p_c1 cm1n_c1 outp_c1 outn_c1
+ sa_c1 san_c1 sb_c1 sbn_c1 dunlin_bridge_chop_core
xload_c1 outp_c1 outn_c1 adc_load
vinj_c1p cm1p_c1 o1p_c1 dc 0 ac 1
vinj_c1n cm1n_c1 o1n_c1 dc 0 ac 1
iinj_c1p 0 o1p_c1 dc 0 ac 0
iinj_c1n 0 o1n_c1 dc 0 ac 0

* second-stage cm loop, broken at the cmfb2 sense inputs
xbridge_c2 avdd inp_c2 inn_c2 bridge
xhold_c2 sa_c2 san_c2 sb_c2 sbn_c2 phase_hold level={dvdd} phase={held}
xc2 avdd 0 ena inp_c2 inn_c2 outp_c2 outn_c2 outp_c2 outn_c2 o1p_c2 o1n_c2 o1p_c2 o1n_c2 cm2p_c2 cm2n_c2
+ sa_c2 san_c2 sb_c2 sbn_c2 dunlin_bridge_chop_core
xload_c2 outp_c2 outn_c2 adc_load
vinj_c2p cm2p_c2 outp_c2 dc 0 ac 1
vinj_c2n cm2n_c2 outn_c2 dc 0 ac 1
iinj_c2p 0 outp_c2 dc 0 ac 0
iinj_c2n 0 outn_c2 dc 0 ac 0

* per phase, run 1 injects voltage and run 2 current; loop_*_a.txt and loop_*_b.txt hold
* frequency, real and imaginary parts
.control
foreach phase 0 1
  set name = a
  if $phase = 1
    set name = b
    alterparam held = 1
    reset
  end
  op
  ac dec 100 1m 100meg
  let tv_dm = -(v(outp_dm) - v(outn_dm)) / (v(fbp_dm) - v(fbn_dm))
  let tv_c1 = -(v(o1p_c1) + v(o1n_c1)) / (v(cm1p_c1) + v(cm1n_c1))
  let tv_c2 = -(v(outp_c2) + v(outn_c2)) / (v(cm2p_c2) + v(cm2n_c2))
  set voltage_plot = $curplot

  foreach source vinj_dmp vinj_dmn vinj_c1p vinj_c1n vinj_c2p vinj_c2n
    alter $source acmag = 0
  end
  foreach source iinj_dmp iinj_dmn iinj_c1p iinj_c1n iinj_c2p iinj_c2n
    alter $source acmag = 1
  end
  ac dec 100 1m 100meg
  let ti_dm = -(2 - i(vinj_dmp) + i(vinj_dmn)) / (i(vinj_dmp) - i(vinj_dmn))
  let ti_c1 = -(2 - i(vinj_c1p) - i(vinj_c1n)) / (i(vinj_c1p) + i(vinj_c1n))
  let ti_c2 = -(2 - i(vinj_c2p) - i(vinj_c2n)) / (i(vinj_c2p) + i(vinj_c2n))
  let t_dm = ({$voltage_plot}.tv_dm * ti_dm - 1) / ({$voltage_plot}.tv_dm + ti_dm + 2)
  let t_c1 = ({$voltage_plot}.tv_c1 * ti_c1 - 1) / ({$voltage_plot}.tv_c1 + ti_c1 + 2)
  let t_c2 = ({$voltage_plot}.tv_c2 * ti_c2 - 1) / ({$voltage_plot}.tv_c2 + ti_c2 + 2)
  wrdata loop_dm_{$name}.txt t_dm
  wrdata loop_cm1_{$name}.txt t_c1
  wrdata loop_cm2_{$name}.txt t_c2

end
.endc
.end
