namespace eval extract {}

proc extract::fail {message} {
    error $message
}

proc extract::is_finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # nan raises in expr, inf and overflowed text compare false
    if {[catch {expr {abs($text) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

proc extract::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# simulator log

# lines that void a run; ngspice reports a failed measure or a dropped analysis this way
# and may still exit 0
proc extract::log_errors {path} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp -nocase {error|abort|fatal|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# every "name = value" line with a single value; a value that is not a finite number fails,
# and so does a name given twice with different values
proc extract::figures {path} {
    set result [dict create]
    foreach line [read_lines $path] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {[llength [split $value]] > 1} {
            continue
        }
        if {![is_finite $value]} {
            fail "$path: unreadable figure '[string trim $line]'"
        }
        if {[dict exists $result $name] && [dict get $result $name] != $value} {
            fail "$path: $name is given twice, as [dict get $result $name] and $value"
        }
        dict set result $name $value
    }
    return $result
}

# the first group of the one line of a log that matches pattern, which must be a finite number
proc extract::log_value {path pattern what} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp $pattern [string trim $line] -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "$path: [llength $found] lines give $what"
    }
    if {![is_finite [lindex $found 0]]} {
        fail "$path: $what reads '[lindex $found 0]'"
    }
    return [lindex $found 0]
}

proc extract::figure {figures name source} {
    if {![dict exists $figures $name]} {
        fail "$source gave no $name"
    }
    return [dict get $figures $name]
}

# wrdata table

# wrdata with wr_singlescale and wr_vecnames: a header of names, then one row per point
proc extract::table {path} {
    set names {}
    set rows {}
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$names eq ""} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path: row '[string trim $line]' has [llength $fields] fields, the header [llength $names]"
        }
        foreach field $fields {
            if {![is_finite $field]} {
                fail "$path: unreadable value '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two rows"
    }
    return [dict create path $path names $names rows $rows]
}

proc extract::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        fail "[dict get $table path]: no column $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

proc extract::check_scale {values what {least_allowed 0}} {
    set previous ""
    foreach value $values {
        if {$value < $least_allowed || ($previous ne "" && $value <= $previous)} {
            fail "$what: the scale is not rising from $least_allowed at $value"
        }
        set previous $value
    }
}

# fits

# an inverting stage reads in phase once its minus sign is taken, at the first point
proc extract::inverting {magnitudes in_phase what} {
    set magnitude [lindex $magnitudes 0]
    set real [lindex $in_phase 0]
    if {$real < 0.99 * $magnitude} {
        fail "$what: magnitude $magnitude with an in-phase part of $real at the first point, not an inverting stage"
    }
}

# gain at the first point and the first frequency where the magnitude falls to 1/sqrt(2)
# of it, interpolated on log scales
proc extract::one_pole {frequencies magnitudes what} {
    check_scale $frequencies $what 1e-300
    foreach magnitude $magnitudes {
        if {$magnitude <= 0} {
            fail "$what: magnitude $magnitude is not positive"
        }
    }
    set gain [expr {double([lindex $magnitudes 0])}]
    set level [expr {$gain / sqrt(2.0)}]
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set high [expr {double([lindex $magnitudes [expr {$i - 1}]])}]
        set low [expr {double([lindex $magnitudes $i])}]
        if {$low < $level} {
            set f1 [lindex $frequencies [expr {$i - 1}]]
            set f2 [lindex $frequencies $i]
            set share [expr {log($high / $level) / log($high / $low)}]
            set pole [expr {$f1 * pow($f2 / $f1, $share)}]
            return [list $gain $pole]
        }
    }
    fail "$what: never falls 3 dB below [format %.6g $gain] up to [lindex $frequencies end] Hz"
}

# every list as long as the first, so that no point is dropped or read against another
proc extract::same_length {what args} {
    set count [llength [lindex $args 0]]
    foreach values $args {
        if {[llength $values] != $count} {
            fail "$what: lists of [llength $values] and $count points"
        }
    }
}

