# prims/mim_array.tcl: N units of the kit's MIM capacitor in one column, plates shared.
# Reads only the kit table; the units come from the kit's Magic generator (prims/mos.tcl's
# prim::gencell), which abuts them at its own spacing and straps each plate on metal4 along
# the column: the top plates (mimcap contact, metal4) on a strap over the units' centres,
# the bottom plates (metal3) through via3 at their right edge onto a second metal4 strap.
#
# prim::mim_array NAME N W L X Y ?ANCHOR?  places the column with its centre at (X,Y) um (ANCHOR
# bottom: its lowest shape at Y) and returns
#   top  metal4 strap of the top plates, bot  metal4 strap of the bottom plates,
#   m3   extent of the bottom plates (other metal3 keeps kit rule mim_m3_s from the caps),
#   mim  extent of the capacitors, box  extent of the whole column.

# The generator's column of N units, plates strapped: {cell rects}, made once. A cell can read a
# column's extent here before it places one.
proc prim::mim_column {n w l} {
    gencell mim [dict create w $w l $l nx 1 ny $n bconnect 1 tconnect 1]
}

# Unit to unit in a column of units L long: the kit's pitch for its 16 um unit, less 16 um plus L.
proc prim::mim_pitch {l} {
    kit::snap [expr {$l + [kit::rule mim_pitch] - [kit::rule mim_unit]}]
}

proc prim::mim_array {name n w l x y {anchor centre}} {
    if {$n < 2 || $n != int($n)} { error "prim::mim_array $name: N $n (the generator straps columns of 2 or more)" }
    foreach {k v} [list w $w l $l] {
        if {$v < [kit::rule mim_w_min] || $v > [kit::rule mim_w_max]} { error "prim::mim_array $name: $k $v out of the kit's range" }
    }
    set x [kit::snap $x]
    set y [kit::snap $y]
    lassign [mim_column $n $w $l] c r
    if {$anchor eq "bottom"} {
        # Y is where the column's lowest shape goes
        set all {}
        foreach {layer boxes} $r { lappend all {*}$boxes }
        set y [kit::snap [expr {$y - [lindex [bbox $all] 1]}]]
    } elseif {$anchor ne "centre"} {
        error "prim::mim_array $name: anchor $anchor is neither centre nor bottom"
    }
    place $c $name $x $y
    # the units' pitch, against the kit table (a generator that drew them otherwise would
    # move every pin the cells rely on)
    set ys [lsort -real [lmap b [dict get $r [kit::get mimc]] {expr {([lindex $b 1] + [lindex $b 3]) / 2.0}}]]
    if {[llength $ys] != $n} { error "prim::mim_array $name: [llength $ys] units drawn, not $n" }
    set pitch [mim_pitch $l]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {abs($b - $a - $pitch) > 0.001} { error "prim::mim_array $name: units [expr {$b - $a}] um apart, the kit says $pitch" }
    }
    set m4 [kit::get m4]
    set mim [bbox [dict get $r [kit::get mim]]]
    set top_y [lindex [bbox [dict get $r $m4]] 3]
    set ends {}
    foreach b [dict get $r $m4] {
        if {[lindex $b 3] == $top_y} { lappend ends $b }
    }
    set ends [lsort -real -index 0 $ends]
    if {[llength $ends] != 2} { error "prim::mim_array $name: [llength $ends] metal4 straps reach the column's end, not 2" }
    set bot_y [lindex [bbox [dict get $r $m4]] 1]
    set straps {}
    foreach e $ends {
        lappend straps [shift [list [lindex $e 0] $bot_y [lindex $e 2] $top_y] $x $y]
    }
    # the strap over the capacitors' centres is the top plate's, the one at the right the bottom's
    set cmid [expr {$x + ([lindex $mim 0] + [lindex $mim 2]) / 2.0}]
    lassign $straps s0 s1
    if {!([lindex $s0 0] <= $cmid && $cmid <= [lindex $s0 2])} { error "prim::mim_array $name: no metal4 strap over the capacitors' centres" }
    set all {}
    foreach {layer boxes} $r { foreach b $boxes { lappend all [shift $b $x $y] } }
    return [dict create top $s0 bot $s1 m3 [shift [bbox [dict get $r [kit::get m3]]] $x $y] \
                mim [shift $mim $x $y] box [bbox $all] cell $c]
}
