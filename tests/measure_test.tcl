#!/usr/bin/env tclsh
# usage: tclsh tests/measure_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
set measure [file join $root benches measure.tcl]
set work [work_folder measure]

proc run_measure {mode folder} {
    global measure
    set status [catch {exec tclsh $measure $mode $folder 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp "$name = (\\S+)" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc expect_figure {case mode folder name expected tolerance} {
    lassign [run_measure $mode $folder] status output
    set value [figure $output $name]
    if {$status != 0 || $value eq ""} {
        report $case 0 "no figure: $output"
    } else {
        report $case [expr {abs($value - $expected) <= $tolerance}] "$name = $value, expected $expected"
    }
}

proc expect_failure {case mode folder} {
    lassign [run_measure $mode $folder] status output
    report $case [expr {$status != 0}] "accepted a bad input: $output"
}

proc case_folder {name} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    return $folder
}

# loop gain written as wrdata does, magnitude and phase piecewise linear in log frequency

proc interpolate {knots x} {
    for {set index 1} {$index < [llength $knots]} {incr index} {
        lassign [lindex $knots [expr {$index - 1}]] x0 y0
        lassign [lindex $knots $index] x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return [lindex $knots end 1]
}

proc write_loop {path gain_knots phase_knots} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    for {set step 0} {$step <= 120} {incr step} {
        set decade [expr {$step / 20.0}]
        set magnitude [expr {pow(10.0, [interpolate $gain_knots $decade] / 20.0)}]
        set phase [expr {[interpolate $phase_knots $decade] * $pi / 180.0}]
        puts $channel [format " %.8e %.8e %.8e" [expr {pow(10.0, $decade)}] \
            [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    close $channel
}

proc write_two_pole {path} {
    # 1e4 / ((1 + jf/1 Hz)(1 + jf/10 kHz)) crosses one at 7.86 kHz with 51.83 degrees of margin
    set channel [open $path w]
    for {set step 0} {$step <= 140} {incr step} {
        set frequency [expr {pow(10.0, $step / 20.0)}]
        set real 1e4
        set imaginary 0.0
        foreach pole {1.0 1e4} {
            set a [expr {1.0}]
            set b [expr {$frequency / $pole}]
            set denominator [expr {$a * $a + $b * $b}]
            set new_real [expr {($real * $a + $imaginary * $b) / $denominator}]
            set imaginary [expr {($imaginary * $a - $real * $b) / $denominator}]
            set real $new_real
        }
        puts $channel [format " %.8e %.8e %.8e" $frequency $real $imaginary]
    }
    close $channel
}

# thd

set folder [case_folder thd_known]
if {[catch {exec sh -c "cd [list $folder] && ngspice -b [list [file join $cases thd_known.spice]] > ngspice.log 2>&1"} message]} {
    report thd_known 0 "ngspice failed: $message"
} else {
    expect_figure thd_known thd $folder thd_db -39.03 0.3
}

expect_failure thd_missing thd [case_folder thd_missing]

set folder [case_folder thd_garbled]
file copy [file join $cases fourier_garbled.txt] [file join $folder thd_fourier.txt]
expect_failure thd_garbled thd $folder

set folder [case_folder thd_wrong_fundamental]
file copy [file join $cases fourier_wrong_fundamental.txt] [file join $folder thd_fourier.txt]
expect_failure thd_wrong_fundamental thd $folder

# loops

set gain_knots {{0 40} {3 0} {3.5 -10} {4 0} {4.5 10} {5 0} {6 -20}}

set folder [case_folder loops_two_pole]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_two_pole [file join $folder $file]
}
expect_figure loops_two_pole loops $folder pm_dm_deg 51.83 0.5

# three crossings with margins of 70, 60 and 40 degrees, least last and then least first
set folder [case_folder loops_least_last]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_loop [file join $folder $file] $gain_knots {{0 -5} {3 -110} {4 -120} {5 -140} {6 -170}}
}
expect_figure loops_least_last loops $folder pm_cm1_deg 40.0 0.5

set folder [case_folder loops_least_first]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_loop [file join $folder $file] $gain_knots {{0 -5} {3 -140} {4 -120} {5 -110} {6 -150}}
}
expect_figure loops_least_first loops $folder pm_cm2_deg 40.0 0.5

# each loop is read from its own file
set folder [case_folder loops_separate_files]
write_two_pole [file join $folder loop_dm.txt]
write_loop [file join $folder loop_cm1.txt] $gain_knots {{0 -5} {3 -140} {4 -120} {5 -110} {6 -150}}
write_loop [file join $folder loop_cm2.txt] $gain_knots {{0 -5} {3 -110} {4 -100} {5 -100} {6 -150}}
lassign [run_measure loops $folder] status output
set values [list [figure $output pm_dm_deg] [figure $output pm_cm1_deg] [figure $output pm_cm2_deg]]
set ok [expr {$status == 0 && [llength [lsearch -all -exact $values ""]] == 0}]
if {$ok} {
    lassign $values dm cm1 cm2
    set ok [expr {abs($dm - 51.83) < 0.5 && abs($cm1 - 40) < 0.5 && abs($cm2 - 70) < 0.5}]
}
report loops_separate_files $ok "got $values, expected 51.83 40 70"

# clearance from -180 degrees while the gain is above one
set folder [case_folder loops_clearance_two_pole]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_two_pole [file join $folder $file]
}
expect_figure loops_clearance_two_pole loops $folder clearance_dm_deg 51.83 0.5

# dips of 10 and 25 degrees inside the band, least first and then least last
set dip_gain {{0 100} {5 0} {6 -20}}
set folder [case_folder loops_dip_least_first]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_loop [file join $folder $file] $dip_gain {{0 0} {2 -170} {3 -120} {4 -155} {5 -110} {6 -150}}
}
expect_figure loops_dip_least_first loops $folder clearance_cm1_deg 10.0 0.5