# open loop from its complex response: gain at the first point, the dominant pole at the
# -3 dB frequency and the second pole where the phase lag beyond the dominant pole reaches
# 45 degrees, interpolated on a log scale
proc extract::open_loop {frequencies real imag what} {
    same_length $what $frequencies $real $imag
    set magnitudes [lmap x $real y $imag {expr {hypot($x, $y)}}]
    # the two inverting stages make the loop read in phase at low frequency
    inverting $magnitudes $real $what
    lassign [one_pole $frequencies $magnitudes $what] gain dominant

    set pi [expr {acos(-1.0)}]
    set previous_phase 0.0
    set unwrap 0.0
    set previous_excess ""
    foreach f $frequencies x $real y $imag {
        set phase [expr {atan2($y, $x) + $unwrap}]
        if {$phase - $previous_phase > $pi} {
            set unwrap [expr {$unwrap - 2 * $pi}]
            set phase [expr {$phase - 2 * $pi}]
        } elseif {$previous_phase - $phase > $pi} {
            set unwrap [expr {$unwrap + 2 * $pi}]
            set phase [expr {$phase + 2 * $pi}]
        }
        set previous_phase $phase
        set excess [expr {-$phase - atan(double($f) / $dominant)}]
        if {$previous_excess ne "" && $excess >= $pi / 4} {
            set share [expr {($pi / 4 - $previous_excess) / ($excess - $previous_excess)}]
            set second [expr {$previous_f * pow(double($f) / $previous_f, $share)}]
            return [list $gain $dominant $second]
        }
        set previous_excess $excess
        set previous_f $f
    }
    fail "$what: the phase lag beyond the dominant pole never reaches 45 degrees up to [lindex $frequencies end] Hz"
}

# Summing-node capacitance of each half from the closed channel driven by a 1 V unloaded
# difference, with the network of the model: rin and the source into the node, rf with cf
# to the opposite output. KCL on the difference gives
#   s csum = (1/(rin + rsrc)) (1/sum - 1) - (1/rf + s cf) (out/sum + 1)
# which is read at the frequency at, interpolated on a log scale.
proc extract::summing_capacitance {frequencies sum_real sum_imag out_real out_imag rin rsrc rf cf at what} {
    same_length $what $frequencies $sum_real $sum_imag $out_real $out_imag
    check_scale $frequencies $what 1e-300
    if {$at < [lindex $frequencies 0] || $at > [lindex $frequencies end]} {
        fail "$what: [format %.6g $at] Hz lies outside the sweep"
    }
    set pi [expr {acos(-1.0)}]
    set input [expr {1.0 / ($rin + $rsrc)}]
    set feedback [expr {1.0 / double($rf)}]
    set values {}
    foreach f $frequencies sr $sum_real si $sum_imag or $out_real oi $out_imag {
        set omega [expr {2 * $pi * $f}]
        set norm [expr {double($sr) * $sr + double($si) * $si}]
        if {$norm <= 0} {
            fail "$what: the summing node reads zero at $f Hz"
        }
        # imaginary parts of 1/sum and out/sum
        set inverse_imag [expr {-$si / $norm}]
        set ratio_real [expr {($or * $sr + $oi * $si) / $norm}]
        set ratio_imag [expr {($oi * $sr - $or * $si) / $norm}]
        set admittance_imag [expr {$input * $inverse_imag
            - ($feedback * $ratio_imag + $omega * $cf * ($ratio_real + 1.0))}]
        lappend values [expr {$admittance_imag / $omega}]
    }
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f2 [lindex $frequencies $i]
        if {$f2 >= $at} {
            set f1 [lindex $frequencies [expr {$i - 1}]]
            set c1 [lindex $values [expr {$i - 1}]]
            set c2 [lindex $values $i]
            set capacitance [expr {$c1 + ($c2 - $c1) * log($at / $f1) / log(double($f2) / $f1)}]
            if {$capacitance < 0} {
                fail "$what: [format %.4g $capacitance] F at [format %.6g $at] Hz, not a capacitance"
            }
            return $capacitance
        }
    }
    fail "$what: no point at or above [format %.6g $at] Hz"
}

