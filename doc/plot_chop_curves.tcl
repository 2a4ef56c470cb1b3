#!/usr/bin/env tclsh
# usage: tclsh doc/plot_chop_curves.tcl ?--reuse? | --drift

# readers, statistics and plotting from the plain macro's curve script, which sources the
# benches' measurement script in turn
source [file join [file dirname [file normalize [info script]]] plot_curves.tcl]

proc fail {message} {
    error "plot_chop_curves: $message"
}

# time at which a column first rises through the middle of its swing

proc release_time {rows column} {
    set values [lmap row $rows {lindex $row $column}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.5} {
        fail "ena never swings"
    }
    foreach crossing [crossings $rows $column [expr {($low + $high) / 2.0}]] {
        if {[lindex $crossing 1] eq "rise"} {
            return [lindex $crossing 0]
        }
    }
    fail "ena never rises"
}

# each pair's end and average, with its error from the last pair in percent

proc pair_errors {pairs} {
    if {[llength $pairs] < 2} {
        fail "[llength $pairs] pairs, at least two needed"
    }
    set final [lindex $pairs end 3]
    if {$final == 0} {
        fail "the last pair averages to zero"
    }
    set rows {}
    foreach pair $pairs {
        lassign $pair end mean_a mean_b average
        lappend rows [list $end $average [expr {($average - $final) / abs($final) * 100.0}]]
    }
    return $rows
}

# input-referred density of one static phase, and the same with the first stage's share
# replaced by its chopped value (stage1_nv) and the switches' hand term, in nV/rtHz

proc chopped_density {points stage1_nv hand_nv} {
    foreach value [list $stage1_nv $hand_nv] {
        if {![is_number $value] || $value < 0} {
            fail "'$value' is not a density"
        }
    }
    set floor [expr {($stage1_nv * 1e-9) ** 2 + ($hand_nv * 1e-9) ** 2}]
    set rows {}
    foreach point $points {
        lassign $point frequency gain stage1 rest
        set static [expr {sqrt($stage1 + $rest) / $gain}]
        set chopped [expr {sqrt($rest / ($gain * $gain) + $floor)}]
        lappend rows [list $frequency [expr {$static * 1e9}] [expr {$chopped * 1e9}]]
    }
    return $rows
}

# each sample's change from the cold to the hot end divided by the span, and the sample that
# drifts most either way

proc drift {cold hot span} {
    if {[llength $cold] != [llength $hot]} {
        fail "[llength $cold] cold samples against [llength $hot] hot ones"
    }
    if {![is_number $span] || $span <= 0} {
        fail "temperature span '$span'"
    }
    set drifts {}
    foreach low $cold high $hot {
        if {![is_number $low] || ![is_number $high]} {
            fail "'$low' or '$high' is not a number"
        }
        lappend drifts [expr {double($high - $low) / $span}]
    }
    set summary [statistics $drifts]
    set worst 0
    for {set index 1} {$index < [llength $drifts]} {incr index} {
        if {abs([lindex $drifts $index]) > abs([lindex $drifts $worst])} {
            set worst $index
        }
    }
    dict set summary drifts $drifts
    dict set summary worst [lindex $drifts $worst]
    dict set summary worst_sample [expr {$worst + 1}]
    return $summary
}

# one figure from a run folder, printed once by the deck (run.log) or by its post script (post.log)

proc run_figure {folder name} {
    set paths {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {[file exists $path]} {
            lappend paths $path
        }
    }
    return [logs_figure $paths $name $folder]
}

# one figure of every sample of a mismatch run at one folder prefix, in sample order

proc figures_of {folder prefix name} {
    set paths [glob -nocomplain -directory $folder -type d "${prefix}_sample_*"]
    if {[llength $paths] < 2} {
        fail "$folder has [llength $paths] samples under $prefix"
    }
    set values {}
    foreach path [lsort -dictionary $paths] {
        lappend values [run_figure $path $name]
    }
    return $values
}

proc simulate_chop {folder args} {
    puts "signoff sim signoff/dunlin_bridge.toml $args --out build/curves/$folder"
    if {[catch {exec signoff sim signoff/dunlin_bridge.toml {*}$args -j 2 --out build/curves/$folder >@stdout 2>@stderr}]} {
        fail "signoff sim of $args failed"
    }
}