set folder [case_folder loops_dip_least_last]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_loop [file join $folder $file] $dip_gain {{0 0} {2 -155} {3 -120} {4 -170} {5 -110} {6 -150}}
}
expect_figure loops_dip_least_last loops $folder clearance_cm1_deg 10.0 0.5

# a dip below unity gain does not count, so the clearance is the 70 degree margin
set folder [case_folder loops_dip_after_crossing]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_loop [file join $folder $file] $dip_gain {{0 0} {4 -100} {5 -110} {5.5 -178} {6 -150}}
}
expect_figure loops_dip_after_crossing loops $folder clearance_cm2_deg 70.0 0.5

# phase through -180 with 40 dB of gain still has a margin of 70 degrees at crossover
set folder [case_folder loops_through_180]
foreach file {loop_dm.txt loop_cm1.txt loop_cm2.txt} {
    write_loop [file join $folder $file] $dip_gain {{0 0} {2 -160} {3 -200} {4 -150} {5 -110} {6 -150}}
}
lassign [run_measure loops $folder] status output
set margin [figure $output pm_dm_deg]
set clearance [figure $output clearance_dm_deg]
report loops_through_180 [expr {$status == 0 && $margin ne "" && abs($margin - 70) < 0.5 && $clearance ne "" && $clearance < 0.5}] \
    "pm_dm_deg = $margin, clearance_dm_deg = $clearance, expected 70 and 0"

foreach {case file} {
    loops_garbled loop_garbled.txt
    loops_never_crosses loop_never_crosses.txt
    loops_positive_feedback loop_positive_feedback.txt
} {
    set folder [case_folder $case]
    write_two_pole [file join $folder loop_dm.txt]
    write_two_pole [file join $folder loop_cm2.txt]
    file copy [file join $cases $file] [file join $folder loop_cm1.txt]
    expect_failure $case loops $folder
}

