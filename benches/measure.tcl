#!/usr/bin/env tclsh
# usage: tclsh benches/measure.tcl thd|loops ?folder?
# reads what a bench wrote in its run folder ($SIGNOFF_DIR unless given) and prints figures

proc fail {message} {
    error "measure: $message"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_lines {path} {
    return [split [read_text $path] "\n"]
}

# ngspice prints nan and inf for a failed figure, and Tcl would take both as numbers
proc is_number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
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

# distance of a phase from -180 degrees, modulo 360
proc clearance_of {phase} {
    set wrapped [expr {fmod($phase, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {180.0 - abs($wrapped)}]
}

# true when an odd multiple of 180 degrees lies between two phases
proc passes_180 {first second} {
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    set odd [expr {ceil(($low - 180.0) / 360.0) * 360.0 + 180.0}]
    return [expr {$odd <= $high}]
}

# frequency, magnitude and phase in degrees, unwrapped from the first point
proc loop_response {path} {
    set pi [expr {acos(-1.0)}]
    set previous_frequency -1
    set response {}
    set last_phase 0.0
    set offset 0.0
    foreach point [read_loop $path] {
        lassign $point frequency real imaginary
        if {$frequency <= $previous_frequency} {
            fail "$path: frequency does not rise at $frequency"
        }
        set previous_frequency $frequency
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {[llength $response] > 0} {
            while {$phase + $offset - $last_phase > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $last_phase < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set last_phase [expr {$phase + $offset}]
        lappend response [list $frequency [expr {hypot($real, $imaginary)}] $last_phase]
    }
    return $response
}

# phase margin at the worst unity crossing, and the least clearance from -180 degrees
# anywhere the loop gain is at or above one
proc loop_figures {path} {
    set points [loop_response $path]
    set magnitudes [lmap point $points {lindex $point 1}]
    set unwrapped [lmap point $points {lindex $point 2}]

    # a negative-feedback loop gain is near the positive real axis well below crossover
    if {[lindex $magnitudes 0] <= 1.0} {
        fail "$path: loop gain is below one at the lowest frequency"
    }
    if {abs([lindex $unwrapped 0]) > 90.0} {
        fail "$path: loop gain at the lowest frequency is at [format %.1f [lindex $unwrapped 0]] degrees, not negative feedback"
    }

    set margin {}
    set clearance [clearance_of [lindex $unwrapped 0]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        set before [lindex $magnitudes [expr {$index - 1}]]
        set after [lindex $magnitudes $index]
        set phase_before [lindex $unwrapped [expr {$index - 1}]]
        set phase_after [lindex $unwrapped $index]
        if {$before < 1.0 && $after < 1.0} {
            continue
        }

        # the part of this step that lies at or above one ends at a unity crossing
        if {$before >= 1.0 && $after >= 1.0} {
            set start $phase_before
            set end $phase_after
        } else {
            set fraction [expr {log($before) / (log($before) - log($after))}]
            set crossing [expr {$phase_before + $fraction * ($phase_after - $phase_before)}]
            set here [expr {180.0 + $crossing}]
            if {$margin eq "" || $here < $margin} {
                set margin $here
            }
            if {$before >= 1.0} {
                set start $phase_before
                set end $crossing
            } else {
                set start $crossing
                set end $phase_after
            }
        }
        if {[passes_180 $start $end]} {
            set clearance 0.0
        }
        set clearance [expr {min($clearance, [clearance_of $start], [clearance_of $end])}]
    }
    if {$margin eq ""} {
        fail "$path: loop gain never crosses one"
    }
    return [list $margin $clearance]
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
            foreach loop {dm cm1 cm2} {
                if {[catch {loop_figures [file join $folder loop_$loop.txt]} figures]} {
                    puts stderr $figures
                    set status 1
                } else {
                    lassign $figures margin clearance
                    puts [format "pm_%s_deg = %.1f" $loop $margin]
                    puts [format "clearance_%s_deg = %.1f" $loop $clearance]
                }
            }
            return $status
        }
        default {
            fail "unknown mode '$mode', expected thd or loops"
        }
    }
}

# doc/plot_curves.tcl sources this file for its readers, so main runs only as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main [lindex $argv 0] [lindex $argv 1]} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