# offset and gain over temperature from the datasheet runs, the same samples at each end;
# a run without samples gives its one nominal value at each temperature

proc drift_report {} {
    set span 105.0
    foreach {run bench name unit scale} {
        offset_temperature cmrr offset_mv uV/C 1000.0
        gain_temperature gain gain_db mdB/C 1000.0
        chop_offset_temperature chop_offset offset_uv nV/C 1000.0
        chop_gain_temperature chop_gain gain_db mdB/C 1000.0
    } {
        set folder build/datasheet/$run/spec/$bench
        set ends {}
        foreach temperature {-20 27 85} {
            set prefix [temperature_prefix $folder $temperature]
            if {[llength [glob -nocomplain -directory $folder -type d "${prefix}_sample_*"]] == 0} {
                set values [list [run_figure [file join $folder $prefix] $name]]
                puts [format "%-24s %4d C nominal  %10.5g" $run $temperature [lindex $values 0]]
            } else {
                set values [figures_of $folder $prefix $name]
                set summary [statistics $values]
                puts [format "%-24s %4d C %3d samples  mean %10.5g  sigma %10.4g  least %10.5g  greatest %10.5g" \
                    $run $temperature [dict get $summary count] [dict get $summary mean] \
                    [dict get $summary sigma] [dict get $summary least] [dict get $summary greatest]]
            }
            if {$temperature != 27} {
                lappend ends $values
            }
        }
        if {[llength [lindex $ends 0]] == 1} {
            lassign $ends cold hot
            puts [format "%-24s drift -20 C to 85 C: %.4g %s" $run [expr {($hot - $cold) / $span * $scale}] $unit]
            continue
        }
        set summary [drift {*}$ends $span]
        puts [format "%-24s drift -20 C to 85 C: mean %.4g %s, sigma %.4g %s, largest %.4g %s (sample %d)" \
            $run [expr {[dict get $summary mean] * $scale}] $unit [expr {[dict get $summary sigma] * $scale}] $unit \
            [expr {[dict get $summary worst] * $scale}] $unit [dict get $summary worst_sample]]
    }
}

# signoff names a run at a temperature of --at by the corner and the value, with the samples
# after it
proc temperature_prefix {folder temperature} {
    set prefix [format "tt_temp_%.1f" $temperature]
    if {[llength [glob -nocomplain -directory $folder -type d "${prefix}*"]] == 0} {
        fail "$folder has no run at $temperature C"
    }
    return $prefix
}

