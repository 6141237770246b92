# rbb_rectifier layout

# rails: {net {y width}}, set from the devices' extents when the cell is drawn, and the
# metal2 riser width
set ::cell::rect_rail {}
set ::cell::rect_wr 0.32

proc cell::rect_y {net} { lindex [dict get $::cell::rect_rail $net] 0 }

# a metal2 riser from (x,y0) to the rail of net, with its via2
proc cell::rect_riser {net x y0} {
    set y1 [rect_y $net]
    draw::wire [kit::get m2] $::cell::rect_wr $x $y0 $x $y1
    draw::via via2 $x $y1
}

# a device's gate strap: via1 at its top end, then a riser to the rail of net
proc cell::rect_gate {d net} {
    set g [dict get $d g]
    set x [draw::cx $g]
    set y [expr {[lindex $g 3] - 0.16}]
    draw::via via1 $x $y
    rect_riser $net $x $y
}

proc cell::rbb_rectifier {} {
    set m2 [kit::get m2]
    set m3 [kit::get m3]
    set wr $::cell::rect_wr

    # rails above and below the tallest device: FLY and GATE over it, VNW and NW under it
    set top 0.0
    set bot 0.0
    foreach d {XMW1 XMO XMW2} {
        set kind($d) [cell::kind rbb_rectifier $d]
        lassign [cell::mos_extent $d $kind($d) rbb_rectifier] -> -> b t
        set top [expr {max($top, $t)}]
        set bot [expr {max($bot, $b)}]
    }
    set yf [kit::snap [expr {$top + 1.1}]]
    set yv [kit::snap [expr {-$bot - 0.1}]]
    set ::cell::rect_rail [list FLY [list $yf 0.8] GATE [list [expr {$yf + 1.4}] 0.8] \
                               VNW [list $yv 1.0] NW [list [expr {$yv - 1.6}] 0.8]]
    array set rail $::cell::rect_rail

    # the three PMOS, all bodies in the one well, left to right with a fixed gap between
    # their extents (straps included), whatever sizes the schematic gives; each is placed by
    # its column 0, which sits the same distance right of its extent's left edge
    set gap 1.3
    set w1 [cell::mos XMW1 $kind(XMW1) rbb_rectifier 0.0 0.0 col0]
    set off [expr {0.0 - [lindex [dict get $w1 box] 0]}]
    set mo [cell::mos XMO $kind(XMO) rbb_rectifier [kit::snap [expr {[lindex [dict get $w1 box] 2] + $gap + $off}]] 0.0 col0]
    set w2 [cell::mos XMW2 $kind(XMW2) rbb_rectifier [kit::snap [expr {[lindex [dict get $mo box] 2] + $gap + $off}]] 0.0 col0]

    # XMO: D=FLY (a, up), S=VNW (b, down), G=GATE (up)
    set a [dict get $mo a]
    set b [dict get $mo b]
    set cols [dict get $mo cols]
    foreach i {2 6} { rect_riser FLY [lindex $cols $i] [draw::cy $a] }
    foreach i {3 7} { rect_riser VNW [lindex $cols $i] [draw::cy $b] }
    rect_gate $mo GATE
    # XMW1: S=FLY (a, up), D=NW (b, down), G=VNW (down)
    rect_riser FLY [draw::cx [dict get $w1 a]] [draw::cy [dict get $w1 a]]
    rect_riser NW  [draw::cx [dict get $w1 b]] [draw::cy [dict get $w1 b]]
    rect_gate $w1 VNW
    # XMW2: D=NW (a, round the right side), S=VNW (b, down), G=FLY (up)
    rect_riser VNW [draw::cx [dict get $w2 b]] [draw::cy [dict get $w2 b]]
    rect_gate $w2 FLY
    set a2 [dict get $w2 a]
    set xa [draw::cx $a2]
    set yj [expr {[lindex [dict get $w2 box] 3] + 0.4}]
    set xj [expr {[lindex [dict get $w2 box] 2] + 0.4}]
    draw::wire $m2 $wr $xa [draw::cy $a2] $xa $yj
    draw::wire $m2 $wr $xa $yj $xj $yj
    rect_riser NW $xj $yj

    # the well: the three devices and the N-tap stripe under them
    set dev [prim::bbox [list [dict get $w1 well] [dict get $mo well] [dict get $w2 well]]]
    set tw [kit::rule tap_w]
    set in [kit::rule well_tap_in]
    set nwy [rect_y NW]
    set tap [prim::tap_strip n [expr {[lindex $dev 0] + $in}] [expr {$nwy - $tw / 2.0}] \
                 [expr {$xj + $wr}] [expr {$nwy + $tw / 2.0}]]
    set well [list [lindex $dev 0] [expr {[lindex [dict get $tap diff] 1] - $in}] \
                  [expr {[lindex [dict get $tap diff] 2] + $in}] [expr {[lindex $dev 3] + 0.3}]]
    draw::rect [kit::get nwell] {*}$well
    # NW rail onto the tap: via1 where the NW risers land on the rail, and a stack under XMO
    foreach x [list [draw::cx [dict get $w1 b]] $xj] { draw::via via1 $x $nwy }
    draw::stack m1 m3 [lindex $cols 4] $nwy

    # substrate ring (VSS) around the well
    set s [kit::rule well_ptap_s]
    set ring [prim::guard_ring p [expr {[lindex $well 0] - $s}] [expr {[lindex $well 1] - $s}] \
                  [expr {[lindex $well 2] + $s}] [expr {[lindex $well 3] + $s}]]
    set outer [dict get $ring outer]

    # rails across the whole cell, so that the level above reaches them from either side
    set pins [dict create ring $ring well $well]
    foreach net {FLY GATE VNW NW} {
        lassign $rail($net) y w
        dict set pins $net [draw::wire $m3 $w [lindex $outer 0] $y [lindex $outer 2] $y]
    }
    set ::cell::pins(rbb_rectifier) $pins

    # ports, in the schematic's order
    set xl [expr {[lindex $outer 0] + 0.6}]
    set i 1
    foreach net {FLY GATE VNW NW} {
        draw::pin $net $m3 $xl [rect_y $net] $i
        incr i
    }
    set bm1 [dict get $ring bottom]
    draw::pin VSS [kit::get m1] [draw::cx $bm1] [draw::cy $bm1] $i
}