set folder [case_folder loops_missing]
write_two_pole [file join $folder loop_dm.txt]
write_two_pole [file join $folder loop_cm1.txt]
expect_failure loops_missing loops $folder

# chopped loops: the worst of the states in which each loop is closed, whichever it is. The
# differential loop has no dead state, so a file for it is never read.

set chop_states {dm {a b} cm1 {a b dead} cm2 {a b dead}}

proc write_chop_loops {folder worse {leave_out ""}} {
    global chop_states gain_knots
    foreach {loop states} $chop_states {
        foreach state $states {
            set path [file join $folder loop_${loop}_$state.txt]
            if {"${loop}_$state" eq $leave_out} {
                continue
            }
            if {$state eq $worse} {
                write_loop $path $gain_knots {{0 -5} {3 -140} {4 -120} {5 -110} {6 -150}}
            } else {
                write_two_pole $path
            }
        }
    }
    set channel [open [file join $folder loop_dm_dead.txt] w]
    puts $channel "not a loop"
    close $channel
}

foreach {case worse} {chop_loops_a_worse a chop_loops_b_worse b chop_loops_dead_worse dead} {
    set folder [case_folder $case]
    write_chop_loops $folder $worse
    lassign [run_measure chop_loops $folder] status output
    set cm1 [figure $output pm_cm1_deg]
    set dm [figure $output pm_dm_deg]
    set expected_dm [expr {$worse eq "dead" ? 51.83 : 40.0}]
    report $case [expr {$status == 0 && $cm1 ne "" && abs($cm1 - 40) < 0.5 && [figure $output pm_cm1_${worse}_deg] ne ""
        && $dm ne "" && abs($dm - $expected_dm) < 0.5}] "pm_cm1_deg = $cm1, pm_dm_deg = $dm, expected 40 and $expected_dm: $output"
}

# the dead state's clearance, 10 degrees in the first of two dips, then in the second
foreach {case dead_phase} {
    chop_loops_dead_dip_first {{0 0} {2 -170} {3 -120} {4 -155} {5 -110} {6 -150}}
    chop_loops_dead_dip_last {{0 0} {2 -155} {3 -120} {4 -170} {5 -110} {6 -150}}
} {
    set folder [case_folder $case]
    write_chop_loops $folder none
    write_loop [file join $folder loop_cm1_dead.txt] $dip_gain $dead_phase
    expect_figure $case chop_loops $folder clearance_cm1_deg 10.0 0.5
}

foreach {case leave_out} {chop_loops_missing_phase cm2_b chop_loops_missing_dead cm1_dead} {
    set folder [case_folder $case]
    write_chop_loops $folder none $leave_out
    expect_failure $case chop_loops $folder
}

# chopped records as wrdata writes them: ena rises at 10 us, the logic starts phase A at
# 12 us and the halves are 48 us long. The output is a square wave of 37 mV around its
# signal, each level reached from the last with time constant tau, and the signal rises from
# zero at ena's rise with time constant rise_tau. settle_tau overrides tau in one half.

