# SKY130 kit table

namespace eval kit {
    variable t
    array set t {
        name        sky130A
        grid        0.005

        dev,nfet    sky130_fd_pr__nfet_01v8
        dev,pfet    sky130_fd_pr__pfet_01v8
        dev,mim     sky130_fd_pr__cap_mim_m3_1
        dev,pfet_lvt  sky130_fd_pr__pfet_01v8_lvt
        dev,res_narrow  sky130_fd_pr__res_xhigh_po_0p35
        dev,res_medium  sky130_fd_pr__res_xhigh_po_0p69
        dev,res_wide    sky130_fd_pr__res_xhigh_po_1p41

        gen,lib     sky130
        gen,nfet    sky130_fd_pr__nfet_01v8
        gen,pfet    sky130_fd_pr__pfet_01v8
        gen,mim     sky130_fd_pr__cap_mim_m3_1
        gen,pfet_lvt  sky130_fd_pr__pfet_01v8_lvt
        gen,res_narrow  sky130_fd_pr__res_xhigh_po_0p35
        gen,res_medium  sky130_fd_pr__res_xhigh_po_0p69
        gen,res_wide    sky130_fd_pr__res_xhigh_po_1p41
        param,res_narrow  {}
        param,res_medium  {}
        param,res_wide    {}
        gen,mos     {}

        nwell       nwell
        ntap        nsd
        ntapc       nsc
        ptap        psd
        ptapc       psc
        li          locali
        diffc,nfet  ndiffc
        diffc,pfet  pdiffc
        diffc,pfet_lvt  pdiffc
        polyc       polycont
        mcon        viali
        m1          metal1
        m2          metal2
        m3          metal3
        m4          metal4
        m5          metal5
        m6          {}
        mim         mimcap
        mimc        mimcapcontact
        mimb        m4
        mimp        m3
        mimt        m4
        stack       {li mcon m1 via1 m2 via2 m3 via3 m4}
    }

    # Contacts: Magic type, the lower and upper layer, the contact box that Magic needs
    # (its own border included), and how far both metals reach past it. The reach is the
    # larger of the two directional enclosure rules, so one square via is legal in any
    # direction: mcon 0.06 (m1.5), via1 0.03 (via.5a), via2 0.045 (via2.5), via3 0.03 (via3.5).
    variable via
    array set via {
        mcon {type viali lo locali hi metal1 size 0.17 reach 0.06}
        via1 {type via1  lo metal1 hi metal2 size 0.26 reach 0.03}
        via2 {type via2  lo metal2 hi metal3 size 0.28 reach 0.045}
        via3 {type via3  lo metal3 hi metal4 size 0.32 reach 0.03}
    }

    # Widths and spacings that placement and wiring use (the rule named in each case).
    variable rule
    array set rule {
        well_s        1.27
        well_tap_in   0.18
        well_ptap_s   0.5
        tap_w         0.53
        tap_cont_w    0.17
        tap_cont_end  0.3
        tap_cont_s    0.19
        tap_m1_reach  0.06
        mim_unit      16
        mim_pitch     17.6
        mim_m3_s      1.34
        mim_w_min     2
        mim_w_max     30
    }
    # well_s: nwell.2a; well_tap_in: diff/tap.8; well_ptap_s: a margin over tap.9 (0.13);
    # tap_w: tap stripe so that the contact has 0.18 on each long side (licon.7 asks 0.12);
    # tap_cont_end: contacts stop short of a ring's corners (as the kit's guard rings do);
    # tap_cont_s: contact to contact, the larger of licon.2 (0.17) and mcon.2 (0.19); tap_m1_reach:
# metal1 past the mcons (m1.5);
    # mim_pitch: unit to unit in a column, as the generator draws 16 um units (0.2 um of bottom
    # plate round each, 1.2 um apart; capm.2a asks 0.84); mim_m3_s: capm.11.
}

# Resistor arrays (prims/divider.tcl): the generator's layers for the xhigh_po body and its
# contacts, the ring's clearance from the resistors' poly, and the metal1 clearance of the link
# tracks from the unit ends and from each other. Kinds res_narrow, res_medium and res_wide are the
# generator's widths 0.35, 0.69 and 1.41 um.
array set kit::t {
    res         xpolyres
    resc        xpolycontact
}
array set kit::rule {
    res_ring_s    0.6
    res_track_s   0.28
}
# res_ring_s: the 0.48 um that the generator keeps between its resistors and its own ring
# (poly.9 in Magic's rules), with a margin.

# Common-centroid pairs (prims/pair_cc.tcl)
array set kit::rule {
    pair_gap          0.42
    pair_track_w      0.4
    pair_track_pitch  0.8
    pair_track_gap    0.4
    pair_ring_gap     0.4
    metal_s           0.14
    m3_s              0.3
    m2_area           0.0676
    m3_area           0.24
    m4_area           0.24
    m5_area           4.0
    m1_area           0.083
}
# pair_gap: diffusion to diffusion between units, so that the via1 pads and metal2 risers of
# neighbouring columns keep metal_s with a via2 pad beside them (0.2 would do); pair_track_*:
# metal3 tracks (m3.1, m3.2 ask 0.3) and their clearance from the row; pair_ring_gap: units and
# tracks to the tap ring's inner edge (diff/tap.3 asks 0.27); metal_s: m1.2 and m2.2; m3_s: m3.2;
# m1_area to m5_area: the least area of each metal (m1.6, m2.6, m3.6, m4.4a, met5.4), in um2.

# Hand-drawn devices (layout/sram8x8.tcl): diffusion and poly layers, and the front-end rules
# that set the bit cell's pitch.
array set kit::t {
    diff,nfet   ndiff
    diff,pfet   pdiff
    poly        poly
}
array set kit::rule {
    poly_s          0.21
    poly_diff_s     0.075
    diff_ext        0.25
    poly_ext        0.13
    cont            0.17
    cont_end        0.06
    cont_gate_s     0.055
    cont_poly_in    0.05
    cont_poly_end   0.08
    pc_diff_s       0.19
    pc_pdiff_s      0.235
    li_w            0.17
    li_s            0.17
    li_end          0.08
    mcon_s          0.19
    m1_cont_in      0.03
    diff_s          0.27
    well_pdiff_in   0.18
    well_ndiff_s    0.34
    well_w          0.84
}
# poly_s: poly.2; poly_diff_s: poly.4; diff_ext: poly.7; poly_ext: poly.8; cont: licon.1;
# cont_end: licon.5c (diffusion past a contact, in one direction); cont_gate_s: licon.11;
# cont_poly_in and cont_poly_end: licon.8 and licon.8a; pc_diff_s: licon.14; pc_pdiff_s:
# licon.9 with psdm.5a; li_w, li_s, li_end: li.1, li.3, li.5; mcon_s: mcon.2; m1_cont_in:
# m1.4; diff_s: difftap.3; well_pdiff_in: difftap.8; well_ndiff_s: difftap.9; well_w: nwell.1.
