# shared by the test scripts: case reporting, listed misses and the closing count
# a case that fails and is named in tests/misses is printed as a listed miss and does not fail the run

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

set misses {}
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set failed {}
set listed {}
set passed 0

# a fresh folder under build/tests for one script's cases
proc work_folder {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc report {name ok detail} {
    global failed listed misses passed
    if {$ok} {
        puts "pass  $name: $detail"
        incr passed
    } elseif {$name in $misses} {
        puts "miss  $name (listed): $detail"
        lappend listed $name
    } else {
        puts "FAIL  $name: $detail"
        lappend failed $name
    }
}

# each "pass|FAIL  name: detail" line of a testbench's output as a case of its own, under a
# prefix; returns the number of such lines and of those that failed
proc report_lines {prefix output} {
    set lines [regexp -all -line -inline {^(pass|FAIL)  (\S+): (.*)$} $output]
    set failed_lines 0
    foreach {line verdict name detail} $lines {
        report ${prefix}_$name [expr {$verdict eq "pass"}] $detail
        if {$verdict ne "pass"} {
            incr failed_lines
        }
    }
    return [list [expr {[llength $lines] / 4}] $failed_lines]
}

proc finish {} {
    global failed listed passed
    puts ""
    puts "[llength $listed] listed misses"
    puts "$passed passed, [llength $failed] failed"
    exit [expr {[llength $failed] > 0}]
}
