#!/usr/bin/env tclsh
# usage: tclsh benches/logic.tcl (from the project root)

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set cells [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# compiles and runs one testbench; its log is kept in the work folder
proc simulate {name top sources {defines {}}} {
    global work
    set binary [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$defines -s $top -o $binary {*}$sources 2>@1} output]} {
        stop "$name did not compile: [string range $output 0 1500]"
    }
    catch {exec vvp -n $binary 2>@1} output
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    foreach line [split $output "\n"] {
        if {[regexp {^(pass|FAIL)  } $line]} {
            puts "$name: $line"
        }
    }
    return $output
}

# the count that a testbench prints last, which must agree with its own case lines
proc count {name output figure} {
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        stop "$name printed no $figure, see $name.log"
    }
    if {[regexp -all -line {^(FAIL)  } $output] > 0 && $value == 0} {
        stop "$name printed failed cases with $figure = 0"
    }
    return $value
}

# phases and their sequences
set sources [list [file join $root benches logic_tb.sv] [file join $root rtl chop_ctrl.sv] {*}$cells]
set output [simulate logic_tb logic_tb $sources]
set failures [count logic_tb $output failures]

# pair averages through the real-number model in its chopped mode
set sources [list [file join $root benches logic_model_tb.sv] [file join $root rtl chop_ctrl.sv] \
    [file join $root model dunlin_bridge.sv] {*}$cells]
set includes [list -I[file join $root tests cases] -I[file join $root model]]
set output [simulate logic_model logic_model_tb $sources $includes]

# the model stops on phases that overlap or are unknown, which is a failure of the logic
set pair_error_uv ""
if {[regexp -line {^FATAL: .*dunlin_bridge \S+: (phases a = \S+ and b = \S+|phase_a and phase_b both high) at .*$} $output -> reason]} {
    puts "logic_model: FAIL  model_phases: the model stopped on $reason"
    incr failures
} else {
    incr failures [count logic_model $output failures]
    if {![regexp -line {^pair_error_uv = (\S+)$} $output -> pair_error_uv]} {
        stop "logic_model printed no pair_error_uv, see logic_model.log"
    }
}

# reset test on the RTL
set sources [list [file join $root benches logic_reset_tb.sv] [file join $root rtl chop_ctrl.sv] {*}$cells]
set output [simulate reset_rtl logic_reset_tb $sources]
set unknowns_rtl [count reset_rtl $output reset_unknowns]

# reset test on the flow's synthesised netlist
set flow_log [file join $work synth.log]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=[file join $work flow] synth >$flow_log 2>@1}]} {
    stop "synthesis failed, see $flow_log"
}
set netlist [file join $work flow results sky130hd chop_ctrl base 1_2_yosys.v]
if {![file exists $netlist]} {
    stop "synthesis wrote no netlist, see $flow_log"
}
set sources [list [file join $root benches logic_reset_tb.sv] $netlist {*}$cells]
set output [simulate reset_netlist logic_reset_tb $sources]
set unknowns_netlist [count reset_netlist $output reset_unknowns]

puts "failures = $failures"
if {$pair_error_uv ne ""} {
    puts "pair_error_uv = $pair_error_uv"
}
puts "reset_unknowns_rtl = $unknowns_rtl"
puts "reset_unknowns_netlist = $unknowns_netlist"
puts "reset_unknowns = [expr {$unknowns_rtl + $unknowns_netlist}]"