# en^2 = white^2 (1 + corner / f) fitted to the density between low and high, each point
# weighted by its own level so that the flicker decades and the white floor count alike
proc extract::flicker_fit {frequencies densities low high what} {
    check_scale $frequencies $what 1e-300
    set count 0
    foreach name {s sx sxx sy sxy} { set $name 0.0 }
    foreach frequency $frequencies density $densities {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        if {$density <= 0} {
            fail "$what: density $density at $frequency Hz is not positive"
        }
        set x [expr {1.0 / $frequency}]
        set y [expr {double($density) * $density}]
        set weight [expr {1.0 / ($y * $y)}]
        set s [expr {$s + $weight}]
        set sx [expr {$sx + $weight * $x}]
        set sxx [expr {$sxx + $weight * $x * $x}]
        set sy [expr {$sy + $weight * $y}]
        set sxy [expr {$sxy + $weight * $x * $y}]
        incr count
    }
    if {$count < 3} {
        fail "$what: only $count points between $low Hz and $high Hz"
    }
    set determinant [expr {$s * $sxx - $sx * $sx}]
    if {$determinant <= 0} {
        fail "$what: the points between $low Hz and $high Hz do not span a fit"
    }
    set white_squared [expr {($sxx * $sy - $sx * $sxy) / $determinant}]
    set flicker [expr {($s * $sxy - $sx * $sy) / $determinant}]
    if {$white_squared <= 0 || $flicker < 0} {
        fail "$what: fit gives white [format %.4g $white_squared] V^2/Hz and flicker [format %.4g $flicker] V^2, not a 1/f density"
    }
    return [list [expr {sqrt($white_squared)}] [expr {$flicker / $white_squared}]]
}

# time after start from which the record stays above fraction of final, interpolated on
# that level; overshoot above final does not count, and a record that never rises for good fails
proc extract::rise_time {times values start final fraction what} {
    check_scale $times $what
    same_length $what $times $values
    if {$final <= 0} {
        fail "$what: the final value [format %.4g $final] is not positive"
    }
    set level [expr {double($final) * $fraction}]
    set last_below -1
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $start && [lindex $values $i] < $level} {
            set last_below $i
        }
    }
    if {$last_below == $count - 1} {
        fail "$what: still below [expr {$fraction * 100}]% of the final value at the end of the record"
    }
    if {$last_below < 0} {
        return 0.0
    }
    set t1 [expr {double([lindex $times $last_below])}]
    set t2 [expr {double([lindex $times [expr {$last_below + 1}]])}]
    set v1 [expr {double([lindex $values $last_below])}]
    set v2 [expr {double([lindex $values [expr {$last_below + 1}]])}]
    set crossing [expr {$t1 + ($t2 - $t1) * ($level - $v1) / ($v2 - $v1)}]
    return [expr {max(0.0, $crossing - $start)}]
}

# input-referred offset of an amplifier whose loop holds its output at out with its input at
# sum, for an open loop of gain (positive, both stages inverting)
proc extract::input_offset {out sum gain} {
    foreach {name value} [list out $out sum $sum gain $gain] {
        if {![is_finite $value]} {
            fail "offset: $name is '$value', not a finite number"
        }
    }
    if {$gain <= 0} {
        fail "offset: open-loop gain $gain is not positive"
    }
    return [expr {double($out) / $gain - $sum}]
}

# least-squares polynomial c0 + c1 x + ... + c_order x^order, returned from c0 up. x is
# scaled to its largest magnitude so that the normal equations stay well conditioned.
proc extract::polynomial {xs ys order what} {
    same_length $what $xs $ys
    if {[llength $xs] <= $order + 1} {
        fail "$what: [llength $xs] points cannot fit order $order with any residual"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0} {
        fail "$what: every point is at zero"
    }
    set size [expr {$order + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach x $xs y $ys {
        set t [expr {double($x) / $scale}]
        set powers {}
        set p 1.0
        for {set i 0} {$i < $size} {incr i} {
            lappend powers $p
            set p [expr {$p * $t}]
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $powers $i] * [lindex $powers $j]}]
            }
            set m($i,$size) [expr {$m($i,$size) + [lindex $powers $i] * $y}]
        }
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-300} {
            fail "$what: the points do not span a polynomial of order $order"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set scaled {}
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set value $m($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set value [expr {$value - $m($i,$j) * $c($j)}]
        }
        set c($i) [expr {$value / $m($i,$i)}]
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {$c($i) / pow($scale, $i)}]
    }
    return $coefficients
}

