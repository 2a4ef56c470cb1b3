#!/usr/bin/env tclsh
# usage: tclsh benches/measure.tcl thd|loops|chop_loops|chop_gain|chop_offset|chop_wakeup|chop_stop|chop_noise ?folder?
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

# ngspice ascii raw file, one plot: a dict of vector name to its values

proc read_raw {path} {
    set lines [read_lines $path]
    set count ""
    set points ""
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count eq ""} {
                fail "$path: variables listed before their number"
            }
            for {set number 0} {$number < $count} {incr number} {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] != $number} {
                    fail "$path: variable $number is unreadable"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] == 0} {
        fail "$path: no raw header with variables and points"
    }
    if {$line ne "Values:"} {
        fail "$path: no values"
    }

    set values [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {[llength $values] != $points * ($count + 1)} {
        fail "$path: [llength $values] fields where $points points of $count vectors need [expr {$points * ($count + 1)}]"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $values $position] != $point} {
            fail "$path: point $point is out of order"
        }
        incr position
        foreach name $names {
            set value [lindex $values $position]
            incr position
            if {![is_number $value] && ![string match -nocase *nan $value]} {
                fail "$path: '$value' in $name is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# a noise record's frequency and both totals, each missing one failing with prefix before its name
proc require_totals {raw prefix} {
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $raw $name]} {
            fail "$prefix $name"
        }
    }
}

# a device's total is a vector whose name is not another vector's name with a suffix
proc device_totals {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set totals {}
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        for {set index [expr {[string length $name] - 1}]} {$index > 0} {incr index -1} {
            if {[string index $name $index] in {. _} && [dict exists $known [string range $name 0 [expr {$index - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend totals $name
        }
    }
    return $totals
}

# chopped records: columns by name from wrdata with wr_singlescale and wr_vecnames

proc read_table {path names} {
    set lines [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            fail "$path: no column $name"
        }
        lappend columns $column
    }
    set rows {}
    set previous -1.0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: unreadable row '$line'"
        }
        set row {}
        foreach column $columns {
            set field [lindex $fields $column]
            if {![is_number $field]} {
                fail "$path: unreadable row '$line'"
            }
            lappend row $field
        }
        if {[lindex $row 0] < $previous} {
            fail "$path: time runs back at [lindex $row 0]"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        fail "$path: fewer than three rows"
    }
    return $rows
}

# times at which column crosses level, each as {time rise|fall}
proc crossings {rows column level} {
    set found {}
    set before [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set y0 [lindex $before $column]
        set y1 [lindex $row $column]
        if {($y0 < $level) != ($y1 < $level)} {
            set t0 [lindex $before 0]
            set t1 [lindex $row 0]
            set time [expr {$t0 + ($level - $y0) / ($y1 - $y0) * ($t1 - $t0)}]
            lappend found [list $time [expr {$y1 > $y0 ? "rise" : "fall"}]]
        }
        set before $row
    }
    return $found
}

# column's value at a time, linear between rows
proc value_at {rows column time} {
    set before [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] >= $time} {
            set t0 [lindex $before 0]
            set t1 [lindex $row 0]
            if {$t1 == $t0} {
                return [lindex $row $column]
            }
            set fraction [expr {($time - $t0) / ($t1 - $t0)}]
            return [expr {[lindex $before $column] + $fraction * ([lindex $row $column] - [lindex $before $column])}]
        }
        set before $row
    }
    fail "no data at [format %.4g $time] s"
}

# time average of a column from start to end, trapezoids on the simulator's own steps
proc window_mean {rows column start end} {
    if {$end <= $start || $start < [lindex $rows 0 0] || $end > [lindex $rows end 0]} {
        fail "window from [format %.6g $start] s to [format %.6g $end] s lies outside the record"
    }
    set area 0.0
    set last_time $start
    set last_value [value_at $rows $column $start]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time <= $start} {
            continue
        }
        if {$time >= $end} {
            break
        }
        set value [lindex $row $column]
        set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        set last_time $time
        set last_value $value
    }
    set value [value_at $rows $column $end]
    set area [expr {$area + 0.5 * ($value + $last_value) * ($end - $last_time)}]
    return [expr {$area / ($end - $start)}]
}

