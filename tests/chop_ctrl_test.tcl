#!/usr/bin/env tclsh
# usage: tclsh tests/chop_ctrl_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
set work [work_folder chop_ctrl]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set binary [file join $work chop_ctrl_test.vvp]
set sources [list [file join $root tests chop_ctrl_test.sv] [file join $root rtl chop_ctrl.sv] \
    [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]

if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s chop_ctrl_test -o $binary {*}$sources 2>@1} output]} {
    report chop_ctrl_compiled 0 [string range $output 0 800]
    finish
}
set status [catch {exec vvp -n $binary 2>@1} output]
set channel [open [file join $work chop_ctrl_test.log] w]
puts $channel $output
close $channel

# every check of the testbench, then its own count and exit status
lassign [report_lines chop_ctrl $output] count failed_lines
if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
    report chop_ctrl_run 0 "the testbench printed no count (exit $status), see [file join $work chop_ctrl_test.log]"
} else {
    set consistent [expr {$count > 0 && $failures == $failed_lines && ($status != 0) == ($failures > 0)}]
    report chop_ctrl_run $consistent "$count checks, $failures failed, exit $status"
}
finish
