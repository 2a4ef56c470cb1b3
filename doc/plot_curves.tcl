#!/usr/bin/env tclsh
# usage: tclsh doc/plot_curves.tcl ?--reuse?

set config signoff/dunlin_bridge.toml
set corners {tt slow fast}

# file readers, the raw reader and the loop response from the benches' own measurement script;
# its fail is replaced here so that every message names this script
source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

proc fail {message} {
    error "plot_curves: $message"
}

# element lines of one subcircuit, continuations joined

proc subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" "$line "]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq "" || [string match "\\**" $line]} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    fail "no complete subcircuit $name"
}

# stage1 devices whose gate is a summing node

proc input_devices {text} {
    set devices {}
    foreach line [subckt_lines $text stage1] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]] || ![string match -nocase *fet* [lindex $fields 5]]} {
            continue
        }
        if {[lindex $fields 2] in {sump sumn}} {
            lappend devices [string tolower [lindex $fields 0]]
        }
    }
    if {[llength $devices] == 0} {
        fail "stage1 has no device with its gate on sump or sumn"
    }
    return $devices
}

# rfb units sorted into rin, rf and dummy by the ports that their series chain reaches

proc find_root {parents node} {
    upvar $parents parent
    while {$parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

proc feedback_units {text} {
    set ports {inp inn sump sumn fbp fbn avdd avss}
    array set parent {}
    set units {}
    foreach line [subckt_lines $text rfb] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]] || ![string match *res_high_po* [lindex $fields 4]]} {
            continue
        }
        set unit [string tolower [lindex $fields 0]]
        lassign [lrange $fields 1 2] first second
        lappend units [list $unit $first $second]
        set parent($unit) $unit
        foreach node [list $first $second] {
            if {$node ni $ports && ![info exists parent(net:$node)]} {
                set parent(net:$node) net:$node
            }
        }
    }
    if {[llength $units] == 0} {
        fail "rfb has no res_high_po unit"
    }

    # join each unit to its inner nets, never through a port
    foreach entry $units {
        lassign $entry unit first second
        foreach node [list $first $second] {
            if {$node ni $ports} {
                set parent([find_root parent $unit]) [find_root parent net:$node]
            }
        }
    }
    array set reached {}
    foreach entry $units {
        lassign $entry unit first second
        set root [find_root parent $unit]
        foreach node [list $first $second] {
            if {$node in $ports} {
                lappend reached($root) $node
            }
        }
    }

    set kinds [dict create]
    foreach entry $units {
        set unit [lindex $entry 0]
        set root [find_root parent $unit]
        set touched [lsort -unique [expr {[info exists reached($root)] ? $reached($root) : {}}]]
        switch -- [join $touched " "] {
            "inp sump" - "inn sumn" {set kind rin}
            "fbn sump" - "fbp sumn" {set kind rf}
            default {
                if {[llength [lsearch -all -inline -not -regexp $touched {^(avss|avdd)$}]] > 0} {
                    fail "rfb unit $unit reaches [join $touched {, }], which is neither rin, rf nor a dummy"
                }
                set kind dummy
            }
        }
        dict set kinds $unit $kind
    }
    foreach kind {rin rf} {
        if {$kind ni [dict values $kinds]} {
            fail "rfb has no $kind unit"
        }
    }
    return $kinds
}

# input-referred noise density by group, from the per-device output densities

proc noise_group {name inputs units} {
    if {[regexp {^onoise\.m\.xdut\.xcore\.xstage1\.([^.]+)\.} $name -> device] && $device in $inputs} {
        return input_pairs
    }
    if {[regexp {^onoise_r\.xdut\.xcore\.xrfb\.([^.]+)\.} $name -> unit]} {
        if {![dict exists $units $unit]} {
            fail "noise vector $name names no unit of rfb"
        }
        set kind [dict get $units $unit]
        return [expr {$kind eq "dummy" ? "rest" : $kind}]
    }
    if {[string match onoise_r.xbridge.* $name]} {
        return bridge
    }
    return rest
}

proc noise_table {raw netlist_text} {
    set groups {input_pairs rin rf bridge rest}
    require_totals $raw "noise record has no"
    set inputs [input_devices $netlist_text]
    set units [feedback_units $netlist_text]
    set totals [device_totals [dict keys $raw]]
    set frequencies [dict get $raw frequency]
    set skipped {}
    set rows {}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set input_total [lindex [dict get $raw inoise_spectrum] $point]
        set output_total [lindex [dict get $raw onoise_spectrum] $point]
        if {![is_number $input_total] || ![is_number $output_total] || $input_total <= 0} {
            fail "noise totals at point $point are not positive numbers"
        }
        set gain [expr {$output_total / $input_total}]
        foreach group $groups {
            set power($group) 0.0
        }
        foreach name $totals {
            set value [lindex [dict get $raw $name] $point]
            if {![is_number $value]} {
                dict set skipped $name 1
                continue
            }
            set power([noise_group $name $inputs $units]) [expr {$power([noise_group $name $inputs $units]) + $value * $value}]
        }
        set sum 0.0
        set row [list [lindex $frequencies $point] $input_total]
        foreach group $groups {
            set sum [expr {$sum + $power($group)}]
            lappend row [expr {sqrt($power($group)) / $gain}]
        }

        # the groups must add up to the total that ngspice prints, which also leaves nan out
        if {abs(sqrt($sum) - $output_total) > 0.01 * $output_total} {
            fail "noise groups add to [expr {sqrt($sum)}] V/rtHz at the output, not $output_total"
        }
        lappend rows $row
    }
    return [list $rows [dict keys $skipped]]
}

