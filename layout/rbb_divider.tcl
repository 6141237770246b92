# rbb_divider layout

# Find the kit's resistor kind of a unit: its model, and its W where the kind sets one
proc cell::divider_kind {dev} {
    set model [dict get $dev model]
    set kinds {}
    foreach key [lsort [array names ::kit::t dev,res_*]] {
        if {$::kit::t($key) ne $model} continue
        set kind [string range $key 4 end]
        if {[kit::has param,$kind] && [dict exists [kit::get param,$kind] w]} {
            if {![dict exists $dev w] || [dict get $dev w] != [dict get [kit::get param,$kind] w]} continue
        }
        lappend kinds $kind
    }
    if {[llength $kinds] == 0} { error "rbb_divider: the kit table names no resistor kind for $model" }
    if {[llength $kinds] > 1} { error "rbb_divider: the kit table names several resistor kinds for $model ([join $kinds {, }])" }
    return [lindex $kinds 0]
}

proc cell::rbb_divider {} {
    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set m4 [kit::get m4]
    set wr 0.32 ;# metal2 risers
    set w4 0.5  ;# metal4 lines
    set s [kit::rule mim_m3_s]

    # --- resistors: one model for every unit and dummy, each unit's L its own
    # N's lower leg (units 1 to 5) takes the centre slot and the slot pairs 1/15 and 6/10 about it,
    # its upper leg (6 to 9) the pairs 3/13 and 4/12, so that both legs have their centroid in the
    # middle and nearly the same spread. D's upper leg is one unit, next to the centre (slot 7),
    # and its lower leg takes 2/14, 5/11 and 9. N5 and N6, and D5 and D6, sit close together to
    # keep the taps' links short.
    set slots {dummy {N 1} {D 1} {N 9} {N 6} {D 2} {N 5} {D 6} {N 4} {D 5} {N 3} {D 4} {N 7} {N 8} {D 3} {N 2} dummy}
    set model [dict get [cell::dev rbb_divider XRN1] model]
    set lengths {}
    set dummies {XRX1 XRX2}
    foreach slot $slots {
        set inst [expr {$slot eq "dummy" ? [lindex $dummies [expr {[llength $lengths] > 0}]] : "XR[join $slot {}]"}]
        set d [cell::dev rbb_divider $inst]
        if {[dict get $d model] ne $model || ([dict exists $d mult] && [dict get $d mult] != 1)} {
            error "rbb_divider: $inst is [dict get $d model] mult=[dict get $d mult], XRN1 $model; the array draws one kind, mult=1"
        }
        lappend lengths [dict get $d l]
    }
    set kind [divider_kind [cell::dev rbb_divider XRN1]]

    # --- capacitors: sizes and counts from the schematic; each pair shares its top-plate strap
    foreach cap {XCNT XCNB XCDB XCDT} {
        set d [cell::dev rbb_divider $cap]
        set cw($cap) [dict get $d w]
        set cl($cap) [dict get $d l]
        set cn($cap) [dict get $d m]
    }
    foreach {upper lower} {XCNT XCNB XCDT XCDB} {
        if {$cw($upper) != $cw($lower)} { error "rbb_divider: $upper W=$cw($upper) and $lower W=$cw($lower); a stacked pair needs one width" }
    }
    # a column's metal3 and metal4 extents about its centre, before it is placed
    foreach cap {XCNT XCNB XCDB XCDT} {
        lassign [prim::mim_column $cn($cap) $cw($cap) $cl($cap)] c r
        set c3($cap) [prim::bbox [dict get $r [kit::get m3]]]
        set c4($cap) [prim::bbox [dict get $r $m4]]
    }

    # --- the array, right of TAPN's pair; its ring keeps kit rule mim_m3_s from the capacitors
    set xl 0.0
    set xa [expr {$xl + [lindex $c3(XCNT) 2] - [lindex $c3(XCNT) 0] + $s + 0.2}]
    set xa [expr {max($xa, $xl + [lindex $c3(XCNB) 2] - [lindex $c3(XCNB) 0] + $s + 0.2)}]
    set ar [prim::divider divider_rbb_divider $kind $lengths $slots $xa 0.0]
    lassign [dict get $ar box] ax1 ay1 ax2 ay2

    # --- the pairs: upper column's metal4 ends level with the array's top edge, the lower
    # column's 0.4 um below the upper one's
    foreach {upper lower x} [list XCNT XCNB [expr {$xl - [lindex $c3(XCNT) 0]}] \
                                XCDT XCDB [expr {$ax2 + $s + 0.2 - [lindex $c3(XCDT) 0]}]] {
        set yc [expr {$ay2 - [lindex $c4($upper) 3]}]
        set col($upper) [prim::mim_array $upper $cn($upper) $cw($upper) $cl($upper) $x $yc]
        set yb [lindex [dict get $col($upper) top] 1]
        set yc [expr {$yb - 0.4 - [lindex $c4($lower) 3]}]
        set col($lower) [prim::mim_array $lower $cn($lower) $cw($lower) $cl($lower) $x $yc]
        # join the top plates
        set t [dict get $col($upper) top]
        draw::rect $m4 [lindex $t 0] [lindex [dict get $col($lower) top] 3] [lindex $t 2] [lindex $t 1]
    }
    foreach cap {XCNT XCDT} {
        if {abs([lindex [dict get $col($cap) top] 3] - $ay2) > 0.001} { error "rbb_divider: $cap's straps do not end at the array's top edge" }
    }

    # --- lines over the array
    set ylow [expr {$ay2 + 1.0}]
    set yhigh [expr {$ylow + 1.0}]
    set node(VNW) [dict get $ar node,N,9]
    set node(TAPN) [dict get $ar node,N,5]
    set node(TAPD) [dict get $ar node,D,5]
    set node(VDD) [dict get $ar node,D,6]

    # VNW: XCNT's bottom-plate strap up to the line, over to N's node 9
    set b [dict get $col(XCNT) bot]
    set xb [draw::cx $b]
    draw::wire $m4 [expr {[lindex $b 2] - [lindex $b 0]}] $xb [lindex $b 3] $xb $ylow
    set xv [draw::cx $node(VNW)]
    set line(VNW) [draw::wire $m4 $w4 $xb $ylow $xv $ylow]
    draw::wire $m2 $wr $xv [lindex $node(VNW) 3] $xv $ylow
    draw::stack m2 m4 $xv $ylow

    # TAPN: straight up from N's node 5 to the higher line, over to the top-plate strap
    set t [dict get $col(XCNT) top]
    set xt [draw::cx $t]
    draw::wire $m4 [expr {[lindex $t 2] - [lindex $t 0]}] $xt [lindex $t 3] $xt $yhigh
    set xn [draw::cx $node(TAPN)]
    draw::wire $m2 $wr $xn [lindex $node(TAPN) 3] $xn $yhigh
    draw::stack m2 m4 $xn $yhigh
    set line(TAPN) [draw::wire $m4 $w4 $xn $yhigh $xt $yhigh]

    # TAPD: up from D's node 5 to the lower line, over to the top-plate strap on the right
    set t [dict get $col(XCDT) top]
    set xt [draw::cx $t]
    draw::wire $m4 [expr {[lindex $t 2] - [lindex $t 0]}] $xt [lindex $t 3] $xt $ylow
    set xd [draw::cx $node(TAPD)]
    draw::wire $m2 $wr $xd [lindex $node(TAPD) 3] $xd $ylow
    draw::stack m2 m4 $xd $ylow
    set line(TAPD) [draw::wire $m4 $w4 $xd $ylow $xt $ylow]

    # --- VDD: XCDT's bottom plates leave the pair on its right, down past XCDB and under the
    # array to D's node 6
    set ydd [expr {$ay1 - 1.0}]
    set b [dict get $col(XCDT) bot]
    set xe [expr {[lindex [dict get $col(XCDB) plate] 2] + 0.3 + $w4 / 2.0}]
    set ye [expr {[lindex $b 1] + $w4 / 2.0}]
    draw::wire $m4 $w4 [draw::cx $b] $ye $xe $ye
    draw::wire $m4 $w4 $xe $ye $xe $ydd
    set xv [draw::cx $node(VDD)]
    set line(VDD) [draw::wire $m4 $w4 $xv $ydd $xe $ydd]
    draw::wire $m2 $wr $xv [lindex $node(VDD) 1] $xv $ydd
    draw::stack m2 m4 $xv $ydd

    # XCDB's bottom plates: down past the pair's end and over to the ring's right side
    set b [dict get $col(XCDB) bot]
    set xb [draw::cx $b]
    set ys [expr {[lindex $b 1] - 0.6}]
    set rr [dict get $ar ring,right]
    draw::wire $m4 [expr {[lindex $b 2] - [lindex $b 0]}] $xb [lindex $b 1] $xb $ys
    draw::wire $m4 $w4 $xb $ys [draw::cx $rr] $ys
    draw::stack m1 m4 [draw::cx $rr] $ys

    # --- VSS: both strings' node 0 onto the ring, XCNB's bottom plates onto its left side
    set vss [dict get $ar vss]
    foreach string {N D} {
        draw::via via1 [draw::cx [dict get $ar node,$string,0]] [draw::cy $vss]
    }
    set b [dict get $col(XCNB) bot]
    set rl [dict get $ar ring,left]
    set ys [draw::cy $b]
    draw::wire $m4 $w4 [draw::cx $b] $ys [draw::cx $rl] $ys
    draw::stack m1 m4 [draw::cx $rl] $ys

    # --- ports, in the schematic's order, on metal drawn in this cell
    set x [expr {[lindex $line(VNW) 2] - 0.5}]
    draw::pin VNW $m4 $x $ylow 1
    draw::pin TAPN $m4 [expr {$xn - 1.0}] $yhigh 2
    draw::pin TAPD $m4 [expr {$xd + 1.0}] $ylow 3
    draw::pin VDD $m4 [expr {$xv + 1.0}] $ydd 4
    set x [expr {[lindex $vss 0] + 0.5}]
    draw::rect $m1 [expr {$x - 0.3}] [lindex $vss 1] [expr {$x + 0.3}] [lindex $vss 3]
    draw::pin VSS $m1 $x [draw::cy $vss] 5
}
