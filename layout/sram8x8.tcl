# SRAM array layout

set ::cell::needs(sram8x8) {sram6t}

# Paint a box given by offsets from the line x = xc, and its mirror image about that line.
proc cell::bit_twin {layer xc x1 y1 x2 y2} {
    draw::rect $layer [expr {$xc + $x1}] $y1 [expr {$xc + $x2}] $y2
    draw::rect $layer [expr {$xc - $x1}] $y1 [expr {$xc - $x2}] $y2
}

# Sizes of one transistor pair of the bit cell: both alike, one finger, no multiplier.
proc cell::bit_size {a b} {
    set da [dev sram8x8 $a]
    set db [dev sram8x8 $b]
    foreach k {w l nf m} {
        if {[dict get $da $k] != [dict get $db $k]} {
            error "sram8x8 $b: $k [dict get $db $k] differs from $a's [dict get $da $k]; the bit cell is symmetric"
        }
    }
    if {[dict get $da nf] != 1 || [dict get $da m] != 1} {
        error "sram8x8 $a: nf [dict get $da nf] m [dict get $da m]; the bit cell draws one finger"
    }
    list [dict get $da w] [dict get $da l]
}

proc cell::sram6t {} {
    foreach k {poly_s poly_diff_s diff_ext poly_ext cont cont_end cont_gate_s cont_poly_in
               cont_poly_end pc_diff_s pc_pdiff_s li_w li_s li_end mcon_s m1_cont_in diff_s
               well_pdiff_in well_ndiff_s well_w metal_s} {
        set $k [kit::rule $k]
    }
    array set v1 [kit::via via1]
    set vh [expr {$v1(size) / 2.0 + $v1(reach)}]

    # read the sizes
    lassign [bit_size XPU1 XPU2] wpu lpu
    lassign [bit_size XPD1 XPD2] wpd lpd
    lassign [bit_size XPG1 XPG2] wpg lpg
    if {$lpu != $lpd} { error "sram8x8: XPU1 L $lpu differs from XPD1 L $lpd; one poly line gates both" }
    if {$wpg > $wpd} { error "sram8x8: XPG1 W $wpg is wider than XPD1 W $wpd; the diffusion steps up from the access device" }
    set linv $lpd

    # set x as offsets from the cell's centre line, left half (the right half mirrors it)
    set pw [expr {$cont + 2 * $cont_poly_in}]
    # The gap between the inverter gates holds the source contact and both cross-coupling
    # poly pads, which face each other a poly space apart.
    set g [expr {max($pw - $linv + $poly_s / 2.0, $cont / 2.0 + $cont_gate_s)}]
    set inv_r [expr {-$g}]
    set inv_l [expr {$inv_r - $linv}]
    set xs [expr {$inv_l - $diff_ext}]
    set qc_r [expr {$inv_l - $cont_gate_s}]
    set qc_l [expr {$qc_r - $cont}]
    set pg_r [expr {min($xs - $poly_diff_s, $qc_l - $cont_gate_s)}]
    set pg_l [expr {$pg_r - $lpg}]
    set bc_r [expr {$pg_l - $cont_gate_s}]
    set bc_l [expr {$bc_r - $cont}]
    set nd_l [expr {$bc_l - $cont_end}]
    set pd_l [expr {$qc_l - $cont_end}]
    set blx [expr {($bc_l + $bc_r) / 2.0}]
    set p1c_l [expr {$inv_l + $cont_poly_in}]
    set wa_l [expr {$p1c_l - $li_end}]
    set st_r [expr {$wa_l - $li_s}]
    set st_l [expr {$st_r - $li_w}]
    set wc [expr {max(-2 * $nd_l + $diff_s, -2 * $blx + 2 * $vh + $metal_s)}]
    set wc [expr {ceil($wc / 0.01 - 1e-6) * 0.01}]
    set xc [kit::snap [expr {$wc / 2.0}]]
    set wc [expr {2 * $xc}]

    # set y from the bottom edge, where the word line runs (0.2 um of poly)
    set sp_b [expr {$poly_s / 2.0}]
    set sp_t [expr {$sp_b + 0.2}]
    set nd_b [expr {$sp_t + $poly_s + $poly_ext}]
    set nn_t [expr {$nd_b + $wpg}]
    set nw_t [expr {$nd_b + $wpd}]
    set pg_t [expr {$nn_t + $poly_ext}]
    set cn_b [expr {$nd_b + ($wpg - $cont) / 2.0}]
    set cn_t [expr {$cn_b + $cont}]
    set sc_t [expr {$nw_t - $cont_end}]
    set sc_b [expr {$sc_t - $cont}]
    set p1_b [expr {$nw_t + $pc_diff_s}]
    set p1_t [expr {$p1_b + $cont}]
    set p2_b [expr {$p1_t + $li_s}]
    set p2_t [expr {$p2_b + $cont}]
    set pd_b [expr {max($p2_t + $pc_pdiff_s, $p2_t + $cont_poly_end + $poly_diff_s, $nw_t + $well_ndiff_s + $well_pdiff_in)}]
    set pd_t [expr {$pd_b + $wpu}]
    set pc_b [expr {$pd_b + ($wpu - $cont) / 2.0}]
    set pc_t [expr {$pc_b + $cont}]
    set well_b [expr {$pd_b - $well_pdiff_in}]
    set inv_t [expr {$pd_t + $poly_ext}]
    set hc [expr {max($inv_t + $poly_s / 2.0, $pd_t + $diff_s / 2.0, $well_b + $well_w)}]
    set hc [kit::snap [expr {ceil($hc / 0.01 - 1e-6) * 0.01}]]
    set jog_b [expr {$cn_t + $li_end + $li_s}]
    set jog_t [expr {$jog_b + $li_w}]
    set vm_t [expr {$hc - $mcon_s / 2.0}]
    set vm_b [expr {$vm_t - $cont}]

    # check the bit line pads against the source line, and the storage node's jog against
    # the cross-coupling
    set sl_b [expr {$sc_b - $m1_cont_in}]
    if {$cn_b + $cont / 2.0 + $vh + $metal_s > $sl_b + 1e-6} { error "sram6t: the bit line pads come within [kit::rule metal_s] um of the source line" }
    if {$jog_t + $li_s > $p1_b + 1e-6} { error "sram6t: the storage node's li jog comes too close to the cross-coupling" }

    set nd [kit::get diff,nfet]
    set pd [kit::get diff,pfet]
    set po [kit::get poly]
    set li [kit::get li]
    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set mc [kit::get mcon]

    # draw the access devices' narrow diffusion, stepping up to the pull-downs', and the
    # pull-ups' diffusion in the well
    draw::rect $nd [expr {$xc + $nd_l}] $nd_b [expr {$xc - $nd_l}] $nn_t
    draw::rect $nd [expr {$xc + $xs}] $nd_b [expr {$xc - $xs}] $nw_t
    draw::rect $pd [expr {$xc + $pd_l}] $pd_b [expr {$xc - $pd_l}] $pd_t
    draw::rect [kit::get nwell] 0 $well_b $wc $hc

    # draw the word line, access gates, inverter gates and their cross-coupling pads
    draw::rect $po 0 $sp_b $wc $sp_t
    bit_twin $po $xc $pg_l $sp_b $pg_r $pg_t
    bit_twin $po $xc $inv_l [expr {$nd_b - $poly_ext}] $inv_r $inv_t
    draw::rect $po [expr {$xc + $inv_l}] [expr {$p1_b - $cont_poly_end}] [expr {$xc + $inv_l + $pw}] [expr {$p1_t + $cont_poly_end}]
    draw::rect $po [expr {$xc - $inv_l - $pw}] [expr {$p2_b - $cont_poly_end}] [expr {$xc - $inv_l}] [expr {$p2_t + $cont_poly_end}]

    # draw the contacts
    bit_twin [kit::get diffc,nfet] $xc $bc_l $cn_b $bc_r $cn_t
    bit_twin [kit::get diffc,nfet] $xc $qc_l $cn_b $qc_r $cn_t
    draw::rect [kit::get diffc,nfet] [expr {$xc - $cont / 2.0}] $sc_b [expr {$xc + $cont / 2.0}] $sc_t
    bit_twin [kit::get diffc,pfet] $xc $qc_l $pc_b $qc_r $pc_t
    draw::rect [kit::get diffc,pfet] [expr {$xc - $cont / 2.0}] $pc_b [expr {$xc + $cont / 2.0}] $pc_t
    draw::rect [kit::get polyc] [expr {$xc + $p1c_l}] $p1_b [expr {$xc + $p1c_l + $cont}] $p1_t
    draw::rect [kit::get polyc] [expr {$xc - $p1c_l - $cont}] $p2_b [expr {$xc - $p1c_l}] $p2_t

    # draw li pads for the bit lines (a little over li.6's minimum area) and the source line,
    # and the supply strip
    set e 0.03
    bit_twin $li $xc [expr {$bc_l - $e}] [expr {$cn_b - $li_end}] [expr {$bc_r + $e}] [expr {$cn_t + $li_end}]
    draw::rect $li [expr {$xc - $cont / 2.0 - $li_end}] [expr {$sc_b - $li_end}] [expr {$xc + $cont / 2.0 + $li_end}] $sc_t
    draw::rect $li [expr {$xc - $cont / 2.0}] [expr {$pc_b - $li_end}] [expr {$xc + $cont / 2.0}] $hc

    # Route each storage node on li from its pull-down contact out past the other node's gate
    # pad and up to its pull-up contact. Its wire to the far gate pad leaves from that strip.
    bit_twin $li $xc $qc_l [expr {$cn_b - $li_end}] $qc_r $jog_t
    bit_twin $li $xc $st_l $jog_b $qc_r $jog_t
    bit_twin $li $xc $st_l $jog_b $st_r [expr {$pc_t + $li_end}]
    bit_twin $li $xc $st_l [expr {$pc_b - $li_end}] $qc_r [expr {$pc_t + $li_end}]
    draw::rect $li [expr {$xc + $st_l}] $p2_b [expr {$xc - $wa_l}] $p2_t
    draw::rect $li [expr {$xc + $wa_l}] $p1_b [expr {$xc - $st_l}] $p1_t

    # draw metal1: bit line pads, source line and supply line
    bit_twin $mc $xc $bc_l $cn_b $bc_r $cn_t
    draw::rect $mc [expr {$xc - $cont / 2.0}] $sc_b [expr {$xc + $cont / 2.0}] $sc_t
    draw::rect $mc [expr {$xc - $cont / 2.0}] $vm_b [expr {$xc + $cont / 2.0}] $vm_t
    draw::rect $m1 0 $sl_b $wc [expr {$sc_t + $m1_cont_in}]
    draw::rect $m1 0 [expr {$vm_b - $m1_cont_in}] $wc $hc

    # draw the bit lines on metal2 over the whole cell height
    set cny [expr {($cn_b + $cn_t) / 2.0}]
    set blw 0.2
    foreach x [list [expr {$xc + $blx}] [expr {$xc - $blx}]] {
        draw::via via1 $x $cny
        draw::rect $m2 [expr {$x - $blw / 2.0}] 0 [expr {$x + $blw / 2.0}] $hc
    }

    set ::cell::pins(sram6t) [dict create w $wc h $hc bl [expr {$xc + $blx}] blb [expr {$xc - $blx}] \
        wl [list $sp_b $sp_t] sl [list $sl_b [expr {$sc_t + $m1_cont_in}]] vdda [expr {$vm_b - $m1_cont_in}] \
        well $well_b blw $blw]
}

