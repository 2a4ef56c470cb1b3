#!/usr/bin/env tclsh
# usage: tclsh tests/flow_reports_test.tcl (from the project root)

source [file join [file dirname [info script]] harness.tcl]
source [file join $root benches flow_reports.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# a reader must give exactly the expected value
proc expect {name reader file expected} {
    if {[catch {$reader [case_text $file]} value]} {
        report $name 0 "refused: $value"
    } else {
        report $name [expr {$value eq $expected}] "read {$value}, expected {$expected}"
    }
}

# and must refuse what it cannot read
proc refuse {name reader file} {
    set failed [catch {$reader [case_text $file]} value]
    report $name $failed [expr {$failed ? "refused: $value" : "accepted a bad input: $value"}]
}

# slack tables: the worst of every group at both corners, both orders, and a negative slack
expect slacks worst_slacks flow_timing.log {setup {19.3723 slow} hold {0.1096 fast}}
expect slacks_swapped worst_slacks flow_timing_swapped.log {setup {19.8054 fast} hold {0.5900 slow}}
expect slacks_negative worst_slacks flow_timing_negative.log {setup {19.3723 slow} hold {-0.0420 fast}}
refuse slacks_garbled worst_slacks flow_timing_garbled.log
refuse slacks_missing worst_slacks flow_timing_missing.log
refuse slacks_untimed worst_slacks flow_timing_untimed.log

# the router's last count, not its least
expect route route_violations flow_route.log 0
expect route_left route_violations flow_route_left.log 3
refuse route_cut route_violations flow_route_cut.log

# the total in uW, with the pins annotated
expect power total_power_uw flow_power.log {5.231771 389}
refuse power_unannotated total_power_uw flow_power_unannotated.log
refuse power_garbled total_power_uw flow_power_garbled.log
refuse power_missing total_power_uw flow_route.log

finish
