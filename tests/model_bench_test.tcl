#!/usr/bin/env tclsh
# usage: tclsh tests/model_bench_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
source [file join $root benches model_extract.tcl]
set work [work_folder model_bench]

# each expected value with its relative tolerance
proc expect_values {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "raised: $result"
        return
    }
    set ok 1
    set seen {}
    foreach value $result pair $expected {
        lassign $pair want tolerance
        lappend seen [format %.6g $value]
        if {$value eq "" || abs($value - $want) > $tolerance * abs($want)} {
            set ok 0
        }
    }
    report $name $ok "got [join $seen {, }], expected [join [lmap pair $expected {format %.6g [lindex $pair 0]}] {, }]"
}

proc expect_failure {name script} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 1 "refused: $result"
    } else {
        report $name 0 "accepted, gave $result"
    }
}

proc sweep {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$start * pow(10.0, double($i) / $per_decade)}]
    }
    return $points
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
    return $path
}

# one-pole fit

foreach {label gain pole} {stage1 707.6 228.0 stage2 46.8 20200.0} {
    set frequencies [sweep 1.0 1e8 20]
    set magnitudes [lmap f $frequencies {expr {$gain / sqrt(1 + ($f / $pole) ** 2)}}]
    expect_values one_pole_$label {extract::one_pole $frequencies $magnitudes $label} \
        [list [list $gain 1e-4] [list $pole 0.01]]
}

# a response that dips through the level, comes back and falls again keeps its first
# crossing, whichever of the two is deeper
set frequencies {1 10 100 1000 10000 100000}
foreach {label magnitudes} {
    shallow_then_deep {10 10 6 10 10 3}
    deep_then_shallow {10 10 3 10 10 6}
} {
    set low [lindex $magnitudes 2]
    set expected [expr {10.0 * pow(10.0, log(10.0 / (10.0 / sqrt(2.0))) / log(10.0 / $low))}]
    expect_values one_pole_first_crossing_$label {lindex [extract::one_pole $frequencies $magnitudes $label] 1} \
        [list [list $expected 1e-6]]
}

expect_failure one_pole_never_crosses {extract::one_pole {1 10 100 1000} {50 49 48 47} flat}
expect_failure one_pole_falling_scale {extract::one_pole {1 100 10 1000} {50 40 20 10} disordered}
expect_failure one_pole_negative_magnitude {extract::one_pole {1 10 100 1000} {50 40 -20 10} negative}

# open loop: a0 / ((1 + s/p1) (1 + s/p2)) in real and imaginary parts

proc two_pole {frequencies gain p1 p2 sign} {
    set real {}
    set imag {}
    foreach f $frequencies {
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        set den_re [expr {1.0 - $x1 * $x2}]
        set den_im [expr {$x1 + $x2}]
        set norm [expr {$den_re * $den_re + $den_im * $den_im}]
        lappend real [expr {$sign * $gain * $den_re / $norm}]
        lappend imag [expr {-$sign * $gain * $den_im / $norm}]
    }
    return [list $real $imag]
}

set frequencies [sweep 1.0 1e8 20]
foreach {label gain p1 p2} {transistor_like 33113.0 228.0 9.7e6 close_poles 1000.0 1000.0 2.0e5} {
    lassign [two_pole $frequencies $gain $p1 $p2 1.0] real imag
    expect_values open_loop_$label {extract::open_loop $frequencies $real $imag $label} \
        [list [list $gain 1e-3] [list $p1 0.01] [list $p2 0.01]]
}
lassign [two_pole $frequencies 33113.0 228.0 9.7e6 -1.0] real imag
expect_failure open_loop_inverted {extract::open_loop $frequencies $real $imag inverted}
lassign [two_pole $frequencies 33113.0 228.0 1e12 1.0] real imag
expect_failure open_loop_no_second_pole {extract::open_loop $frequencies $real $imag single}
lassign [two_pole $frequencies 33113.0 228.0 9.7e6 1.0] real imag
expect_failure open_loop_short_imag {extract::open_loop $frequencies $real [lrange $imag 1 end] short}

