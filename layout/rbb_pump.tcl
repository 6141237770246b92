# rbb_pump layout

set ::cell::needs(rbb_pump) rbb_rectifier

proc cell::rbb_pump {} {
    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set m3 [kit::get m3]
    set m4 [kit::get m4]
    set wr 0.32 ;# metal2 wires
    set w3 0.5  ;# metal3 stubs
    set w4 1.0  ;# metal4 lines

    # --- left edge: VSS and VNW spines (metal2, the big rails a few um wide) left of the
    # rectifiers' rails, and the edge where PHA, PHB and VDD come in on metal3
    set rx 5.5        ;# rectifiers' origin x
    set rleft [expr {$rx + [lindex [dict get $::cell::pins(rbb_rectifier) VNW] 0]}]
    set wvnw 2.0
    set wss 3.0
    set xvnw [expr {$rleft - 0.5 - $wvnw / 2.0}]
    set xss [expr {$xvnw - $wvnw / 2.0 - 0.5 - $wss / 2.0}]
    set x0 [expr {$xss - $wss / 2.0 - 0.5}]

    # --- phase drivers, placed by the devices' extents: each inverter is a column, PMOS over
    # NMOS, branch A left of branch B
    foreach br {A B} {
        foreach d {D1P D1N D2P D2N} kind {pfet nfet pfet nfet} {
            set ext($d$br) [cell::mos_extent X$d$br $kind rbb_pump]
        }
    }
    proc ext_max {list i} { tcl::mathfunc::max {*}[lmap e $list {lindex $e $i}] }
    set ntop [ext_max [list $ext(D1NA) $ext(D2NA) $ext(D1NB) $ext(D2NB)] 3]
    set nbot [ext_max [list $ext(D1NA) $ext(D2NA) $ext(D1NB) $ext(D2NB)] 2]
    set pbot [ext_max [list $ext(D1PA) $ext(D2PA) $ext(D1PB) $ext(D2PB)] 2]
    set ptop [ext_max [list $ext(D1PA) $ext(D2PA) $ext(D1PB) $ext(D2PB)] 3]
    set ny 0.0                           ;# NMOS row
    set t(A) [expr {$ny + $ntop + 1.26}] ;# metal3 track of branch A: PHA in, BA out
    set yg [expr {$t(A) + 0.55}]         ;# metal2 track of DA, DB
    set t(B) [expr {$t(A) + 1.1}]        ;# branch B
    set py [expr {$ny + $ntop + 3.31 + $pbot}]
    set x1(A) 6.0                        ;# column 0 of inverter 1
    foreach br {A B} {
        set r1 [expr {max([lindex $ext(D1P$br) 1], [lindex $ext(D1N$br) 1])}]
        set l2 [expr {max([lindex $ext(D2P$br) 0], [lindex $ext(D2N$br) 0])}]
        set x2($br) [kit::snap [expr {$x1($br) + $r1 + 0.355 + $l2}]]
        set p1($br) [cell::mos XD1P$br pfet rbb_pump $x1($br) $py col0]
        set n1($br) [cell::mos XD1N$br nfet rbb_pump $x1($br) $ny col0]
        set p2($br) [cell::mos XD2P$br pfet rbb_pump $x2($br) $py col0]
        set n2($br) [cell::mos XD2N$br nfet rbb_pump $x2($br) $ny col0]
        if {$br eq "A"} {
            set r2 [expr {max([lindex $ext(D2PA) 1], [lindex $ext(D2NA) 1])}]
            set l1 [expr {max([lindex $ext(D1PB) 0], [lindex $ext(D1NB) 0])}]
            set x1(B) [kit::snap [expr {$x2(A) + $r2 + 1.735 + $l1}]]
        }
    }
    # rails of the driver block: VSS tap stripe under the NMOS, VDD tap stripe over the PMOS
    set yss [expr {$ny - $nbot - 1.31}]
    set ydd [expr {$py + $ptop + 1.0}]
    set tw [kit::rule tap_w]
    set xl [expr {$x1(A) - max([lindex $ext(D1PA) 0], [lindex $ext(D1NA) 0]) - 0.52}]
    set xr [expr {$x2(B) + max([lindex $ext(D2PB) 1], [lindex $ext(D2NB) 1]) + 1.415}]
    set wellbot [expr {$py - $pbot - 0.7}]
    set ti [expr {max(0.2, [kit::rule well_tap_in])}]
    set ssd [prim::tap_strip p [expr {$xl + $ti}] [expr {$yss - $tw / 2.0}] [expr {$xr - $ti}] [expr {$yss + $tw / 2.0}]]
    set ddt [prim::tap_strip n [expr {$xl + $ti}] [expr {$ydd - $tw / 2.0}] [expr {$xr - $ti}] [expr {$ydd + $tw / 2.0}]]
    set welltop [expr {[lindex [dict get $ddt diff] 3] + [kit::rule well_tap_in]}]
    draw::rect [kit::get nwell] $xl $wellbot $xr $welltop

    foreach br {A B} {
        # inverter 1: gate line PHx, output Dx
        set g [dict get $p1($br) g]
        set xg [draw::cx $g]
        draw::via via1 $xg [draw::cy $g]
        set gn [dict get $n1($br) g]
        draw::via via1 $xg [draw::cy $gn]
        draw::wire $m2 $wr $xg [draw::cy $g] $xg [draw::cy $gn]
        draw::via via2 $xg $t($br)
        set in($br) [draw::wire $m3 $w3 $x0 $t($br) $xg $t($br)]
        # output: PMOS bar b down to the DA track, over to column 0, down to NMOS bar a
        set pb [dict get $p1($br) b]
        set na [dict get $n1($br) a]
        draw::wire $m2 $wr [draw::cx $pb] [draw::cy $pb] [draw::cx $pb] $yg
        draw::wire $m2 $wr [draw::cx $na] [draw::cy $na] [draw::cx $na] $yg
        # ... and on to inverter 2's gate line
        set g2 [dict get $p2($br) g]
        set gn2 [dict get $n2($br) g]
        set xg2 [draw::cx $g2]
        draw::wire $m2 $wr [draw::cx $na] $yg $xg2 $yg
        set yp [expr {[lindex $g2 1] + 0.16}]
        set yn [expr {[lindex $gn2 3] - 0.16}]
        draw::via via1 $xg2 $yp
        draw::via via1 $xg2 $yn
        draw::wire $m2 $wr $xg2 $yp $xg2 $yn
        # inverter 2: output Bx on column 1, from PMOS bar b to NMOS bar a
        set xo [lindex [dict get $p2($br) cols] 1]
        draw::wire $m2 $wr $xo [draw::cy [dict get $p2($br) b]] $xo [draw::cy [dict get $n2($br) a]]
        # a one-finger NMOS's bar a ends short of column 1: jog over to its centre
        set xna [draw::cx [dict get $n2($br) a]]
        if {abs($xna - $xo) > 1e-6} {
            draw::wire $m2 $wr $xo [draw::cy [dict get $n2($br) a]] $xna [draw::cy [dict get $n2($br) a]]
        }
        draw::via via2 $xo $t($br)
        set xout($br) $xo
        # sources: PMOS bars a up to the VDD tap, NMOS bars b down to the VSS tap
        foreach {d bar ytap} [list $p1($br) a $ydd $p2($br) a $ydd $n1($br) b $yss $n2($br) b $yss] {
            set xs [lindex [dict get $d cols] [expr {$bar eq "a" ? 0 : 1}]]
            draw::wire $m2 $wr $xs [draw::cy [dict get $d $bar]] $xs $ytap
            draw::via via1 $xs $ytap
        }
        # a second VDD riser on inverter 2's last even column, when it has one past column 0
        set c2 [dict get $p2($br) cols]
        set ie [expr {([llength $c2] - 1) / 2 * 2}]
        if {$ie > 0} {
            set xs [lindex $c2 $ie]
            draw::wire $m2 $wr $xs [draw::cy [dict get $p2($br) a]] $xs $ydd
            draw::via via1 $xs $ydd
        }
    }
    # VDD rail over the N-tap stripe, stacked down to it between the drivers' VDD risers
    set vdd [draw::wire $m3 2.0 $x0 $ydd $xr $ydd]
    foreach x [list [expr {$x1(A) - 0.6}] [expr {$x1(B) + 0.9}]] {
        draw::stack m1 m3 $x $ydd
    }

    # --- refill NMOS: XMNA D=FA G=FB S=VDD, XMNB D=FB G=FA S=VDD, over the VDD well, their
    # tap stripe and the FA and FB rails above them
    set ea [cell::mos_extent XMNA nfet rbb_pump]
    set eb [cell::mos_extent XMNB nfet rbb_pump]
    set ry [expr {$welltop + 0.415 + max([lindex $ea 2], [lindex $eb 2])}]
    set xma 10.3
    set xmb [kit::snap [expr {$xma + [lindex $ea 1] + 1.715 + [lindex $eb 0]}]]
    set mn(A) [cell::mos XMNA nfet rbb_pump $xma $ry col0]
    set mn(B) [cell::mos XMNB nfet rbb_pump $xmb $ry col0]
    set yrt [expr {$ry + max([lindex $ea 3], [lindex $eb 3]) + 0.96}]
    set rtap [prim::tap_strip p [expr {$xma - 1.5}] [expr {$yrt - $tw / 2.0}] [expr {$xmb + [lindex $eb 1] + 1.095}] [expr {$yrt + $tw / 2.0}]]
    set yr(FA) [expr {$yrt + 1.0}]
    set yr(FB) [expr {$yrt + 2.0}]
    foreach br {A B} own {FA FB} other {FB FA} {
        set d $mn($br)
        # bar a (columns 0 and 2) up to its own flying node's rail
        set xa [lindex [dict get $d cols] 2]
        draw::wire $m2 $wr $xa [draw::cy [dict get $d a]] $xa $yr($own)
        draw::via via2 $xa $yr($own)
        # gate up to the other flying node's rail
        set g [dict get $d g]
        set xg [draw::cx $g]
        set yv [expr {[lindex $g 3] - 0.16}]
        draw::via via1 $xg $yv
        draw::wire $m2 $wr $xg $yv $xg $yr($other)
        draw::via via2 $xg $yr($other)
        # bar b (column 1) down to the VDD rail's upper half, clear of the drivers' VDD risers
        # that end on its centre line
        set xb [lindex [dict get $d cols] 1]
        draw::wire $m2 $wr $xb [draw::cy [dict get $d b]] $xb [expr {$ydd + 0.6}]
        draw::via via2 $xb [expr {$ydd + 0.6}]
    }

    # --- the two rectifiers, each in its own well and ring
    set p [set ::cell::pins(rbb_rectifier)]
    lassign [dict get $p ring outer] -> rb
    lassign [prim::bbox [list [dict get $p ring outer] [dict get $p FLY] [dict get $p GATE] [dict get $p VNW] [dict get $p NW]]] -> yl -> yh
    set rya [kit::snap [expr {$yr(FB) + 0.925 - $rb}]]
    set ryb [kit::snap [expr {$rya + ($yh - $yl) + 1.325}]]
    box values 0 0 0 0
    prim::place rbb_rectifier XRA $rx $rya
    prim::place rbb_rectifier XRB $rx $ryb
    foreach net {FLY GATE VNW NW} {
        set rail($net) [dict get $p $net]
    }
    # the three wells (NWA, NWB, VDD) keep the kit's well-to-well spacing
    set wells [list VDD [list $xl $wellbot $xr $welltop]]
    foreach name {NWA NWB} ry [list $rya $ryb] {
        lappend wells $name [prim::shift [dict get $p well] $rx $ry]
    }
    foreach {na a} $wells {
        foreach {nb b} $wells {
            if {$na >= $nb} continue
            set dx [expr {max([lindex $b 0] - [lindex $a 2], [lindex $a 0] - [lindex $b 2])}]
            set dy [expr {max([lindex $b 1] - [lindex $a 3], [lindex $a 1] - [lindex $b 3])}]
            if {max($dx, $dy) < [kit::rule well_s]} { error "rbb_pump: wells $na and $nb [format %.2f [expr {max($dx, $dy)}]] um apart" }
        }
    }
    set rright [expr {$rx + [lindex $rail(FLY) 2]}]

    # --- metal4 channel, and the capacitors
    set c(BB) [expr {$rright + 1.2}]
    set c(FB) [expr {$c(BB) + 1.5}]
    set c(BA) [expr {$c(FB) + 1.5}]
    set c(FA) [expr {$c(BA) + 1.5}]
    # units, their count and size from the schematic (XCA, XCB: W=L=16, m units each); the
    # two counts may differ (a planted fault halves one), the columns keep their bottom ends
    foreach x {XCA XCB} {
        set cap [cell::dev rbb_pump $x]
        if {[dict get $cap w] != [kit::rule mim_unit] || [dict get $cap l] != [kit::rule mim_unit]} {
            error "rbb_pump: $x is not the kit's [kit::rule mim_unit] um unit"
        }
        set ncap($x) [dict get $cap m]
    }
    set u [kit::rule mim_unit]
    set s [kit::rule mim_m3_s]
    # first column: its bottom plate (0.2 um past the capacitor, as the generator draws it)
    # keeps kit rule mim_m3_s from the channel's via3 pads; its bottom end at y = 0.2
    set xa [expr {$c(FA) + 0.5 + $s + 0.7 + $u / 2.0 + 0.93}]
    set ca [prim::mim_array XCA $ncap(XCA) $u $u $xa 0.2 bottom]
    # the second column's bottom plates keep kit rule mim_m3_s from the first one's, and its
    # capacitors 0.5 um more than that
    set pa [dict get $ca plate]
    set over [expr {[lindex [dict get $ca mim] 0] - [lindex $pa 0]}]
    set gap [expr {max($s, $s + 0.5 - $over)}]
    set xb [expr {[lindex $pa 2] + $gap + ($xa - [lindex $pa 0])}]
    set cb [prim::mim_array XCB $ncap(XCB) $u $u $xb 0.2 bottom]

    # plates out of the columns' bottom ends, nested: FA highest, then BA, FB, BB
    set yb(FA) [expr {[lindex [dict get $ca box] 1] - 1.2}]
    set yb(BA) [expr {$yb(FA) - 1.5}]
    set yb(FB) [expr {$yb(BA) - 1.5}]
    set yb(BB) [expr {$yb(FB) - 1.5}]
    foreach net {FA BA FB BB} col [list $ca $ca $cb $cb] plate {top bot top bot} {
        set strap [dict get $col $plate]
        set layer [dict get $col ${plate}layer]
        set xs [draw::cx $strap]
        set ws [expr {[lindex $strap 2] - [lindex $strap 0]}]
        draw::wire [kit::get $layer] $ws $xs [lindex $strap 1] $xs $yb($net)
        # a strap above metal4 comes down to it where its line turns
        if {$layer ne "m4"} { draw::stack m4 $layer $xs $yb($net) }
        draw::wire $m4 $w4 $xs $yb($net) $c($net) $yb($net)
    }

    # metal3 stubs to the channel: {net y x-from}
    set stubs [list \
        BA $t(A) $xout(A) \
        BB $t(B) $xout(B) \
        FA $yr(FA) [lindex [dict get $mn(A) cols] 2] \
        FB $yr(FB) [draw::cx [dict get $mn(A) g]] \
        FA [expr {$rya + [draw::cy $rail(FLY)]}] $rright \
        FB [expr {$rya + [draw::cy $rail(GATE)]}] $rright \
        FB [expr {$ryb + [draw::cy $rail(FLY)]}] $rright \
        FA [expr {$ryb + [draw::cy $rail(GATE)]}] $rright]
    foreach net {FA FB BA BB} { set top($net) $yb($net) }
    foreach {net y xf} $stubs {
        draw::wire $m3 $w3 $xf $y $c($net) $y
        draw::via via3 $c($net) $y
        if {$y > $top($net)} { set top($net) $y }
    }
    foreach net {FA FB BA BB} {
        set line($net) [draw::wire $m4 $w4 $c($net) $yb($net) $c($net) $top($net)]
    }

    # --- VNW spine joining the rectifiers' VNW rails at their left ends
    foreach ry [list $rya $ryb] {
        set y [expr {$ry + [draw::cy $rail(VNW)]}]
        draw::wire $m3 1.0 $xvnw $y $rleft $y
        draw::via via2 $xvnw $y
    }
    set vnw [draw::wire $m2 $wvnw $xvnw [expr {$rya + [draw::cy $rail(VNW)]}] $xvnw [expr {$ryb + [draw::cy $rail(VNW)]}]]

    # --- VSS spine: the driver and refill tap stripes and both rectifier rings
    set ring [dict get $p ring]
    set rl [dict get $ring left]
    set taps [list [list $yss [lindex [dict get $ssd m1] 0]] [list $yrt [lindex [dict get $rtap m1] 0]]]
    foreach ry [list $rya $ryb] {
        # the 0.8 um wire ends flush with the ring's right edge, clear of the devices inside
        lappend taps [list $ry [expr {$rx + [lindex $rl 2] - 0.4}]]
    }
    foreach tp $taps {
        lassign $tp y x
        draw::wire $m1 0.8 $xss $y $x $y
        draw::via via1 $xss $y
    }
    set vss [draw::wire $m2 $wss $xss $yss $xss [lindex [lindex $taps end] 0]]

    # --- labels in the top cell: ports in the schematic's order, then the probed nets
    draw::pin PHA $m3 [expr {$x0 + 0.3}] $t(A) 1
    draw::pin PHB $m3 [expr {$x0 + 0.3}] $t(B) 2
    draw::pin VNW $m2 $xvnw [expr {$rya + 3.0}] 3
    draw::pin VDD $m3 [expr {$x0 + 0.3}] $ydd 4
    draw::pin VSS $m2 $xss [expr {$yss + 1.0}] 5
    foreach net {FA FB BA BB} {
        draw::pin $net $m4 $c($net) [expr {$yb($net) + 2.0}]
    }
    foreach name {NWA NWB} ry [list $rya $ryb] {
        # a patch of the rail in the top cell under the label
        set y [expr {$ry + [draw::cy $rail(NW)]}]
        set x [expr {$rx + [lindex $rail(NW) 0] + 0.8}]
        draw::wire $m3 0.6 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y
        draw::pin $name $m3 $x $y
    }
}
