# MIM capacitor column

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
    # the straps at the column's end: the top plates' on the kit's layer mimt over the units'
    # centres, the bottom plates' on layer mimb, apart from it
    set tl [kit::get [kit::get mimt]]
    set bl [kit::get [kit::get mimb]]
    set pl [kit::get [kit::get mimp]]
    set mim [bbox [dict get $r [kit::get mim]]]
    set cmid [expr {([lindex $mim 0] + [lindex $mim 2]) / 2.0}]
    set all {}
    foreach {layer boxes} $r { lappend all {*}$boxes }
    lassign [bbox [dict get $r $tl]] -> bot_y -> top_y
    set top {}
    foreach b [dict get $r $tl] {
        if {[lindex $b 3] == $top_y && [lindex $b 0] <= $cmid && $cmid <= [lindex $b 2]} { lappend top $b }
    }
    if {[llength $top] != 1} { error "prim::mim_array $name: [llength $top] top-plate straps over the capacitors' centres reach the column's end, not 1" }
    set top [lindex $top 0]
    set s0 [shift [list [lindex $top 0] $bot_y [lindex $top 2] $top_y] $x $y]
    lassign [bbox [dict get $r $bl]] -> bot_y -> top_y
    set ends {}
    foreach b [dict get $r $bl] {
        if {[lindex $b 3] == $top_y && ($bl ne $tl || $b ne $top)} { lappend ends $b }
    }
    if {[llength $ends] != 1} { error "prim::mim_array $name: [llength $ends] bottom-plate straps reach the column's end, not 1" }
    set bot [lindex $ends 0]
    # a bottom-plate strap that shares the top strap's place (both at the centre, on two
    # layers) can't leave the column beside it; a strap of its own runs along the plates'
    # right edge instead
    if {[lindex $bot 0] < [lindex $top 2] && [lindex $top 0] < [lindex $bot 2]} {
        set plates [bbox [dict get $r $pl]]
        set w [expr {[lindex $bot 2] - [lindex $bot 0]}]
        set s1 [shift [list [expr {[lindex $plates 2] - $w}] $bot_y [lindex $plates 2] $top_y] $x $y]
        draw::rect $bl {*}$s1
    } else {
        set s1 [shift [list [lindex $bot 0] $bot_y [lindex $bot 2] $top_y] $x $y]
    }
    set box {}
    foreach b $all { lappend box [shift $b $x $y] }
    return [dict create top $s0 bot $s1 toplayer [kit::get mimt] botlayer [kit::get mimb] \
                plate [shift [bbox [dict get $r $pl]] $x $y] \
                mim [shift $mim $x $y] box [bbox [concat $box [list $s1]]] cell $c]
}
