* dunlin_bridge_chop loop gains by Tian's method in phase A, in phase B and in the dead cycle
.include ../netlist/dunlin_bridge_chop.spice
.include bridge.spice

* ac cannot clock the logic, so its four outputs are held from dvdd-level sources through
* the same 1 kohm, once in each state
.param held = 0
.param dead = 0

vsupply avdd 0 {vdd}
xena ena ena_on level={dvdd}

* differential loop, broken between the outputs and the feedback network, injected antisymmetrically
xbridge_dm avdd inp_dm inn_dm bridge
xhold_dm sa_dm san_dm sb_dm sbn_dm phase_hold level={dvdd} phase={held} dead={dead}
xdm avdd 0 ena inp_dm inn_dm outp_dm outn_dm fbp_dm fbn_dm o1p_dm o1n_dm o1p_dm o1n_dm outp_dm outn_dm
+ sa_dm san_dm sb_dm sbn_dm dunlin_bridge_chop_core
xload_dm outp_dm outn_dm adc_load
vinj_dmp fbp_dm outp_dm dc 0 ac 1
vinj_dmn fbn_dm outn_dm dc 0 ac 1 180
iinj_dmp 0 outp_dm dc 0 ac 0
iinj_dmn 0 outn_dm dc 0 ac 0 180

* first-stage cm loop, broken where the stage-1 outputs reach cmfb1 and the output chopper
xbridge_c1 avdd inp_c1 inn_c1 bridge
xhold_c1 sa_c1 san_c1 sb_c1 sbn_c1 phase_hold level={dvdd} phase={held} dead={dead}
xc1 avdd 0 ena inp_c1 inn_c1 outp_c1 outn_c1 outp_c1 outn_c1 o1p_c1 o1n_c1 cm1p_c1 cm1n_c1 outp_c1 outn_c1
+ sa_c1 san_c1 sb_c1 sbn_c1 dunlin_bridge_chop_core
xload_c1 outp_c1 outn_c1 adc_load
vinj_c1p cm1p_c1 o1p_c1 dc 0 ac 1
vinj_c1n cm1n_c1 o1n_c1 dc 0 ac 1
iinj_c1p 0 o1p_c1 dc 0 ac 0
iinj_c1n 0 o1n_c1 dc 0 ac 0

* second-stage cm loop, broken at the cmfb2 sense inputs
xbridge_c2 avdd inp_c2 inn_c2 bridge
xhold_c2 sa_c2 san_c2 sb_c2 sbn_c2 phase_hold level={dvdd} phase={held} dead={dead}
xc2 avdd 0 ena inp_c2 inn_c2 outp_c2 outn_c2 outp_c2 outn_c2 o1p_c2 o1n_c2 o1p_c2 o1n_c2 cm2p_c2 cm2n_c2
+ sa_c2 san_c2 sb_c2 sbn_c2 dunlin_bridge_chop_core
xload_c2 outp_c2 outn_c2 adc_load
vinj_c2p cm2p_c2 outp_c2 dc 0 ac 1
vinj_c2n cm2n_c2 outn_c2 dc 0 ac 1
iinj_c2p 0 outp_c2 dc 0 ac 0
iinj_c2n 0 outn_c2 dc 0 ac 0

* gates left floating by the open choppers in the dead cycle
* An operating point cannot leave the gates of either stage floating, so each is tied through
* 1 Gohm to a source set to its phase-A value. The tie carries no current at that operating
* point, and against the gates' 8 pF or more it acts only below 20 Hz, over four decades under
* the cm loops' crossovers. 1 Gohm still outweighs the junctions' gmin of the open switches. The
* ties stay in place in phases A and B, where the switches' 1 kohm drives the same nodes.
vkeep_g1p_dm keep_g1p_dm 0 dc 0
vkeep_g1n_dm keep_g1n_dm 0 dc 0
vkeep_g2p_dm keep_g2p_dm 0 dc 0
vkeep_g2n_dm keep_g2n_dm 0 dc 0
vkeep_g1p_c1 keep_g1p_c1 0 dc 0
vkeep_g1n_c1 keep_g1n_c1 0 dc 0
vkeep_g2p_c1 keep_g2p_c1 0 dc 0
vkeep_g2n_c1 keep_g2n_c1 0 dc 0
vkeep_g1p_c2 keep_g1p_c2 0 dc 0
vkeep_g1n_c2 keep_g1n_c2 0 dc 0
vkeep_g2p_c2 keep_g2p_c2 0 dc 0
vkeep_g2n_c2 keep_g2n_c2 0 dc 0
rkeep_g1p_dm keep_g1p_dm xdm.g1p 1g
rkeep_g1n_dm keep_g1n_dm xdm.g1n 1g
rkeep_g2p_dm keep_g2p_dm xdm.g2p 1g
rkeep_g2n_dm keep_g2n_dm xdm.g2n 1g
rkeep_g1p_c1 keep_g1p_c1 xc1.g1p 1g
rkeep_g1n_c1 keep_g1n_c1 xc1.g1n 1g
rkeep_g2p_c1 keep_g2p_c1 xc1.g2p 1g
rkeep_g2n_c1 keep_g2n_c1 xc1.g2n 1g
rkeep_g1p_c2 keep_g1p_c2 xc2.g1p 1g
rkeep_g1n_c2 keep_g1n_c2 xc2.g1n 1g
rkeep_g2p_c2 keep_g2p_c2 xc2.g2p 1g
rkeep_g2n_c2 keep_g2n_c2 xc2.g2n 1g

* each state runs ac twice, injecting voltage and then current; loop_LOOP_STATE.txt hold
* frequency, real and imaginary parts. The differential loop is open in the dead state and has no file.
.control
* phase-A operating point, taken again once the ties hold it
op
foreach copy dm c1 c2
  foreach gate g1p g1n g2p g2n
    let level = v(x{$copy}.{$gate})
    alter vkeep_{$gate}_{$copy} dc = $&level
  end
end
op
set reference = $curplot

foreach state 0 1 2
  set name = a
  if $state = 1
    set name = b
    alterparam held = 1
    reset
  end
  if $state = 2
    set name = dead
    alterparam held = 0
    alterparam dead = 1
    reset
  end

  * reset drops every alter
  foreach copy dm c1 c2
    foreach gate g1p g1n g2p g2n
      let level = {$reference}.v(x{$copy}.{$gate})
      alter vkeep_{$gate}_{$copy} dc = $&level
    end
  end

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
  if $state < 2
    wrdata loop_dm_{$name}.txt t_dm
  end
  wrdata loop_cm1_{$name}.txt t_c1
  wrdata loop_cm2_{$name}.txt t_c2
end
.endc
.end