proc write_chop {path args} {
    array set option {
        gain 99.0 residual 0.0 square 0.037 tau 2e-6 rise_tau 1e-6 levels {{0 5e-3}}
        stop 420e-6 current 1e-4 slow_half -1 slow_tau 0 phase_high B bump_half -1 bump 0.0
        columns {time vd chop_phase vin idd ena} garble 0
    }
    array set option $args
    set release 10e-6
    set first 12e-6
    set half 48e-6
    set channel [open $path w]
    puts $channel " [join $option(columns) {            }]"
    set level_from 0.0
    set previous_value 0.0
    set previous_target 0.0
    set step 0.1e-6
    for {set index 0} {$index * $step <= $option(stop) + 1e-12} {incr index} {
        set time [expr {$index * $step}]
        set vin 0.0
        foreach knot $option(levels) {
            lassign $knot from value
            if {$time >= $from} {
                set vin $value
            }
        }
        set number [expr {$time < $first ? -1 : int(floor(($time - $first) / $half))}]
        set in_b [expr {$number >= 0 && $number % 2 == 1}]
        set start [expr {$number < 0 ? 0.0 : $first + $number * $half}]
        set sign [expr {$in_b ? -1.0 : 1.0}]
        set tau [expr {$number == $option(slow_half) ? $option(slow_tau) : $option(tau)}]
        set signal [expr {$time < $release ? 0.0 : $option(gain) * $vin * (1.0 - exp(-($time - $release) / $option(rise_tau)))}]
        set target [expr {$signal + $option(residual) + $sign * $option(square) + ($number == $option(bump_half) ? $option(bump) : 0.0)}]
        if {$number < 0} {
            set value $signal
        } else {
            set old [expr {$signal + $option(residual) - $sign * $option(square)}]
            if {$number == 0} {
                set old $signal
            }
            set value [expr {$target + ($old - $target) * exp(-($time - $start) / $tau)}]
        }
        set high [expr {$option(phase_high) eq "B" ? $in_b : ($number >= 0 && !$in_b)}]
        set row {}
        foreach column $option(columns) {
            switch -- $column {
                time {lappend row $time}
                vd {lappend row $value}
                chop_phase {lappend row [expr {$high ? 1.8 : 0.0}]}
                vin {lappend row $vin}
                idd {lappend row $option(current)}
                ena {lappend row [expr {$time >= $release ? 1.8 : 0.0}]}
            }
        }
        set text [lmap value $row {format %.8e $value}]
        if {$option(garble) && $index == 1000} {
            lset text 1 "nan"
        }
        puts $channel " [join $text { }]"
    }
    close $channel
}

proc expect_figures {case mode folder expected} {
    lassign [run_measure $mode $folder] status output
    set ok [expr {$status == 0}]
    set got {}
    foreach {name value tolerance} $expected {
        set here [figure $output $name]
        lappend got $name $here
        if {$here eq "" || abs($here - $value) > $tolerance} {
            set ok 0
        }
    }
    report $case $ok "got $got, expected $expected: $output"
}

# gain 99 is 39.913 dB, from the last pair at +5 mV and the last at -5 mV, in either order;
# the pair in which the input steps is left out, and the 74 mV steps of the square wave settle
# to 0.5 mV in 3 us * ln(148) = 14.99 us
foreach {case levels} {
    chop_gain_rising {{0 -5e-3} {206e-6 5e-3}}
    chop_gain_falling {{0 5e-3} {206e-6 -5e-3}}
} {
    set folder [case_folder $case]
    write_chop [file join $folder chop_gain.txt] levels $levels tau 3e-6 residual 0.02 stop 520e-6
    expect_figures $case chop_gain $folder {gain_db 39.913 0.005 step_settle_us 14.99 0.15}
}

set folder [case_folder chop_gain_inverted]
write_chop [file join $folder chop_gain.txt] levels {{0 5e-3} {206e-6 -5e-3}} gain -99.0 stop 520e-6
expect_failure chop_gain_inverted chop_gain $folder

set folder [case_folder chop_gain_dead]
write_chop [file join $folder chop_gain.txt] levels {{0 5e-3} {206e-6 -5e-3}} current 2e-6 stop 520e-6
expect_failure chop_gain_dead chop_gain $folder

# the first pair is the only one at +5 mV, so only one level is left
set folder [case_folder chop_gain_first_pair_only]
write_chop [file join $folder chop_gain.txt] levels {{0 5e-3} {110e-6 -5e-3}} stop 520e-6
expect_failure chop_gain_first_pair_only chop_gain $folder

set folder [case_folder chop_gain_one_level]
write_chop [file join $folder chop_gain.txt] levels {{0 5e-3}}
expect_failure chop_gain_one_level chop_gain $folder

set folder [case_folder chop_gain_garbled]
write_chop [file join $folder chop_gain.txt] levels {{0 5e-3} {206e-6 -5e-3}} garble 1 stop 520e-6
expect_failure chop_gain_garbled chop_gain $folder