# summing-node capacitance: the channel of the model with a known csum, read back at 35 kHz,
# driven by a 1 V unloaded difference

proc channel {frequencies gain p1 p2 rin rsrc rf cf csum} {
    set pi [expr {acos(-1.0)}]
    set yi [expr {1.0 / ($rin + $rsrc)}]
    set columns {}
    lassign [two_pole $frequencies $gain $p1 $p2 1.0] open_real open_imag
    foreach f $frequencies ar $open_real ai $open_imag {
        # sum = yi / (yi + yf (1 + A) + s csum), out = A sum
        set w [expr {2 * $pi * $f}]
        set den_re [expr {$yi + (1.0 + $ar) / $rf - $w * $cf * $ai}]
        set den_im [expr {$ai / $rf + $w * $cf * (1.0 + $ar) + $w * $csum}]
        set norm [expr {$den_re * $den_re + $den_im * $den_im}]
        set sr [expr {$yi * $den_re / $norm}]
        set si [expr {-$yi * $den_im / $norm}]
        lappend columns [list $sr $si [expr {$ar * $sr - $ai * $si}] [expr {$ar * $si + $ai * $sr}]]
    }
    set result {}
    for {set k 0} {$k < 4} {incr k} {
        lappend result [lmap row $columns {lindex $row $k}]
    }
    return $result
}

set frequencies [sweep 1.0 1e8 20]
foreach {label csum} {typical 15.5e-12 small 2.0e-12} {
    lassign [channel $frequencies 33113.0 228.0 9.7e6 50e3 2500.0 5.25e6 0.556e-12 $csum] sr si or oi
    expect_values summing_capacitance_$label \
        {extract::summing_capacitance $frequencies $sr $si $or $oi 50e3 2500.0 5.25e6 0.556e-12 35e3 $label} \
        [list [list $csum 1e-3]]
}
lassign [channel $frequencies 33113.0 228.0 9.7e6 50e3 2500.0 5.25e6 0.556e-12 15.5e-12] sr si or oi
expect_failure summing_capacitance_outside_sweep \
    {extract::summing_capacitance $frequencies $sr $si $or $oi 50e3 2500.0 5.25e6 0.556e-12 2e8 outside}
expect_failure summing_capacitance_short_column \
    {extract::summing_capacitance $frequencies [lrange $sr 1 end] $si $or $oi 50e3 2500.0 5.25e6 0.556e-12 35e3 short}

# an output read with the wrong sign gives a negative capacitance, which is refused
expect_failure summing_capacitance_inverted_output \
    {extract::summing_capacitance $frequencies $sr $si [lmap x $or {expr {-$x}}] [lmap x $oi {expr {-$x}}] \
        50e3 2500.0 5.25e6 0.556e-12 35e3 inverted}

# stage polarity

expect_values inverting_stage {extract::inverting {707.6 707.5} {707.5 707.4} a1; list 1} {{1 0}}
expect_failure non_inverting_stage {extract::inverting {707.6 707.5} {-707.5 -707.4} a1}
expect_failure quadrature_stage {extract::inverting {707.6 707.5} {10.0 9.0} a1}

# flicker fit

foreach {label white corner} {bench_like 45e-9 120.0 low_corner 100e-9 5.0} {
    set frequencies [sweep 0.1 1e6 10]
    set densities [lmap f $frequencies {expr {$white * sqrt(1 + $corner / $f)}}]
    expect_values flicker_fit_$label {extract::flicker_fit $frequencies $densities 0.5 100 $label} \
        [list [list $white 1e-3] [list $corner 1e-3]]
}
set frequencies [sweep 0.1 1e6 10]
expect_failure flicker_fit_rising_density \
    {extract::flicker_fit $frequencies [lmap f $frequencies {expr {1e-9 * sqrt($f)}}] 0.5 100 rising}
expect_failure flicker_fit_too_few_points {extract::flicker_fit {1 10 100 1000} {4e-7 1e-7 5e-8 4e-8} 50 200 sparse}

# bias start: the time from which a record stays above half its final value

