# prims/guard_ring.tcl: a closed tap ring around a box, with li and m1 all round.
# Reads only the kit table; built from prim::tap_strip (prims/tap_strip.tcl).
#
# prim::guard_ring KIND X1 Y1 X2 Y2  draws a ring of tap (KIND p: substrate tap; n: N-well
# tap, with its well) of the kit's tap width just outside the box X1 Y1 X2 Y2 (um), which
# stays clear. Returns {outer BOX inner BOX m1 {BOX ...} bottom BOX top BOX left BOX right BOX},
# where bottom..right are the sides' metal1.

proc prim::guard_ring {kind x1 y1 x2 y2} {
    set w [kit::rule tap_w]
    set x1 [kit::snap $x1]; set y1 [kit::snap $y1]
    set x2 [kit::snap $x2]; set y2 [kit::snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} { error "prim::guard_ring: empty box $x1 $y1 $x2 $y2" }
    set well [expr {$kind eq "n"}]
    set ox1 [expr {$x1 - $w}]; set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]; set oy2 [expr {$y2 + $w}]
    # sides run over the corners, so diffusion, li and m1 close the ring; the contacts of the
    # bottom and top sides stop a contact space short of the left and right sides'
    set ce [expr {$w - ($w - [kit::rule tap_cont_w]) / 2.0 + [kit::rule tap_cont_s]}]
    set s(bottom) [prim::tap_strip $kind $ox1 $oy1 $ox2 $y1 $well $ce]
    set s(top)    [prim::tap_strip $kind $ox1 $y2 $ox2 $oy2 $well $ce]
    set s(left)   [prim::tap_strip $kind $ox1 $oy1 $x1 $oy2 $well]
    set s(right)  [prim::tap_strip $kind $x2 $oy1 $ox2 $oy2 $well]
    set out [dict create outer [list $ox1 $oy1 $ox2 $oy2] inner [list $x1 $y1 $x2 $y2]]
    set m1 {}
    foreach side {bottom top left right} {
        dict set out $side [dict get $s($side) m1]
        lappend m1 [dict get $s($side) m1]
    }
    dict set out m1 $m1
    return $out
}
