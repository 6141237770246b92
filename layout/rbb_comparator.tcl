# Comparator layout

# Vertical wire on metal2 (0.32 um) or metal4 (0.4 um).
proc cell::cmp_v {layer x y1 y2} {
    set w [expr {$layer eq [kit::get m2] ? 0.32 : 0.4}]
    draw::rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Horizontal wire on metal1 or metal2 (0.32 um) or metal3 (0.4 um).
proc cell::cmp_h {layer y x1 x2} {
    set w [expr {$layer in [list [kit::get m1] [kit::get m2]] ? 0.32 : 0.4}]
    draw::rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Move the placed instance NAME right by dx um.
proc cell::cmp_move {name dx} {
    select cell $name
    if {$dx < 0} { move w [expr {-$dx}]um } elseif {$dx > 0} { move e ${dx}um }
    select clear
}

# A primitive's dict of boxes moved right by dx.
proc cell::cmp_shift {d dx} {
    set out [dict create]
    dict for {k v} $d {
        switch -- $k {
            cell { dict set out $k $v }
            axis { dict set out $k [kit::snap [expr {$v + $dx}]] }
            units { dict set out $k [lmap u $v {kit::snap [expr {$u + $dx}]}] }
            ring { dict set out $k [lmap b $v {prim::snapbox [prim::shift $b $dx 0]}] }
            default { dict set out $k [prim::snapbox [prim::shift $v $dx 0]] }
        }
    }
    return $out
}

# Sizes of a pair_cc from the schematic: every unit and dummy has one W, L and nf, and m 1.
proc cell::cmp_pair_size {cellname insts} {
    set first [dev $cellname [lindex $insts 0]]
    foreach n $insts {
        set d [dev $cellname $n]
        foreach k {w l nf m} {
            if {[dict get $d $k] != [dict get $first $k]} {
                error "$cellname $n: $k [dict get $d $k] differs from [lindex $insts 0]'s [dict get $first $k]; a common-centroid pair has one size"
            }
        }
    }
    if {[dict get $first m] != 1} { error "$cellname [lindex $insts 0]: m=[dict get $first m]; draw it as fingers (nf)" }
    list [dict get $first w] [dict get $first l] [dict get $first nf]
}

proc cell::rbb_comparator {} {
    set me rbb_comparator
    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set m3 [kit::get m3]
    set m4 [kit::get m4]
    set tw [kit::rule tap_w]
    set in [kit::rule well_tap_in]

    # The array, both pairs, the latch and the buffers are mirrored about x = 0; DN, SP and
    # RP run on the left. Cell edges at +-xe, supply spines at +-xsp, DN and DP at +-xd.
    set xe 12.0
    set xsp 11.6
    set xd 10.65
    set pt [kit::rule pair_track_pitch]

    # --- check the resistor lengths, then place the array centred on the axis
    set len [dict get [cell::dev $me XRLN1] l]
    foreach s {LN LP T X} n {5 5 3 2} {
        for {set k 1} {$k <= $n} {incr k} {
            set l [dict get [cell::dev $me XR$s$k] l]
            if {$l != $len} { error "$me: XR$s$k has L $l, and the array draws every unit as long as XRLN1 ($len)" }
        }
    }
    set slots {dummy {LN 5} {LP 1} {LN 4} {LP 2} {T 2} {LN 3} {T 1} {LP 3} {T 3} {LN 2} {LP 4} {LN 1} {LP 5} dummy}
    set ya 3.0
    set d [prim::divider divider_rbb_comparator res_narrow $len $slots 0 $ya]
    set aw [expr {[lindex [dict get $d box] 2] - [lindex [dict get $d box] 0]}]
    set dx [kit::snap [expr {-$aw / 2.0}]]
    cell::cmp_move divider_rbb_comparator $dx
    set arr [cell::cmp_shift $d $dx]
    if {abs([draw::cx [dict get $arr node,T,0]]) > 0.001} { error "$me: unit T1 is not in the array's middle" }
    set atop [lindex [dict get $arr box] 3]

    # --- place the preamplifier pair: A = XM1 (DN, INP), B = XM2 (DP, INN), drains facing the array
    lassign [cell::cmp_pair_size $me {XM1A XM1B XM2A XM2B XMX1 XMX2}] W L nf
    set yj [expr {$atop + 0.8}]
    set ypre [expr {$yj + 0.8}]
    set d [prim::pair_cc pair_cc_preamp nfet $W $L $nf 0 $ypre down]
    set dx [kit::snap [expr {-([lindex [dict get $d box] 2] - [lindex [dict get $d box] 0]) / 2.0}]]
    cell::cmp_move pair_cc_preamp $dx
    set pre [cell::cmp_shift $d $dx]

    # --- place the latch's input pair: A = XM4 (SP, DN), B = XM3 (SN, DP), so DN stays left
    lassign [cell::cmp_pair_size $me {XM4A XM4B XM3A XM3B XMX3 XMX4}] W L nf
    set ylat [expr {[lindex [dict get $pre box] 3] + 0.8}]
    set d [prim::pair_cc pair_cc_latch nfet $W $L $nf 0 $ylat down]
    set dx [kit::snap [expr {-([lindex [dict get $d box] 2] - [lindex [dict get $d box] 0]) / 2.0}]]
    cell::cmp_move pair_cc_latch $dx
    set lat [cell::cmp_shift $d $dx]
    set ltop [lindex [dict get $lat box] 3]

    # --- route DN and DP from the array up the sides to the preamplifier and the latch
    foreach s {-1 1} node {node,LN,5 node,LP,5} pd {da db} lg {ga gb} {
        set n [dict get $arr $node]
        set xn [draw::cx $n]
        set x [expr {$s * $xd}]
        cell::cmp_v $m2 $xn [lindex $n 1] [expr {$yj + 0.2}]
        draw::via via2 $xn $yj
        cell::cmp_h $m3 $yj $xn $x
        draw::via via3 $x $yj
        set yl [draw::cy [dict get $lat $lg]]
        set line($s) [cell::cmp_v $m4 $x $yj $yl]
        foreach t [list [dict get $pre $pd] [dict get $lat $lg]] {
            set y [draw::cy $t]
            draw::via via3 $x $y
            set xt [expr {$s < 0 ? [lindex $t 0] + 0.5 : [lindex $t 2] - 0.5}]
            cell::cmp_h $m3 $y $x $xt
        }
    }

    # --- route TAIL from the array's bottom on two metal4 lines
    set n [dict get $arr node,T,0]
    set yt [expr {$ya - 2.0}]
    cell::cmp_v $m2 0 [expr {$yt - 0.2}] [lindex $n 3]
    draw::via via2 0 $yt
    set xt 3.0
    cell::cmp_h $m3 $yt -$xt $xt
    foreach s {-1 1} t {sa sb} {
        set x [expr {$s * $xt}]
        set y [draw::cy [dict get $pre $t]]
        draw::via via3 $x $yt
        set tail($s) [cell::cmp_v $m4 $x $yt $y]
        draw::via via3 $x $y
    }

    # --- feed VDD to the loads
    set yv [expr {$ya - 1.0}]
    foreach node {node,LP,0 node,LN,0} {
        set n [dict get $arr $node]
        cell::cmp_v $m2 [draw::cx $n] [expr {$yv - 0.2}] [lindex $n 3]
        draw::via via2 [draw::cx $n] $yv
    }
    cell::cmp_h $m3 $yv [draw::cx [dict get $arr node,LP,0]] $xsp
    draw::via via3 $xsp $yv

    # --- tie the tail string's end to the array's ring
    set n [dict get $arr node,T,3]
    draw::via via1 [draw::cx $n] [draw::cy [dict get $arr ring,top]]

    # --- place XM6 and XM5 beside the input pair and XM0 over it
    set xa 6.8
    set y6 [expr {$ylat + 4.4}]
    set mn(-1) [cell::mos XM6 nfet $me -$xa $y6 col0]
    set mn(1) [cell::mos XM5 nfet $me $xa $y6 col0 1]
    set y0 [expr {$ltop + 1.6}]
    set m0 [cell::mos XM0 nfet $me 0 $y0]
    set yt0 [expr {$y0 + 2.0}]
    set yp1 [expr {$yt0 + $tw + 0.5 + 1.5}]

    # Place the PMOS row. XM12's drain sits over the gap between the input pair's units 1 and
    # 2, where SP can rise from the pair's drain track without meeting a riser.
    set u [dict get $lat units]
    set xsn [expr {abs([lindex $u 1] + [lindex $u 2]) / 2.0}]
    set xb [expr {$xa - 1.9}]
    set xc [expr {$xsn + 0.44}]
    foreach s {-1 1} f {0 1} lvt {XM8 XM7} pre1 {XM10 XM9} pre2 {XM12 XM11} {
        set mp($s) [cell::mos $lvt pfet_lvt $me [expr {$s * $xa}] $yp1 col0 $f]
        set mr($s) [cell::mos $pre1 pfet $me [expr {$s * $xb}] $yp1 col0 $f]
        set ms($s) [cell::mos $pre2 pfet $me [expr {$s * $xc}] $yp1 col0 $f]
    }

    # draw the stripes and the well
    prim::tap_strip p -$xe $yt0 $xe [expr {$yt0 + $tw}]
    set ynt1 [expr {$yp1 + 1.95}]
    prim::tap_strip n -$xe $ynt1 $xe [expr {$ynt1 + $tw}]
    set wt1 [expr {$ynt1 + $tw + $in}]
    draw::rect [kit::get nwell] [expr {-$xe - $in}] [expr {$yp1 - 1.5}] [expr {$xe + $in}] $wt1

    # connect LT and XM0's source
    set b [dict get $m0 b]
    set ylt [expr {[draw::cy [dict get $lat sa]] + $pt}]
    set lt [cell::cmp_v $m2 [draw::cx $b] $ylt [draw::cy $b]]
    draw::via via2 [draw::cx $b] $ylt
    # Join B's source tracks to A's with a via3 where B's metal4 crosses A's metal3 jog.
    draw::via via3 0 [expr {$ylt - $pt / 2.0}]
    set a [dict get $m0 a]
    set x [lindex [dict get $m0 cols] 2]
    cell::cmp_v $m2 $x [draw::cy $a] [expr {$yt0 + $tw / 2.0}]
    draw::via via1 $x [expr {$yt0 + $tw / 2.0}]

    # --- wire each side of the latch
    set yh [expr {$yp1 - 2.8}]
    set yc(-1) [expr {$yp1 - 1.85}]
    set yc(1) [expr {$yp1 - 1.05}]
    set ynt1c [expr {$ynt1 + $tw / 2.0}]
    foreach s {-1 1} sd {da db} {
        # route SP out to XM6's source
        set t [dict get $lat $sd]
        set y [draw::cy $t]
        set x [draw::cx [dict get $mn($s) b]]
        cell::cmp_h $m3 $y $x [expr {$s < 0 ? [lindex $t 0] + 0.5 : [lindex $t 2] - 0.5}]
        draw::via via2 $x $y
        # route SP up to XM12's drain
        set b [dict get $ms($s) b]
        set x [draw::cx $b]
        if {abs($x - $s * $xsn) > 0.001} { error "$me: the precharge's drain is off the line at [expr {$s * $xsn}]" }
        draw::via via3 $x $y
        set sline($s) [cell::cmp_v $m4 $x $y [draw::cy $b]]
        draw::stack m2 m4 $x [draw::cy $b] x

        # join RP's drains on one track
        set xs {}
        foreach {dev bar} [list $mn($s) a $mp($s) b $mr($s) b] {
            set p [dict get $dev $bar]
            cell::cmp_v $m2 [draw::cx $p] [draw::cy $p] $yh
            draw::via via2 [draw::cx $p] $yh
            lappend xs [draw::cx $p]
        }
        set xs [lsort -real $xs]
        set rline($s) [cell::cmp_h $m3 $yh [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]

        # join the cross pair's gates
        set g1 [dict get $mn($s) g]
        set g2 [dict get $mp($s) g]
        set xg [draw::cx $g1]
        if {abs($xg - [draw::cx $g2]) > 0.001} { error "$me: the gate straps of the cross pairs are not in one line" }
        draw::via via1 $xg [draw::cy $g1]
        draw::via via1 $xg [draw::cy $g2]
        set gline($s) [cell::cmp_v $m2 $xg [draw::cy $g1] [draw::cy $g2]]

        # tie the PMOS sources to VDD
        foreach dev [list $mp($s) $mr($s) $ms($s)] {
            set p [dict get $dev a]
            cell::cmp_v $m2 [draw::cx $p] [draw::cy $p] $ynt1c
            draw::via via1 [draw::cx $p] $ynt1c
        }
    }

    # Cross RP to the right gate line and RN to the left. Each crosses the other's two PMOS
    # drain risers, so both have the same length and crossings.
    foreach s {-1 1} {
        set x1 [draw::cx [dict get $mr($s) b]]
        set x2 [draw::cx $gline([expr {-$s}])]
        cell::cmp_h $m3 $yc($s) $x1 $x2
        draw::via via2 $x1 $yc($s)
        draw::via via2 $x2 $yc($s)
    }

    # route CLK to the precharge gates and XM0
    set yk [draw::cy [dict get $mr(-1) g]]
    foreach s {-1 1} {
        foreach dev [list $mr($s) $ms($s)] {
            draw::stack m1 m3 [draw::cx [dict get $dev g]] [draw::cy [dict get $dev g]]
        }
    }
    set clk [cell::cmp_h $m3 $yk [draw::cx [dict get $mr(-1) g]] [draw::cx [dict get $mr(1) g]]]
    set g [dict get $m0 g]
    set yg [expr {[lindex $g 3] - 0.16}]
    draw::via via1 [draw::cx $g] $yg
    cell::cmp_v $m2 [draw::cx $g] $yg $yk
    draw::via via2 [draw::cx $g] $yk

    # --- place the buffers and the NOR latch
    # Columns from the edge in: buffer (RP to RB), NOR input RB, NOR input OUTN (output OUTP);
    # mirrored on the right with RN, SB and OUTN.
    set ys2 [expr {$wt1 + 0.5}]
    prim::tap_strip p -$xe $ys2 $xe [expr {$ys2 + $tw}]
    set yn2 [expr {$ys2 + $tw + 0.9}]
    set yp2 [expr {$yn2 + 3.6}]
    set ynt2 [expr {$yp2 + 1.95}]
    prim::tap_strip n -$xe $ynt2 $xe [expr {$ynt2 + $tw}]
    set ytop [expr {$ynt2 + $tw + $in}]
    draw::rect [kit::get nwell] [expr {-$xe - $in}] [expr {$yp2 - 1.6}] [expr {$xe + $in}] $ytop
    set ys2c [expr {$ys2 + $tw / 2.0}]
    set ynt2c [expr {$ynt2 + $tw / 2.0}]
    set yo(-1) [expr {$yn2 + 1.0}]
    set yo(1) [expr {$yn2 + 1.8}]
    set yjog [expr {$yn2 + 2.4}]
    foreach s {-1 1} f {0 1} names {{XM15 XM16 XM17 XM19 XM18 XM20} {XM13 XM14 XM21 XM23 XM22 XM24}} {
        lassign $names pb nb p1 n1 p2 n2
        foreach col {buf nor1 nor2} x {6.4 4.2 2.0} pn [list $pb $p1 $p2] nn [list $nb $n1 $n2] {
            set P($s,$col) [cell::mos $pn pfet $me [expr {$s * $x}] $yp2 col0 $f]
            set N($s,$col) [cell::mos $nn nfet $me [expr {$s * $x}] $yn2 col0 $f]
            # join the gates
            set gp [dict get $P($s,$col) g]
            set gn [dict get $N($s,$col) g]
            set xg [draw::cx $gp]
            draw::via via1 $xg [draw::cy $gp]
            draw::via via1 $xg [draw::cy $gn]
            set gl($s,$col) [cell::cmp_v $m2 $xg [draw::cy $gn] [draw::cy $gp]]
            # tie the NMOS source to VSS
            set b [dict get $N($s,$col) b]
            cell::cmp_v $m2 [draw::cx $b] $ys2c [draw::cy $b]
            draw::via via1 [draw::cx $b] $ys2c
        }
        # tie the PMOS sources to VDD
        foreach col {buf nor1} {
            set a [dict get $P($s,$col) a]
            cell::cmp_v $m2 [draw::cx $a] [draw::cy $a] $ynt2c
            draw::via via1 [draw::cx $a] $ynt2c
        }
        # join the outputs
        foreach col {buf nor2} {
            set a [dict get $N($s,$col) a]
            set b [dict get $P($s,$col) b]
            cell::cmp_v $m2 [draw::cx $a] [draw::cy $a] [expr {$yjog + 0.16}]
            cell::cmp_h $m2 $yjog [expr {min([draw::cx $a], [draw::cx $b]) - 0.16}] [expr {max([draw::cx $a], [draw::cx $b]) + 0.16}]
            set out($s,$col) [cell::cmp_v $m2 [draw::cx $b] [expr {$yjog - 0.16}] [draw::cy $b]]
        }
        # route the PMOS stack's middle node
        set b [dict get $P($s,nor1) b]
        set a [dict get $P($s,nor2) a]
        set xq [expr {[draw::cx [dict get $P($s,nor1) a]] - $s * 1.1}]
        cell::cmp_h $m2 [draw::cy $b] [expr {min($xq, [draw::cx $b]) - 0.16}] [expr {max($xq, [draw::cx $b]) + 0.16}]
        cell::cmp_v $m2 $xq [expr {[draw::cy $b] - 0.16}] [draw::cy $a]
        draw::via via2 $xq [draw::cy $a]
        cell::cmp_h $m3 [draw::cy $a] $xq [draw::cx $a]
        draw::via via2 [draw::cx $a] [draw::cy $a]
        # route the buffer output to the NOR
        set y $yo([expr {-$s}])
        set x1 [draw::cx [dict get $N($s,buf) a]]
        set x2 [draw::cx $gl($s,nor1)]
        draw::via via2 $x1 $y
        draw::via via2 $x2 $y
        set bufout($s) [cell::cmp_h $m3 $y $x1 $x2]
        # route RP up to the buffer
        set x [draw::cx $gl($s,buf)]
        draw::via via3 $x $yh
        set y [expr {$yjog + 0.5}]
        cell::cmp_v $m4 $x $yh $y
        draw::stack m2 m4 $x $y x
    }
    # cross-couple the NOR outputs
    foreach s {-1 1} {
        set y $yo($s)
        set a [dict get $N($s,nor1) a]
        cell::cmp_v $m2 [draw::cx $a] [draw::cy $a] $y
        draw::via via2 [draw::cx $a] $y
        set xo [draw::cx [dict get $N($s,nor2) a]]
        draw::via via2 $xo $y
        set x2 [draw::cx $gl([expr {-$s}],nor2)]
        draw::via via2 $x2 $y
        set outl($s) [cell::cmp_h $m3 $y [draw::cx $a] $x2]
    }

    # --- tie every ring and stripe to the spines
    set vss [cell::cmp_v $m4 -$xsp 0 $ytop]
    set vdd [cell::cmp_v $m4 $xsp 0 $ytop]
    foreach {ring y} [list [dict get $arr ring,left] [expr {$ya + 27.0}] \
                          [lindex [dict get $pre ring] 2] [expr {[lindex [dict get $pre box] 1] + 6.0}] \
                          [lindex [dict get $lat ring] 2] [expr {$ylat + 1.0}]] {
        cell::cmp_h $m1 $y -$xsp [lindex $ring 2]
        draw::stack m1 m4 -$xsp $y x
    }
    foreach y [list [expr {$yt0 + $tw / 2.0}] $ys2c] { draw::stack m1 m4 -$xsp $y x }
    foreach y [list $ynt1c $ynt2c] { draw::stack m1 m4 $xsp $y x }

    # --- bring the ports out and label them
    foreach s {-1 1} t {ga gb} name {INP INN} index {1 2} {
        set b [dict get $pre $t]
        set y [draw::cy $b]
        set x [expr {$s < 0 ? [lindex $b 0] + 0.5 : [lindex $b 2] - 0.5}]
        cell::cmp_h $m3 $y $x [expr {$s * $xe}]
        draw::pin $name $m3 [expr {$s * ($xe - 0.3)}] $y $index
    }
    draw::via via3 0 $yk
    cell::cmp_v $m4 0 $yk $ytop
    draw::pin CLK $m4 0 [expr {$ytop - 0.3}] 3
    foreach s {-1 1} name {OUTP OUTN} index {4 5} {
        set x [expr {$s * 3.5}]
        draw::via via3 $x $yo($s)
        cell::cmp_v $m4 $x $yo($s) $ytop
        draw::pin $name $m4 $x [expr {$ytop - 0.3}] $index
    }
    draw::pin VDD $m4 $xsp [expr {$ytop - 0.3}] 6
    draw::pin VSS $m4 -$xsp [expr {$ytop - 0.3}] 7

    # --- label the nets that the benches probe
    foreach {name b layer} [list DN $line(-1) $m4 DP $line(1) $m4 TAIL $tail(-1) $m4 \
                                RP $rline(-1) $m3 RN $rline(1) $m3 SP $sline(-1) $m4 SN $sline(1) $m4 LT $lt $m2] {
        draw::pin $name $layer [draw::cx $b] [draw::cy $b]
    }
}