# Static nonlinearity of a closed channel as the model carries it: the stage-1 input that the
# loop needs beyond its linear gain to hold the output y. With k = rf/(rf + rin + rsrc) the
# loop settles where k x = D y + e(y), so k x fitted as a polynomial of y up to y^5 gives e's
# terms from y^2 up, whatever D is. Returns e's four terms and the largest output magnitude.
proc extract::loop_excess {imbalances outputs k what} {
    same_length $what $imbalances $outputs
    if {[llength $imbalances] < 11} {
        fail "$what: [llength $imbalances] points, at least 11 needed"
    }
    foreach x $imbalances y $outputs {
        if {![is_finite $x] || ![is_finite $y]} {
            fail "$what: unreadable point '$x $y'"
        }
    }
    check_scale $imbalances $what -1e300
    set previous ""
    foreach y $outputs {
        if {$previous ne "" && $y <= $previous} {
            fail "$what: the output does not rise with the imbalance at $y V"
        }
        set previous $y
    }
    if {!([is_finite $k] && $k > 0 && $k < 1)} {
        fail "$what: feedback share k = $k is not between 0 and 1"
    }
    set span 0.0
    foreach y $outputs {
        set span [expr {max($span, abs(double($y)))}]
    }
    set driven [lmap x $imbalances {expr {$k * $x}}]
    lassign [polynomial $outputs $driven 5 $what] c0 c1 c2 c3 c4 c5
    return [list $c2 $c3 $c4 $c5 $span]
}

# thd in dB of the polynomial c0 + c1 x + ... driven by a sine of the given amplitude, from
# the second harmonic to the ninth as ngspice's fourier gives them
proc extract::sine_thd {coefficients amplitude what} {
    foreach c $coefficients {
        if {![is_finite $c]} {
            fail "$what: unreadable coefficient '$c'"
        }
    }
    set samples 256
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $samples} {incr n} {
        set x [expr {$amplitude * sin(2 * $pi * $n / $samples)}]
        set y 0.0
        foreach c [lreverse $coefficients] {
            set y [expr {$y * $x + $c}]
        }
        lappend values $y
    }
    set power 0.0
    for {set h 1} {$h <= 9} {incr h} {
        set re 0.0
        set im 0.0
        set n 0
        foreach y $values {
            set re [expr {$re + $y * cos(2 * $pi * $h * $n / $samples)}]
            set im [expr {$im + $y * sin(2 * $pi * $h * $n / $samples)}]
            incr n
        }
        set magnitude [expr {2.0 * hypot($re, $im) / $samples}]
        if {$h == 1} {
            set fundamental $magnitude
        } else {
            set power [expr {$power + $magnitude * $magnitude}]
        }
    }
    set largest 0.0
    foreach y $values {
        set largest [expr {max($largest, abs($y))}]
    }
    if {$fundamental <= 1e-9 * $largest} {
        fail "$what: no fundamental"
    }
    # a linear polynomial leaves rounding alone, which is floored at -300 dB
    return [expr {20.0 * log10(max(sqrt($power) / $fundamental, 1e-15))}]
}

# lowest and highest single output over both signs of the imbalance
proc extract::rails {highs lows} {
    return [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]
}

proc extract::check_range {name value low high} {
    if {![is_finite $value]} {
        fail "$name is $value, not a finite number"
    }
    if {$value < $low || $value > $high} {
        fail "$name = [format %.6g $value] lies outside the plausible range $low to $high"
    }
    return $value
}
