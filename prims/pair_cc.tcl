# Common-centroid pair

# Draw D A B B A D in its own cell NAME and place it by its lower-left corner; the tracks and
# the returned boxes are listed in doc/layout.md
proc prim::pair_cc {name kind W L nf x y {side up}} {
    set me "prim::pair_cc $name"
    if {$kind ni {nfet pfet}} { error "$me: kind $kind is neither nfet nor pfet" }
    if {$side ni {up down}} { error "$me: side $side is neither up nor down" }
    if {![string is integer -strict $nf] || $nf < 1} { error "$me: nf $nf" }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { error "$me: a cell $name exists already" }
    set wf [kit::snap [expr {double($W) / $nf}]]
    if {abs($wf * $nf - $W) > 1e-6} { error "$me: W $W does not split into $nf fingers on the grid" }
    if {[catch {mos_cell $kind $wf $L $nf} unit]} { error "$me: $unit" }
    lassign $unit c r

    # read the unit's extent, columns and gate pads
    set all {}
    foreach {layer boxes} $r {
        # skip the generator's own well, which the pair's covers
        if {$layer in [list checkpaint [kit::get nwell]] || [string match error* $layer]} continue
        lappend all {*}$boxes
    }
    lassign [bbox $all] ux1 uy1 ux2 uy2
    set metal [metal1 $r [list [kit::get diffc,$kind] [kit::get polyc]]]
    set cols {}
    foreach b [dict get $r [kit::get diffc,$kind]] { lappend cols [touching $b $metal] }
    set cols [lsort -real -index 0 $cols]
    if {[llength $cols] != $nf + 1} { error "$me: [llength $cols] diffusion columns for nf $nf" }
    set pads(top) {}
    set pads(bot) {}
    foreach b [dict get $r [kit::get polyc]] {
        lappend pads([expr {[lindex $b 1] > 0 ? "top" : "bot"}]) [touching $b $metal]
    }
    if {[llength $pads(top)] != $nf || [llength $pads(bot)] != $nf} {
        error "$me: the generator contacts some gates at one end only (L $L, nf $nf); use nf 1 or a longer L"
    }

    # refuse fingers whose two columns' via1 pads (at opposite ends) would be too close
    array set v1 [kit::via via1]
    set vh [expr {$v1(size) / 2.0 + $v1(reach)}]
    lassign $cols c0 c1
    set dx [expr {([lindex $c1 0] + [lindex $c1 2] - [lindex $c0 0] - [lindex $c0 2]) / 2.0 - 2 * $vh}]
    set dy [expr {[lindex $c0 3] - [lindex $c0 1] - 4 * $vh}]
    if {max($dx, $dy) < [kit::rule metal_s] - 1e-6} {
        error "$me: the via1 pads of a finger's two columns would be [format %.3f [expr {max($dx, $dy)}]] um apart (W/nf $wf, L $L); widen or lengthen the finger"
    }

    # refuse fingers too short for a column's metal1 with its via1 pad to meet the area rule
    set cw [expr {[lindex $c0 2] - [lindex $c0 0]}]
    set ch [expr {[lindex $c0 3] - [lindex $c0 1]}]
    set area [expr {$cw * $ch + 2 * $vh * 2 * $vh - min($cw, 2 * $vh) * min($ch, 2 * $vh)}]
    if {$area < [kit::rule m1_area] - 1e-9} {
        error "$me: a column's metal1 with its via1 pad would cover [format %.4f $area] um2 (W/nf $wf); widen the finger"
    }

    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set m3 [kit::get m3]
    set m4 [kit::get m4]
    array set v2 [kit::via via2]
    array set v3 [kit::via via3]
    set h2 [expr {$v2(size) / 2.0 + $v2(reach)}]
    set h3 [expr {$v3(size) / 2.0 + $v3(reach)}]
    set wt [kit::rule pair_track_w]
    set pt [kit::rule pair_track_pitch]
    set rg [kit::rule pair_ring_gap]
    set uw [expr {$ux2 - $ux1}]
    set ucx [expr {($ux1 + $ux2) / 2.0}]
    set ucy [expr {($uy1 + $uy2) / 2.0}]

    # place the crossing: A's metal3 jog on the centre line, B's via3 at +-xv
    set jog [expr {$wt / 2.0}]
    set xv [kit::snap [expr {$jog + [kit::rule m3_s] + $h3 + 0.005}]]
    # Widen the centre gap so that every riser of the inner units lands at least that far out.
    set rmin [expr {$jog + [kit::rule m3_s] + $h2}]
    set pitch [expr {$uw + [kit::rule pair_gap]}]
    set last [lindex $cols end]
    set inner [expr {$pitch / 2.0 - (([lindex $last 0] + [lindex $last 2]) / 2.0 - $ucx)}]
    set extra [expr {max(0.0, $rmin - $inner)}]
    set extra [expr {ceil($extra / [kit::get grid] - 1e-6) * [kit::get grid]}]

    # set the track heights: drains then gates on SIDE, sources opposite
    set sg [expr {$side eq "up" ? 1 : -1}]
    set t1 [kit::snap [expr {($uy2 - $uy1) / 2.0 + [kit::rule pair_track_gap] + $wt / 2.0}]]
    foreach term {d g s} k {0 2 0} s [list $sg $sg [expr {-$sg}]] {
        set ty($term,near) [expr {$s * ($t1 + $k * $pt)}]
        set ty($term,far) [expr {$s * ($t1 + ($k + 1) * $pt)}]
    }

    cellname create $name
    pushstack $name

    # place the units
    set roles {D A B B A D}
    set names {XD1 XA1 XB1 XB2 XA2 XD2}
    set xs {}
    for {set i 0} {$i < 6} {incr i} {
        set xc [kit::snap [expr {($i - 2.5) * $pitch + ($i < 3 ? -$extra : $extra)}]]
        lappend xs $xc
        place $c [lindex $names $i] [expr {$xc - $ucx}] [expr {-$ucy}]
    }

    # draw the tap ring
    set ytop [expr {($sg > 0 ? abs($ty(g,far)) : abs($ty(s,far))) + $wt / 2.0 + $rg}]
    set ybot [expr {-(($sg > 0 ? abs($ty(s,far)) : abs($ty(g,far))) + $wt / 2.0 + $rg)}]
    set xl [expr {[lindex $xs 0] - $uw / 2.0 - $rg}]
    set xr [expr {[lindex $xs end] + $uw / 2.0 + $rg}]
    set ring [guard_ring [expr {$kind eq "nfet" ? "p" : "n"}] $xl $ybot $xr $ytop]
    set ext [dict get $ring outer]
    if {$kind eq "pfet"} {
        set e [kit::rule well_tap_in]
        set ext [list [expr {[lindex $ext 0] - $e}] [expr {[lindex $ext 1] - $e}] [expr {[lindex $ext 2] + $e}] [expr {[lindex $ext 3] + $e}]]
        draw::rect [kit::get nwell] {*}$ext
    }
    lassign $ext ex1 ey1 ex2 ey2

    # draw the track pairs
    foreach term {d g s} {
        set yn $ty($term,near)
        set yf $ty($term,far)
        set h [expr {$wt / 2.0}]
        set track(${term}a) [draw::rect $m3 $ex1 [expr {$yn - $h}] $jog [expr {$yn + $h}]]
        draw::rect $m3 -$jog [expr {$yf - $h}] $ex2 [expr {$yf + $h}]
        draw::rect $m3 -$jog [expr {min($yn, $yf) - $h}] $jog [expr {max($yn, $yf) + $h}]
        draw::rect $m3 $ex1 [expr {$yf - $h}] [expr {-$xv + $h3}] [expr {$yf + $h}]
        set track(${term}b) [draw::rect $m3 [expr {$xv - $h3}] [expr {$yn - $h}] $ex2 [expr {$yn + $h}]]
        set ym [expr {($yn + $yf) / 2.0}]
        draw::via via3 -$xv $yf
        draw::via via3 $xv $yn
        draw::rect $m4 [expr {-$xv - $h3}] [expr {min($yf, $ym) - $h3}] [expr {-$xv + $h3}] [expr {max($yf, $ym) + $h3}]
        draw::rect $m4 [expr {$xv - $h3}] [expr {min($yn, $ym) - $h3}] [expr {$xv + $h3}] [expr {max($yn, $ym) + $h3}]
        draw::rect $m4 [expr {-$xv - $h3}] [expr {$ym - $h3}] [expr {$xv + $h3}] [expr {$ym + $h3}]
    }

    # draw the risers: columns on metal2, gates on metal1
    set dpads [expr {$sg > 0 ? "top" : "bot"}]
    set spads [expr {$sg > 0 ? "bot" : "top"}]
    for {set i 1} {$i < 5} {incr i} {
        set role [lindex $roles $i]
        set xc [lindex $xs $i]
        set dx [expr {$xc - $ucx}]
        set dy [expr {-$ucy}]
        set left [expr {$i < 3}]
        # A takes the near track on the left and the far one on the right, B the others
        set reach [expr {($role eq "A") == $left ? "near" : "far"}]
        for {set j 0} {$j <= $nf} {incr j} {
            # mirrored units count their columns from the right
            set k [expr {$left ? $j : $nf - $j}]
            set term [expr {$k % 2 == 0 ? "d" : "s"}]
            set col [lindex $cols $j]
            set cx [expr {$dx + ([lindex $col 0] + [lindex $col 2]) / 2.0}]
            if {($term eq "d") == ($sg > 0)} {
                set cy [expr {$dy + [lindex $col 3] - $vh}]
            } else {
                set cy [expr {$dy + [lindex $col 1] + $vh}]
            }
            set yt $ty($term,$reach)
            draw::via via1 $cx $cy
            draw::wire $m2 [expr {2 * $vh}] $cx $cy $cx $yt
            draw::via via2 $cx $yt
        }
        set pad [bbox $pads($dpads)]
        draw::rect $m1 [expr {$dx + [lindex $pad 0]}] [expr {$dy + [lindex $pad 1]}] [expr {$dx + [lindex $pad 2]}] [expr {$dy + [lindex $pad 3]}]
        # start at the pad's centre: a squared end would come too near the column's via1
        set py [expr {$dy + ([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
        set yt $ty(g,$reach)
        draw::rect $m1 [expr {$xc - $vh}] $py [expr {$xc + $vh}] [expr {$yt + $sg * $vh}]
        draw::stack m1 m3 $xc $yt
    }

    # grow the unused gate pads outwards to the metal1 area rule
    set area [kit::rule m1_area]
    for {set i 0} {$i < 6} {incr i} {
        set dx [expr {[lindex $xs $i] - $ucx}]
        set dy [expr {-$ucy}]
        set which [expr {[lindex $roles $i] eq "D" ? "bot" : $spads}]
        foreach b $pads($which) {
            lassign $b bx1 by1 bx2 by2
            set h [expr {$area / ($bx2 - $bx1) + [kit::get grid]}]
            if {$by2 - $by1 >= $h} continue
            if {$which eq "top"} {
                draw::rect $m1 [expr {$dx + $bx1}] [expr {$dy + $by1}] [expr {$dx + $bx2}] [expr {$dy + $by1 + $h}]
            } else {
                draw::rect $m1 [expr {$dx + $bx1}] [expr {$dy + $by2 - $h}] [expr {$dx + $bx2}] [expr {$dy + $by2}]
            }
        }
    }

    # short each dummy on a metal1 plate to the ring
    set ptop [bbox $pads(top)]
    foreach i {0 5} rside {left right} {
        set dx [expr {[lindex $xs $i] - $ucx}]
        set dy [expr {-$ucy}]
        set px1 [expr {$dx + [lindex [lindex $cols 0] 0]}]
        set px2 [expr {$dx + [lindex [lindex $cols end] 2]}]
        set py1 [expr {$dy + [lindex [lindex $cols 0] 3] - 2 * $vh}]
        set py2 [expr {$dy + [lindex $ptop 3]}]
        draw::rect $m1 $px1 $py1 $px2 $py2
        set s [dict get $ring $rside]
        if {$rside eq "left"} {
            draw::rect $m1 [lindex $s 0] $py1 $px1 $py2
        } else {
            draw::rect $m1 $px2 $py1 [lindex $s 2] $py2
        }
    }

    popstack
    set ox [kit::snap [expr {$x - $ex1}]]
    set oy [kit::snap [expr {$y - $ey1}]]
    place $name $name $ox $oy

    set out [dict create cell $name axis $ox box [snapbox [shift $ext $ox $oy]]]
    foreach net {da ga sa db gb sb} { dict set out $net [snapbox [shift $track($net) $ox $oy]] }
    dict set out body [snapbox [shift [dict get $ring bottom] $ox $oy]]
    if {$kind eq "nfet"} { dict set out vss [dict get $out body] }
    dict set out ring [lmap s {bottom top left right} {snapbox [shift [dict get $ring $s] $ox $oy]}]
    dict set out units [lmap u $xs {kit::snap [expr {$u + $ox}]}]
    return $out
}

proc prim::snapbox {b} {
    lmap v $b {kit::snap $v}
}
