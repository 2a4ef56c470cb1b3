#!/usr/bin/env tclsh
# usage: tclsh benches/flow.tcl (from the project root)

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow_bench]
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set liberty [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib]
set models [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
source [file join $root benches flow_reports.tcl]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        stop "missing or empty [file tail $path]"
    }
    return $path
}

proc read_text {path} {
    set channel [open [need $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# a fresh tree each run, so that no result of an earlier run is read
set flow_work [file join $work flow]
file delete -force $flow_work
file mkdir $flow_work
set start [clock seconds]

# stock flow through detailed routing and the final report
set flow_log [file join $work flow.log]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$flow_work NUM_CORES=1 finish >$flow_log 2>@1}]} {
    stop "the flow failed, see $flow_log"
}
set results [file join $flow_work results sky130hd chop_ctrl base]
set logs [file join $flow_work logs sky130hd chop_ctrl base]
foreach name {6_final.odb 6_final.spef 6_final.v} {
    need [file join $results $name]
}

# violations left by the detailed router's last pass
if {[catch {route_violations [read_text [file join $logs 5_2_route.log]]} route_violations]} {
    stop $route_violations
}

# setup and hold at slow and fast, derated by the sdc
set env(RESULTS) $results
set env(SDC) [file join $root flow chop_ctrl.sdc]
set env(SLOW_LIB) [file join $liberty sky130_fd_sc_hd__ss_100C_1v60.lib]
set env(FAST_LIB) [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]
set env(TYPICAL_LIB) [file join $liberty sky130_fd_sc_hd__tt_025C_1v80.lib]
set timing_log [file join $work timing.log]
if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] >$timing_log 2>@1}]} {
    stop "timing failed, see $timing_log"
}
if {[catch {worst_slacks [read_text $timing_log]} worst]} {
    stop "$worst, see $timing_log"
}

# dvdd power at tt from the routed netlist's own activity, chopping at 2 MHz with div = 1
set power_work [file join $work power]
file mkdir $power_work
set binary [file join $power_work power_tb.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s power_tb -o $binary \
        [file join $root flow power_tb.sv] [file join $results 6_final.v] \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] 2>@1} output]} {
    stop "the power testbench did not compile: [string range $output 0 1000]"
}
cd $power_work
if {[catch {exec vvp -n $binary 2>@1} output] || ![regexp -line {^record = (\S+) us$} $output -> record_us]} {
    stop "the power testbench failed: [string range $output 0 1000]"
}
set env(VCD) [need [file join $power_work power.vcd]]
set power_log [file join $work power.log]
if {[catch {exec openroad -no_init -exit [file join $root flow power.tcl] >$power_log 2>@1}]} {
    stop "power failed, see $power_log"
}
if {[catch {total_power_uw [read_text $power_log]} power]} {
    stop "$power, see $power_log"
}
lassign $power power_uw annotated

lassign [dict get $worst setup] setup_slack setup_corner
lassign [dict get $worst hold] hold_slack hold_corner
puts "worst setup at $setup_corner, worst hold at $hold_corner, power at tt over a record of $record_us us"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "route_violations = $route_violations"
puts "dvdd_power_uw = [format %.3f $power_uw]"
puts "power_pins_annotated = $annotated"
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $start) / 60.0}]]"
