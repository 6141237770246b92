# SG13G2 kit table

namespace eval kit {
    variable t
    array set t {
        name        ihp-sg13g2
        grid        0.005

        dev,nfet    sg13_lv_nmos
        dev,pfet    sg13_lv_pmos
        dev,mim     cap_cmim
        dev,pfet_lvt  {}
        dev,res_narrow  rppd
        dev,res_medium  rppd
        dev,res_wide    rppd

        gen,lib     sg13g2
        gen,nfet    sg13_lv_nmos
        gen,pfet    sg13_lv_pmos
        gen,mim     cap_cmim
        gen,pfet_lvt  {}
        gen,res_narrow  rppd
        gen,res_medium  rppd
        gen,res_wide    rppd
        param,res_narrow  {w 0.5 bar 0 vias 0}
        param,res_medium  {w 1 bar 0 vias 0}
        param,res_wide    {w 2 bar 0 vias 0}
        gen,mos     {viasrc 0 viadrn 0 viagate 0}

        nwell       nwell
        ntap        nsd
        ntapc       nsc
        ptap        psd
        ptapc       psc
        li          {}
        diffc,nfet  ndiffc
        diffc,pfet  pdiffc
        diffc,pfet_lvt  {}
        polyc       polycont
        mcon        {}
        m1          metal1
        m2          metal2
        m3          metal3
        m4          metal4
        m5          metal5
        m6          metal6
        mim         mimcap
        mimc        mimcapcontact
        mimb        m5
        mimp        m5
        mimt        m6
        stack       {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
    }

    # Contacts: the box that Magic needs (its cut of 0.19 um and a 0.005 um border), and how far
    # both metals reach past it. Reach 0.045 gives the 0.05 um endcap (V1.c1 and Mn.c1) on
    # every side. TopVia1 (via5): 0.42 um cut with a 0.1 um border; its TopMetal1 pad is the
    # 1.64 um minimum width (TM1.a), past the 0.42 um enclosure of TV1.d.
    variable via
    array set via {
        via1 {type via1 lo metal1 hi metal2 size 0.2 reach 0.045}
        via2 {type via2 lo metal2 hi metal3 size 0.2 reach 0.045}
        via3 {type via3 lo metal3 hi metal4 size 0.2 reach 0.045}
        via4 {type via4 lo metal4 hi metal5 size 0.2 reach 0.045}
        via5 {type via5 lo metal5 hi metal6 size 0.62 reach 0.0 hi_reach 0.51}
    }

    variable rule
    array set rule {
        well_s        1.8
        well_tap_in   0.24
        well_ptap_s   0.5
        tap_w         0.52
        tap_cont_w    0.16
        tap_cont_end  0.3
        tap_cont_s    0.18
        tap_m1_reach  0.05
        mim_unit      16
        mim_pitch     17.8
        mim_m3_s      0.6
        mim_w_min     2
        mim_w_max     30
    }
    # well_s: NW.b1 (wells of different nets); well_tap_in: NW.e; well_ptap_s: a margin over NW.f
    # (0.24); tap_w: the 0.16 um contact with 0.18 on each long side (Cnt.c asks 0.07);
    # tap_cont_s: Cnt.b; tap_m1_reach: M1.c1; mim_pitch: unit to unit as the generator draws
    # 16 um units (0.6 um of Metal5 round each, MIM.c, and 0.6 um between plates);
    # mim_m3_s: other metal on the bottom plate's layer (Metal5) kept 0.6 um away.
}

# Resistor arrays: kinds res_narrow, res_medium and res_wide are rppd of W 0.5 (the generator's
# least), 1 and 2 um, drawn with 'bar 0' (CntB.h1) and without the generator's own via1
array set kit::t {
    res         ppolyres
    resc        polycont
}
array set kit::rule {
    res_ring_s    0.6
    res_track_s   0.24
}
# res_ring_s: from the contacts and bodies to the ring, the 0.07 um of poly head past a contact,
# the 0.18 um of EXTBlock round the poly (Rppd.d), 0.31 from there to the ring's pSD (EXTB.c) and
# the 0.03 um by which that pSD passes the tie, 0.59 in all; res_track_s: metal_s.

# Common-centroid pairs
array set kit::rule {
    pair_gap          0.42
    pair_track_w      0.4
    pair_track_pitch  0.8
    pair_track_gap    0.4
    pair_ring_gap     0.4
    metal_s           0.24
    m3_s              0.24
    m2_area           0.144
    m3_area           0.144
    m4_area           0.144
    m5_area           0.144
    m1_area           0.09
}
# pair_gap: diffusion to diffusion between units; Act.b asks 0.21, and the metal2 risers of
# neighbouring units keep metal_s from 0.23 on; pair_track_w: metal3 tracks that hold the 0.29 um
# via2 and via3 pads (M3.a asks 0.2); pair_track_pitch: 0.4 um between tracks, past M3.e for
# these lines over 0.39 um wide; pair_track_gap: as on SKY130, because the row has no metal3 and
# no rule sets it; pair_ring_gap: units to the tie ring's inner edge, where Act.b asks 0.21, and
# so do pSD.d (0.18 past the 0.03 um of pSD round a substrate tie) and pSD.d1 (0.03 past the
# 0.18 um of pSD round a PMOS, pSD.c).
# metal_s: M2.e (lines wider than 0.39 um over a run past 1 um), which covers M1.b, M1.e and
# M2.b; m3_s: M3.e; m1_area to m5_area: the least area of each metal
# (M1.d, Mn.d), in um2.

# Hand-drawn devices: the bit cell is not drawn on this kit yet
array set kit::t {
    diff,nfet   ndiff
    diff,pfet   pdiff
    poly        poly
}
array set kit::rule {
    poly_s          {}
    poly_diff_s     {}
    diff_ext        {}
    poly_ext        {}
    cont            {}
    cont_end        {}
    cont_gate_s     {}
    cont_poly_in    {}
    cont_poly_end   {}
    pc_diff_s       {}
    pc_pdiff_s      {}
    li_w            {}
    li_s            {}
    li_end          {}
    mcon_s          {}
    m1_cont_in      {}
    diff_s          {}
    well_pdiff_in   {}
    well_ndiff_s    {}
    well_w          {}
}
