#!/usr/bin/env tclsh
# writes curves_noise.raw and its two faulty twins beside this script

set names {
    frequency inoise_spectrum
    onoise.m.xdut.xcore.xstage1.x1.msky130_fd_pr__nfet_g5v0d10v5
    onoise.m.xdut.xcore.xstage1.x1.msky130_fd_pr__nfet_g5v0d10v5.1overf
    onoise.m.xdut.xcore.xstage1.x2.msky130_fd_pr__nfet_g5v0d10v5
    onoise.m.xdut.xcore.xbias.xm19.msky130_fd_pr__nfet_g5v0d10v5
    onoise_r.xdut.xcore.xrfb.x0.x0.rbody
    onoise_r.xdut.xcore.xrfb.x0.x0.rbody_thermal
    onoise_r.xdut.xcore.xrfb.x1.x0.rbody
    onoise_r.xdut.xcore.xrfb.x2.x0.rbody
    onoise_r.xbridge.rtop_p
    onoise_r.xbridge.rtop_p_thermal
    onoise_spectrum
}

# output densities from onoise.m...x1 to onoise_r.xbridge.rtop_p_thermal: an input device,
# its own flicker part, another stage1 device, a switch that reads nan, a rin unit, its own
# thermal part, an rf unit, a dummy, a bridge arm and its own thermal part; the gain is 100
set points {
    {1.0 {3e-6 9e-6 4e-6 -nan 1e-6 7e-6 2e-6 0.0 2e-6 8e-6}}
    {10.0 {1.5e-6 9e-6 2e-6 -nan 1e-6 7e-6 2e-6 0.0 1e-6 8e-6}}
}

proc write_case {path title points scale short} {
    global names
    set lines [list "Title: $title" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $points]" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$index == 0 ? "frequency" : "voltage-density"}]"
        incr index
    }
    lappend lines "Values:"
    set index 0
    foreach point $points {
        lassign $point frequency parts
        set power 0.0
        foreach position {0 2 4 6 7 8} {
            set power [expr {$power + [lindex $parts $position] ** 2}]
        }
        set output [expr {sqrt($power) * $scale}]
        lappend lines " $index\t$frequency" "\t[expr {$output / 100.0}]"
        foreach part $parts {
            lappend lines "\t$part"
        }
        lappend lines "\t$output"
        incr index
    }
    if {$short} {
        set lines [lrange $lines 0 end-1]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

set folder [file dirname [info script]]
write_case [file join $folder curves_noise.raw] "noise grouping case, written by curves_noise.tcl" $points 1.0 0
write_case [file join $folder curves_noise_unbalanced.raw] \
    "noise grouping case with both totals doubled, written by curves_noise.tcl" $points 2.0 0
write_case [file join $folder curves_noise_short.raw] \
    "noise grouping case with its last value missing, written by curves_noise.tcl" $points 1.0 1
