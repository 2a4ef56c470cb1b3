#!/usr/bin/env tclsh
# usage: tclsh benches/measure.tcl thd|loops ?folder?
# reads what a bench wrote in its run folder ($SIGNOFF_DIR unless given) and prints figures

proc fail {message} {
    error "measure: $message"
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

proc is_number {text} {
    return [string is double -strict $text]
}

# thd from ngspice's fourier table

proc thd_db {path fundamental} {
    set lines [read_lines $path]
    set in_table 0
    set harmonics {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "Harmonic*Frequency*Magnitude*" $line]} {
            set in_table 1
            continue
        }
        if {!$in_table || [string match "---*" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            fail "$path: unreadable harmonic row '$line'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path: unreadable harmonic row '$line'"
            }
        }
        lassign $fields index frequency magnitude
        if {$index != [llength $harmonics]} {
            fail "$path: harmonic $index out of order"
        }
        if {$index > 0 && abs($frequency - $index * $fundamental) > 1e-6 * $fundamental} {
            fail "$path: harmonic $index is at $frequency Hz, not a multiple of $fundamental Hz"
        }
        lappend harmonics [expr {abs($magnitude)}]
    }
    if {[llength $harmonics] < 4} {
        fail "$path: no harmonic table with the fundamental and at least two harmonics"
    }
    set first [lindex $harmonics 1]
    if {$first <= 0} {
        fail "$path: the fundamental has no amplitude"
    }
    set power 0.0
    foreach magnitude [lrange $harmonics 2 end] {
        set power [expr {$power + $magnitude * $magnitude}]
    }
    if {$power <= 0} {
        fail "$path: the harmonics sum to zero, which no simulation gives"
    }
    return [expr {20.0 * log10(sqrt($power) / $first)}]
}

# phase margin from a complex loop gain written by wrdata (frequency, real, imaginary)

proc read_loop {path} {
    set points {}
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3} {
            fail "$path: unreadable row '$line'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path: unreadable row '$line'"
            }
        }
        lappend points $fields
    }
    if {[llength $points] < 3} {
        fail "$path: fewer than three points"
    }
    return $points
}

proc phase_margin {path} {
    set pi [expr {acos(-1.0)}]
    set points [read_loop $path]
    set previous_frequency -1
    set unwrapped {}
    set magnitudes {}
    set last_phase 0.0
    set offset 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        if {$frequency <= $previous_frequency} {
            fail "$path: frequency does not rise at $frequency"
        }
        set previous_frequency $frequency
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {[llength $unwrapped] > 0} {
            while {$phase + $offset - $last_phase > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $last_phase < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set last_phase [expr {$phase + $offset}]
        lappend unwrapped $last_phase
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }

    # a negative-feedback loop gain is near the positive real axis well below crossover
    if {[lindex $magnitudes 0] <= 1.0} {
        fail "$path: loop gain is below one at the lowest frequency"
    }
    if {abs([lindex $unwrapped 0]) > 90.0} {
        fail "$path: loop gain at the lowest frequency is at [format %.1f [lindex $unwrapped 0]] degrees, not negative feedback"
    }

    set worst {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        set before [lindex $magnitudes [expr {$index - 1}]]
        set after [lindex $magnitudes $index]
        if {($before - 1.0) * ($after - 1.0) > 0 || $before == $after} {
            continue
        }
        set fraction [expr {log($before) / (log($before) - log($after))}]
        set phase_before [lindex $unwrapped [expr {$index - 1}]]
        set phase_after [lindex $unwrapped $index]
        set phase [expr {$phase_before + $fraction * ($phase_after - $phase_before)}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq ""} {
        fail "$path: loop gain never crosses one"
    }
    return $worst
}

proc main {mode folder} {
    global env
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $env(SIGNOFF_DIR)
    }

    switch -- $mode {
        thd {
            puts [format "thd_db = %.2f" [thd_db [file join $folder thd_fourier.txt] 100.0]]
            return 0
        }
        loops {
            # each loop is judged on its own, and any loop that cannot be read fails the run
            set status 0
            foreach {name file} {pm_dm_deg loop_dm.txt pm_cm1_deg loop_cm1.txt pm_cm2_deg loop_cm2.txt} {
                if {[catch {phase_margin [file join $folder $file]} margin]} {
                    puts stderr $margin
                    set status 1
                } else {
                    puts [format "%s = %.1f" $name $margin]
                }
            }
            return $status
        }
        default {
            fail "unknown mode '$mode', expected thd or loops"
        }
    }
}

if {[catch {main [lindex $argv 0] [lindex $argv 1]} status]} {
    puts stderr $status
    exit 1
}
exit $status
