# MOS primitive

namespace eval prim {
    variable gencache
    array set gencache {}
}

# The rectangles of a cell written by Magic, by layer, in um: {layer {{x1 y1 x2 y2} ...} ...}
proc prim::read_rects {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    # Scale by the file's own magscale: Magic drops it (and writes lambda units) when every
    # coordinate of the cell is on the coarser grid, as for a W 5 L 2 transistor.
    lassign [tech lambda] li ll
    set lambda [expr {[magic::i2u 1] * double($ll) / $li}]
    set u $lambda
    set layer ""
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> sa sb]} { set u [expr {$lambda * $sa / double($sb)}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        # Magic's record of what its DRC has checked, not a layer
        if {$layer eq "checkpaint"} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend out $layer [list [expr {$x1 * $u}] [expr {$y1 * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}]]
        }
    }
    return $out
}

# The generator's cell for KIND with PARAMS (made once), and its rectangles.
proc prim::gencell {kind params} {
    variable gencache
    set key [list $kind $params]
    if {[info exists gencache($key)]} { return $gencache($key) }
    set lib [kit::get gen,lib]
    set dev [kit::get gen,$kind]
    set p [magic::gencell_defaults $dev $lib $params]
    # the generator's own check clamps bad values and says so on stderr; refuse that instead
    set checked [${lib}::${dev}_check $p]
    foreach k [dict keys $params] {
        if {[dict get $checked $k] != [dict get $params $k]} {
            error "prim::gencell $kind: the generator changes $k [dict get $params $k] to [dict get $checked $k]"
        }
    }
    set c [magic::gencell_makecell ${lib}::${dev} {*}$checked]
    cellname filepath $c $::draw::magdir
    writeall force $c
    set r [read_rects [file join $::draw::magdir $c.mag]]
    if {[dict size $r] == 0} { error "prim::gencell $kind: the generator drew nothing for $params" }
    set gencache($key) [list $c $r]
    return $gencache($key)
}

# Place cell C with its origin at (x,y) um under instance name NAME.
proc prim::place {c name x y} {
    set x [kit::snap $x]
    set y [kit::snap $y]
    box values 0 0 0 0
    getcell $c child 0 0 parent ${x}um ${y}um
    identify $name
    return $name
}

# Bounding box of a list of boxes.
proc prim::bbox {boxes} {
    set b [lindex $boxes 0]
    foreach r $boxes {
        set b [list [expr {min([lindex $b 0], [lindex $r 0])}] [expr {min([lindex $b 1], [lindex $r 1])}] \
                   [expr {max([lindex $b 2], [lindex $r 2])}] [expr {max([lindex $b 3], [lindex $r 3])}]]
    }
    return $b
}

# Bounding box of the rectangles in RECTS that touch or overlap box C.
proc prim::touching {c rects} {
    lassign $c x1 y1 x2 y2
    set hit {}
    foreach r $rects {
        lassign $r a1 b1 a2 b2
        if {$a1 <= $x2 && $a2 >= $x1 && $b1 <= $y2 && $b2 >= $y1} { lappend hit $r }
    }
    if {$hit eq {}} { error "prim::touching: no metal on the contact at $c" }
    return [bbox $hit]
}

proc prim::shift {b x y} {
    list [expr {[lindex $b 0] + $x}] [expr {[lindex $b 1] + $y}] [expr {[lindex $b 2] + $x}] [expr {[lindex $b 3] + $y}]
}

# The generator's cell for a MOS of finger width WF, with the kit's own options (for example
# no vias of its own on the fingers)
proc prim::mos_cell {kind wf L nf} {
    set params [dict create w $wf l $L nf $nf m 1 guard 0]
    if {[kit::has gen,mos]} { set params [dict merge $params [kit::get gen,mos]] }
    gencell $kind $params
}

# Metal1 of a generator cell's rectangles R. On a kit without local interconnect the contacts
# of the layers in CONTACTS land on metal1 and are part of it.
proc prim::metal1 {r contacts} {
    set metal [dict get $r [kit::get m1]]
    if {[kit::has mcon]} {
        lappend metal {*}[dict get $r [kit::get mcon]]
    } else {
        foreach layer $contacts { lappend metal {*}[dict get $r $layer] }
    }
    return $metal
}