set folder [case_folder chop_gain_no_column]
write_chop [file join $folder chop_gain.txt] levels {{0 5e-3} {206e-6 -5e-3}} columns {time vd chop_phase idd ena} stop 520e-6
expect_failure chop_gain_no_column chop_gain $folder

expect_failure chop_gain_missing chop_gain [case_folder chop_gain_missing]

# offset: a 1 mV residual is 10 uV at the input, and a 74 mV step with tau 3 us settles to
# 0.5 mV in 14.99 us; one half with tau 4.5 us (22.3 us, the window mean being 0.025 mV short)
# early and then late in the record, outside the last pair
set folder [case_folder chop_offset_known]
write_chop [file join $folder chop_offset.txt] levels {{0 0}} residual 1e-3 tau 3e-6 columns {time vd chop_phase idd}
expect_figures chop_offset_known chop_offset $folder {offset_uv 10.0 0.05 square_wave_mv 37.0 0.05 step_settle_us 14.99 0.15}

foreach {case half} {chop_offset_slow_early 2 chop_offset_slow_late 5} {
    set folder [case_folder $case]
    write_chop [file join $folder chop_offset.txt] levels {{0 0}} residual -1e-3 tau 3e-6 slow_half $half slow_tau 4.5e-6 \
        columns {time vd chop_phase idd}
    expect_figures $case chop_offset $folder {offset_uv -10.0 0.05 step_settle_us 22.3 0.2}
}

# chop_phase high in A reverses every pair, which a square wave alone would not show, but
# the record then begins with a B half and the last A has no B after it
set folder [case_folder chop_offset_phase_inverted]
write_chop [file join $folder chop_offset.txt] levels {{0 0}} residual 1e-3 tau 5e-6 phase_high A columns {time vd chop_phase idd}
lassign [run_measure chop_offset $folder] status output
set square [figure $output square_wave_mv]
report chop_offset_phase_inverted [expr {$status != 0 || ($square ne "" && $square < 0)}] "square wave read as $square mV: $output"

set folder [case_folder chop_offset_dead]
write_chop [file join $folder chop_offset.txt] levels {{0 0}} current 1e-6 columns {time vd chop_phase idd}
expect_failure chop_offset_dead chop_offset $folder

set folder [case_folder chop_offset_flat_phase]
write_chop [file join $folder chop_offset.txt] levels {{0 0}} stop 50e-6 columns {time vd chop_phase idd}
expect_failure chop_offset_flat_phase chop_offset $folder

# wake-up: with rise_tau 3 us the first pair is settled (108 us - 10 us) and phase A settles to
# 0.1% in 3 us * ln(1000) = 20.72 us; with 15 us only the second pair is (204 us - 10 us)
set folder [case_folder chop_wakeup_fast]
write_chop [file join $folder chop_wakeup.txt] rise_tau 3e-6 tau 1e-7 square 0.0 stop 320e-6
expect_figures chop_wakeup_fast chop_wakeup $folder {wakeup_us 98.0 0.1 phase_settle_us 20.72 0.15}

set folder [case_folder chop_wakeup_slow]
write_chop [file join $folder chop_wakeup.txt] rise_tau 15e-6 tau 1e-7 square 0.0 stop 420e-6
expect_figures chop_wakeup_slow chop_wakeup $folder {wakeup_us 194.0 0.1}

# a pair that leaves the band after the first settled one (the third, by 5 mV in its A half)
# moves the figure to the end of the fourth
set folder [case_folder chop_wakeup_relapse]
write_chop [file join $folder chop_wakeup.txt] rise_tau 3e-6 tau 1e-7 square 0.0 stop 420e-6 bump_half 4 bump 0.005
expect_figures chop_wakeup_relapse chop_wakeup $folder {wakeup_us 386.0 0.1}