# half-periods ended by chop_phase's edges: {A|B start end}. chop_phase rises where an A half
# ends and falls where a B half ends, so every half but the first is bounded by two edges,
# and the first is given the common length
proc halves {rows phase_column} {
    set values [lmap row $rows {lindex $row $phase_column}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.5} {
        fail "chop_phase never swings"
    }
    set edges [crossings $rows $phase_column [expr {($low + $high) / 2.0}]]
    if {[llength $edges] < 2} {
        fail "fewer than two chop_phase edges"
    }
    set spacings {}
    for {set index 1} {$index < [llength $edges]} {incr index} {
        lappend spacings [expr {[lindex $edges $index 0] - [lindex $edges [expr {$index - 1}] 0]}]
    }
    set length [lindex [lsort -real $spacings] [expr {[llength $spacings] / 2}]]
    foreach spacing $spacings {
        if {abs($spacing - $length) > 0.01 * $length} {
            fail "half-periods of [format %.4g $spacing] s and [format %.4g $length] s in one record"
        }
    }
    set found {}
    set start [expr {[lindex $edges 0 0] - $length}]
    foreach edge $edges {
        lassign $edge time direction
        lappend found [list [expr {$direction eq "rise" ? "A" : "B"}] $start $time]
        set start $time
    }
    return $found
}

# the adc's conversions: the mean of the last quarter of each half, and each A with the B
# that follows it averaged. A pair is {end mean_a mean_b average start}, and a half that
# begins before the record does is left out
proc adc_pairs {rows value_column phase_column} {
    set means {}
    foreach half [halves $rows $phase_column] {
        lassign $half label start end
        if {$start < [lindex $rows 0 0]} {
            continue
        }
        set quarter [expr {($end - $start) / 4.0}]
        lappend means [list $label $start $end [window_mean $rows $value_column [expr {$end - $quarter}] $end]]
    }
    set pairs {}
    for {set index 1} {$index < [llength $means]} {incr index} {
        lassign [lindex $means [expr {$index - 1}]] first_label first_start first_end first_mean
        lassign [lindex $means $index] second_label second_start second_end second_mean
        if {$first_label eq "A" && $second_label eq "B"} {
            lappend pairs [list $second_end $first_mean $second_mean [expr {($first_mean + $second_mean) / 2.0}] $first_start]
        }
    }
    if {[llength $pairs] == 0} {
        fail "no complete pair of half-periods"
    }
    return $pairs
}

# last time in a half at which the value lies outside band around final, from the half's start
proc settle_time {rows column start end final band} {
    set last $start
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start} {
            continue
        }
        if {$time > $end} {
            break
        }
        if {abs([lindex $row $column] - $final) > $band} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

# the longer settling of a pair's two halves, each to band around its own window's mean
proc pair_settle {rows column pair band} {
    lassign $pair end mean_a mean_b average start
    set middle [expr {($start + $end) / 2.0}]
    return [expr {max([settle_time $rows $column $start $middle $mean_a $band], [settle_time $rows $column $middle $end $mean_b $band])}]
}

# the macro must be alive over a pair: supply current above the floor
proc check_current {rows column start end floor} {
    set current [window_mean $rows $column $start $end]
    if {$current < $floor} {
        fail "supply current [format %.3g $current] A below the [format %.3g $floor] A floor from [format %.4g $start] s"
    }
    return $current
}

set chop_floor 40e-6
set chop_gain 100.0

# gain from the last pair at each of two imbalances; the record's first pair follows the
# logic's start and a pair in which the input moves is left out. The settling of those pairs'
# halves to 0.5 mV shows the dead cycle's glitch, which grows with the output
proc chop_gain_figures {path} {
    global chop_floor
    set rows [read_table $path {time vd chop_phase vin idd}]
    set levels {}
    foreach pair [lrange [adc_pairs $rows 1 2] 1 end] {
        lassign $pair end mean_a mean_b average start
        set first [value_at $rows 3 [expr {$start + 1e-3 * ($end - $start)}]]
        set last [value_at $rows 3 [expr {$end - 1e-3 * ($end - $start)}]]
        if {abs($last - $first) > 1e-7} {
            continue
        }
        dict lappend levels [format %.6e $first] $pair
    }
    if {[dict size $levels] != 2} {
        fail "$path: [dict size $levels] input levels held over whole pairs, expected 2"
    }
    set ends {}
    set settle 0.0
    foreach {level pairs} $levels {
        set pair [lindex $pairs end]
        lassign $pair end mean_a mean_b average start
        check_current $rows 4 $start $end $chop_floor
        set settle [expr {max($settle, [pair_settle $rows 1 $pair 5e-4])}]
        lappend ends $level $average
        puts [format "pair average at input %+.4f mV: %.6f V" [expr {$level * 1e3}] $average]
    }
    lassign $ends level_1 average_1 level_2 average_2
    if {$level_1 * $level_2 >= 0} {
        fail "$path: the two input levels have the same sign"
    }
    set gain [expr {($average_1 - $average_2) / ($level_1 - $level_2)}]
    if {$gain <= 0} {
        fail "$path: gain [format %.4g $gain] has the wrong sign"
    }
    return [list gain_db [expr {20.0 * log10($gain)}] step_settle_us [expr {$settle * 1e6}]]
}

