units internal
drc off
load rfb

proc iu {um} { expr {int(round($um * 200))} }

# geometry in um: one unit per slot along x, heads at the top (t) and bottom (b); the n half
# is the p half turned 180 degrees about the array centre, so both see the same wiring
set pitch 1.17
set cf_side 17.7
set slot_count 342
set centre [expr {($slot_count - 1) * $pitch / 2}]
set pad_inner 53.0
set track_first 55.6
set track_pitch 0.8
set half p

proc slot_x {slot} { expr {$slot * $::pitch} }

proc track_y {side track} {
    set y [expr {$::track_first + $track * $::track_pitch}]
    expr {$side eq "t" ? $y : -$y}
}

proc rect {layer x1 y1 x2 y2} {
    if {$::half eq "n"} {
        lassign [list [expr {2 * $::centre - $x2}] [expr {-$y2}] [expr {2 * $::centre - $x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc square {layer x y half_width} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_width}] [expr {$x + $half_width}] [expr {$y + $half_width}]
}

proc port_spot {net layer x y} {
    if {$::half eq "n"} { lassign [list [expr {2 * $::centre - $x}] [expr {-$y}]] x y }
    dict set ::ports $net [list $layer [iu [expr {$x - 0.5}]] [iu [expr {$y - 0.2}]] [iu [expr {$x + 0.5}]] [iu [expr {$y + 0.2}]]]
}

# generated devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 generated_unit l 105.05 guard 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 generated_cf w $cf_side l $cf_side
set unit_cell [instance list celldef generated_unit]
set cf_cell [instance list celldef generated_cf]
foreach name {generated_unit generated_cf} {
    select cell $name
    delete
}
select clear

# p half along its own 169 slots, symmetric about its middle, rin strings spread between rf runs
set pattern {}
foreach {kind count} {rf 11 rin 8 rf 12 rin 8 rf 12 rin 8 rf 12 rin 8 rf 11
                      rin 8 rf 12 rin 8 rf 12 rin 8 rf 12 rin 8 rf 11} {
    lappend pattern {*}[lrepeat $count $kind]
}
set rf_slots {}
set rin_slots {}
for {set j 0} {$j < [llength $pattern]} {incr j} {
    lappend [lindex $pattern $j]_slots [expr {2 + 2 * $j}]
}

# tracks of the p half (the n half takes the same tracks on the other side)
# t0 and b1 hops, b2 and t3 jumps over rin strings, t4 inp, t5 sump, b6 fbn
set wires {}
proc wire {net side track slots} { lappend ::wires [list $net $side $track $slots] }
proc hop_track {side} { expr {$side eq "t" ? 0 : 1} }

# rf chain from sump; every unit turns the chain, so it jumps the rin strings
# at the bottom in the left half and at the top in the right half
for {set k 0} {$k < 104} {incr k} {
    set from [lindex $rf_slots $k]
    set to [lindex $rf_slots [expr {$k + 1}]]
    set side [expr {$k % 2 == 0 ? "b" : "t"}]
    if {$to - $from == 2} {
        wire rf_$k $side [hop_track $side] [list $from $to]
    } else {
        wire rf_$k $side [expr {$side eq "b" ? 2 : 3}] [list $from $to]
    }
}
wire fb b 6 [list [lindex $rf_slots end]]

# rin strings of 8 units, both ends at the top
set sum_taps [list [lindex $rf_slots 0]]
set in_taps {}
for {set string 0} {$string < 8} {incr string} {
    set units [lrange $rin_slots [expr {8 * $string}] [expr {8 * $string + 7}]]
    lappend in_taps [lindex $units 0]
    lappend sum_taps [lindex $units end]
    for {set u 0} {$u < 7} {incr u} {
        set side [expr {$u % 2 == 0 ? "b" : "t"}]
        wire rin_${string}_$u $side [hop_track $side] [lrange $units $u [expr {$u + 1}]]
    }
}
wire in t 4 $in_taps
wire sum t 5 $sum_taps

# units, then both feedback capacitors 4 um beyond the array ends
for {set slot 0} {$slot < $slot_count} {incr slot} {
    box values 0 0 0 0
    getcell $unit_cell child 0 0 parent [iu [slot_x $slot]] 0
}
set cf_x [expr {[slot_x [expr {$slot_count - 1}]] + 0.345 + 4.0 + $cf_side / 2.0 + 0.935}]
box values 0 0 0 0
getcell $cf_cell child 0 0 parent [iu $cf_x] 0
box values 0 0 0 0
getcell $cf_cell 180 child 0 0 parent [iu [expr {2 * $centre - $cf_x}]] 0
select clear

foreach half {p n} {
    # top plate on met4 up to the summing bus, bottom plate on met3 down to the feedback track
    set y_sum [track_y t 5]
    set y_fb [track_y b 6]
    rect metal4 [expr {$cf_x - 1}] [expr {$cf_side / 2.0 - 1.5}] [expr {$cf_x + 1}] [expr {$y_sum + 0.5}]
    square metal3 $cf_x $y_sum 0.5
    square via3 $cf_x $y_sum 0.25
    square via2 $cf_x $y_sum 0.25
    square metal2 $cf_x $y_sum 0.5
    rect metal3 [expr {$cf_x - 1}] [expr {$y_fb - 0.5}] [expr {$cf_x + 1}] [expr {0.5 - $cf_side / 2.0}]
    square via2 $cf_x $y_fb 0.25
    square metal2 $cf_x $y_fb 0.5

    # met1 stubs from the unit heads, met2 along the tracks
    foreach item $wires {
        lassign $item net side track slots
        set y [track_y $side $track]
        set xs {}
        foreach slot $slots {
            set x [slot_x $slot]
            lappend xs $x
            set inner [expr {$side eq "t" ? $pad_inner : -$pad_inner}]
            set outer [expr {$side eq "t" ? $y + 0.2 : $y - 0.2}]
            rect metal1 [expr {$x - 0.16}] [expr {min($inner, $outer)}] [expr {$x + 0.16}] [expr {max($inner, $outer)}]
            square via1 $x $y 0.13
        }
        if {$net in {sum fb}} { lappend xs $cf_x }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.2}]
    }

    port_spot in$half metal2 $centre [track_y t 4]
    port_spot sum$half metal2 $centre [track_y t 5]
    port_spot fb[expr {$half eq "p" ? "n" : "p"}] metal2 $cf_x [track_y b 6]
}
set half p

