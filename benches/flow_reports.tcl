# each reader raises an error on input that it cannot read

# violations after the detailed router's last pass
proc route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    if {[llength $counts] == 0} {
        error "the routing log gives no count of violations"
    }
    return [lindex $counts end]
}

# worst setup and hold slack over every path group of both corners, from the slack tables of
# flow/timing.tcl; returns a dict of check -> {slack corner}
proc worst_slacks {text} {
    if {![regexp {check_setup begin\n(.*?)check_setup end\n(.*?)\nslacks end} $text -> problems tables]} {
        error "no check_setup or no slack tables"
    }
    if {[string trim $problems] ne ""} {
        error "the constraints leave paths untimed: [string trim $problems]"
    }
    set section ""
    set seen {}
    set worst {}
    foreach line [split $tables "\n"] {
        if {[regexp {^(setup|hold) (slow|fast)$} $line -> check corner]} {
            set section [list $check $corner]
            dict set seen $section 0
        } elseif {[regexp {^(Group\s+Slack|-+|\s*)$} $line]} {
            continue
        } elseif {$section ne "" && [regexp {^\S.*?\s+(-?\d+\.\d+)$} $line -> value]} {
            lassign $section check corner
            dict incr seen $section
            if {![dict exists $worst $check] || $value < [lindex [dict get $worst $check] 0]} {
                dict set worst $check [list $value $corner]
            }
        } else {
            error "unreadable line in the slack tables: $line"
        }
    }
    foreach check {setup hold} {
        foreach corner {slow fast} {
            if {![dict exists $seen [list $check $corner]] || [dict get $seen [list $check $corner]] == 0} {
                error "no $check slack at $corner"
            }
        }
    }
    return $worst
}

# total power of report_power in uW, once enough pins carry the record's activity
proc total_power_uw {text {least_pins 100}} {
    if {![regexp -line {^Annotated (\d+) pin activities} $text -> annotated]} {
        error "no pin activity was annotated"
    }
    if {$annotated < $least_pins} {
        error "only $annotated pins annotated, $least_pins needed"
    }
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$} $text -> total] || ![string is double -strict $total]
            || $total != $total || $total < 0.0} {
        error "no total power"
    }
    return [list [expr {$total * 1.0e6}] $annotated]
}
