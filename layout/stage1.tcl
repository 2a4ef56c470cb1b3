# cmfb1 compensation parts, kept in step with cells/stage1.sch
set c1_w 50
set c1_l 50
set m20_w 0.5
set m20_l 5
set m33_w 0.42
set m33_l 20
set m34_w 1
set m34_l 4

# routing pitch and row gaps (um)
set pitch 1.0
set gap_n 1.5
set gap_p 3.5
set gap_unit 0.7

# channel tracks, nearest the device row first
set tracks(N) {avss ntail o1p sump sumn o1n ib1n vrep cmtaila cmtailb cm1p cm1n cmsense cmout cmref cmdrive cmfb pd}
set tracks(P) {ptail o1p sump sumn o1n avdd ib1p cmfb vrep cmsense cmout cmref cmdrive pd_b}

load stage1
set terminals {}

proc on_grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# metal1 under a via1 is widened along the stripe or bar that it sits on
proc via1 {x y along} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one kit device with its ring; row N faces up to its channel, row P faces down
# nets are drain gate source ring; stripes alternate source and drain from the left
# ring is "" where the ring is shared with a neighbour and tied elsewhere
# the offsets follow the kit generator's drawing of the 5 V devices: stripes at a pitch
# of l + 0.29, ring 0.67 beyond the outer stripes, gate bars and ring above the channel
# edge of the diffusion; lvs catches any drift
proc device {row name w l nf x0 nets {group ""} {ringside left}} {
    global terminals row_n_top row_p_bottom
    lassign $nets drain gate source ring
    set pitch [expr {$l + 0.29}]
    set halfx [expr {$nf * $pitch / 2.0 + 0.67}]
    if {$row eq "N"} {
        set model sky130::sky130_fd_pr__nfet_g5v0d10v5
        set halfy [expr {$w / 2.0 + 0.965}]
        set sign 1
        set bar [expr {$w / 2.0 + 0.275}]
        set ringopt [list viagt [expr {$ring eq "" ? 0 : 100}]]
        set cy [expr {$row_n_top - $halfy}]
    } else {
        set model sky130::sky130_fd_pr__pfet_g5v0d10v5
        set halfy [expr {$w / 2.0 + 1.01}]
        set sign -1
        set bar [expr {$w / 2.0 + 0.32}]
        set ringopt [list viagb [expr {$ring eq "" ? 0 : 100}]]
        set cy [expr {$row_p_bottom + $halfy}]
    }
    set cx [expr {$x0 + $halfx}]
    box values [on_grid $x0]um [on_grid [expr {$cy - $halfy}]]um [on_grid $x0]um [on_grid [expr {$cy - $halfy}]]um
    magic::gencell $model $name w $w l $l nf $nf {*}$ringopt

    # source and drain stripes
    set stripey [expr {$w >= 2 ? $cy + $sign * ($w / 2.0 - 0.5) : $cy}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        lappend terminals [list $row [expr {$j % 2 ? $drain : $source}] $x $stripey $group y]
    }

    # gate bars joined on the channel side
    set bary [expr {$cy + $sign * $bar}]
    set first [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$cx + ($nf - 1) * $pitch / 2.0}]
    if {$nf > 1} {
        rect metal1 [expr {$first - $l / 2.0 + 0.02}] [expr {$bary - 0.115}] [expr {$last + $l / 2.0 - 0.02}] [expr {$bary + 0.115}]
    }
    lappend terminals [list $row $gate $first $bary $group x]

    # ring tie at an outer corner
    if {$ring ne ""} {
        set ry [expr {$cy + $sign * $halfy}]
        set rx [expr {$ringside eq "left" ? $cx - $halfx + 0.1 : $cx + $halfx - 0.1}]
        lappend terminals [list $row $ring $rx $ry "" x]
    }
}

# rows: the input pairs are centred on x = 0, other devices grow outwards
set row_n_top 0
set band_n [expr {$row_n_top + 1.5}]
set band_p [expr {$band_n + ([llength $tracks(N)] - 1) * $pitch + 2.0}]
set row_p_bottom [expr {$band_p + ([llength $tracks(P)] - 1) * $pitch + 1.5}]

