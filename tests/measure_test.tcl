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

finish