# Extent of prim::mos NAME KIND W L NF before it is placed: {left right bottom top} in um from its
# column 0 (x) and its centre (y), the gate strap left of column 0 included.
proc prim::mos_extent {name kind W L nf} {
    if {$kind ni {nfet pfet pfet_lvt}} { error "prim::mos $name: kind $kind is not nfet, pfet or pfet_lvt" }
    if {$nf < 1 || $nf != int($nf)} { error "prim::mos $name: nf $nf" }
    set wf [kit::snap [expr {double($W) / $nf}]]
    lassign [mos_cell $kind $wf $L $nf] c r
    set all {}
    foreach {layer boxes} $r { lappend all {*}$boxes }
    lassign [bbox $all] x1 y1 x2 y2
    set c0 [lindex [lsort -real -index 0 [dict get $r [kit::get diffc,$kind]]] 0]
    set col0 [expr {([lindex $c0 0] + [lindex $c0 2]) / 2.0}]
    array set v1 [kit::via via1]
    set vh [expr {$v1(size) / 2.0 + $v1(reach)}]
    set strap [expr {3 * $vh + max(0.2, [kit::rule metal_s])}]
    list [expr {max($col0 - $x1, $strap)}] [expr {$x2 - $col0}] [expr {-$y1}] $y2
}