set times {}
for {set i 0} {$i <= 5000} {incr i} {
    lappend times [expr {$i * 20e-9}]
}
set start 10e-6
set tau 2e-6
set final 1e-4
proc rise {t start tau final overshoot} {
    if {$t < $start} {
        return 0.0
    }
    set x [expr {($t - $start) / $tau}]
    return [expr {$final * (1 - exp(-$x) + $overshoot * $x * exp(-$x))}]
}
set rising [lmap t $times {rise $t $start $tau $final 0.0}]
set overshooting [lmap t $times {rise $t $start $tau $final 1.0}]
expect_values rise_exponential {extract::rise_time $times $rising $start $final 0.5 rising} \
    [list [list [expr {$tau * log(2)}] 0.01]]
expect_values rise_tenth {extract::rise_time $times $rising $start $final 0.1 rising} \
    [list [list [expr {$tau * log(1 / 0.9)}] 0.01]]

# 1 - exp(-x) + x exp(-x) = 0.5 at x = 0.314923, and the 13.5% overshoot at x = 2 does not count
expect_values rise_overshoot {extract::rise_time $times $overshooting $start $final 0.5 overshoot} \
    [list [list [expr {$tau * 0.314923}] 0.01]]

# two later dips below half: the record rises for good after the last, whichever is deeper
foreach {label first second} {deep_then_shallow 0.8 0.6 shallow_then_deep 0.6 0.8} {
    set values {}
    foreach t $times value $rising {
        if {$t > 30e-6 && $t < 31e-6} {
            set value [expr {$value * (1 - $first)}]
        } elseif {$t > 40e-6 && $t < 41e-6} {
            set value [expr {$value * (1 - $second)}]
        }
        lappend values $value
    }
    set result [extract::rise_time $times $values $start $final 0.5 $label]
    report rise_last_dip_$label [expr {abs($result - 31e-6) < 0.05e-6}] \
        "got [format %.4g $result] s after the start, expected 31 us"
}
expect_failure rise_never {extract::rise_time $times [lmap t $times {expr {0.3e-4}}] $start $final 0.5 flat}
expect_failure rise_zero_final {extract::rise_time $times $rising $start 0.0 0.5 dead}
expect_failure rise_negative_final {extract::rise_time $times $rising $start -1e-4 0.5 negative}
expect_failure rise_short_values {extract::rise_time $times [lrange $rising 0 end-1] $start $final 0.5 short}

# input offset: a loop of gain 33113 and feedback share 52.5/5302.5 around a known offset,
# read back with both signs

set beta [expr {52.5 / 5302.5}]
foreach {label offset} {positive 50e-6 negative -50e-6} {
    set out [expr {33113.0 * $offset / (1.0 + 33113.0 * $beta)}]
    set sum [expr {-$beta * $out}]
    expect_values input_offset_$label {extract::input_offset $out $sum 33113.0} [list [list $offset 1e-6]]
}
expect_failure input_offset_garbled {extract::input_offset 5.0348e-3 1.2.3 33113.0}
expect_failure input_offset_missing {extract::input_offset "" -4.985e-5 33113.0}
expect_failure input_offset_no_gain {extract::input_offset 5.0348e-3 -4.985e-5 0.0}
expect_failure input_offset_inverted_gain {extract::input_offset 5.0348e-3 -4.985e-5 -33113.0}

# polynomial fit and static nonlinearity: a closed loop k x = D y + e(y) with known terms,
# solved by newton at 21 points over +-20 mV, read back with both signs

expect_values polynomial_line {extract::polynomial {0 1 2 3 4} {1 3 5 7 9} 1 line} {{1 1e-12} {2 1e-12}}
expect_values polynomial_cubic {extract::polynomial {-2 -1 0 1 2 3} {-3 1.5 1 1.5 9 29.5} 3 cubic} \
    {{1 1e-9} {-1 1e-9} {0.5 1e-9} {1 1e-9}}
expect_failure polynomial_too_few {extract::polynomial {0 1 2} {1 2 3} 3 sparse}
expect_failure polynomial_all_zero {extract::polynomial {0 0 0 0 0} {1 2 3 4 5} 1 zero}