proc track {row net} {
    global tracks pitch band_n band_p
    set index [lsearch -exact $tracks($row) $net]
    if {$index < 0} { error "no $row track for $net" }
    if {$row eq "N"} {
        return [expr {$band_n + $index * $pitch}]
    }
    return [expr {$band_p + ([llength $tracks(P)] - 1 - $index) * $pitch}]
}

# place a list of {name w l nf nets group ringside} from x going right, or left when step is -1
proc place_row {row x step specs gap} {
    foreach spec $specs {
        lassign $spec name w l nf nets group ringside
        if {$ringside eq ""} { set ringside left }
        set width [expr {$nf * ($l + 0.29) + 1.34}]
        if {$step < 0} { set x [expr {$x - $width}] }
        device $row $name $w $l $nf $x $nets $group $ringside
        if {$step > 0} { set x [expr {$x + $width + $gap}] } else { set x [expr {$x - $gap}] }
    }
    return $x
}

# nmos input pair: ABBA ABBA in 50/5 units with dummies
# nmos units keep rings of their own, because shared rings put their hvntm 0.68 um apart
set units {}
set pattern_n {1 2 2 1 1 2 2 1}
lappend units [list xm1d0 50 5 1 {avss avss avss avss} "" left]
set i 0
foreach side $pattern_n {
    set nets [lindex {{} {o1p sump ntail avss} {o1n sumn ntail avss}} $side]
    lappend units [list xm${side}u$i 50 5 1 $nets npair]
    incr i
}
lappend units [list xm1d1 50 5 1 {avss avss avss avss} "" right]
set npair_w [expr {10 * 6.63 + 9 * $gap_unit}]
place_row N [expr {-$npair_w / 2.0}] 1 $units $gap_unit

# pmos input pair: ABBA ABBA ABBA ABBA in 50/4 units, well and ring on ptail
set units {}
set pattern_p {1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1}
lappend units [list xm3d0 50 4 1 {ptail ptail ptail ptail} "" left]
set i 0
foreach side $pattern_p {
    set nets [lindex {{} {o1p sump ptail ""} {o1n sumn ptail ""}} $side]
    lappend units [list xm[expr {$side + 2}]u$i 50 4 1 $nets ppair]
    incr i
}
lappend units [list xm3d1 50 4 1 {ptail ptail ptail ptail} "" right]
set ppair_w [expr {18 * 5.63}]
place_row P [expr {-$ppair_w / 2.0}] 1 $units 0

# nmos left of the pair: tail beside it, then its diode and the bias switch
place_row N [expr {-$npair_w / 2.0 - $gap_n}] -1 [list \
    {xm6 30 4 4 {ntail ib1n avss avss}} \
    {xm5 8 4 1 {ib1n ib1n avss avss}} \
    {xm26 1 0.5 1 {ib1n pd avss avss}} \
] $gap_n

# cmfb1 sense and reference quad: 14 15 16 17 17 16 15 14 in 0.5/4 units between their tails
set quad {}
lappend quad [list xm14d0 0.5 4 1 {avss avss avss avss} "" left]
set order {14 15 16 17 17 16 15 14}
set quadnets(14) {cmsense cm1p cmtaila avss}
set quadnets(15) {cmout vrep cmtaila avss}
set quadnets(16) {cmsense cm1n cmtailb avss}
set quadnets(17) {cmout vrep cmtailb avss}
set i 0
foreach device $order {
    lappend quad [list xm${device}u$i 0.5 4 1 $quadnets($device) quad]
    incr i
}
lappend quad [list xm14d1 0.5 4 1 {avss avss avss avss} "" right]
set x [place_row N [expr {$npair_w / 2.0 + $gap_n}] 1 {{xm8 1 4 1 {cmtaila ib1n avss avss}}} $gap_n]
set x [place_row N $x 1 $quad $gap_unit]
set x [place_row N [expr {$x + $gap_n}] 1 [list \
    {xm9 1 4 1 {cmtailb ib1n avss avss}} \
    {xm7 8 4 1 {vrep ib1n avss avss}} \
    [list xm34 $m34_w $m34_l 1 {cmref ib1n avss avss}] \
    {xm21 2 4 1 {cmdrive cmdrive avss avss}} \
    {xm22 2 4 1 {cmfb cmdrive avss avss}} \
    {xm27 1 0.5 1 {cmdrive pd avss avss}} \
] $gap_n]
set right_n $x