set folder [case_folder chop_wakeup_gain_off]
write_chop [file join $folder chop_wakeup.txt] rise_tau 3e-6 gain 80.0
expect_failure chop_wakeup_gain_off chop_wakeup $folder

set folder [case_folder chop_wakeup_no_release]
write_chop [file join $folder chop_wakeup.txt] rise_tau 3e-6 columns {time vd chop_phase vin idd}
expect_failure chop_wakeup_no_release chop_wakeup $folder

# chopped noise: raw records written as ngspice writes them, gain 100 throughout. The rest of
# the channel is 40 nV/rtHz and the first stage 10 nV/rtHz at every odd multiple of f_chop
# but 300 nV/rtHz in the band, where chopping removes it, so the band holds
# sqrt((40^2 + 10^2) * 99.5) = 411.3 nVrms. The aliases are all but nil except at 2 f_chop,
# where 41.23 nV/rtHz folds in twice with sinc(1/4)^2 = 0.8106 (0.6659 uVrms in all) or
# twice whole (0.7124 uVrms)

proc write_raw {path frequencies columns} {
    set channel [open $path w]
    puts $channel "Title: test\nDate: test\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $channel "No. Variables: [expr {[llength $columns] / 2 + 1}]\nNo. Points: [llength $frequencies]\nVariables:"
    puts $channel "\t0\tfrequency\tfrequency"
    set index 1
    foreach {name values} $columns {
        puts $channel "\t$index\t$name\tvoltage-density"
        incr index
    }
    puts $channel "Values:"
    set point 0
    foreach frequency $frequencies {
        puts $channel " $point\t$frequency"
        foreach {name values} $columns {
            puts $channel "\t[lindex $values $point]"
        }
        incr point
    }
    close $channel
}

proc write_noise_case {folder args} {
    array set option {stage1_b 10e-9 nan_device "" alias 41.23e-9 odd_step 2 missing "" clock {2e6 96} f_chop 10416.67}
    array set option $args
    set f_chop $option(f_chop)
    set channel [open [file join $folder chop_noise_clock.txt] w]
    puts $channel $option(clock)
    close $channel
    set stage1_name onoise.m.xdut.xstage1.xm1.msky130_fd_pr__nfet_g5v0d10v5
    set stage1_part $stage1_name.1overf
    set rest_name onoise.r.xdut.xrfb.xr1
    set switch_name onoise.m.xdut.xchop_in.xm1.msky130_fd_pr__nfet_g5v0d10v5
    foreach phase {a b} {
        set stage1_odd [expr {$phase eq "a" ? 10e-9 : $option(stage1_b)}]
        set band {}
        for {set step 0} {$step <= 46} {incr step} {
            lappend band [expr {0.5 * pow(10.0, $step / 20.0)}]
        }
        lset band end 100.0
        set odd {}
        for {set multiple 1} {$multiple <= 15} {incr multiple $option(odd_step)} {
            lappend odd [expr {$multiple * $f_chop}]
        }
        set even {}
        for {set multiple 2} {$multiple <= 200} {incr multiple 2} {
            lappend even [expr {$multiple * $f_chop}]
        }
        foreach {kind frequencies stage1} [list band $band 300e-9 odd $odd $stage1_odd] {
            set count [llength $frequencies]
            set stage1_out [lrepeat $count [expr {100 * $stage1}]]
            set rest_out [lrepeat $count [expr {100 * 40e-9}]]
            set switch_out [lrepeat $count 1e-15]
            if {$option(nan_device) eq $phase} {
                set switch_out [lrepeat $count nan]
            }
            set total [expr {100 * sqrt($stage1 * $stage1 + 40e-9 * 40e-9)}]
            write_raw [file join $folder chop_noise_${kind}_$phase.raw] $frequencies [list \
                inoise_spectrum [lrepeat $count [expr {$total / 100}]] \
                $stage1_name $stage1_out $stage1_part $stage1_out $rest_name $rest_out $switch_name $switch_out \
                onoise_spectrum [lrepeat $count $total]]
        }
        set aliases [lrepeat [llength $even] 1e-15]
        lset aliases 0 [expr {100 * $option(alias)}]
        write_raw [file join $folder chop_noise_even_$phase.raw] $even [list \
            inoise_spectrum $aliases onoise_spectrum $aliases]
        set channel [open [file join $folder chop_noise_gds_$phase.txt] w]
        puts $channel "1e-3 1e-3 1e-3 1e-3 1e-12 1e-12 1e-12 1e-12"
        close $channel
    }
    foreach file $option(missing) {
        file delete [file join $folder $file]
    }
}