proc prim::mos {name kind W L nf x y {anchor centre} {flip 0}} {
    if {$kind ni {nfet pfet pfet_lvt}} { error "prim::mos $name: kind $kind is not nfet, pfet or pfet_lvt" }
    if {$nf < 1 || $nf != int($nf)} { error "prim::mos $name: nf $nf" }
    if {$flip ni {0 1}} { error "prim::mos $name: flip $flip is neither 0 nor 1" }
    # flipped, column 0 is the rightmost and the strap goes right of it: the mirror image, as the
    # generator draws its cell symmetric about its origin
    set dir [expr {$flip ? -1 : 1}]
    set x [kit::snap $x]
    set y [kit::snap $y]
    set wf [kit::snap [expr {double($W) / $nf}]]
    if {abs($wf * $nf - $W) > 1e-6} { error "prim::mos $name: W $W does not split into $nf fingers on the grid" }
    # guard 0: the cells draw their own taps and rings
    lassign [mos_cell $kind $wf $L $nf] c r
    if {$anchor eq "col0"} {
        # X is where column 0 goes: devices of one inverter line up column by column
        set c0 [lindex [lsort -real -index 0 [dict get $r [kit::get diffc,$kind]]] [expr {$flip ? "end" : 0}]]
        set x [kit::snap [expr {$x - ([lindex $c0 0] + [lindex $c0 2]) / 2.0}]]
    } elseif {$anchor ne "centre"} {
        error "prim::mos $name: anchor $anchor is neither centre nor col0"
    }
    place $c $name $x $y

    # diffusion columns and gate pads: the metal1 (with its mcons) on each contact
    set metal [metal1 $r [list [kit::get diffc,$kind]]]
    set cols {}
    foreach b [dict get $r [kit::get diffc,$kind]] { lappend cols [touching $b $metal] }
    set top {}
    set bot {}
    foreach b [dict get $r [kit::get polyc]] {
        if {[lindex $b 1] > 0} { lappend top [touching $b $metal] } else { lappend bot [touching $b $metal] }
    }
    set cols [lsort -real -index 0 $cols]
    if {$flip} { set cols [lreverse $cols] }
    if {[llength $cols] != $nf + 1} { error "prim::mos $name: [llength $cols] diffusion columns for nf $nf" }
    if {[llength $top] == 0} { error "prim::mos $name: no top gate contact" }
    if {$nf > 1 && [llength $bot] == 0} { error "prim::mos $name: no bottom gate contact" }

    array set v1 [kit::via via1]
    set vh [expr {$v1(size) / 2.0 + $v1(reach)}]
    set ctop [lindex [lindex $cols 0] 3]
    set cbot [lindex [lindex $cols 0] 1]
    # a: via1 at the top end of even columns; b: at the bottom end of odd columns
    set ya [expr {$y + $ctop - $vh}]
    set yb [expr {$y + $cbot + $vh}]
    # move the two vias of a short single finger apart, outwards, when their pads would overlap
    # in height and come closer than the metal spacing (an nfet of W 0.5 at L 0.15)
    set apart 0
    if {$nf == 1} {
        lassign $cols c0 c1
        set dx [expr {abs([lindex $c1 0] + [lindex $c1 2] - [lindex $c0 0] - [lindex $c0 2]) / 2.0 - 2 * $vh}]
        set dy [expr {$ctop - $cbot - 4 * $vh}]
        set s [kit::rule metal_s]
        if {$dx < $s - 1e-6 && $dy < $s - 1e-6} {
            set g [kit::get grid]
            set apart [expr {ceil(($s - $dx) / 2.0 / $g - 1e-6) * $g}]
        }
    }
    set xa {}
    set xb {}
    set i 0
    foreach b $cols {
        set xc [expr {$x + ([lindex $b 0] + [lindex $b 2]) / 2.0}]
        set xc [expr {$i % 2 == 0 ? $xc - $dir * $apart : $xc + $dir * $apart}]
        if {$i % 2 == 0} {
            draw::via via1 $xc $ya
            lappend xa $xc
        } else {
            draw::via via1 $xc $yb
            lappend xb $xc
        }
        incr i
    }
    set m2 [kit::get m2]
    set pa [draw::rect $m2 [expr {[lindex $xa 0] - $dir * $vh}] [expr {$ya - $vh}] [expr {[lindex $xa end] + $dir * $vh}] [expr {$ya + $vh}]]
    set pb [draw::rect $m2 [expr {[lindex $xb 0] - $dir * $vh}] [expr {$yb - $vh}] [expr {[lindex $xb end] + $dir * $vh}] [expr {$yb + $vh}]]

    # gate: metal1 bars over the pads, joined by a strap left of column 0 (0.2 um, or the metal
    # spacing where larger, clear of
    # column 0's via, so that a via1 on the strap keeps metal2 apart from bar a)
    set m1 [kit::get m1]
    set sx2 [expr {[lindex $xa 0] - $dir * ($vh + max(0.2, [kit::rule metal_s]))}]
    set sx1 [expr {$sx2 - $dir * 2 * $vh}]
    set tb [bbox $top]
    set ttop [expr {$y + [lindex $tb 3]}]
    set tfar [expr {$x + [lindex $tb [expr {$flip ? 0 : 2}]]}]
    set bars [list [draw::rect $m1 $sx1 [expr {$y + [lindex $tb 1]}] $tfar $ttop]]
    set bb [bbox $bot]
    set bbot [expr {$y + [lindex $bb 1]}]
    set bfar [expr {$x + [lindex $bb [expr {$flip ? 0 : 2}]]}]
    if {$nf > 1} {
        lappend bars [draw::rect $m1 $sx1 $bbot $bfar [expr {$y + [lindex $bb 3]}]]
        set pg [draw::rect $m1 $sx1 $bbot $sx2 $ttop]
    } else {
        # one finger: the bottom pad is joined through the poly; widen it to the m1 area rule
        lappend bars [draw::rect $m1 $sx2 $bbot $bfar [expr {$y + [lindex $bb 3]}]]
        set pg [draw::rect $m1 $sx1 [expr {$ttop - 2 * $vh}] $sx2 $ttop]
    }

    set all {}
    foreach {layer boxes} $r { foreach b $boxes { lappend all [shift $b $x $y] } }
    set well {}
    if {[dict exists $r [kit::get nwell]]} { set well [prim::bbox [lmap b [dict get $r [kit::get nwell]] {shift $b $x $y}]] }
    set xs {}
    foreach b $cols { lappend xs [expr {$x + ([lindex $b 0] + [lindex $b 2]) / 2.0}] }
    return [dict create a $pa b $pb g $pg cols $xs box [bbox [concat $all [list $pa $pb $pg] $bars]] well $well cell $c]
}