proc closed_transfer {k d terms} {
    lassign $terms e2 e3 e4 e5
    set outputs {}
    set imbalances {}
    for {set i -10} {$i <= 10} {incr i} {
        set x [expr {$i * 2e-3}]
        set y [expr {$k * $x / $d}]
        for {set n 0} {$n < 50} {incr n} {
            set e [expr {$y * $y * ($e2 + $y * ($e3 + $y * ($e4 + $y * $e5)))}]
            set slope [expr {$y * (2 * $e2 + $y * (3 * $e3 + $y * (4 * $e4 + 5 * $y * $e5)))}]
            set y [expr {$y - ($d * $y + $e - $k * $x) / ($d + $slope)}]
        }
        lappend imbalances $x
        lappend outputs $y
    }
    return [list $imbalances $outputs]
}

foreach {label terms} {
    compressing {3e-8 1e-6 -2e-8 1.5e-7}
    expanding {-3e-8 -1e-6 2e-8 -1.5e-7}
} {
    lassign [closed_transfer 0.98979 0.010207 $terms] imbalances outputs
    set expected [lmap term $terms {list $term 1e-6}]
    expect_values loop_excess_$label {lrange [extract::loop_excess $imbalances $outputs 0.98979 $label] 0 3} $expected
}
lassign [closed_transfer 0.98979 0.010207 {0 1e-6 0 0}] imbalances outputs
expect_values loop_excess_span {lindex [extract::loop_excess $imbalances $outputs 0.98979 span] 4} \
    [list [list [lindex $outputs end] 1e-12]]
expect_failure loop_excess_inverted \
    {extract::loop_excess $imbalances [lmap y $outputs {expr {-$y}}] 0.98979 inverted}
expect_failure loop_excess_few_points \
    {extract::loop_excess [lrange $imbalances 0 9] [lrange $outputs 0 9] 0.98979 sparse}
expect_failure loop_excess_garbled \
    {extract::loop_excess $imbalances [lreplace $outputs 3 3 nan] 0.98979 garbled}
expect_failure loop_excess_short {extract::loop_excess $imbalances [lrange $outputs 1 end] 0.98979 short}
expect_failure loop_excess_no_share {extract::loop_excess $imbalances $outputs 1.5 share}

# thd of a polynomial: a cubic's third harmonic over the fundamental that it also moves, and a
# square term's second harmonic

expect_values sine_thd_cubic {extract::sine_thd {0 100 0 -100} 0.01 cubic} \
    [list [list [expr {20 * log10((100 * 1e-6 / 4) / (100 * 0.01 - 0.75 * 100 * 1e-6))}] 1e-9]]
expect_values sine_thd_square {extract::sine_thd {0.5 100 5} 0.01 square} \
    [list [list [expr {20 * log10(5 * 1e-4 / 2 / 1.0)}] 1e-9]]
expect_values sine_thd_linear {extract::sine_thd {0 100} 0.01 linear} {{-300 1e-9}}
expect_failure sine_thd_garbled {extract::sine_thd {0 100 x} 0.01 garbled}
expect_failure sine_thd_flat {extract::sine_thd {1.0} 0.01 flat}

# railed outputs

expect_values rails_high_first {extract::rails {3.12 3.20} {0.19 0.11}} {{0.11 1e-9} {3.20 1e-9}}
expect_values rails_high_second {extract::rails {3.20 3.12} {0.11 0.19}} {{0.11 1e-9} {3.20 1e-9}}

# tables

set table_path [write_table [file join $work stages.dat] {frequency a1 a2} {{1 700 46} {10 690 46}}]
expect_values table_column {extract::column [extract::table $table_path] a2} {{46 0} {46 0}}
expect_failure table_missing_file {extract::table [file join $work absent.dat]}
expect_failure table_missing_column {extract::column [extract::table [file join $cases model_bench_no_column.dat]] a2}
expect_failure table_garbled {extract::table [file join $cases model_bench_garbled.dat]}
expect_failure table_nan {extract::table [file join $cases model_bench_nan.dat]}
expect_failure table_short_row {extract::table [file join $cases model_bench_short_row.dat]}
expect_failure table_one_row {extract::table [file join $cases model_bench_one_row.dat]}

