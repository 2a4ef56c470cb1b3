#!/usr/bin/env tclsh
# usage: tclsh tests/curves_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
source [file join $root doc plot_curves.tcl]
set work [work_folder curves]

proc near {value expected {relative 1e-6}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc expect_error {name script} {
    set status [catch {uplevel 1 $script} message]
    report $name [expr {$status != 0}] "accepted a bad input: $message"
}

# a call that should give an answer; an error is reported as a failure and gives ""
proc attempt {name script} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "error: $result"
        return ""
    }
    return $result
}

proc case_text {name} {
    global cases
    return [read_text [file join $cases $name]]
}

# raw file and noise grouping

set raw [attempt raw_read {read_raw [file join $cases curves_noise.raw]}]
report raw_vectors [expr {[dict size $raw] == 13 && [dict get $raw frequency] eq {1.0 10.0}}] [dict keys $raw]
set totals [device_totals [dict keys $raw]]
report device_totals [expr {[llength $totals] == 7 && "onoise_r.xbridge.rtop_p_thermal" ni $totals}] $totals

set netlist [case_text curves_cells.spice]
set inputs [attempt input_devices_read {input_devices $netlist}]
report input_devices [expr {[lsort $inputs] eq {x1 x3}}] $inputs
set units [attempt feedback_units_read {feedback_units $netlist}]
set expected {x0 rin x5 rin x1 rf x6 rf x7 rf x2 dummy x3 rin x4 rf}
set ok 1
foreach {unit kind} $expected {
    if {![dict exists $units $unit] || [dict get $units $unit] ne $kind} {
        set ok 0
    }
}
report feedback_units $ok $units
expect_error feedback_units_shorted {feedback_units [case_text curves_cells_shorted.spice]}

# input-referred densities of the case: gain 100, groups in the order
# input pairs, rin, rf, bridge, rest
lassign [attempt noise_table {noise_table $raw $netlist}] rows skipped
set expected {{3e-8 1e-8 2e-8 2e-8 4e-8} {1.5e-8 1e-8 2e-8 1e-8 2e-8}}
set ok [expr {[llength $rows] == 2}]
foreach row $rows want $expected {
    foreach value [lrange $row 2 end] target $want {
        if {$value eq "" || $target eq "" || ![near $value $target]} {
            set ok 0
        }
    }
}
report noise_groups $ok $rows
report noise_nan_listed [expr {$skipped eq {onoise.m.xdut.xcore.xbias.xm19.msky130_fd_pr__nfet_g5v0d10v5}}] $skipped

expect_error noise_unbalanced {noise_table [read_raw [file join $cases curves_noise_unbalanced.raw]] $netlist}
expect_error raw_short {read_raw [file join $cases curves_noise_short.raw]}
expect_error raw_missing {read_raw [file join $cases no_such_file.raw]}
expect_error raw_not_raw {read_raw [file join $cases curves_run.log]}

# statistics, worst picked in both orders

set summary [attempt statistics_read {statistics {1 2 3 4}}]
report statistics [expr {[near [dict get $summary mean] 2.5] && [near [dict get $summary sigma] [expr {sqrt(5.0 / 3.0)}]]
    && [dict get $summary least] == 1 && [dict get $summary greatest] == 4}] $summary
set summary [attempt statistics_reversed_read {statistics {4 3 -2 1}}]
report statistics_reversed [expr {[dict get $summary least] == -2 && [dict get $summary greatest] == 4}] $summary
expect_error statistics_one {statistics {5}}
expect_error statistics_garbled {statistics {1 2 x}}

# figures from run logs

report log_figure [expr {[log_figure [file join $cases curves_run.log] cmrr_db] == 99.25
    && [log_figure [file join $cases curves_run.log] offset_mv] == -0.4125}] ""
expect_error log_figure_twice {log_figure [file join $cases curves_run_twice.log] cmrr_db}
expect_error log_figure_nan {log_figure [file join $cases curves_run_nan.log] cmrr_db}
expect_error log_figure_missing {log_figure [file join $cases curves_run.log] gain_db}

foreach sample {1 2} {
    file mkdir [file join $work samples tt_sample_$sample]
    file copy [file join $cases curves_run.log] [file join $work samples tt_sample_$sample run.log]
}
set figures [attempt sample_figures_read {sample_figures [file join $work samples] tt {cmrr_db offset_mv}}]
report sample_figures [expr {[dict get $figures cmrr_db] eq {99.25 99.25}}] $figures
expect_error sample_figures_no_corner {sample_figures [file join $work samples] slow {cmrr_db}}
file mkdir [file join $work samples tt_sample_3]
expect_error sample_figures_missing_log {sample_figures [file join $work samples] tt {cmrr_db}}

# loop curve: 1e3 / (1 + jf/1 Hz)^3 has 60 dB below its pole and passes -180 degrees at
# sqrt(3) Hz, where the unwrapped phase must go on below -180
set path [file join $work three_pole.txt]
set channel [open $path w]
for {set step 0} {$step <= 60} {incr step} {
    set frequency [expr {pow(10.0, -2.0 + $step / 20.0)}]
    set magnitude [expr {1e3 / pow(1.0 + $frequency * $frequency, 1.5)}]
    set phase [expr {-3.0 * atan($frequency)}]
    puts $channel [format " %.8e %.8e %.8e" $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
}
close $channel
set rows [attempt loop_read {loop_curve $path}]
set first [lindex $rows 0]
set last [lindex $rows end]
report loop_magnitude [expr {abs([lindex $first 1] - 60.0) < 0.01}] $first
report loop_phase_unwrapped [expr {abs([lindex $last 2] - (-3.0 * atan(10.0) * 180.0 / acos(-1.0))) < 0.01}] $last
expect_error loop_garbled {loop_curve [file join $cases curves_loop_garbled.txt]}
expect_error loop_missing {loop_curve [file join $work no_such_loop.txt]}

finish