# pmos left of the pair: the o1p pull-up beside it, then the fixed tail and its diode
place_row P [expr {-$ppair_w / 2.0 - $gap_p}] -1 [list \
    {xm24 1 0.5 1 {o1p pd_b avdd avdd}} \
    {xm11 30 1 12 {ptail ib1p avdd avdd}} \
    {xm10 30 1 1 {ib1p ib1p avdd avdd}} \
    {xm28 1 0.5 1 {ib1p pd_b avdd avdd}} \
] $gap_p

# pmos right of the pair: the o1n pull-up, controlled tail, cmfb1 loads and switches
set x [place_row P [expr {$ppair_w / 2.0 + $gap_p}] 1 [list \
    {xm25 1 0.5 1 {o1n pd_b avdd avdd}} \
    {xm12 30 1 6 {ptail cmfb avdd avdd}} \
    {xm23 30 1 1 {cmfb cmfb avdd avdd}} \
    {xm29 1 0.5 1 {cmfb pd_b avdd avdd}} \
    {xm13 1 2 1 {vrep vrep avdd avdd}} \
    {xm32 1 0.5 1 {vrep pd_b avdd avdd}} \
    {xm18 1 0.5 1 {cmsense cmsense avdd avdd}} \
    {xm19 1 0.5 1 {cmout cmsense avdd avdd}} \
    {xm30 1 0.5 1 {cmsense pd_b avdd avdd}} \
    [list xm20 $m20_w $m20_l 1 {cmdrive cmout avdd avdd}] \
    {xm31 1 0.5 1 {cmout pd_b avdd avdd}} \
    [list xm33 $m33_w $m33_l 1 {cmref cmref avdd avdd}] \
    {xm35 1 0.5 1 {cmref pd_b avdd avdd}} \
] $gap_p]
set right_p $x

# matched groups reach their farthest track, so both halves get equal stubs and crossings
foreach terminal $terminals {
    lassign $terminal row net x y group
    if {$group eq ""} continue
    set t [track $row $net]
    if {![info exists reach($group)]} { set reach($group) $t }
    if {$row eq "N"} {
        set reach($group) [expr {max($reach($group), $t)}]
    } else {
        set reach($group) [expr {min($reach($group), $t)}]
    }
}

# stubs: via1 on the terminal, metal2 to the channel, via2 on the net's track
foreach terminal $terminals {
    lassign $terminal row net x y group along
    set t [track $row $net]
    set end [expr {$group eq "" ? $t : $reach($group)}]
    via1 $x $y $along
    if {$row eq "N"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$end + 0.185}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$end - 0.185}] [expr {$x + 0.1}] $y
    }
    # a diode's gate and drain stubs sit closer than via2 spacing allows, so they share one via
    set near ""
    if {[info exists vias($row,$net)]} {
        foreach other $vias($row,$net) {
            if {abs($other - $x) < 0.6} { set near $other }
        }
    }
    if {$near eq ""} {
        via2 $x $t
        lappend vias($row,$net) $x
    } else {
        rect metal2 [expr {min($x, $near) - 0.1}] [expr {$t - 0.185}] [expr {max($x, $near) + 0.1}] [expr {$t + 0.185}]
    }
    lappend span($row,$net) $x
    if {$group ne ""} {
        lappend extent($group) $x
        lappend members($group) $row,$net
    }
}

# a matched group's tracks all run its full width
foreach group [array names extent] {
    set xs [lsort -real $extent($group)]
    foreach key [lsort -unique $members($group)] {
        lappend span($key) [lindex $xs 0] [lindex $xs end]
    }
}