proc main {arguments} {
    cd [file normalize [file join [file dirname [info script]] ..]]
    if {"--drift" in $arguments} {
        drift_report
        return
    }
    set reuse [expr {"--reuse" in $arguments}]
    ensure_gnuplot
    set data build/curves/data
    file mkdir $data

    if {!$reuse} {
        exec make netlist layout >@stdout 2>@stderr
        simulate_chop chop_wakeup chop_wakeup --corner tt --samples 2
        simulate_chop chop_noise chop_noise --corner tt
    }

    # wake-up: the output's square wave and the pair averages from ena's release, in two
    # mismatch samples at tt, whose offsets make the square wave visible
    set output {}
    set averages {}
    foreach run {tt_sample_1 tt_sample_2} colour {#1f4e9a #b8401a} {
        set path build/curves/chop_wakeup/spec/chop_wakeup/$run/chop_wakeup.txt
        set rows [read_table $path {time vd chop_phase vin idd ena}]
        set release [release_time $rows 5]
        write_rows $data/chop_wakeup_$run.txt [lmap row $rows {
            list [expr {([lindex $row 0] - $release) * 1e6}] [lindex $row 1] [lindex $row 2]
        }]
        set pairs {}
        foreach pair [adc_pairs $rows 1 2] {
            if {[lindex $pair 4] >= $release} {
                lappend pairs $pair
            }
        }
        set errors [pair_errors $pairs]
        write_rows $data/chop_pairs_$run.txt [lmap row $errors {
            lassign $row end average error
            list [expr {($end - $release) * 1e6}] $average $error
        }]
        foreach row $errors {
            puts [format "chop_wakeup %-4s pair ending %7.2f us: %.6f V, %+.4f%% from the last" $run \
                [expr {([lindex $row 0] - $release) * 1e6}] [lindex $row 1] [lindex $row 2]]
        }
        lappend output "'$data/chop_wakeup_$run.txt' using 1:2 with lines lw 1 lc rgb '$colour' title '[string map {_ { }} $run]'"
        lappend averages "'$data/chop_pairs_$run.txt' using 1:3 with linespoints pt 7 lw 2 lc rgb '$colour' title '[string map {_ { }} $run]'"
    }
    gnuplot "
        set terminal pngcairo size 720,560 font 'sans,10'
        set output 'doc/curve_chop_wakeup.png'
        set multiplot layout 2,1
        set grid
        set xrange \[-5:\*\]
        set ylabel 'outp - outn (V)'
        set key bottom right
        set title 'chopped wake-up at tt, 5 mV bridge signal, clk 2 MHz, ena rising at 0'
        plot [join $output ,]
        unset title
        set xlabel 'end of the A and B pair after ena rises (us)'
        set ylabel 'pair average from the last (%)'
        set yrange \[-0.3:0.3\]
        plot [join $averages ,], 0.1 with lines dt 2 lc rgb 'grey' notitle, -0.1 with lines dt 2 lc rgb 'grey' notitle
        unset multiplot
    "

    # noise density in both static phases, and with the first stage chopped
    set folder build/curves/chop_noise/spec/chop_noise/tt
    set plots {}
    foreach phase {a b} colour {#1f4e9a #b8401a} {
        set path $folder/chop_noise_band_$phase.raw
        lassign [noise_groups [read_raw $path] $path] points skipped
        set stage1 [run_figure $folder stage1_chopped_${phase}_nv]
        set hand [run_figure $folder switch_hand_term_${phase}_nv]
        write_rows $data/chop_noise_$phase.txt [chopped_density $points $stage1 $hand]
        set label [string toupper $phase]
        lappend plots "'$data/chop_noise_$phase.txt' using 1:2 with lines lw 2 lc rgb '$colour' title 'phase $label held'"
        lappend plots "'$data/chop_noise_$phase.txt' using 1:3 with lines lw 2 dt 2 lc rgb '$colour' title 'phase $label, first stage chopped'"
    }
    gnuplot "
        set terminal pngcairo size 720,440 font 'sans,10'
        set output 'doc/curve_chop_noise.png'
        set logscale xy
        set grid
        set xrange \[0.5:100\]
        set xlabel 'frequency (Hz)'
        set ylabel 'input-referred density (nV/rtHz)'
        set title 'chopped noise density at tt, estimated from .noise in each static phase'
        set key top right
        plot [join $plots ,]
    "

    # residual offset of the pair averages, from the samples of the datasheet's temperature run
    set script "
        set terminal pngcairo size 900,300 font 'sans,10'
        set output 'doc/curve_chop_offset.png'
        set multiplot layout 1,3
        set grid ytics
        set style fill solid 0.6 border lc rgb 'black'
        set boxwidth 2
        set xlabel 'residual offset (uV)'
        set ylabel 'samples'
        set xrange \[-30:30\]
        set xtics 10
        set yrange \[0:5\]
        bin(x) = 2 * floor(x / 2) + 1
    "
    set folder build/datasheet/chop_offset_temperature/spec/chop_offset
    foreach temperature {-20 27 85} {
        set values [figures_of $folder [temperature_prefix $folder $temperature] offset_uv]
        write_rows $data/chop_offset_$temperature.txt [lmap value $values {list $value}]
        set summary [statistics $values]
        puts [format "chop_offset tt %3d C, %d samples: mean %.3f uV, sigma %.3f uV, least %.3f uV, greatest %.3f uV" \
            $temperature [dict get $summary count] [dict get $summary mean] [dict get $summary sigma] \
            [dict get $summary least] [dict get $summary greatest]]
        append script "
            set title 'tt, $temperature C, [dict get $summary count] samples'
            plot '$data/chop_offset_$temperature.txt' using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb '#1f4e9a' notitle
        "
    }
    append script "unset multiplot\n"
    gnuplot $script
    puts "curves written to doc/curve_chop_*.png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
