#!/usr/bin/env tclsh
# usage: tclsh tests/logic_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
set work [work_folder logic]

# the files that the logic bench reads, copied so that a patch never touches the project
proc copy_project {name} {
    global root work
    set folder [file join $work $name]
    set parts [list rtl flow model tests/cases]
    foreach path [glob -directory [file join $root benches] logic*] {
        lappend parts [file join benches [file tail $path]]
    }
    foreach part $parts {
        file mkdir [file dirname [file join $folder $part]]
        file copy [file join $root $part] [file join $folder $part]
    }
    return $folder
}

proc apply_patch {folder patch} {
    exec patch -p1 -d $folder -i [file join $::root $patch]
}

# runs the bench of a folder with its own work folder, and returns exit status, output and figures
proc run_bench {folder name} {
    global env work
    set env(SIGNOFF_DIR) [file join $work $name.run]
    set status [catch {exec tclsh [file join $folder benches logic.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    set figures {}
    foreach figure {failures reset_unknowns_rtl reset_unknowns_netlist reset_unknowns} {
        if {[regexp -line "^$figure = (\\d+)\$" $output -> value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $output $figures]
}

proc figure {figures name} {
    return [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
}

# the real block
lassign [run_bench $root real] status output figures
report logic_real [expr {$status == 0 && [figure $figures failures] == 0 && [figure $figures reset_unknowns] == 0}] \
    "exit $status, failures [figure $figures failures], reset_unknowns [figure $figures reset_unknowns]"

# the planted fault: no dead cycle from B to A
set folder [copy_project dead_cycle]
apply_patch $folder tests/faults/chop_dead_cycle.patch
lassign [run_bench $folder dead_cycle] status output figures
set caught [regexp -line {^logic_tb: FAIL  dead_time: } $output]
report logic_dead_cycle [expr {$status == 0 && [figure $figures failures] ne "none" && [figure $figures failures] > 0 && $caught}] \
    "exit $status, failures [figure $figures failures], dead_time failed: $caught"

# chop_phase left out of the reset, in the RTL and in the netlist
set folder [copy_project no_reset]
apply_patch $folder tests/cases/chop_ctrl_no_reset.patch
lassign [run_bench $folder no_reset] status output figures
set rtl [figure $figures reset_unknowns_rtl]
set netlist [figure $figures reset_unknowns_netlist]
report logic_no_reset [expr {$status == 0 && $rtl ne "none" && $netlist ne "none" && $rtl > 0 && $netlist > 0
    && [figure $figures reset_unknowns] == $rtl + $netlist}] "exit $status, unknown outputs $rtl in the RTL, $netlist in the netlist"

# a block cut short must stop the bench with no figures
set folder [copy_project garbled]
set channel [open [file join $folder rtl chop_ctrl.sv] r]
set text [read $channel]
close $channel
set channel [open [file join $folder rtl chop_ctrl.sv] w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
close $channel
lassign [run_bench $folder garbled] status output figures
report logic_garbled [expr {$status != 0 && [dict size $figures] == 0}] "exit $status, figures {$figures}"

# and so must a missing testbench
set folder [copy_project missing]
file delete [file join $folder benches logic_reset_tb.sv]
lassign [run_bench $folder missing] status output figures
report logic_missing [expr {$status != 0 && [dict size $figures] == 0}] "exit $status, figures {$figures}"

finish