# jumpers on metal4 join the two channels; the pair nets sit mirrored about the centre
set jumpers {o1p -2.0 sump -1.0 sumn 1.0 o1n 2.0}
set low [track N o1p]
set high [track P o1p]
foreach {net x} $jumpers {
    via3 $x [track N $net]
    via3 $x [track P $net]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    lappend span(N,$net) $x
    lappend span(P,$net) $x
}
set used {-2.0 -1.0 1.0 2.0}
proc crowded {x used} {
    foreach u $used {
        if {abs($u - $x) < 1.5} { return 1 }
    }
    return 0
}
foreach net {vrep cmsense cmout cmref cmdrive cmfb} {
    set xs [lsort -real [concat $span(N,$net) $span(P,$net)]]
    set x [on_grid [lindex $xs [expr {[llength $xs] / 2}]]]
    while {[crowded $x $used]} {
        set x [on_grid [expr {$x + 1.5}]]
    }
    lappend used $x
    via3 $x [track N $net]
    via3 $x [track P $net]
    rect metal4 [expr {$x - 0.2}] [expr {[track N $net] - 0.2}] [expr {$x + 0.2}] [expr {[track P $net] + 0.2}]
    lappend span(N,$net) $x
    lappend span(P,$net) $x
}

# c1 as equal units under the kit's 30 um limit, stacked in one column
# each unit brings a bottom-plate via strip on metal4 at its right edge, so the top
# plates are joined by a metal4 spine that stays left of those strips
set nx [expr {int(ceil($c1_w / 30.0))}]
set ny [expr {int(ceil($c1_l / 30.0))}]
set cap_units [expr {$nx * $ny}]
set unit_w [expr {$c1_w / double($nx)}]
set unit_l [expr {$c1_l / double($ny)}]
set cap_pitch [expr {$unit_l + 2.4}]
set cap_x [expr {max($right_n, $right_p, [lindex [lsort -real $used] end]) + 6.0}]
set cap_y [expr {([track N cmref] + [track P cmout]) / 2.0 - $cap_units * $cap_pitch / 2.0}]
for {set j 0} {$j < $cap_units} {incr j} {
    set y [expr {$cap_y + $j * $cap_pitch}]
    box values [on_grid $cap_x]um [on_grid $y]um [on_grid $cap_x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1_$j w $unit_w l $unit_l bconnect 0
}

# bottom plates on one metal3 sheet, top plates on the spine
set cap_top [expr {$cap_y + ($cap_units - 1) * $cap_pitch + $unit_l + 0.4}]
set spine [expr {$cap_x + $unit_w / 2.0}]
rect metal3 $cap_x $cap_y [expr {$cap_x + $unit_w + 1.86}] $cap_top
rect metal4 [expr {$spine - 2.0}] [expr {$cap_y + 1.0}] [expr {$spine + 2.0}] [expr {$cap_top - 1.0}]

# cmref runs on metal3 into the bottom plates; cmout climbs to metal4 and meets the spine
lappend span(N,cmref) $cap_x
set y [track P cmout]
set x [expr {$cap_x - 2.0}]
lappend span(P,cmout) $x
via3 $x $y
rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] $spine [expr {$y + 0.2}]

# tracks
foreach row {N P} {
    foreach net $tracks($row) {
        if {![info exists span($row,$net)]} continue
        set xs [lsort -real $span($row,$net)]
        set t [track $row $net]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$t - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$t + 0.2}]
    }
}

# ports on their tracks, in the schematic's order
set index 1
foreach net {avdd avss sump sumn o1p o1n cm1p cm1n ib1p ib1n pd pd_b} {
    set row [expr {[info exists span(N,$net)] ? "N" : "P"}]
    set x [lindex [lsort -real $span($row,$net)] 0]
    set t [track $row $net]
    box values [on_grid [expr {$x - 0.3}]]um [on_grid [expr {$t - 0.2}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$t + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
drc catchup
drc count total
gds write stage1
quit -noprompt
