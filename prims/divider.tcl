# Interdigitated resistor array

namespace eval prim {}

# Draw the array in its own cell NAME and place it by its lower-left corner; SLOTS, the
# lengths and the returned boxes are listed in doc/layout.md
proc prim::divider {name kind l slots x y} {
    set call "prim::divider $name"

    # check the device and the slots
    if {![string match res_* $kind] || [catch {kit::get gen,$kind}] || [catch {kit::get dev,$kind}]} {
        error "$call: unknown KIND $kind (no res_* device of that name in the kit table)"
    }
    set units [dict create]
    set i 0
    foreach slot $slots {
        incr i
        if {$slot eq "dummy"} continue
        if {[catch {llength $slot} n] || $n != 2 || ![regexp {^[A-Za-z0-9_]+$} [lindex $slot 0]]
            || ![string is integer -strict [lindex $slot 1]] || [lindex $slot 1] < 1} {
            error "$call: slot $i '$slot' is neither dummy nor {STRING K}"
        }
        lassign $slot string k
        set k [expr {int($k)}]
        if {[dict exists $units $string $k]} { error "$call: unit $k of string $string appears twice" }
        dict set units $string $k [expr {$i - 1}]
    }
    if {[lindex $slots 0] ne "dummy"} { error "$call: the first slot is not a dummy" }
    if {[lindex $slots end] ne "dummy"} { error "$call: the last slot is not a dummy" }
    if {[dict size $units] == 0} { error "$call: no units between the dummies" }
    dict for {string ks} $units {
        set n [tcl::mathfunc::max {*}[dict keys $ks]]
        for {set k 1} {$k <= $n} {incr k} {
            if {![dict exists $ks $k]} { error "$call: string $string misses unit $k of 1 to $n" }
        }
    }
    if {[cellname list exists $name] ne "0"} { error "$call: a cell $name exists already" }

    # lengths: one for every unit, or one a slot
    set nslot [llength $slots]
    if {[llength $l] == 1} {
        set lengths [lrepeat $nslot $l]
    } elseif {[llength $l] == $nslot} {
        set lengths $l
    } else {
        error "$call: [llength $l] lengths for $nslot slots"
    }

    # the generator's row pitch, from a row of two; it refuses an L that it would change
    set options {}
    if {[kit::has param,$kind]} { set options [kit::get param,$kind] }
    if {[catch {gencell $kind [dict merge [dict create l [lindex $lengths 0] nx 2 m 1 guard 0] $options]} res]} { error "$call: $res" }
    set xs [lsort -real -unique [lmap c [dict get [lindex $res 1] [kit::get resc]] {expr {([lindex $c 0] + [lindex $c 2]) / 2.0}}]]
    if {[llength $xs] != 2} { error "$call: the generator's row of two has [llength $xs] columns" }
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]

    # one generator cell a slot, its contacts centred on the slot's pitch
    set cells {}
    set rects [dict create]
    set i 0
    foreach slot $slots li $lengths {
        if {[catch {gencell $kind [dict merge [dict create l $li nx 1 m 1 guard 0] $options]} res]} { error "$call: slot [expr {$i + 1}]: $res" }
        lassign $res gen r
        set c0 [lindex [dict get $r [kit::get resc]] 0]
        set dx [kit::snap [expr {$i * $pitch - ([lindex $c0 0] + [lindex $c0 2]) / 2.0}]]
        set inst [expr {$slot eq "dummy" ? "dummy[expr {$i + 1}]" : "[lindex $slot 0][expr {int([lindex $slot 1])}]"}]
        lappend cells [list $gen $inst $dx]
        dict for {layer boxes} $r {
            foreach b $boxes { dict lappend rects $layer [shift $b $dx 0] }
        }
        incr i
    }

    cellname create $name
    pushstack $name
    if {[catch {divider_draw $call $cells $rects $slots $units} out opts]} {
        popstack
        return -options $opts $out
    }
    popstack

    # place the cell by its extent's lower-left corner
    lassign [dict get $out box] ex ey
    set dx [kit::snap [expr {$x - $ex}]]
    set dy [kit::snap [expr {$y - $ey}]]
    place $name $name $dx $dy
    set placed [dict create]
    dict for {key b} $out { dict set placed $key [lmap v [shift $b $dx $dy] {kit::snap $v}] }
    return $placed
}

# Centre of track T on SIDE, from the centre of track 0.
proc prim::divider_track_y {y0 side t pitch} {
    expr {$side eq "top" ? $y0 + $t * $pitch : $y0 - $t * $pitch}
}