# simulator logs

set figures [extract::figures [file join $cases model_bench_run.log]]
expect_values figures_read \
    {list [extract::figure $figures gain_db run] [extract::figure $figures bandwidth_khz run]} \
    {{39.9735 0} {34.6457 0}}
expect_values log_clean {llength [extract::log_errors [file join $cases model_bench_run.log]]} {{0 0}}
expect_values log_error {llength [extract::log_errors [file join $cases model_bench_error.log]]} {{1 0}}
expect_failure figure_missing {extract::figure $figures wakeup_us run}
expect_failure figures_missing_file {extract::figures [file join $cases model_bench_absent.log]}
expect_failure figures_garbled {extract::figures [file join $cases model_bench_garbled.log]}
expect_failure figures_nan {extract::figures [file join $cases model_bench_nan.log]}
expect_failure figures_empty_value {extract::figures [file join $cases model_bench_empty.log]}
expect_failure figures_conflicting {extract::figures [file join $cases model_bench_duplicate.log]}

# one value from a log line

set log_path [file join $work cmrr.log]
set channel [open $log_path w]
puts $channel "cmrr at common-mode shift 0 V: 101.159 dB\ncmrr at common-mode shift 0.1 V: 99.7427 dB\ncmrr_db = 99.7427"
close $channel
set balanced {^cmrr at common-mode shift 0 V: (\S+) dB$}
expect_values log_value_read {extract::log_value $log_path $balanced balanced} {{101.159 0}}
expect_failure log_value_absent {extract::log_value $log_path {^cmrr at common-mode shift 0.2 V: (\S+) dB$} absent}
expect_failure log_value_missing_file {extract::log_value [file join $work absent.log] $balanced balanced}
set channel [open $log_path w]
puts $channel "cmrr at common-mode shift 0 V: 101.159 dB\ncmrr at common-mode shift 0 V: 99.7427 dB"
close $channel
expect_failure log_value_twice {extract::log_value $log_path $balanced balanced}
set channel [open $log_path w]
puts $channel "cmrr at common-mode shift 0 V: nan dB"
close $channel
expect_failure log_value_garbled {extract::log_value $log_path $balanced balanced}

# plausible ranges

expect_values range_inside {extract::check_range rin 50e3 30e3 80e3} {{50e3 0}}
expect_failure range_below {extract::check_range rin 25e3 30e3 80e3}
expect_failure range_above {extract::check_range rin 100e3 30e3 80e3}
expect_failure range_nan {extract::check_range rin nan 30e3 80e3}
expect_failure range_infinite {extract::check_range rin inf 30e3 80e3}

# the command without a run folder stops and prints no agreement figure

set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches model.tcl] 2>@1} output]
report command_without_environment [expr {$status != 0 && ![string match "*gain_error_db*" $output]}] \
    "exit [expr {$status ? "non-zero" : 0}], printed '[string trim $output]'"

# the sample mode stops on a header that draws no mismatch, and the command on an unknown mode

set nominal_header [file join $work header.spice]
set channel [open $nominal_header w]
puts $channel "* tt\n.param MC_MM_SWITCH=0\n.option seed=1"
close $channel
set sample_environment [list SIGNOFF_DIR=[file join $work sample_run] SIGNOFF_HEADER=$nominal_header \
    SIGNOFF_NETLIST=$nominal_header SIGNOFF_VDD=3.3 SIGNOFF_SEED=1]
set status [catch {exec env {*}$sample_environment tclsh [file join $root benches model.tcl] sample 2>@1} output]
report sample_without_mismatch [expr {$status != 0 && [string match "*draws no mismatch*" $output] \
        && ![string match "*offset_error_uv*" $output]}] \
    "exit [expr {$status ? "non-zero" : 0}], printed '[string trim $output]'"
set status [catch {exec env {*}$sample_environment tclsh [file join $root benches model.tcl] samples 2>@1} output]
report unknown_mode [expr {$status != 0 && [string match "*unknown arguments*" $output]}] \
    "exit [expr {$status ? "non-zero" : 0}], printed '[string trim $output]'"

finish
