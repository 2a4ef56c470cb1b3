#!/usr/bin/env tclsh
# usage: tclsh tests/chop_logic_test.tcl (from the project root, after make netlist)

source [file join [file dirname [info script]] harness.tcl]
set work [work_folder chop_logic]

# signoff puts the project's root in place of $ROOT in a deck and in every file it includes,
# and the same is done here on copies that keep their relative places
foreach name {tests/chop_logic.spice netlist/chop_logic.spice} {
    set channel [open [file join $root $name] r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    file mkdir [file dirname [file join $work $name]]
    set channel [open [file join $work $name] w]
    puts -nonewline $channel $text
    close $channel
}

set compiled [file join $root build rtl chop_ctrl.vvp]
if {![file exists $compiled]} {
    report chop_logic_compiled 0 "no $compiled, run make netlist"
    finish
}

cd [file join $work tests]
set status [catch {exec ngspice -b chop_logic.spice 2>@1} output]
set channel [open [file join $work chop_logic.log] w]
puts $channel $output
close $channel

# every check line of the deck, then its own count and exit status
lassign [report_lines chop_logic $output] count failed_lines
set counted [regexp -line {^checks = (\d+)$} $output -> checks]
set counted [expr {$counted && [regexp -line {^failures = (\d+)$} $output -> failures]}]
if {!$counted} {
    report chop_logic_run 0 "the deck printed no count (exit $status), see [file join $work chop_logic.log]"
} else {
    set consistent [expr {$checks == $count && $failures == $failed_lines && ($status != 0) == ($failures > 0)}]
    report chop_logic_run $consistent "$checks checks, $failures failed, exit $status"
}

# d_cosim only warns when it cannot load the design, and its outputs then stay low
set warnings [regexp -all -line -inline {^.*(mismatched XSPICE/co-simulator|Cannot open|failed to load).*$} $output]
report chop_logic_loaded [expr {[llength $warnings] == 0}] [join $warnings "; "]
finish