# residual offset from the last pair, and the settling of the square wave in every half
# after the first pair
proc chop_offset_figures {path} {
    global chop_floor chop_gain
    set rows [read_table $path {time vd chop_phase idd}]
    set pairs [adc_pairs $rows 1 2]
    if {[llength $pairs] < 2} {
        fail "$path: fewer than two pairs"
    }
    lassign [lindex $pairs end] end mean_a mean_b average start
    check_current $rows 3 $start $end $chop_floor
    set settle 0.0
    foreach pair [lrange $pairs 1 end] {
        set settle [expr {max($settle, [pair_settle $rows 1 $pair 5e-4])}]
    }
    return [list \
        offset_uv [expr {$average / $chop_gain * 1e6}] \
        square_wave_mv [expr {($mean_a - $mean_b) / 2.0 * 1e3}] \
        step_settle_us [expr {$settle * 1e6}]]
}

# time from ena's rise to the end of the first pair within 0.1% of the last, which must
# itself be near the gain's value
proc chop_wakeup_figures {path} {
    global chop_floor chop_gain
    set rows [read_table $path {time vd chop_phase vin idd ena}]
    set enables [lmap row $rows {lindex $row 5}]
    set level [expr {([tcl::mathfunc::min {*}$enables] + [tcl::mathfunc::max {*}$enables]) / 2.0}]
    set release ""
    foreach crossing [crossings $rows 5 $level] {
        if {[lindex $crossing 1] eq "rise"} {
            set release [lindex $crossing 0]
            break
        }
    }
    if {$release eq ""} {
        fail "$path: ena never rises"
    }
    set pairs {}
    foreach pair [adc_pairs $rows 1 2] {
        if {[lindex $pair 4] >= $release} {
            lappend pairs $pair
        }
    }
    if {[llength $pairs] < 2} {
        fail "$path: fewer than two pairs after ena rises"
    }
    lassign [lindex $pairs end] end mean_a mean_b final start
    check_current $rows 4 $start $end $chop_floor
    set expected [expr {$chop_gain * [value_at $rows 3 $end]}]
    if {abs($final - $expected) > 0.05 * abs($expected)} {
        fail "$path: final pair [format %.5g $final] V is not within 5% of [format %.5g $expected] V"
    }
    set woken ""
    foreach pair $pairs {
        lassign $pair end mean_a mean_b average
        if {abs($average - $final) > 0.001 * abs($final)} {
            set woken ""
        } elseif {$woken eq ""} {
            set woken $end
        }
    }
    lassign [lindex $pairs 0] end mean_a mean_b average start
    set first_b [expr {$end - ($end - $start) / 2.0}]
    set phase [settle_time $rows 1 $release $first_b $mean_a [expr {0.001 * abs($mean_a)}]]
    return [list wakeup_us [expr {($woken - $release) * 1e6}] phase_settle_us [expr {$phase * 1e6}]]
}