set env(SIGNOFF_TEMP) 27
set folder [case_folder chop_noise_known]
write_noise_case $folder
expect_figures chop_noise_known chop_noise $folder {noise_uvrms 0.4113 0.001 noise_adc_uvrms 0.6659 0.001
    noise_one_sample_uvrms 0.7124 0.001 noise_static_a_uvrms 3.0195 0.005 switch_hand_term_a_nv 0 1e-9
    f_chop_khz 10.4167 0.0001}

# the same records at 1.9 MHz and N = 93
set folder [case_folder chop_noise_clock_low]
write_noise_case $folder clock {1.9e6 93} f_chop 10215.05
expect_figures chop_noise_clock_low chop_noise $folder {noise_uvrms 0.4113 0.001 f_chop_khz 10.2151 0.0001}

# records at 2 MHz and N = 96 read with another clock, with half the count, or with no clock
set folder [case_folder chop_noise_clock_other]
write_noise_case $folder clock {1.9e6 93}
expect_failure chop_noise_clock_other chop_noise $folder

set folder [case_folder chop_noise_count_half]
write_noise_case $folder clock {2e6 48}
expect_failure chop_noise_count_half chop_noise $folder

set folder [case_folder chop_noise_clock_missing]
write_noise_case $folder missing chop_noise_clock.txt
expect_failure chop_noise_clock_missing chop_noise $folder

set folder [case_folder chop_noise_clock_garbled]
write_noise_case $folder clock {2e6 N}
expect_failure chop_noise_clock_garbled chop_noise $folder

# a first stage of 30 nV/rtHz at f_chop in phase B alone: (40^2 + (10^2 + 30^2) / 2) * 99.5
set folder [case_folder chop_noise_phases_differ]
write_noise_case $folder stage1_b 30e-9
expect_figures chop_noise_phases_differ chop_noise $folder {noise_uvrms 0.4571 0.001 stage1_chopped_b_nv 30.0 0.01}

# the conducting nfet of the input chopper reads nan in phase A: 4kT 1 mS / (2 mS)^2 at 27 C
set folder [case_folder chop_noise_switch_nan]
write_noise_case $folder nan_device a
expect_figures chop_noise_switch_nan chop_noise $folder {switch_hand_term_a_nv 2.0353 0.002 switch_hand_term_b_nv 0 1e-9}

set folder [case_folder chop_noise_not_multiples]
write_noise_case $folder odd_step 1
expect_failure chop_noise_not_multiples chop_noise $folder

set folder [case_folder chop_noise_missing_phase]
write_noise_case $folder missing chop_noise_odd_b.raw
expect_failure chop_noise_missing_phase chop_noise $folder

set folder [case_folder chop_noise_missing_gds]
write_noise_case $folder missing chop_noise_gds_a.txt
expect_failure chop_noise_missing_gds chop_noise $folder

set folder [case_folder chop_noise_garbled]
write_noise_case $folder
set path [file join $folder chop_noise_band_b.raw]
set channel [open $path r]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [string range $text 0 end-200]
close $channel
expect_failure chop_noise_garbled chop_noise $folder

# a clock stopped in a dead cycle: halves of 48 us from 2.5 us with the stop 375 ns into the
# dead cycle at 194.5 us and the restart 20 us later, so the half under way is 68 us long. The
# pair average is 0.5 V before the stop and shift after it, at 5 mV input.

