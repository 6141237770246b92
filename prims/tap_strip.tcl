# Tap stripe

proc prim::tap_strip {kind x1 y1 x2 y2 {well 0} {end {}}} {
    if {$kind ni {n p}} { error "prim::tap_strip: kind $kind is neither n nor p" }
    set x1 [kit::snap $x1]; set y1 [kit::snap $y1]
    set x2 [kit::snap $x2]; set y2 [kit::snap $y2]
    set w [expr {min($x2 - $x1, $y2 - $y1)}]
    if {$w + 1e-9 < [kit::rule tap_w]} { error "prim::tap_strip: $w um is narrower than the tap width [kit::rule tap_w]" }
    set cw [expr {[kit::rule tap_cont_w] / 2.0}]
    set ce [expr {$end eq {} ? [kit::rule tap_cont_end] : $end}]
    # li reaches past the tap contact by the li rule (li.5), m1 past its contact by the kit's reach
    set lr 0.08
    # li and m1 run to 0.1 um of the stripe's ends, past the contacts, so that the sides of
    # a ring overlap at its corners
    set le 0.1
    set r [kit::rule tap_m1_reach]
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set c [list [expr {$x1 + $ce}] [expr {$yc - $cw}] [expr {$x2 - $ce}] [expr {$yc + $cw}]]
        set l [list [expr {$x1 + $le}] [expr {$yc - $cw - $lr}] [expr {$x2 - $le}] [expr {$yc + $cw + $lr}]]
        set m [list [expr {$x1 + $le}] [expr {$yc - $cw - $r}] [expr {$x2 - $le}] [expr {$yc + $cw + $r}]]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set c [list [expr {$xc - $cw}] [expr {$y1 + $ce}] [expr {$xc + $cw}] [expr {$y2 - $ce}]]
        set l [list [expr {$xc - $cw - $lr}] [expr {$y1 + $le}] [expr {$xc + $cw + $lr}] [expr {$y2 - $le}]]
        set m [list [expr {$xc - $cw - $r}] [expr {$y1 + $le}] [expr {$xc + $cw + $r}] [expr {$y2 - $le}]]
    }
    lassign $c cx1 cy1 cx2 cy2
    # a contact needs its whole square (licon.1, mcon.1): with the default ends, 0.77 um at least
    if {$cx2 - $cx1 + 1e-9 < 2 * $cw || $cy2 - $cy1 + 1e-9 < 2 * $cw} { error "prim::tap_strip: $x1 $y1 $x2 $y2 is too short for a contact" }
    set diff [draw::rect [kit::get ${kind}tap] $x1 $y1 $x2 $y2]
    if {$well} {
        if {$kind ne "n"} { error "prim::tap_strip: a well around a substrate tap" }
        set e [kit::rule well_tap_in]
        draw::rect [kit::get nwell] [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    draw::rect [kit::get ${kind}tapc] $cx1 $cy1 $cx2 $cy2
    set m1 [draw::rect [kit::get m1] {*}$m]
    # a kit with local interconnect: li over the tap contacts, mcons up to metal1; without
    # it the tap contact lands on metal1 itself
    set li {}
    if {[kit::has li]} {
        set li [draw::rect [kit::get li] {*}$l]
        draw::rect [kit::get mcon] $cx1 $cy1 $cx2 $cy2
    }
    return [dict create m1 $m1 li $li diff $diff]
}