# substrate ring on avss around everything, dummies tied to it at both heads
set ring_x1 [expr {$centre - 226.5}]
set ring_x2 [expr {$centre + 226.5}]
set ring_y 62.0
set ring_width 1.0
foreach {x1 y1 x2 y2} [list \
        $ring_x1 -$ring_y $ring_x2 [expr {-$ring_y + $ring_width}] \
        $ring_x1 [expr {$ring_y - $ring_width}] $ring_x2 $ring_y \
        $ring_x1 -$ring_y [expr {$ring_x1 + $ring_width}] $ring_y \
        [expr {$ring_x2 - $ring_width}] -$ring_y $ring_x2 $ring_y] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.4}] [expr {$cy - 0.335}] [expr {$x2 - 0.4}] [expr {$cy - 0.165}]
        rect viali [expr {$x1 + 0.4}] [expr {$cy + 0.165}] [expr {$x2 - 0.4}] [expr {$cy + 0.335}]
    } else {
        rect psubdiffcont [expr {$cx - 0.335}] [expr {$y1 + 1.5}] [expr {$cx - 0.165}] [expr {$y2 - 1.5}]
        rect viali [expr {$cx + 0.165}] [expr {$y1 + 1.5}] [expr {$cx + 0.335}] [expr {$y2 - 1.5}]
    }
}
foreach slot [list 0 1 [expr {$slot_count - 2}] [expr {$slot_count - 1}]] {
    set x [slot_x $slot]
    rect metal1 [expr {$x - 0.16}] -$ring_y [expr {$x + 0.16}] $ring_y
}

# avdd reaches no device in this cell, so its port is a lone pad
rect metal2 [expr {$ring_x1 + 2}] 58.0 [expr {$ring_x1 + 3}] 59.0
dict set ports avdd [list metal2 {*}[box values]]
dict set ports avss [list metal1 [iu $ring_x1] [iu -1.0] [iu [expr {$ring_x1 + $ring_width}]] [iu 1.0]]

# ports in the schematic's order
set index 0
foreach net {avdd avss inp inn sump sumn fbp fbn} {
    lassign [dict get $ports $net] layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr index]
}

select top cell
drc on
drc check
drc catchup
puts "rfb: [llength $wires] wires in each half, magic drc count [drc list count total]"
gds write rfb
quit -noprompt