proc write_stop {path args} {
    array set option {shift 2e-3 bumps {{199e-6 0.030} {205e-6 -0.012}} phase_on_at -1 gate 1 garble 0}
    array set option $args
    set stop 194.875e-6
    set restart [expr {$stop + 20e-6}]
    set edges {50.5e-6 98.5e-6 146.5e-6 194.5e-6 262.5e-6 310.5e-6}
    set channel [open $path w]
    puts $channel " time vd chop_phase vin idd o1_cm clock_gate phase_a phase_b"
    for {set index 0} {$index <= 3120} {incr index} {
        set time [expr {$index * 0.1e-6}]
        set count 0
        set last_edge 0.0
        foreach edge $edges {
            if {$time >= $edge} {
                incr count
                set last_edge $edge
            }
        }
        set in_b [expr {$count % 2}]
        set dead [expr {($count > 0 && $time < $last_edge + 0.5e-6) || ($time >= 194.5e-6 && $time < $restart + 0.125e-6)}]
        set value [expr {0.5 + ($in_b ? -0.037 : 0.037) + ($time > $restart ? $option(shift) : 0.0)}]

        # o1 at 1.87 V with a slow drift outside the stop, which must not count
        set cm [expr {1.87 + ($time < $stop ? 0.1 * ($stop - $time) / $stop : 0.0)}]
        foreach bump $option(bumps) {
            lassign $bump at height
            set cm [expr {$cm + $height * exp(-pow(($time - $at) / 1e-6, 2))}]
        }
        set cm [expr {$cm + 0.08 * exp(-pow(($time - 100e-6) / 1e-6, 2))}]

        set gate [expr {($time >= $stop && $time < $restart) ? 0.0 : 1.0}]
        if {!$option(gate)} {
            set gate 1.0
        }
        set phase_a [expr {!$dead && !$in_b ? 3.3 : 0.0}]
        set phase_b [expr {!$dead && $in_b ? 3.3 : 0.0}]
        if {$option(phase_on_at) >= 0 && abs($time - $option(phase_on_at)) < 1e-6} {
            set phase_a 3.3
        }
        set row [list $time $value [expr {$in_b ? 1.8 : 0.0}] 5e-3 1e-4 $cm $gate $phase_a $phase_b]
        set text [lmap field $row {format %.8e $field}]
        if {$option(garble) && $index == 2000} {
            lset text 5 "nan"
        }
        puts $channel " [join $text { }]"
    }
    close $channel
}

# a 2 mV shift of the pair at a gain of 100 is 20 uV at the input; the larger of the two
# bumps inside the stop counts, whichever comes first, and the drift before the stop and the
# 80 mV bump at 100 us do not
foreach {case bumps excursion} {
    chop_stop_larger_first {{199e-6 0.030} {205e-6 -0.012}} 30.0
    chop_stop_larger_last {{199e-6 0.012} {205e-6 -0.030}} 30.0
} {
    set folder [case_folder $case]
    write_stop [file join $folder chop_stop.txt] bumps $bumps
    expect_figures $case chop_stop $folder [list o1_cm_excursion_mv $excursion 0.3 pair_error_uv 20.0 0.3]
}

set folder [case_folder chop_stop_falling_pair]
write_stop [file join $folder chop_stop.txt] shift -4e-3
expect_figures chop_stop_falling_pair chop_stop $folder {pair_error_uv -40.0 0.3}

foreach {case options} {
    chop_stop_phase_on {phase_on_at 204e-6}
    chop_stop_never_stops {gate 0}
    chop_stop_garbled {garble 1}
} {
    set folder [case_folder $case]
    write_stop [file join $folder chop_stop.txt] {*}$options
    expect_failure $case chop_stop $folder
}

expect_failure chop_stop_missing chop_stop [case_folder chop_stop_missing]

finish