# a clock stopped in a dead cycle: o1's largest common-mode excursion while it is stopped, from
# its value at the stop, and the first whole pair after the restart against the last pair
# before the stop, referred to the input through the gain of the pair before
proc chop_stop_figures {path} {
    global chop_floor chop_gain
    set rows [read_table $path {time vd chop_phase vin idd o1_cm clock_gate phase_a phase_b}]
    set edges [crossings $rows 6 0.5]
    if {[llength $edges] != 2 || [lindex $edges 0 1] ne "fall"} {
        fail "$path: the clock does not stop and restart exactly once"
    }
    set stop [lindex $edges 0 0]
    set restart [lindex $edges 1 0]

    # both phases' switches off from the stop to the restart, or the stop missed the dead cycle
    set high [tcl::mathfunc::max {*}[lmap row $rows {expr {max([lindex $row 7], [lindex $row 8])}}]]
    set reference [value_at $rows 5 $stop]
    set excursion 0.0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $stop || $time > $restart} {
            continue
        }
        if {[lindex $row 7] > 0.1 * $high || [lindex $row 8] > 0.1 * $high} {
            fail "$path: a phase is on at [format %.6g $time] s while the clock is stopped"
        }
        set excursion [expr {max($excursion, abs([lindex $row 5] - $reference))}]
    }

    # the half under way at the stop is longer than the rest, so the record is split there
    set before {}
    set after {}
    foreach row $rows {
        if {[lindex $row 0] <= $stop} {
            lappend before $row
        }
        if {[lindex $row 0] >= $stop} {
            lappend after $row
        }
    }
    set last [lindex [adc_pairs $before 1 2] end]
    set first [lindex [adc_pairs $after 1 2] 0]
    lassign $first end mean_a mean_b average start
    if {$start + 0.375 * ($end - $start) <= $restart} {
        fail "$path: the first pair's window opens before the restart"
    }
    foreach pair [list $last $first] {
        check_current $rows 4 [lindex $pair 4] [lindex $pair 0] $chop_floor
    }
    set input [value_at $rows 3 [lindex $last 0]]
    set expected [expr {$chop_gain * $input}]
    if {$input == 0 || abs([lindex $last 3] - $expected) > 0.05 * abs($expected)} {
        fail "$path: pair before the stop [format %.5g [lindex $last 3]] V is not within 5% of [format %.5g $expected] V"
    }
    set gain [expr {[lindex $last 3] / $input}]
    return [list \
        o1_cm_excursion_mv [expr {$excursion * 1e3}] \
        pair_error_uv [expr {($average - [lindex $last 3]) / $gain * 1e6}]]
}

# chopped noise, estimated from .noise with the phases held

# output-referred power density of the first stage and of the rest at each point, the
# signal gain, and the devices that read nan
proc noise_groups {raw path} {
    require_totals $raw "$path: no"
    set totals [device_totals [dict keys $raw]]
    if {[llength $totals] == 0} {
        fail "$path: no device's share"
    }
    set points {}
    set skipped {}
    foreach frequency [dict get $raw frequency] input [dict get $raw inoise_spectrum] output [dict get $raw onoise_spectrum] {
        if {![is_number $input] || ![is_number $output] || $input <= 0 || $output <= 0} {
            fail "$path: noise totals at $frequency Hz are not positive numbers"
        }
        lappend points [list $frequency [expr {$output / $input}] 0.0 0.0]
    }
    foreach name $totals {
        set group [expr {[string match *.xstage1.* $name] ? 2 : 3}]
        set index 0
        foreach value [dict get $raw $name] {
            if {![is_number $value]} {
                dict set skipped $name 1
            } else {
                lset points $index $group [expr {[lindex $points $index $group] + $value * $value}]
            }
            incr index
        }
    }
    set index 0
    foreach output [dict get $raw onoise_spectrum] {
        lassign [lindex $points $index] frequency gain stage1 rest
        if {abs(sqrt($stage1 + $rest) - $output) > 0.01 * $output} {
            fail "$path: the devices add to [format %.4g [expr {sqrt($stage1 + $rest)}]] V/rtHz at $frequency Hz, not $output"
        }
        incr index
    }
    return [list $points [dict keys $skipped]]
}

# frequencies that must be multiples of a first one, within 0.1%
proc check_multiples {path points multiples} {
    set first [lindex $points 0 0]
    if {[llength $points] != [llength $multiples]} {
        fail "$path: [llength $points] frequencies where [llength $multiples] are expected"
    }
    foreach point $points multiple $multiples {
        if {abs([lindex $point 0] / $first - $multiple / double([lindex $multiples 0])) > 1e-3 * $multiple} {
            fail "$path: [lindex $point 0] Hz is not the expected multiple"
        }
    }
}