# Draw the array in the edit cell (cell NAME) around its units, placed here.
proc prim::divider_draw {call cells rects slots units} {
    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set nslot [llength $slots]
    array set v1 [kit::via via1]
    set wire [expr {$v1(size) + 2 * $v1(reach)}]
    set half [expr {$wire / 2.0}]
    set pitch [expr {$wire + [kit::rule res_track_s]}]
    set clear [kit::rule res_track_s]
    set reach 0.6

    foreach c $cells {
        lassign $c gen inst dx
        place $gen $inst $dx 0
    }

    # unit ends: the generator's contacts, in slot order, and the metal1 over each
    set conts [dict get $rects [kit::get resc]]
    if {[llength $conts] != 2 * $nslot} { error "$call: the generator drew [llength $conts] contacts for $nslot units" }
    set metal [metal1 $rects [list [kit::get resc]]]
    set xs {}
    foreach c $conts { lappend xs [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}] }
    set xs [lsort -real -unique $xs]
    if {[llength $xs] != $nslot} { error "$call: the generator's units are not in one row" }
    foreach c $conts {
        set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
        set i [lsearch -real $xs $xc]
        set side [expr {[lindex $c 1] > 0 ? "top" : "bottom"}]
        set end($i,$side) [touching $c $metal]
    }
    set ctop [lindex $end(0,top) 3]
    set cbot [lindex $end(0,bottom) 1]
    for {set i 1} {$i < $nslot} {incr i} {
        set ctop [expr {max($ctop, [lindex $end($i,top) 3])}]
        set cbot [expr {min($cbot, [lindex $end($i,bottom) 1])}]
    }
    # track T's centre on each side, clear of the unit ends' metal1
    set ty(top) [expr {$ctop + $clear + $half}]
    set ty(bottom) [expr {$cbot - $clear - $half}]

    # links: unit K meets unit K+1 at node K, on the top side for odd K; one track per overlap
    foreach side {top bottom} { set links($side) {} }
    dict for {string ks} $units {
        set n [dict size $ks]
        for {set k 1} {$k < $n} {incr k} {
            set a [dict get $ks $k]
            set b [dict get $ks [expr {$k + 1}]]
            set side [expr {$k % 2 ? "top" : "bottom"}]
            lappend links($side) [list [expr {min($a, $b)}] [expr {max($a, $b)}] $string $k]
        }
    }
    foreach side {top bottom} {
        set ends {}
        foreach link [lsort -integer -index 0 $links($side)] {
            lassign $link a b string k
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] >= $a} { incr t }
            if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
            set track($string,$k) $t
        }
        set tracks($side) [llength $ends]
    }

    # substrate ring round the row and the tracks
    set bodies [concat $conts [dict get $rects [kit::get res]]]
    set row [bbox $bodies]
    set s [kit::rule res_ring_s]
    set rx1 [kit::snap [expr {[lindex $row 0] - $s}]]
    set rx2 [kit::snap [expr {[lindex $row 2] + $s}]]
    set ry2 [kit::snap [expr {max([lindex $row 3] + $s, $ctop + $clear + $tracks(top) * $pitch + $clear)}]]
    set ry1 [kit::snap [expr {min([lindex $row 1] - $s, $cbot - $clear - $tracks(bottom) * $pitch - $clear)}]]
    set ring [guard_ring p $rx1 $ry1 $rx2 $ry2]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set edge(top) [kit::snap [expr {$oy2 + $reach}]]
    set edge(bottom) [kit::snap [expr {$oy1 - $reach}]]
    set out [dict create box [list $ox1 $edge(bottom) $ox2 $edge(top)] vss [dict get $ring bottom]]
    foreach side {bottom top left right} { dict set out ring,$side [dict get $ring $side] }

    # risers: from each unit end to its link's track, and on out of the array for the node's own end
    for {set i 0} {$i < $nslot} {incr i} {
        foreach side {top bottom} {
            set e $end($i,$side)
            set xc [lindex $xs $i]
            set yv [expr {$side eq "top" ? [lindex $e 3] - $half : [lindex $e 1] + $half}]
            set slot [lindex $slots $i]
            if {$slot eq "dummy"} {
                # dummies: both ends to the ring, which ties them and the body to VSS
                set ys [draw::cy [dict get $ring $side]]
                draw::via via1 $xc $yv
                draw::wire $m2 $wire $xc $yv $xc $ys
                draw::via via1 $xc $ys
                continue
            }
            lassign $slot string k
            set k [expr {int($k)}]
            set n [dict size [dict get $units $string]]
            # the ends of unit K on this side: node K for odd K at the top, else node K-1
            set node [expr {($k % 2 == 1) == ($side eq "top") ? $k : $k - 1}]
            set yt $yv
            if {$node >= 1 && $node < $n} {
                set yt [divider_track_y $ty($side) $side $track($string,$node) $pitch]
            }
            set own [expr {$node == $k || ($node == 0 && $k == 1)}]
            set yr [expr {$own ? $edge($side) : $yt}]
            draw::via via1 $xc $yv
            if {$yr != $yv} { draw::rect $m2 [expr {$xc - $half}] $yv [expr {$xc + $half}] $yr }
            if {$own} {
                set yo [expr {$side eq "top" ? $oy2 : $oy1}]
                dict set out node,$string,$node [list [kit::snap [expr {$xc - $half}]] [expr {min($yo, $yr)}] \
                                                     [kit::snap [expr {$xc + $half}]] [expr {max($yo, $yr)}]]
            }
            if {$yt != $yv} { draw::via via1 $xc $yt }
        }
    }

    # link tracks on metal1 between the two ends of each inner node
    foreach side {top bottom} {
        foreach link $links($side) {
            lassign $link a b string k
            set yt [divider_track_y $ty($side) $side $track($string,$k) $pitch]
            draw::wire $m1 $wire [lindex $xs $a] $yt [lindex $xs $b] $yt
        }
    }
    return $out
}