# The word line's contact at the array's left end: poly pad, li, metal1, and a metal2 stub out
# to x0. Dir 1 puts the pad above the line's bottom edge y, dir -1 below its top edge.
proc cell::sram_wl {x y dir x0} {
    set pw [expr {[kit::rule cont] + 2 * [kit::rule cont_poly_in]}]
    set ph [expr {[kit::rule cont] + 2 * [kit::rule cont_poly_end]}]
    set c [kit::rule cont]
    set e [kit::rule li_end]
    set yc [expr {$y + $dir * $ph / 2.0}]
    draw::rect [kit::get poly] [expr {$x - $pw / 2.0}] $y [expr {$x + $pw / 2.0}] [expr {$y + $dir * $ph}]
    draw::rect [kit::get polyc] [expr {$x - $c / 2.0}] [expr {$yc - $c / 2.0}] [expr {$x + $c / 2.0}] [expr {$yc + $c / 2.0}]
    draw::rect [kit::get li] [expr {$x - $c / 2.0 - $e}] [expr {$yc - $c / 2.0}] [expr {$x + $c / 2.0 + $e}] [expr {$yc + $c / 2.0}]
    draw::rect [kit::get mcon] [expr {$x - $c / 2.0}] [expr {$yc - $c / 2.0}] [expr {$x + $c / 2.0}] [expr {$yc + $c / 2.0}]
    draw::via via1 $x $yc
    draw::rect [kit::get m2] $x0 [expr {$yc - 0.1}] $x [expr {$yc + 0.1}]
    return $yc
}