# mean, sample sigma, least and greatest

proc statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "statistics of $count values"
    }
    set sum 0.0
    foreach value $values {
        if {![is_number $value]} {
            fail "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# one figure printed once in a run's log

proc log_figure {path name} {
    return [logs_figure [list $path] $name $path]
}

# one figure printed once over several logs, named by label in a message

proc logs_figure {paths name label} {
    set found {}
    foreach path $paths {
        foreach line [read_lines $path] {
            if {[regexp "^$name = (.*)\$" [string trim $line] -> value]} {
                lappend found [string trim $value]
            }
        }
    }
    if {[llength $found] != 1} {
        fail "$label: [llength $found] lines give $name"
    }
    set value [lindex $found 0]
    if {![is_number $value]} {
        fail "$label: $name is '$value'"
    }
    return $value
}

# every sample's figures at one corner of a mismatch run

proc sample_figures {folder corner names} {
    set paths [glob -nocomplain -directory $folder -type d "${corner}_sample_*"]
    if {[llength $paths] == 0} {
        fail "$folder has no sample at $corner"
    }
    set figures [dict create]
    foreach name $names {
        dict set figures $name {}
    }
    foreach path [lsort -dictionary $paths] {
        foreach name $names {
            dict lappend figures $name [log_figure [file join $path run.log] $name]
        }
    }
    return $figures
}

# magnitude in dB and unwrapped phase from a wrdata file of frequency, real and imaginary part

proc loop_curve {path} {
    set rows {}
    foreach point [loop_response $path] {
        lassign $point frequency magnitude phase
        if {$magnitude <= 0} {
            fail "$path: zero loop gain at $frequency Hz"
        }
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc simulate {folder args} {
    global config
    puts "signoff sim $config $args --out build/curves/$folder"
    if {[catch {exec signoff sim $config {*}$args -j 2 --out build/curves/$folder >@stdout 2>@stderr}]} {
        fail "signoff sim of $args failed"
    }
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@stderr" w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        fail "gnuplot: $message"
    }
}

proc ensure_gnuplot {} {
    if {[auto_execok gnuplot] ne ""} {
        return
    }
    puts "gnuplot is missing, installing gnuplot-nox"
    if {[catch {exec apt-get install -y gnuplot-nox >@stdout 2>@stderr}]} {
        exec apt-get update >@stdout 2>@stderr
        exec apt-get install -y gnuplot-nox >@stdout 2>@stderr
    }
}

proc main {arguments} {
    global corners
    set reuse [expr {"--reuse" in $arguments}]
    cd [file normalize [file join [file dirname [info script]] ..]]
    ensure_gnuplot
    set data build/curves/data
    file mkdir $data

    # simulations, seeds fixed by signoff
    if {!$reuse} {
        exec make netlist layout >@stdout 2>@stderr
        simulate loops loops --corner [join $corners ,] --samples 0
        simulate noise noise --corner tt
        simulate wakeup wakeup --corner [join $corners ,]
        simulate cmrr cmrr
    }

    # loop gains
    foreach corner $corners {
        foreach loop {dm cm1 cm2} {
            write_rows $data/loop_${loop}_$corner.txt [loop_curve build/curves/loops/spec/loops/$corner/loop_$loop.txt]
        }
    }
    set plots {}
    foreach loop {dm cm1 cm2} title {differential first-stage\ cm second-stage\ cm} colour {#1f4e9a #b8401a #2e8540} {
        lappend magnitude "'$data/loop_${loop}_tt.txt' using 1:2 with lines lw 2 lc rgb '$colour' title '$title'"
        lappend phase "'$data/loop_${loop}_tt.txt' using 1:3 with lines lw 2 lc rgb '$colour' notitle"
    }
    gnuplot "
        set terminal pngcairo size 720,560 font 'sans,10'
        set output 'doc/curve_loops.png'
        set multiplot layout 2,1
        set logscale x
        set format x '10^{%L}'
        set grid
        set xrange \[1:1e8\]
        set ylabel 'loop gain (dB)'
        set yrange \[-60:*\]
        set key top right
        set title 'loop gains at tt, stage1 and rfb extracted'
        plot [join $magnitude ,], 0 with lines lc rgb 'grey' notitle
        unset title
        set ylabel 'phase (deg)'
        set xlabel 'frequency (Hz)'
        set yrange \[-270:45\]
        set ytics 45
        plot [join $phase ,], -180 with lines lc rgb 'grey' notitle
        unset multiplot
    "

    # noise density by contributor
    set netlist [read_text build/curves/noise/spec/noise/tt/cells.spice]
    set raw [read_raw build/curves/noise/spec/noise/tt/noise_density.raw]
    lassign [noise_table $raw $netlist] rows skipped
    foreach name $skipped {
        puts "noise: $name reads nan and is left out, as in the total"
    }
    set scaled {}
    foreach row $rows {
        set line [list [lindex $row 0]]
        foreach value [lrange $row 1 end] {
            lappend line [expr {$value * 1e9}]
        }
        lappend scaled $line
    }
    write_rows $data/noise_tt.txt $scaled
    gnuplot "
        set terminal pngcairo size 720,440 font 'sans,10'
        set output 'doc/curve_noise.png'
        set logscale xy
        set grid
        set xrange \[0.5:100\]
        set xlabel 'frequency (Hz)'
        set ylabel 'input-referred density (nV/rtHz)'
        set title 'noise referred to the unloaded bridge difference, tt, stage1 and rfb extracted'
        set key outside right
        plot '$data/noise_tt.txt' using 1:2 with lines lw 3 lc rgb 'black' title 'total', \
             '' using 1:3 with lines lw 2 lc rgb '#1f4e9a' title 'input pairs', \
             '' using 1:4 with lines lw 2 lc rgb '#b8401a' title 'Rin', \
             '' using 1:5 with lines lw 2 lc rgb '#2e8540' title 'Rf', \
             '' using 1:6 with lines lw 2 lc rgb '#8a5a9e' title 'bridge', \
             '' using 1:7 with lines lw 2 lc rgb '#999999' title 'rest'
    "

    # wake-up
    set plots {}
    set errors {}
    set finals ""
    foreach corner $corners colour {#1f4e9a #b8401a #2e8540} {
        set path build/curves/wakeup/spec/wakeup/$corner/wakeup.txt
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        lappend plots "'$path' using ((\$1 - 50e-6) * 1e6):2 with lines lw 2 lc rgb '$colour' title '$corner'"
        lappend errors "'$path' using ((\$1 - 50e-6) * 1e6):((\$2 - final_$corner) * 1e3) with lines lw 2 lc rgb '$colour' notitle"
        append finals "stats '$path' using (\$1 > 270e-6 && \$1 < 300e-6 ? \$2 : NaN) nooutput\nfinal_$corner = STATS_mean\n"
    }
    gnuplot "
        $finals
        set terminal pngcairo size 720,560 font 'sans,10'
        set output 'doc/curve_wakeup.png'
        set multiplot layout 2,1
        set grid
        set xrange \[-5:100\]
        set ylabel 'outp - outn (V)'
        set key bottom right
        set title 'wake-up with a 5 mV bridge signal, ena rising at 0, stage1 and rfb extracted'
        plot [join $plots ,]
        unset title
        set xlabel 'time after ena rises (us)'
        set ylabel 'error from final (mV)'
        set yrange \[-2:2\]
        plot [join $errors ,], 0.5 with lines dt 2 lc rgb 'grey' notitle, -0.5 with lines dt 2 lc rgb 'grey' notitle
        unset multiplot
    "

    # mismatch histograms
    puts [format "%-6s %-10s %6s %10s %10s %10s %10s" corner figure samples mean sigma least greatest]
    foreach corner $corners {
        set figures [sample_figures build/curves/cmrr/spec/cmrr $corner {cmrr_db offset_mv}]
        foreach name {cmrr_db offset_mv} {
            set values [dict get $figures $name]
            write_rows $data/${name}_$corner.txt [lmap value $values {list $value}]
            set summary [statistics $values]
            puts [format "%-6s %-10s %6d %10.4g %10.4g %10.4g %10.4g" $corner $name \
                [dict get $summary count] [dict get $summary mean] [dict get $summary sigma] \
                [dict get $summary least] [dict get $summary greatest]]
        }
    }
    foreach name {cmrr_db offset_mv} width {2.5 0.1} label {{CMRR at 50 Hz (dB)} {input offset (mV)}} \
        file {cmrr offset} range {70:140 -1.2:1.2} tics {10 0.4} marks {{75 90} {}} {
        set script "
            set terminal pngcairo size 900,300 font 'sans,10'
            set output 'doc/curve_$file.png'
            set multiplot layout 1,3
            set grid ytics
            set style fill solid 0.6 border lc rgb 'black'
            set boxwidth $width
            set xlabel '$label'
            set ylabel 'samples'
            set xrange \[$range\]
            set xtics $tics
            set yrange \[0:10\]
            bin(x) = $width * floor(x / $width) + $width / 2.0
        "
        foreach mark $marks {
            append script "set arrow from $mark, graph 0 to $mark, graph 1 nohead dt 2 lc rgb 'grey'\n"
        }
        foreach corner $corners {
            append script "
                set title '$corner, 40 samples'
                plot '$data/${name}_$corner.txt' using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb '#1f4e9a' notitle
            "
        }
        append script "unset multiplot\n"
        gnuplot $script
    }
    puts "curves written to doc/curve_*.png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