# trapezoids over a list of {frequency density_squared}
proc band_power {points} {
    set power 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 s0
        lassign [lindex $points $index] f1 s1
        set power [expr {$power + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
    }
    return $power
}

# The first stage sits between the choppers, so its input-referred density at the odd multiples
# k f_chop reaches the band with weight 8/(pi k)^2; the weights past k = 15 are taken at k = 15.
# The adc's pair of quarter windows passes the even multiples m f_chop with sinc(m/8)^2 and
# cancels the odd ones, so those fold into the band; one sample per half folds them whole.
# The switches of the input chopper that read nan get 4kT gds / (gds_n + gds_p)^2 in series
# with the input when their gate conducts.
proc chop_noise_figures {folder} {
    global env
    set pi [expr {acos(-1.0)}]
    if {![info exists env(SIGNOFF_TEMP)] || ![is_number $env(SIGNOFF_TEMP)]} {
        fail "SIGNOFF_TEMP is not set"
    }
    set four_kt [expr {4.0 * 1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]
    set odd {1 3 5 7 9 11 13 15}
    set even {}
    for {set multiple 2} {$multiple <= 200} {incr multiple 2} {
        lappend even $multiple
    }
    set conducting {a {1 2 3 4} b {5 6 7 8}}

    # f_chop of the run, from the clock and the count N that the deck ran
    set path [file join $folder chop_noise_clock.txt]
    set clock [regexp -all -inline {\S+} [string map {\" ""} [read_text $path]]]
    if {[llength $clock] != 2 || ![is_number [lindex $clock 0]] || ![is_number [lindex $clock 1]]
            || [lindex $clock 0] <= 0 || [lindex $clock 1] < 1} {
        fail "$path: a clock frequency and a count expected, got '$clock'"
    }
    lassign $clock clock_hz count
    set f_chop [expr {$clock_hz / (2.0 * $count)}]
    set continuous {}
    set static_a ""
    set folded_window 0.0
    set folded_one 0.0
    set figures {}
    foreach phase {a b} {
        set path [file join $folder chop_noise_band_$phase.raw]
        set band_raw [read_raw $path]
        lassign [noise_groups $band_raw $path] band skipped_band

        # each input chopper device's share of the band, at the input
        foreach name [lsort [device_totals [dict keys $band_raw]]] {
            if {[regexp {\.xchop_in\.(xm\d+)\.} $name -> device] && $name ni $skipped_band} {
                set share [band_power [lmap point $band value [dict get $band_raw $name] {
                    list [lindex $point 0] [expr {$value * $value / ([lindex $point 1] * [lindex $point 1])}]
                }]]
                puts [format "phase %s: input chopper %s adds %.3g nVrms in the band" [string toupper $phase] $device [expr {sqrt($share) * 1e9}]]
            }
        }
        if {[lindex $band 0 0] > 0.5 || [lindex $band end 0] < 99.0} {
            fail "$path: the record does not span 0.5 Hz to 100 Hz"
        }
        set path [file join $folder chop_noise_odd_$phase.raw]
        lassign [noise_groups [read_raw $path] $path] harmonics skipped_odd
        check_multiples $path $harmonics $odd
        if {abs([lindex $harmonics 0 0] - $f_chop) > 1e-3 * $f_chop} {
            fail "$path: first odd multiple at [lindex $harmonics 0 0] Hz, but f_chop is [format %.6g $f_chop] Hz ($clock_hz Hz, N = $count)"
        }
        set path [file join $folder chop_noise_even_$phase.raw]
        set even_raw [read_raw $path]
        require_totals $even_raw "$path: no"
        set aliases [lmap frequency [dict get $even_raw frequency] output [dict get $even_raw onoise_spectrum] {list $frequency $output}]
        check_multiples $path $aliases $even
        if {abs([lindex $aliases 0 0] - 2.0 * [lindex $harmonics 0 0]) > 1e-3 * [lindex $aliases 0 0]} {
            fail "$path: the even multiples do not belong to [lindex $harmonics 0 0] Hz"
        }

        # first stage at the odd multiples, in V^2/Hz at the input
        set stage1 0.0
        set weights 0.0
        foreach point $harmonics multiple $odd {
            lassign $point frequency gain power
            set weight [expr {8.0 / ($pi * $pi * $multiple * $multiple)}]
            set stage1 [expr {$stage1 + $weight * $power / ($gain * $gain)}]
            set weights [expr {$weights + $weight}]
        }
        lassign [lindex $harmonics end] frequency gain power
        set stage1 [expr {$stage1 + (1.0 - $weights) * $power / ($gain * $gain)}]

        # switches that read nan
        set path [file join $folder chop_noise_gds_$phase.txt]
        set gds [regexp -all -inline {\S+} [string map {\" ""} [read_text $path]]]
        if {[llength $gds] != 8 || [llength [lmap value $gds {expr {[is_number $value] && $value > 0 ? 1 : [continue]}}]] != 8} {
            fail "$path: eight positive conductances expected, got '$gds'"
        }
        set hand 0.0
        foreach name [lsort -unique [concat $skipped_band $skipped_odd]] {
            if {[regexp {\.xchop_in\.xm(\d)\.} $name -> device]} {
                if {$device in [dict get $conducting $phase]} {
                    set partner [expr {$device % 2 ? $device + 1 : $device - 1}]
                    set own [lindex $gds [expr {$device - 1}]]
                    set both [expr {$own + [lindex $gds [expr {$partner - 1}]]}]
                    set hand [expr {$hand + $four_kt * $own / ($both * $both)}]
                    puts [format "phase %s: %s reads nan, replaced by 4kT gds/(gds_n + gds_p)^2 = %.3g nV/rtHz at the input" \
                        [string toupper $phase] $name [expr {sqrt($four_kt * $own / ($both * $both)) * 1e9}]]
                    continue
                }
            }
            puts "phase [string toupper $phase]: $name reads nan and is left out"
        }
        lappend figures switch_hand_term_${phase}_nv [expr {sqrt($hand) * 1e9}]

        set chopped {}
        set plain {}
        foreach point $band {
            lassign $point frequency gain power rest
            lappend chopped [list $frequency [expr {$rest / ($gain * $gain) + $stage1 + $hand}]]
            lappend plain [list $frequency [expr {($power + $rest) / ($gain * $gain)}]]
        }
        lappend continuous $chopped
        if {$phase eq "a"} {
            set static_a [band_power $plain]
        }
        lappend figures stage1_chopped_${phase}_nv [expr {sqrt($stage1) * 1e9}]

        # aliases of the output density, referred to the input by the gain at the band's top
        set gain [lindex $band end 1]
        set width [expr {[lindex $band end 0] - [lindex $band 0 0]}]
        foreach alias $aliases multiple $even {
            set output [lindex $alias 1]
            if {![is_number $output] || $output <= 0} {
                fail "$path: output density at [lindex $alias 0] Hz is not a positive number"
            }
            set argument [expr {$pi * $multiple / 8.0}]
            set window [expr {sin($argument) / $argument}]
            set power [expr {2.0 * $output * $output * $width / ($gain * $gain)}]
            set folded_window [expr {$folded_window + $power * $window * $window}]
            set folded_one [expr {$folded_one + $power}]
        }
    }

    # the two phases take equal time, in the band and in the aliases
    set averaged [lmap a [lindex $continuous 0] b [lindex $continuous 1] {
        list [lindex $a 0] [expr {([lindex $a 1] + [lindex $b 1]) / 2.0}]
    }]
    set power [band_power $averaged]
    lappend figures \
        f_chop_khz [expr {$f_chop / 1e3}] \
        noise_static_a_uvrms [expr {sqrt($static_a) * 1e6}] \
        noise_uvrms [expr {sqrt($power) * 1e6}] \
        noise_adc_uvrms [expr {sqrt($power + $folded_window / 2.0) * 1e6}] \
        noise_one_sample_uvrms [expr {sqrt($power + $folded_one / 2.0) * 1e6}]
    return $figures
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
        chop_loops {
            # every state in which the loop is closed; the row takes the worst. The differential
            # loop is open in the dead state, where the input chopper is open.
            set status 0
            foreach {loop states} {dm {a b} cm1 {a b dead} cm2 {a b dead}} {
                set worst {}
                foreach state $states {
                    if {[catch {loop_figures [file join $folder loop_${loop}_$state.txt]} figures]} {
                        puts stderr $figures
                        set status 1
                        set worst {}
                        break
                    }
                    lassign $figures margin clearance
                    puts [format "pm_%s_%s_deg = %.1f" $loop $state $margin]
                    puts [format "clearance_%s_%s_deg = %.1f" $loop $state $clearance]
                    if {$worst eq ""} {
                        set worst $figures
                    } else {
                        set worst [list [expr {min([lindex $worst 0], $margin)}] [expr {min([lindex $worst 1], $clearance)}]]
                    }
                }
                if {$worst ne ""} {
                    puts [format "pm_%s_deg = %.1f" $loop [lindex $worst 0]]
                    puts [format "clearance_%s_deg = %.1f" $loop [lindex $worst 1]]
                }
            }
            return $status
        }
        chop_noise {
            puts "chop_noise: an estimate from .noise in the two static phases, not a periodic noise analysis"
            foreach {name value} [chop_noise_figures $folder] {
                puts [format "%s = %.6g" $name $value]
            }
            return 0
        }
        chop_gain - chop_offset - chop_wakeup - chop_stop {
            foreach {name value} [${mode}_figures [file join $folder $mode.txt]] {
                puts [format "%s = %.6g" $name $value]
            }
            return 0
        }
        default {
            fail "unknown mode '$mode', expected thd, loops, chop_loops, chop_gain, chop_offset, chop_wakeup, chop_stop or chop_noise"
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