proc cell::sram8x8 {} {
    set me sram8x8
    set m1 [kit::get m1]
    set m2 [kit::get m2]
    set m3 [kit::get m3]
    set nw [kit::get nwell]
    set tw [kit::rule tap_w]
    set in [kit::rule well_tap_in]
    array set v1 [kit::via via1]
    set vh [expr {$v1(size) / 2.0 + $v1(reach)}]
    set bit $::cell::pins(sram6t)
    set wc [dict get $bit w]
    set hc [dict get $bit h]
    set n 8
    set aw [expr {$n * $wc}]
    set ah [expr {$n * $hc}]

    # place the cells; odd rows are mirrored, so that each row pair shares one N-well
    for {set r 0} {$r < $n} {incr r} {
        for {set c 0} {$c < $n} {incr c} {
            set x [kit::snap [expr {$c * $wc}]]
            box values 0 0 0 0
            if {$r % 2 == 0} {
                getcell sram6t child 0 0 parent ${x}um [kit::snap [expr {$r * $hc}]]um
            } else {
                getcell sram6t v child 0 0 parent ${x}um [kit::snap [expr {($r + 1) * $hc}]]um
            }
            identify XC$r$c
        }
    }

    # set the columns beside the array: word line contacts and taps on the left; supply spine,
    # taps and source line spine on the right
    set x_e -0.6
    set x_o -1.2
    set sw 0.4
    set ms [kit::rule metal_s]
    array set v2 [kit::via via2]
    set ml [expr {max([kit::rule tap_cont_w] / 2.0 + [dict get [kit::via mcon] reach], $v2(size) / 2.0 + $v2(reach))}]
    set xtl [kit::snap [expr {-($ml + $ms + 0.05)}]]
    set xv [kit::snap [expr {$aw + 0.4}]]
    set xtr [kit::snap [expr {$xv + $sw / 2.0 + $ms + $ml + 0.05}]]
    set xs [kit::snap [expr {$xtr + $ml + $ms + $sw / 2.0 + 0.05}]]

    # wire each row pair's well: taps at both ends, the supply line onto its spine
    set well_b [dict get $bit well]
    set vdda_b [dict get $bit vdda]
    for {set p 0} {$p < $n / 2} {incr p} {
        set base [expr {2 * $p * $hc}]
        set yw1 [expr {$base + $well_b}]
        set yw2 [expr {$base + 2 * $hc - $well_b}]
        set ym [expr {$base + $hc}]
        foreach x [list $xtl $xtr] {
            prim::tap_strip n [expr {$x - $tw / 2.0}] [expr {$yw1 + $in}] [expr {$x + $tw / 2.0}] [expr {$yw2 - $in}] 1
            draw::stack m1 m3 $x $ym
        }
        draw::rect $nw $aw $yw1 [expr {$xtr - $tw / 2.0}] $yw2
        draw::wire $m3 0.4 $xtl $ym $xtr $ym
        draw::rect $m1 $aw [expr {$base + $vdda_b}] [expr {$xv + $vh}] [expr {$base + 2 * $hc - $vdda_b}]
        draw::via via1 $xv $ym
    }

    # bring every source line to its spine
    lassign [dict get $bit sl] sl1 sl2
    set slys {}
    for {set r 0} {$r < $n} {incr r} {
        if {$r % 2 == 0} {
            set y1 [expr {$r * $hc + $sl1}]
            set y2 [expr {$r * $hc + $sl2}]
        } else {
            set y1 [expr {($r + 1) * $hc - $sl2}]
            set y2 [expr {($r + 1) * $hc - $sl1}]
        }
        draw::rect $m1 $aw $y1 [expr {$xs + $vh}] $y2
        draw::via via1 $xs [expr {($y1 + $y2) / 2.0}]
        lappend slys [expr {($y1 + $y2) / 2.0}]
    }
    set slspine [draw::rect $m2 [expr {$xs - $sw / 2.0}] [expr {[lindex $slys 0] - $vh}] [expr {$xs + $sw / 2.0}] [expr {[lindex $slys end] + $vh}]]

    # place the footer and the clamp right of the source line spine
    set col0 [expr {$xs + 1.4}]
    set mf [cell::mos XMF nfet $me $col0 [expr {$ah / 2.0 - 3.0}] col0]
    set mc [cell::mos XMC nfet $me $col0 [expr {$ah / 2.0 + 3.0}] col0]

    # close the guard ring round everything
    set gx1 [expr {$x_o - $vh - 0.5}]
    set gy1 -0.5
    set gy2 [expr {$ah + 0.5}]
    set gx2 [expr {max([lindex [dict get $mf box] 2], [lindex [dict get $mc box] 2]) + 0.6}]
    set ring [prim::guard_ring p $gx1 $gy1 $gx2 $gy2]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set xr [draw::cx [dict get $ring right]]

    # run each word line on past the array to its contact; the two rows that meet at a
    # pull-down edge have their contacts staggered
    lassign [dict get $bit wl] sp_b sp_t
    set pw [expr {[kit::rule cont] + 2 * [kit::rule cont_poly_in]}]
    for {set r 0} {$r < $n} {incr r} {
        if {$r % 2 == 0} {
            set x $x_e
            set y1 [expr {$r * $hc + $sp_b}]
            set y2 [expr {$r * $hc + $sp_t}]
            set yw [cell::sram_wl $x $y1 1 $ox1]
        } else {
            set x $x_o
            set y1 [expr {($r + 1) * $hc - $sp_t}]
            set y2 [expr {($r + 1) * $hc - $sp_b}]
            set yw [cell::sram_wl $x $y2 -1 $ox1]
        }
        draw::rect [kit::get poly] [expr {$x - $pw / 2.0}] $y1 0 $y2
        set wly($r) $yw
    }

    # wire the footer: sources to the ring, drains to the source line, gate out on metal3
    set b [dict get $mf b]
    draw::rect $m2 [expr {$xs - $sw / 2.0}] [lindex $b 1] [lindex $b 0] [lindex $b 3]
    set a [dict get $mf a]
    draw::rect $m2 [lindex $a 2] [lindex $a 1] [expr {$xr + $vh}] [lindex $a 3]
    draw::via via1 $xr [draw::cy $a]
    set g [dict get $mf g]
    set yact [expr {[lindex $g 3] - $vh}]
    draw::stack m1 m3 [draw::cx $g] $yact
    draw::wire $m3 0.4 [draw::cx $g] $yact [expr {$ox2 - 0.2}] $yact

    # wire the clamp: gate and drain to the source line, source to the ring
    set g [dict get $mc g]
    set a [dict get $mc a]
    set yg [expr {[lindex $g 3] - $vh}]
    draw::via via1 [draw::cx $g] $yg
    draw::rect $m2 [expr {[draw::cx $g] - $vh}] [expr {min($yg - $vh, [lindex $a 1])}] [lindex $a 2] [expr {max($yg + $vh, [lindex $a 3])}]
    draw::rect $m2 [expr {$xs - $sw / 2.0}] [expr {$yg - $vh}] [draw::cx $g] [expr {$yg + $vh}]
    set b [dict get $mc b]
    draw::rect $m2 [lindex $b 2] [lindex $b 1] [expr {$xr + $vh}] [lindex $b 3]
    draw::via via1 $xr [draw::cy $b]

    # run the spines and bit lines out to the ring's outer edge
    draw::rect $m2 [expr {$xv - $sw / 2.0}] $oy1 [expr {$xv + $sw / 2.0}] [expr {(2 * ($n / 2) - 1) * $hc + $vh}]
    draw::rect $m3 [expr {$xtl - 0.2}] $oy1 [expr {$xtl + 0.2}] [expr {(2 * ($n / 2) - 1) * $hc + 0.2}]
    set blw [dict get $bit blw]
    for {set c 0} {$c < $n} {incr c} {
        foreach k {bl blb} {
            set bx($k,$c) [expr {$c * $wc + [dict get $bit $k]}]
            draw::rect $m2 [expr {$bx($k,$c) - $blw / 2.0}] $ah [expr {$bx($k,$c) + $blw / 2.0}] $oy2
        }
    }

    # label the ports, in the schematic's order
    set i 1
    for {set r 0} {$r < $n} {incr r} {
        draw::pin WL$r $m2 [expr {$ox1 + 0.3}] $wly($r) $i
        incr i
    }
    foreach k {bl blb} {
        for {set c 0} {$c < $n} {incr c} {
            draw::pin [string toupper $k]$c $m2 $bx($k,$c) [expr {$oy2 - 0.3}] $i
            incr i
        }
    }
    draw::pin ACT $m3 [expr {$ox2 - 0.4}] $yact $i
    draw::pin VNW $m3 $xtl [expr {$oy1 + 0.3}] [incr i]
    draw::pin VDDA $m2 $xv [expr {$oy1 + 0.3}] [incr i]
    set bm [dict get $ring bottom]
    draw::pin VSS $m1 [expr {$aw / 2.0}] [draw::cy $bm] [incr i]

    # label the source line, which the benches probe
    draw::pin SL $m2 $xs [draw::cy $slspine]
}
