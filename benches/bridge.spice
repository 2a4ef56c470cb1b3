* bridge, common-mode tone and ADC loads shared by every bench

* four 5 kohm arms across avdd, moved together so both source resistances stay equal
* unloaded differential voltage is avdd*delta
* the 50 Hz tone sits in series with both outputs; accm and acdm are the ac drives
.subckt bridge avdd inp inn delta=0 tone=0.1 tphase=0 accm=0 acdm=0 sig=0 fsig=100
rtop_p avdd bp {5k*(1-delta)}
rbot_p bp 0 {5k*(1+delta)}
rtop_n avdd bn {5k*(1+delta)}
rbot_n bn 0 {5k*(1-delta)}
vtone_p inp sp dc 0 ac {accm+acdm/2} sin(0 {tone} 50 0 0 {tphase})
vtone_n inn sn dc 0 ac {accm-acdm/2} sin(0 {tone} 50 0 0 {tphase})

* sig is a differential sine of sig peak between the two outputs
vsig_p sp bp dc 0 sin(0 {sig/2} {fsig})
vsig_n sn bn dc 0 sin(0 {-sig/2} {fsig})
.ends bridge

* the same bridge with delta following v(ctl), for records whose imbalance changes
* arms are behavioural, so this form is never used for noise
.subckt bridge_swept avdd inp inn ctl tone=0.1 tphase=0
rtop_p avdd bp r='5k*(1-v(ctl))'
rbot_p bp 0 r='5k*(1+v(ctl))'
rtop_n avdd bn r='5k*(1+v(ctl))'
rbot_n bn 0 r='5k*(1-v(ctl))'
vtone_p inp bp dc 0 sin(0 {tone} 50 0 0 {tphase})
vtone_n inn bn dc 0 sin(0 {tone} 50 0 0 {tphase})
.ends bridge_swept

* enable held high by 1.8 V logic through its driver's resistance
.subckt ena_on ena level=1.8
vena drive 0 dc {level}
rena drive ena 1k
.ends ena_on

* ADC sampling capacitors
.subckt adc_load outp outn
cload_p outp 0 2p
cload_n outn 0 2p
.ends adc_load

* chip clock at dvdd levels with 5 ns edges, through its driver's resistance
.subckt chip_clock clk level=1.8 period=500n delay=0
vclock drive 0 pulse(0 {level} {delay} 5n 5n {period/2-5n} {period})
rclock drive clk 1k
.ends chip_clock

* the same clock stopped low from stop to restart. Both times must fall in a low half of the
* clock, so that the gate switches while the pulse is low and adds no edge of its own.
.subckt stopped_clock clk level=1.8 period=500n stop=1 restart=2
vclock running 0 pulse(0 {level} 0 5n 5n {period/2-5n} {period})
vgate gate 0 pwl(0 1 {stop} 1 {stop+5n} 0 {restart} 0 {restart+5n} 1)
bclock drive 0 v = v(running) * v(gate)
rclock drive clk 1k
.ends stopped_clock

* a static logic input through its driver's resistance
.subckt logic_tie out level=1.8
vtie drive 0 dc {level}
rtie drive out 1k
.ends logic_tie

* clock of the chopped runs, which a row can move across 1.9 MHz to 2.1 MHz, and chop_ctrl's
* count for div = 1, which sets the records' lengths
.param fclk = 2e6
.param chop_count = 93

* the chip's digital side of a chopped run apart from the clock: chop_en high and the div pins
* tied, N = chop_count unless div0 is given low. rst_n rises a quarter period after a rising
* edge of clk, because an edge within a few ns of clk's can stop the co-simulation
.subckt chip_controls rst_n chop_en div0 div1 level=1.8 div0_level=1.8 div1_level=0
vreset reset_drive 0 pwl(0 0 {2.25/fclk} 0 {2.25/fclk+5n} {level})
rreset reset_drive rst_n 1k
xchop chop_en logic_tie level={level}
xdiv0 div0 logic_tie level={div0_level}
xdiv1 div1 logic_tie level={div1_level}
.ends chip_controls

* the same with the clock at fclk
.subckt chip_digital clk rst_n chop_en div0 div1 level=1.8 div0_level=1.8 div1_level=0
xclock clk chip_clock level={level} period={1/fclk}
xcontrols rst_n chop_en div0 div1 chip_controls level={level} div0_level={div0_level} div1_level={div1_level}
.ends chip_digital

* the logic's four phase outputs held static where an analysis cannot clock (ac, noise),
* from dvdd-level sources through the same 1 kohm as the logic's own outputs; phase 0 is A,
* and dead=1 gives the dead cycle (phase_a and phase_b low)
.subckt phase_hold shift_a shift_a_n shift_b shift_b_n level=1.8 phase=0 dead=0
vhold_a drive_a 0 dc {level*(1-phase)*(1-dead)}
vhold_a_n drive_a_n 0 dc {level*(1-(1-phase)*(1-dead))}
vhold_b drive_b 0 dc {level*phase*(1-dead)}
vhold_b_n drive_b_n 0 dc {level*(1-phase*(1-dead))}
rhold_a drive_a shift_a 1k
rhold_a_n drive_a_n shift_a_n 1k
rhold_b drive_b shift_b 1k
rhold_b_n drive_b_n shift_b_n 1k
.ends phase_hold
