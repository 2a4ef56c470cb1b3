#!/usr/bin/env tclsh
# usage: tclsh tests/chop_curves_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
source [file join $root doc plot_chop_curves.tcl]
set work [work_folder chop_curves]

proc near {value expected {relative 1e-6}} {
    return [expr {$value ne "" && abs($value - $expected) <= $relative * abs($expected)}]
}

proc expect_error {name script} {
    set status [catch {uplevel 1 $script} message]
    report $name [expr {$status != 0}] "accepted a bad input: $message"
}

proc attempt {name script} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "error: $result"
        return ""
    }
    return $result
}

# release of ena: the rising crossing, not a fall before it

set rows {{0 0} {1e-6 0} {2e-6 1.8} {3e-6 1.8}}
set release [attempt release_read {release_time $rows 1}]
report release [near $release 1.5e-6] $release
set rows {{0 1.8} {1e-6 0} {2e-6 0} {3e-6 1.8} {4e-6 1.8}}
set release [attempt release_after_fall_read {release_time $rows 1}]
report release_after_fall [near $release 2.5e-6] $release
expect_error release_flat {release_time {{0 0} {1e-6 0.1} {2e-6 0}} 1}
expect_error release_only_falls {release_time {{0 1.8} {1e-6 1.8} {2e-6 0}} 1}

# pair averages against the last pair, both signs of output

set pairs {{1e-6 0 0 0.5 0} {2e-6 0 0 0.499 1e-6} {3e-6 0 0 0.5 2e-6}}
set errors [attempt pair_errors_read {pair_errors $pairs}]
report pair_errors [expr {[llength $errors] == 3 && [near [lindex $errors 1 2] -0.2]
    && [lindex $errors 2 2] == 0 && [near [lindex $errors 0 1] 0.5]}] $errors
set pairs {{1e-6 0 0 -0.501 0} {2e-6 0 0 -0.5 1e-6}}
set errors [attempt pair_errors_negative_read {pair_errors $pairs}]
report pair_errors_negative [near [lindex $errors 0 2] -0.2] $errors
expect_error pair_errors_one {pair_errors {{1e-6 0 0 0.5 0}}}
expect_error pair_errors_zero {pair_errors {{1e-6 0 0 0.5 0} {2e-6 0 0 0 1e-6}}}

# densities: gain 100, stage 1 (1 uV/rtHz) and the rest (2 uV/rtHz) at the output

set points [list [list 1.0 100.0 1e-12 4e-12]]
set rows [attempt chopped_density_read {chopped_density $points 5 0}]
report chopped_density_static [near [lindex $rows 0 1] [expr {sqrt(5.0) * 10.0}]] $rows
report chopped_density_chopped [near [lindex $rows 0 2] [expr {sqrt(425.0)}]] $rows
set rows [attempt chopped_density_hand_read {chopped_density $points 0 5}]
report chopped_density_hand [near [lindex $rows 0 2] [expr {sqrt(425.0)}]] $rows
expect_error chopped_density_garbled {chopped_density $points x 0}
expect_error chopped_density_negative {chopped_density $points -1 0}

# drift: known answer and the worst sample either way

set summary [attempt drift_read {drift {0 0 0} {1 -3 2} 2}]
report drift [expr {$summary ne "" && abs([dict get $summary mean]) < 1e-12 && [dict get $summary worst] == -1.5
    && [dict get $summary worst_sample] == 2 && [dict get $summary drifts] eq {0.5 -1.5 1.0}}] $summary
set summary [attempt drift_other_order_read {drift {0 0 0} {3 -1 2} 2}]
report drift_other_order [expr {$summary ne "" && [dict get $summary worst] == 1.5 && [dict get $summary worst_sample] == 1}] $summary
set summary [attempt drift_sign_read {drift {1 -3 2} {0 0 0} 2}]
report drift_sign [expr {$summary ne "" && [dict get $summary worst] == 1.5 && [dict get $summary worst_sample] == 2}] $summary
expect_error drift_unequal {drift {0 0} {1 2 3} 2}
expect_error drift_garbled {drift {0 x} {1 2} 2}
expect_error drift_no_span {drift {0 0} {1 2} 0}

# samples of a run at one temperature, in sample order, from the deck's log or the post script's

proc sample_log {folder name log text} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name $log] w]
    puts $channel "some line\n$text\n"
    close $channel
}

set folder [file join $work temperature]
foreach {name log text} {
    tt_temp_-20.0_sample_1 run.log "offset_mv = 0.1"
    tt_temp_-20.0_sample_2 post.log "offset_mv = 0.2"
    tt_temp_-20.0_sample_10 run.log "offset_mv = 1.0"
    tt_temp_85.0_sample_1 run.log "offset_mv = 0.3"
    tt_temp_85.0_sample_2 run.log "offset_mv = x"
    tt_temp_27.0 run.log "offset_mv = 0.5"
    tt_temp_27.0 post.log "offset_mv = 0.5"
} {
    sample_log $folder $name $log $text
}
set prefix [attempt temperature_prefix_read {temperature_prefix $folder -20}]
report temperature_prefix [expr {$prefix eq "tt_temp_-20.0"}] $prefix
set values [attempt figures_of_read {figures_of $folder tt_temp_-20.0 offset_mv}]
report figures_of [expr {$values eq {0.1 0.2 1.0}}] $values
expect_error figures_of_garbled {figures_of $folder tt_temp_85.0 offset_mv}
expect_error figures_of_missing {figures_of $folder tt_temp_50.0 offset_mv}
expect_error run_figure_twice {run_figure [file join $folder tt_temp_27.0] offset_mv}
expect_error run_figure_absent {run_figure [file join $folder tt_temp_-20.0_sample_1] gain_db}
expect_error temperature_prefix_missing {temperature_prefix $folder 50}

finish
