#!/usr/bin/env tclsh
# Pump hand analysis

namespace eval pump {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable kinds   {nmos_diode pmos_diode pmos_gate}
    # the gate-driven switch's models: the premise (refill to VDD), the refill level, its bound, the drive edge
    variable gate_models {pmos_gate pmos_gate_refill pmos_gate_bound pmos_gate_edge}
    variable corners {tt ss_cold ff_hot}
    # device figures each corner must hold, all numbers
    variable keys {vdd temp n_vt0 n_gamma n_phi2 p_vt0 p_gamma p_phi2 n_ron_sq p_ron_sq
                   n_cgmean_ff p_cgmean_ff n_cdb_ff p_cdb_ff p_w_um p_l_um
                   mim_ca_ff_um2 mim_cp_ff_um mim_dw_um}
    # and the model names of the fit's two devices
    variable model_keys {n_model p_model}
    # The design's operating values (architecture, Charge pump and Sign-off); the start-up row
    # need_row_a comes from the kit's configuration (pump::use_kit)
    variable design {
        n          1
        branches   2
        f_hz       10e6
        cload_f    200e-12
        iload_a    5e-6
        t_start_s  100e-6
        i_div_a    0.8e-6
        vnw_off_v  0.05
        n_max      32
        units_max  64
    }
    # Kits: the names their cells give the MIM unit, the kit's 1.8 V (SKY130) or low-voltage
    # (SG13G2) switch models as glob patterns, and the unit of a length written without a suffix
    # (SKY130 cells run with scale 1e-6, SG13G2 in metres). Which model a switch is, the device
    # table says (n_model, p_model).
    variable kits {
        sky130 {mim sky130_fd_pr__cap_mim_m3_1 pfet sky130_fd_pr__pfet_01v8* nfet sky130_fd_pr__nfet_01v8* bare_um 1}
        sg13g2 {mim cap_cmim pfet sg13_lv_pmos nfet sg13_lv_nmos bare_um 1e6}
    }
    variable kit ""
    # halving one of two branch capacitors removes a quarter of the strength
    variable catch_limit [expr {4.0/3.0}]
    # the cells' build rule (the row pump_stress), set by pump::use_kit
    variable stress_limit_v ""
    # the refill fixed point: steps allowed, and the change (V) below which it has converged
    variable refill_maxit 1000
    variable refill_tol_v 1e-9
    # the drive-edge model: its time step, the periods allowed, and the change (V) of a period's
    # start below which it has settled; the edges that its table must give
    variable edge_dt_s 0.05e-9
    variable edge_maxper 300
    variable edge_tol_v 1e-5
    variable edge_names {rise_a fall_a rise_b fall_b}
    # and each edge's first half (10 % to 50 % rising, 90 % to 50 % falling), as edge_mid
    variable edge_mids {rise_a_mid fall_a_mid rise_b_mid fall_b_mid}
}

# ---- input checks ----

# A plain finite decimal (Tcl's string is double also takes nan, inf and blanks).
proc pump::is_num {s} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s
}

# v checked as a number; how: any, nonneg (>= 0), pos (> 0), count (integer >= 1).
proc pump::num {v what {how any}} {
    if {![is_num $v]} { error "$what = '$v' is not a number" }
    switch -- $how {
        any    {}
        nonneg { if {$v < 0} { error "$what = $v is negative" } }
        pos    { if {$v <= 0} { error "$what = $v is not positive" } }
        count  { if {![string is integer -strict $v] || $v < 1} { error "$what = $v is not a count of at least 1" } }
        default { error "pump::num: unknown check $how" }
    }
    return $v
}

# The kit's entry of the kits table; an unknown kit is refused.
proc pump::kit_entry {kit} {
    variable kits
    if {![dict exists $kits $kit]} { error "unknown kit '$kit' (known: [join [dict keys $kits] {, }])" }
    dict get $kits $kit
}

# One number of one [[spec]] row of a configuration: key (min or max) of the row named name,
# which must be given in unit. Other lines of the file are not read.
proc pump::config_row {path name key unit} {
    if {![file readable $path]} { error "configuration $path is missing" }
    set f [open $path r]; set text [read $f]; close $f
    set rows {}
    set in 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$in} { lappend rows $cur }
            set in [expr {$line eq "\[\[spec\]\]"}]
            set cur {}
            continue
        }
        if {$in && [regexp {^(name|min|max|unit)\s*=\s*("[^"]*"|[^\s#]+)\s*(#.*)?$} $line -> k v]} {
            if {[dict exists $cur $k]} { error "$path: a \[\[spec\]\] row gives $k twice" }
            regexp {^"(.*)"$} $v -> v
            dict set cur $k $v
        }
    }
    if {$in} { lappend rows $cur }
    set found {}
    foreach row $rows {
        if {[dict exists $row name] && [dict get $row name] eq $name} { lappend found $row }
    }
    if {[llength $found] != 1} { error "$path: [llength $found] rows named $name, not one" }
    set row [lindex $found 0]
    if {![dict exists $row $key]} { error "$path: row $name has no $key" }
    if {![dict exists $row unit] || [dict get $row unit] ne $unit} { error "$path: row $name is not in $unit" }
    num [dict get $row $key] "$name $key" pos
}

# Selects the kit: its start-up row (pump_iout, uA) and stress limit (pump_stress, mV).
proc pump::use_kit {kit {config ""}} {
    variable root; variable design; variable stress_limit_v
    kit_entry $kit
    if {$config eq ""} { set config [file join $root signoff rbbgen_$kit.toml] }
    set need [config_row $config pump_iout min uA]
    set stress [config_row $config pump_stress max mV]
    dict set design need_row_a [expr {$need * 1e-6}]
    set stress_limit_v [expr {$stress * 1e-3}]
    set [namespace current]::kit $kit
}

# A generated table (analysis/KIT_NAME.tcl) read in a safe interpreter, so that the file is data,
# not code that may act: the dict KIT_NAME, corner -> dict, with at least one corner.
proc pump::read_table {path kit name what} {
    kit_entry $kit
    if {![file readable $path]} { error "$what $path is missing" }
    set f [open $path r]; set text [read $f]; close $f
    set i [interp create -safe]
    set rc [catch {interp eval $i $text} err]
    if {!$rc} { set rc [catch {interp eval $i [list set ${kit}_$name]} table] }
    interp delete $i
    if {$rc} { error "$what $path does not read: [expr {[info exists table] ? $table : $err}]" }
    if {[catch {dict size $table}] || [dict size $table] == 0} { error "$what $path holds no corner" }
    dict for {c cd} $table {
        if {[catch {dict size $cd}]} { error "$what $path: corner $c is not a dict" }
    }
    return $table
}

# Reads a device table and checks that every corner holds every figure as a number.
proc pump::load_devices {path kit} {
    variable keys; variable model_keys
    set devs [read_table $path $kit devices "device table"]
    dict for {c cd} $devs {
        foreach k $keys {
            if {![dict exists $cd $k]} { error "device table $path: corner $c lacks $k" }
            num [dict get $cd $k] "$c $k"
        }
        foreach k $model_keys {
            if {![dict exists $cd $k]} { error "device table $path: corner $c lacks $k" }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $cd $k]]} { error "device table $path: $c $k = '[dict get $cd $k]' is not a model name" }
        }
    }
    return $devs
}

proc pump::corner {devs name} {
    if {![dict exists $devs $name]} { error "no corner $name in the device table (has [dict keys $devs])" }
    return [dict get $devs $name]
}

# One device figure of a corner, checked.
proc pump::fig {cd key {how any}} {
    if {![dict exists $cd $key]} { error "device figure $key missing" }
    return [num [dict get $cd $key] $key $how]
}

# A length in um: a number with a u suffix is in um, one without takes the kit's bare unit.
proc pump::length_um {v bare what} {
    if {[regexp {^(.*)u$} $v -> x]} { return [num $x $what pos] }
    num $v $what pos
    expr {$bare == 1 ? $v : double([format %.9g [expr {$v * $bare}]])}
}

# One instance of a cell: the single line that starts with inst, nodes node names, then the
# device name, which must match the glob pattern device, and key=value parameters (w, l, nf or
# ng, m; no others). Returns a dict of model, w_um, l_um, fingers (1 when not given) and m (1
# when not given).
proc pump::cell_device {text inst nodes device kit what} {
    set bare [dict get [kit_entry $kit] bare_um]
    set lines [regexp -all -inline -line "^$inst\\s.*\$" $text]
    if {[llength $lines] != 1} { error "$what: not one $inst line" }
    set tokens [regexp -all -inline {\S+} [lindex $lines 0]]
    set model [lindex $tokens [expr {$nodes + 1}]]
    if {![string match $device $model]} { error "$what: $inst is not a $device with $nodes nodes" }
    set params [dict create]
    foreach token [lrange $tokens [expr {$nodes + 2}] end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $token -> key value]} { error "$what: $inst: unread parameter '$token'" }
        set key [string tolower $key]
        if {$key ni {w l nf ng m}} { error "$what: $inst: unknown parameter $key" }
        if {$key in {nf ng}} { set key fingers }
        if {[dict exists $params $key]} { error "$what: $inst gives $key twice" }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} { error "$what: $inst has no [string toupper $key]" }
    }
    set fingers [expr {[dict exists $params fingers] ? [dict get $params fingers] : 1}]
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    dict create model $model w_um [length_um [dict get $params w] $bare "$inst W"] l_um [length_um [dict get $params l] $bare "$inst L"] \
        fingers [num $fingers "$inst fingers" count] m [num $m "$inst m" count]
}

proc pump::read_cell {cellfile} {
    if {![file readable $cellfile]} { error "cell $cellfile is missing" }
    set f [open $cellfile r]; set text [read $f]; close $f
    return $text
}

# The stage capacitor of the cell: W, L (um) and m of XCA and XCB, which must match.
proc pump::design_cap {cellfile kit} {
    set mim [dict get [kit_entry $kit] mim]
    set text [read_cell $cellfile]
    set got {}
    foreach inst {XCA XCB} {
        set d [cell_device $text $inst 2 $mim $kit $cellfile]
        lappend got [list [dict get $d w_um] [dict get $d l_um] [dict get $d m]]
    }
    if {[lindex $got 0] ne [lindex $got 1]} { error "$cellfile: XCA and XCB differ ([lindex $got 0] / [lindex $got 1])" }
    return [lindex $got 0]
}

# The refill switches of the pump cell: {W L model} (um) of XMNA, which XMNB must match.
proc pump::fill_switch {cellfile kit} {
    set nfet [dict get [kit_entry $kit] nfet]
    set text [read_cell $cellfile]
    set got {}
    foreach inst {XMNA XMNB} {
        set d [cell_device $text $inst 4 $nfet $kit $cellfile]
        lappend got [list [dict get $d w_um] [dict get $d l_um] [dict get $d model]]
    }
    if {[lindex $got 0] ne [lindex $got 1]} { error "$cellfile: XMNA and XMNB differ ([lindex $got 0] / [lindex $got 1])" }
    return [lindex $got 0]
}

# The output switch's length (um) and model, XMO of the rectifier: {L model}.
proc pump::rectifier_l {cellfile kit} {
    set pfet [dict get [kit_entry $kit] pfet]
    set d [cell_device [read_cell $cellfile] XMO 4 $pfet $kit $cellfile]
    list [dict get $d l_um] [dict get $d model]
}

# The rectifier's switch widths (um): {W of XMO, W of XMW1 = XMW2}. The well switches' source
# and gate load the flying node and are scaled by width from the fit's pfet, so they must be
# XMO's model and length; the output switch must be the fit's pfet (its R and caps).
proc pump::rectifier_w {cellfile kit} {
    set pfet [dict get [kit_entry $kit] pfet]
    set text [read_cell $cellfile]
    set got {}
    foreach inst {XMO XMW1 XMW2} {
        dict set got $inst [cell_device $text $inst 4 $pfet $kit $cellfile]
    }
    set wells [list [dict get $got XMW1 w_um] [dict get $got XMW2 w_um]]
    if {[lindex $wells 0] != [lindex $wells 1]} {
        error "$cellfile: XMW1 and XMW2 differ ([join $wells { / }])"
    }
    foreach inst {XMW1 XMW2} {
        foreach key {model l_um} {
            if {[dict get $got $inst $key] ne [dict get $got XMO $key]} {
                error "$cellfile: $inst is not XMO's $key ([dict get $got $inst $key] / [dict get $got XMO $key])"
            }
        }
    }
    list [dict get $got XMO w_um] [lindex $wells 0]
}

# ---- device and circuit terms ----

# One branch's capacitor at the corner's cap setting, as the kit's subcircuit computes it.
proc pump::mim_c {cd w l m} {
    num $w W pos; num $l L pos; num $m m count
    set dw [fig $cd mim_dw_um]
    set wc [expr {$w + $dw}]
    set lc [expr {$l + $dw}]
    return [expr {$m * ([fig $cd mim_ca_ff_um2 nonneg] * $wc * $lc + [fig $cd mim_cp_ff_um nonneg] * 2 * ($wc + $lc)) * 1e-15}]
}

# Top-plate parasitic of one flying node, from the fit's figures: the refill nfet's drain and
# the other refill nfet's gate, the output pfet's source and the other output pfet's gate, and
# the well switches' source and gate, scaled from the fit's devices by width (w_well and w_fill
# um, read from the cells; the refill nfet at the fit's width when w_fill is not given). Each
# gate on the node is switched on and off by its swing, so it counts with its mean capacitance
# over |Vgs| = 0 to VDD, not the on-state one. Wiring is not in the schematic.
proc pump::cpar {cd w_well {w_fill ""}} {
    set k [expr {double([num $w_well "well switch W" pos]) / [fig $cd p_w_um pos]}]
    set kn [expr {$w_fill eq "" ? 1.0 : double([num $w_fill "refill switch W" pos]) / [fig $cd n_w_um pos]}]
    return [expr {($kn * ([fig $cd n_cdb_ff nonneg] + [fig $cd n_cgmean_ff nonneg])
                   + (1 + $k) * ([fig $cd p_cdb_ff nonneg] + [fig $cd p_cgmean_ff nonneg])) * 1e-15}]
}

# The lecture notes' body-effect form.
proc pump::vt_body {vt0 gamma phi2 vsb} {
    num $vt0 Vt0; num $gamma gamma nonneg; num $phi2 2psiF nonneg; num $vsb Vsb
    if {$phi2 + $vsb < 0} { error "Vsb = $vsb is below -2psiF" }
    return [expr {$vt0 + $gamma * (sqrt($phi2 + $vsb) - sqrt($phi2))}]
}

# ---- picks ----

proc pump::pick_max {a b} { num $a a; num $b b; expr {$a >= $b ? $a : $b} }
proc pump::pick_min {a b} { num $a a; num $b b; expr {$a <= $b ? $a : $b} }

# The flying node's floor of the gate-driven switch: the higher of VNW + I R (the switch is
# still on and the transfer ends by IR) and VDD + |Vtp| (the switch turns off first).
# Returns {value term}, term ir or vtp.
proc pump::floor_pick {v_ir v_thr} {
    num $v_ir "VNW + I R"; num $v_thr "VDD + |Vtp|"
    expr {$v_ir > $v_thr ? [list $v_ir ir] : [list $v_thr vtp]}
}

# The refilled node's level: the lower of VDD (the refill nfet's drain; it cannot pass more) and
# its gate less its threshold. Returns {value term}, term vdd or vtn; a tie is the premise, vdd.
proc pump::refill_pick {vdd v_gt} {
    num $vdd VDD; num $v_gt "V_g - Vtn"
    expr {$v_gt < $vdd ? [list $v_gt vtn] : [list $vdd vdd]}
}

# Largest |FA - FB|: just after an edge one node has risen from V_low by a VDD and the other
# fallen from V_stop by a VDD; both cross-coupled pairs see it, gate to source.
proc pump::stress {v_low v_stop a vdd} {
    num $v_low V_low; num $v_stop V_stop; num $a a nonneg; num $vdd VDD pos
    expr {($v_low + $a * $vdd) - ($v_stop - $a * $vdd)}
}

# 1 when a stress (V) keeps to the build rule's limit, the kit's unless given.
proc pump::stress_met {v {limit ""}} {
    variable stress_limit_v
    if {$limit eq ""} { set limit $stress_limit_v }
    if {$limit eq ""} { error "no stress limit: no kit selected" }
    num $v stress; num $limit "stress limit" pos
    expr {$v <= $limit ? 1 : 0}
}

# The corner with the least (most) value in a dict corner -> value; the first in order on a tie.
proc pump::corner_of_min {d} { corner_pick $d min }
proc pump::corner_of_max {d} { corner_pick $d max }
proc pump::corner_pick {d how} {
    if {[dict size $d] == 0} { error "no corner to pick from" }
    set best ""
    dict for {c v} $d {
        num $v "$c value"
        if {$best eq "" || ($how eq "min" ? $v < $bv : $v > $bv)} { set best $c; set bv $v }
    }
    return $best
}

# The halved-capacitor fault misses the start-up row only while iout_ss_cold / need < 4/3.
proc pump::fault_caught {ratio} {
    variable catch_limit
    num $ratio ratio nonneg
    expr {$ratio < $catch_limit ? 1 : 0}
}

# iout at ss_cold against the need: {ratio caught}.
proc pump::catch_of {iout need} {
    num $iout iout nonneg; num $need need pos
    set r [expr {$iout / $need}]
    list $r [fault_caught $r]
}

# ---- the pump ----

# p: c_f (one branch's capacitor), cpar_f, f_hz (per branch), branches, n.
proc pump::check_p {p} {
    foreach {k how} {c_f pos cpar_f nonneg f_hz pos branches count n count} {
        if {![dict exists $p $k]} { error "pump parameter $k missing" }
        num [dict get $p $k] $k $how
    }
}

# One held point: the current into VNW and how the transfer ends. Returns a dict with
# iout (A), vfall (V, the flying node's end above VNW or the diode's drop) and term.
proc pump::transfer {kind cd p vnw} {
    check_p $p
    num $vnw VNW pos
    dict with p {}
    set vdd [fig $cd vdd pos]
    set ct  [expr {$c_f + $cpar_f}]
    set a   [expr {$c_f / $ct}]
    set bfc [expr {$branches * $f_hz * $ct}]
    switch -- $kind {
        nmos_diode {
            set vfall [vt_body [fig $cd n_vt0] [fig $cd n_gamma nonneg] [fig $cd n_phi2 nonneg] $vnw]
            set i [expr {$bfc * ($vdd + $n * ($a * $vdd - $vfall) - $vnw) / $n}]
            set term vtn
        }
        pmos_diode {
            set vfall [fig $cd p_vt0 pos]
            set i [expr {$bfc * ($vdd + $n * ($a * $vdd - $vfall) - $vnw) / $n}]
            set term vtp
        }
        pmos_gate {
            # last stage: rests at low = VDD + (N-1) dV with dV = (VNW - VDD)/N, lifts by a VDD
            set ron  [expr {[fig $cd p_ron_sq nonneg] * [fig $cd p_l_um pos] / [fig $cd p_w_um pos]}]
            set low  [expr {$vnw - ($vnw - $vdd) / double($n)}]
            set high [expr {$low + $a * $vdd}]
            # the current if IR ends the transfer, then the floor that holds
            set i_ir [expr {$bfc * ($high - $vnw) / (1 + $bfc * $ron)}]
            lassign [floor_pick [expr {$vnw + $i_ir * $ron}] [expr {$low + [fig $cd p_vt0 pos]}]] fl term
            set i [expr {$bfc * ($high - $fl)}]
            set vfall [expr {$fl - $vnw}]
            set lv [dict create v_low $low v_stop $fl term_low vdd steps 0]
        }
        pmos_gate_refill - pmos_gate_bound {
            set lv [refill_levels $cd $p $vnw [expr {$kind eq "pmos_gate_refill" ? "rest" : "low"}]]
            set i [expr {$bfc * ($a * $vdd + [dict get $lv v_low] - [dict get $lv v_stop])}]
            set vfall [expr {[dict get $lv v_stop] - $vnw}]
            set term [dict get $lv term_stop]
        }
        pmos_gate_edge {
            if {![dict exists $p edges]} { error "pump parameter edges missing" }
            set lv [drive_edge $cd $p $vnw [dict get $p edges]]
            set i [dict get $lv iout]
            set lv [dict remove $lv iout]
            set vfall [expr {[dict get $lv v_stop] - $vnw}]
            set term edge
            dict set lv term_low edge
            dict set lv steps [dict get $lv periods]
        }
        default { error "unknown rectifier kind $kind" }
    }
    # a rectifier that cannot reach VNW carries nothing, it does not sink
    set t [dict create iout [pick_max 0 $i] vfall $vfall term $term a $a]
    if {[info exists lv]} {
        set t [dict merge $t $lv]
        # the drive-edge model measures its own stress; the others take the edge as a step
        if {$kind ne "pmos_gate_edge"} {
            dict set t stress [stress [dict get $lv v_low] [dict get $lv v_stop] $a $vdd]
        }
    }
    return $t
}

# The second model's levels of the gate-driven pump at N = 1: V_low, the refilled node's level,
# and V_stop, where a transfer ends. gate rest: the output switch's gate rests at V_low while
# its transfer runs; gate low: it is still at its post-edge low, V_stop - a VDD (the bound).
# Iterates from the premise (V_low = VDD) until neither level moves by more than refill_tol_v,
# at most maxit steps; errors out when it does not converge. Returns a dict of v_low, v_stop,
# term_low (vdd/vtn), term_stop (ir/vtp) and steps.
proc pump::refill_levels {cd p vnw {gate rest} {maxit ""}} {
    variable refill_maxit; variable refill_tol_v
    if {$maxit eq ""} { set maxit $refill_maxit }
    num $maxit "step limit" count
    if {$gate ni {rest low}} { error "refill_levels: gate '$gate' is neither rest nor low" }
    check_p $p
    num $vnw VNW pos
    dict with p {}
    if {$n != 1} { error "the refill model is for N = 1 (the refill nfet's drain is VDD), not N = $n" }
    set vdd  [fig $cd vdd pos]
    set vtp  [fig $cd p_vt0 pos]
    set vt0  [fig $cd n_vt0]
    set gam  [fig $cd n_gamma nonneg]
    set phi2 [fig $cd n_phi2 nonneg]
    set ron  [expr {[fig $cd p_ron_sq nonneg] * [fig $cd p_l_um pos] / [fig $cd p_w_um pos]}]
    set ct   [expr {$c_f + $cpar_f}]
    set a    [expr {$c_f / $ct}]
    set bfc  [expr {$branches * $f_hz * $ct}]
    if {$gate eq "low" && $a * $vdd <= $vtp} {
        return -code error -errorcode {PUMP SWITCH_CLOSED} \
            "gate at its post-edge low: a VDD = [expr {$a * $vdd}] V never opens the output switch (|Vtp| = $vtp V)"
    }
    # the premise as the start
    set x $vdd
    set s [expr {$vdd + $vtp}]
    for {set k 1} {$k <= $maxit} {incr k} {
        # the transfer's end: IR with the switch still on, or the switch's gate plus |Vtp|
        set i_ir [expr {$bfc * ($x + $a * $vdd - $vnw) / (1 + $bfc * $ron)}]
        set g    [expr {$gate eq "rest" ? $x : $s - $a * $vdd}]
        lassign [floor_pick [expr {$vnw + $i_ir * $ron}] [expr {$g + $vtp}]] s2 tstop
        # the refill's end: VDD, or the refill nfet's gate (V_stop) less Vtn at Vsb = V_low
        if {$x < -$phi2} { error "the refill level fell to $x V, below -2psiF: no fixed point" }
        lassign [refill_pick $vdd [expr {$s2 - [vt_body $vt0 $gam $phi2 $x]}]] x2 tlow
        set dx [expr {abs($x2 - $x) + abs($s2 - $s)}]
        set x $x2
        set s $s2
        if {$dx <= $refill_tol_v} {
            return [dict create v_low $x v_stop $s term_low $tlow term_stop $tstop steps $k]
        }
    }
    error "the refill levels did not converge in $maxit steps (last V_low $x V, V_stop $s V)"
}

# ---- the drive edge ----

# An edge table of analysis/measure_edges.sh: every corner holds rise_a_ns, fall_a_ns, rise_b_ns
# and fall_b_ns and the same names with _mid_ns, each a positive number.
# Returns corner -> {rise_a s ... fall_b_mid s}, in seconds.
proc pump::load_edges {path kit} {
    variable edge_names; variable edge_mids
    set edges [read_table $path $kit edges "edge table"]
    set out [dict create]
    dict for {c ce} $edges {
        foreach k [concat $edge_names $edge_mids] {
            if {![dict exists $ce ${k}_ns]} { error "edge table $path: corner $c lacks ${k}_ns" }
            dict set out $c $k [expr {[num [dict get $ce ${k}_ns] "$c ${k}_ns" pos] * 1e-9}]
        }
    }
    return $out
}

# The time a plate takes from 0 to 100 % when its 10 % to 90 % edge is t (s), taken as a straight
# ramp; it must end within the half period.
proc pump::ramp_time {t half what} {
    num $t $what pos; num $half "half period" pos
    set full [expr {$t / 0.8}]
    if {$full > $half} { error "$what = [format %.4g [expr {$t * 1e9}]] ns: its ramp ([format %.4g [expr {$full * 1e9}]] ns) does not end within the half period" }
    return $full
}

# The two straight pieces of an edge whose 10 % to 90 % time is t and whose first half (10 % to
# 50 %, or 90 % to 50 %) takes mid (s): the plate moves its first half of VDD in 1.25 mid and its
# second in 1.25 (t - mid), lines through the 10 %, 50 % and 90 % points. With mid = t/2 it is
# the straight ramp. Returns {first second}; mid must lie inside the edge.
proc pump::edge_pieces {t mid half what} {
    set full [ramp_time $t $half $what]
    num $mid "$what first half" pos
    if {$mid >= $t} { error "$what: its first half ([format %.4g [expr {$mid * 1e9}]] ns) is not shorter than the edge ([format %.4g [expr {$t * 1e9}]] ns)" }
    list [expr {1.25 * $mid}] [expr {$full - 1.25 * $mid}]
}

# The share of VDD that a plate has moved at time t (s) from the half period's start, on pieces
# {first second} of edge_pieces.
proc pump::edge_share {t pieces} {
    lassign $pieces first second
    if {$t <= 0} { return 0.0 }
    if {$t < $first} { return [expr {0.5 * $t / $first}] }
    if {$t < $first + $second} { return [expr {0.5 + 0.5 * ($t - $first) / $second}] }
    return 1.0
}

# The switch law: EKV's form between weak and strong inversion,
#     I = Is (F(x) - F(x - n Vds)),  F(u) = ln^2(1 + exp(u / (2 n Ut))),  Is = 2 n kp (W/L) Ut^2,
# with x = Vgs - Vt + x0 and Vt = Vt(Vsb) - dibl (|Vds| - 0.1 V). n comes from the fitted swing,
# kp from the fitted triode law, and x0 puts the law through the fit's own threshold point,
# 100 nA W/L at |Vds| = 0.1 V. Returns {Is n*Ut dibl x0 n}.
proc pump::switch_law {cd dev w l} {
    num $w "$dev W" pos; num $l "$dev L" pos
    set ut [expr {8.617333e-5 * ([fig $cd temp] + 273.15)}]
    if {$ut <= 0} { error "temp [fig $cd temp] C is below absolute zero" }
    set n [expr {[fig $cd ${dev}_s_mvdec pos] / (1000.0 * $ut * log(10))}]
    set is [expr {2 * $n * [fig $cd ${dev}_kp_uav2 pos] * 1e-6 * $w / $l * $ut * $ut}]
    set nut [expr {$n * $ut}]
    set target [expr {1e-7 * $w / $l}]
    set lo -1.0
    set hi 1.0
    if {[ekv $is $nut $lo [expr {$n * 0.1}]] >= $target || [ekv $is $nut $hi [expr {$n * 0.1}]] <= $target} {
        error "$dev: the law does not pass 100 nA W/L within 1 V of the threshold"
    }
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[ekv $is $nut $mid [expr {$n * 0.1}]] > $target} { set hi $mid } else { set lo $mid }
    }
    list $is $nut [fig $cd ${dev}_dibl] [expr {($lo + $hi) / 2}] $n
}

# Is (F(x) - F(x - nvds)) with nut = n Ut; F's log is taken as its exponential far below zero,
# where 1 + exp(u) rounds to 1.
proc pump::ekv {is nut x nvds} {
    set u [expr {$x / (2 * $nut)}]
    set v [expr {($x - $nvds) / (2 * $nut)}]
    set fu [expr {$u > 40 ? $u : ($u < -20 ? exp($u) : log(1 + exp($u)))}]
    set fv [expr {$v > 40 ? $v : ($v < -20 ? exp($v) : log(1 + exp($v)))}]
    expr {$is * ($fu * $fu - $fv * $fv)}
}

# The output switch of a flying node fly, gate on the other node, into VNW: current out of fly
# (negative when VNW is the higher side). Its well is switched to the higher side, so Vsb = 0.
proc pump::out_i {law vtp fly gate vnw} {
    lassign $law is nut dibl x0 n
    if {$fly >= $vnw} { set hi $fly; set lo $vnw; set sign 1 } else { set hi $vnw; set lo $fly; set sign -1 }
    set vds [expr {$hi - $lo}]
    set x [expr {$hi - $gate - $vtp + $dibl * ($vds - 0.1) + $x0}]
    expr {$sign * [ekv $is $nut $x [expr {$n * $vds}]]}
}

# The refill switch of a flying node fly from VDD, gate on the other node, body at VSS: current
# into fly (negative when fly is above VDD).
proc pump::fill_i {law cd vdd fly gate} {
    lassign $law is nut dibl x0 n
    if {$fly <= $vdd} { set hi $vdd; set lo $fly; set sign 1 } else { set hi $fly; set lo $vdd; set sign -1 }
    set vds [expr {$hi - $lo}]
    set vt [vt_body [dict get $cd n_vt0] [dict get $cd n_gamma] [dict get $cd n_phi2] $lo]
    set x [expr {$gate - $lo - $vt + $dibl * ($vds - 0.1) + $x0}]
    expr {$sign * [ekv $is $nut $x [expr {$n * $vds}]]}
}

# The drive-edge model of the gate-driven pump at N = 1 over whole periods. Each bottom plate
# moves by VDD over its own measured edge in two straight pieces (edges: rise_a, fall_a, rise_b,
# fall_b in s, 10 % to 90 %, and the same with _mid, the first half; edge_pieces), and the four
# switches conduct by switch_law while it moves:
#     Ct dF/dt = C dB/dt - I_out(F, F', VNW) + I_fill(F, F')        (F' the other flying node)
# stepped by edge_dt_s from the premise's levels, period after period, until a period's start
# moves by no more than edge_tol_v, at most maxper periods. p as for transfer, with c_b_f (branch
# B's capacitor, c_f when absent), out_w_um, out_l_um, fill_w_um and fill_l_um. Returns iout (A, both branches),
# v_low and v_stop of branch A (before its lift and before its fall), stress (largest |FA - FB|
# over the last period) and periods.
proc pump::drive_edge {cd p vnw edges {maxper ""}} {
    variable edge_dt_s; variable edge_maxper; variable edge_tol_v; variable edge_names; variable edge_mids
    if {$maxper eq ""} { set maxper $edge_maxper }
    num $maxper "period limit" count
    check_p $p
    num $vnw VNW pos
    foreach k {out_w_um out_l_um fill_w_um fill_l_um} {
        if {![dict exists $p $k]} { error "pump parameter $k missing" }
        num [dict get $p $k] $k pos
    }
    if {[dict get $p n] != 1 || [dict get $p branches] != 2} { error "the drive-edge model is for N = 1 and two branches" }
    foreach k [concat $edge_names $edge_mids] {
        if {![dict exists $edges $k]} { error "edge $k missing" }
    }
    set vdd  [fig $cd vdd pos]
    set vtp  [fig $cd p_vt0 pos]
    set ca   [dict get $p c_f]
    set cb   [expr {[dict exists $p c_b_f] ? [num [dict get $p c_b_f] c_b_f pos] : $ca}]
    set cpar [dict get $p cpar_f]
    set cta  [expr {$ca + $cpar}]
    set ctb  [expr {$cb + $cpar}]
    set f    [dict get $p f_hz]
    set half [expr {0.5 / $f}]
    set lp   [switch_law $cd p [dict get $p out_w_um] [dict get $p out_l_um]]
    set ln   [switch_law $cd n [dict get $p fill_w_um] [dict get $p fill_l_um]]
    # A lifts in the first half period while B falls, and the other way in the second
    set ramps {}
    foreach {up down} {rise_a fall_b rise_b fall_a} {
        foreach e [list $up $down] {
            lappend ramps [edge_pieces [dict get $edges $e] [dict get $edges ${e}_mid] $half $e]
        }
    }
    set steps [expr {max(1, int(round($half / $edge_dt_s)))}]
    set dt [expr {$half / $steps}]

    set fa $vdd
    set fb [expr {$vdd + $vtp}]
    for {set per 1} {$per <= $maxper} {incr per} {
        set fa0 $fa
        set fb0 $fb
        set q 0.0
        set gmax [expr {abs($fa - $fb)}]
        foreach h {0 1} {tup tdown} $ramps {
            for {set s 0} {$s < $steps} {incr s} {
                set t0 [expr {$s * $dt}]
                set t1 [expr {$t0 + $dt}]
                set rise [expr {$vdd * ([edge_share $t1 $tup] - [edge_share $t0 $tup])}]
                set fall [expr {$vdd * ([edge_share $t1 $tdown] - [edge_share $t0 $tdown])}]
                if {$h == 0} { set dba $rise; set dbb [expr {-$fall}] } else { set dbb $rise; set dba [expr {-$fall}] }
                set ioa [out_i $lp $vtp $fa $fb $vnw]
                set iob [out_i $lp $vtp $fb $fa $vnw]
                set ifa [fill_i $ln $cd $vdd $fa $fb]
                set ifb [fill_i $ln $cd $vdd $fb $fa]
                set fa [expr {$fa + ($ca * $dba + ($ifa - $ioa) * $dt) / $cta}]
                set fb [expr {$fb + ($cb * $dbb + ($ifb - $iob) * $dt) / $ctb}]
                set q [expr {$q + ($ioa + $iob) * $dt}]
                set gmax [expr {max($gmax, abs($fa - $fb))}]
            }
            if {$h == 0} { set v_stop $fa }
        }
        if {abs($fa - $fa0) + abs($fb - $fb0) <= $edge_tol_v} {
            return [dict create iout [expr {$q * $f}] v_low $fa v_stop $v_stop stress $gmax periods $per]
        }
    }
    error "the drive-edge model did not settle in $maxper periods (branch A starts at $fa0 V, then $fa V)"
}

proc pump::iout {kind cd p vnw} { dict get [transfer $kind $cd $p $vnw] iout }

# Open-loop VNW at a load current: the VNW where iout falls to iload. iout does not rise with
# VNW, so bisection (60 halvings) between VDD and (N+1) VDD + 1 V finds it. Empty when the
# kind cannot carry iload even at VNW = VDD.
proc pump::vout {kind cd p iload} {
    num $iload iload nonneg
    check_p $p
    set vdd [fig $cd vdd pos]
    set lo $vdd
    set hi [expr {([dict get $p n] + 1) * $vdd + 1.0}]
    if {[iout $kind $cd $p $lo] < $iload} { return "" }
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[iout $kind $cd $p $mid] > $iload} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2}]
}

# Least N (1 to n_max) whose current at vnw reaches need (or, with need 0, exceeds it: the
# least N that reaches vnw at all); 0 when none does.
proc pump::n_needed {kind cd p vnw need nmax} {
    num $need need nonneg; num $nmax n_max count
    for {set n 1} {$n <= $nmax} {incr n} {
        dict set p n $n
        set i [iout $kind $cd $p $vnw]
        if {$need > 0 ? $i >= $need : $i > 0} { return $n }
    }
    return 0
}

# Least number of MIM units (w x l um) per branch, 1 to umax, whose current at vnw reaches
# need; 0 when none does. The top-plate parasitic stays as it is.
proc pump::units_needed {kind cd p vnw need w l umax} {
    num $need need pos; num $umax "unit limit" count
    for {set m 1} {$m <= $umax} {incr m} {
        dict set p c_f [mim_c $cd $w $l $m]
        # a bound whose switch never opens at this size carries nothing; any other error stands
        try {
            set i [iout $kind $cd $p $vnw]
        } trap {PUMP SWITCH_CLOSED} {} {
            set i 0
        }
        if {$i >= $need} { return $m }
    }
    return 0
}

# The start-up need at ss_cold: ramp of 200 pF from VDD to the held point in 100 us, the
# 5 uA load and the VNW divider; the kit's row pump_iout rounds it up.
proc pump::need {vdd} {
    variable design
    num $vdd VDD pos
    if {![dict exists $design need_row_a]} { error "no start-up row: no kit selected" }
    dict with design {}
    set ramp [expr {(0.5 * $vdd - $vnw_off_v) * $cload_f / $t_start_s}]
    set arith [expr {$ramp + $iload_a + $i_div_a}]
    return [list [pick_max $arith $need_row_a] $arith $ramp]
}

proc pump::vnw_held {vdd} {
    variable design
    num $vdd VDD pos
    expr {1.5 * $vdd - [dict get $design vnw_off_v]}
}

# ---- the analysis ----

# unit: {W L m} of the stage capacitor; rect: {W of the output switch, W of the well switches, L,
# model}; fill: {W L model} of the refill switches; edges: corner -> the measured edges (load_edges).
proc pump::analyse {devs unit rect fill edges} {
    variable kinds; variable corners; variable design; variable gate_models
    lassign $unit w l m
    lassign $rect w_out w_well l_out m_out
    lassign $fill w_fill l_fill m_fill
    set r [dict create units $m unit_w $w unit_l $l w_well $w_well w_fill $w_fill]
    set all [concat $kinds [lrange $gate_models 1 end]]
    foreach c $corners {
        set cd [corner $devs $c]
        if {$m_out ne [dict get $cd p_model] || $m_fill ne [dict get $cd n_model]} {
            error "the cell's switches are $m_out (output) and $m_fill (refill), the fit's [dict get $cd p_model] and [dict get $cd n_model]"
        }
        if {$w_out != [fig $cd p_w_um pos]} { error "the cell's output switch is W=$w_out, the fit's pfet W=[fig $cd p_w_um]" }
        if {$l_out != [fig $cd p_l_um pos] || $l_fill != [fig $cd n_l_um pos]} {
            error "the cell's switches are L=$l_out (output) and L=$l_fill (refill), the fit's L=[fig $cd p_l_um] and L=[fig $cd n_l_um]"
        }
        if {![dict exists $edges $c]} { error "no corner $c in the edge table (has [dict keys $edges])" }
        set p [dict create c_f [mim_c $cd $w $l $m] cpar_f [cpar $cd $w_well $w_fill] \
                   f_hz [dict get $design f_hz] branches [dict get $design branches] n [dict get $design n] \
                   out_w_um $w_out out_l_um $l_out fill_w_um $w_fill fill_l_um $l_fill edges [dict get $edges $c]]
        dict set r p $c $p
        set vh [vnw_held [fig $cd vdd pos]]
        dict set r vnw $c $vh
        foreach k $all {
            set t [transfer $k $cd $p $vh]
            foreach f {iout vfall term v_low v_stop term_low steps stress} {
                if {[dict exists $t $f]} { dict set r $k $c $f [dict get $t $f] }
            }
            if {[dict exists $t stress]} { dict set r $k $c stress_met [stress_met [dict get $t stress]] }
            # one branch transfer's charge on the load capacitor
            dict set r $k $c packet [expr {[dict get $t iout] / ([dict get $p branches] * [dict get $p f_hz]) / [dict get $design cload_f]}]
            # not for the drive-edge model: each of its points is a run of several periods
            dict set r $k $c vout [expr {$k eq "pmos_gate_edge" ? "" : [vout $k $cd $p [dict get $design iload_a]]}]
        }
    }
    set ss [corner $devs ss_cold]
    lassign [need [fig $ss vdd pos]] nd arith ramp
    dict set r need $nd
    dict set r need_arith $arith
    dict set r need_ramp $ramp
    foreach k $all {
        set iv {}; set pv {}
        foreach c $corners {
            dict set iv $c [dict get $r $k $c iout]
            dict set pv $c [dict get $r $k $c packet]
        }
        dict set r $k worst_iout [corner_of_min $iv]
        dict set r $k worst_packet [corner_of_max $pv]
        lassign [catch_of [dict get $r $k ss_cold iout] $nd] ratio caught
        dict set r $k ratio $ratio
        dict set r $k caught $caught
    }
    foreach k $kinds {
        # the least N that carries the need at ss_cold, and the least that reaches the held VNW
        # at all (current 0); each with its ff_hot open-circuit output ("" when none does)
        foreach {nkey vkey cur} [list n_needed voc_ff $nd n_reach voc_ff_reach 0] {
            set nn [n_needed $k $ss [dict get $r p ss_cold] [dict get $r vnw ss_cold] $cur [dict get $design n_max]]
            dict set r $k $nkey $nn
            set voc ""
            if {$nn > 0} {
                set pf [dict get $r p ff_hot]
                dict set pf n $nn
                set voc [vout $k [corner $devs ff_hot] $pf 0]
            }
            dict set r $k $vkey $voc
        }
    }
    # the baseline with one branch capacitor halved: each branch moves its own charge, taken as if
    # the other branch were its twin (in the refill models the branches set each other's levels)
    set p [dict get $r p ss_cold]
    set ph $p
    dict set ph c_f [expr {[dict get $p c_f] / 2}]
    foreach k [lrange $gate_models 0 end-1] {
        dict set r $k halved_iout [expr {([iout $k $ss $p [dict get $r vnw ss_cold]] + [iout $k $ss $ph [dict get $r vnw ss_cold]]) / 2}]
    }
    dict set r halved_iout [dict get $r pmos_gate halved_iout]
    # the drive-edge model runs both branches, so it takes the fault as planted: branch A's
    # capacitor halved, branch B's whole
    dict set ph c_b_f [dict get $p c_f]
    dict set r pmos_gate_edge halved_iout [iout pmos_gate_edge $ss $ph [dict get $r vnw ss_cold]]
    dict set r pmos_gate_edge halved_caught [expr {[dict get $r pmos_gate_edge halved_iout] < $nd ? 1 : 0}]

    # units per branch that carry the need at ss_cold
    foreach k $all {
        set u [units_needed $k $ss [dict get $r p ss_cold] [dict get $r vnw ss_cold] $nd $w $l [dict get $design units_max]]
        dict set r $k units_needed $u
        dict set r $k c_needed [expr {$u ? [mim_c $ss $w $l $u] : ""}]
    }
    return $r
}

# ---- the report ----

# "none" where a figure does not exist (the kind cannot carry the load, or no N suffices)
proc pump::fmt {v scale fmt} {
    if {$v eq ""} { return none }
    format $fmt [expr {$v * $scale}]
}

# One "name = number" line; a figure that does not exist becomes a comment with the reason.
proc pump::say {name v scale fmt why} {
    if {$v eq ""} { puts "# $name: none ($why)" } else { puts "$name = [fmt $v $scale $fmt]" }
}

proc pump::report {r devfile edgefile} {
    variable kinds; variable corners; variable design; variable catch_limit
    variable gate_models; variable stress_limit_v; variable kit; variable edge_names; variable edge_mids
    set b pmos_gate
    puts "# pump_sizing: hand analysis of rbb_pump on [string toupper $kit] from [file tail $devfile] and [file tail $edgefile]"
    puts "# n_needed_* and n_reach_* = 0: no N up to [dict get $design n_max]"
    puts "n_stages = [dict get $design n]"
    puts "branches = [dict get $design branches]"
    puts "f_branch_mhz = [expr {[dict get $design f_hz] / 1e6}]"
    puts "mim_units_per_branch = [dict get $r units]"
    puts "well_switch_w_um = [dict get $r w_well]"
    puts "refill_switch_w_um = [dict get $r w_fill]"
    foreach c $corners {
        set p [dict get $r p $c]
        puts "c_branch_pf_$c = [format %.4f [expr {[dict get $p c_f] * 1e12}]]"
        puts "cpar_ff_$c = [format %.2f [expr {[dict get $p cpar_f] * 1e15}]]"
    }
    foreach k $kinds {
        foreach c $corners {
            say vout_mv_${k}_$c [dict get $r $k $c vout] 1e3 %.1f "cannot carry the 5 uA load"
            puts "iout_ua_${k}_$c = [fmt [dict get $r $k $c iout] 1e6 %.3f]"
            puts "packet_mv_${k}_$c = [fmt [dict get $r $k $c packet] 1e3 %.3f]"
        }
        puts "n_needed_ss_cold_$k = [dict get $r $k n_needed]"
        say voc_mv_ff_hot_at_n_needed_$k [dict get $r $k voc_ff] 1e3 %.1f "no N up to [dict get $design n_max] meets the need"
        puts "n_reach_ss_cold_$k = [dict get $r $k n_reach]"
        say voc_mv_ff_hot_at_n_reach_$k [dict get $r $k voc_ff_reach] 1e3 %.1f "no N up to [dict get $design n_max] reaches VNW"
    }
    puts "packet_mv_ff_hot = [fmt [dict get $r $b ff_hot packet] 1e3 %.3f]"
    puts "need_arith_ua = [fmt [dict get $r need_arith] 1e6 %.3f]"
    puts "need_ua = [fmt [dict get $r need] 1e6 %.3f]"
    puts "iout_ua_ss_cold = [fmt [dict get $r $b ss_cold iout] 1e6 %.3f]"
    puts "iout_halved_ua_ss_cold = [fmt [dict get $r halved_iout] 1e6 %.3f]"
    puts "catch_limit = [format %.4f $catch_limit]"
    puts "catch_ratio = [format %.4f [dict get $r $b ratio]]"
    puts "fault_caught_by_hand = [dict get $r $b caught]"
    puts "# pmos_gate: first model, the premise (refill to VDD, pmos_gate); second model, the refill"
    puts "# level (pmos_gate_refill); its bound with the switch's gate at its post-edge low (pmos_gate_bound);"
    puts "# third model, the drive edge (pmos_gate_edge): both plates ramped over their measured edges"
    puts "stress_limit_mv = [format %.0f [expr {$stress_limit_v * 1e3}]]"
    foreach k $gate_models {
        foreach c $corners {
            puts "v_low_mv_${k}_$c = [fmt [dict get $r $k $c v_low] 1e3 %.1f]"
            puts "v_stop_mv_${k}_$c = [fmt [dict get $r $k $c v_stop] 1e3 %.1f]"
            if {$k eq "pmos_gate_edge"} {
                puts "iout_ua_${k}_$c = [fmt [dict get $r $k $c iout] 1e6 %.3f]"
                puts "packet_mv_${k}_$c = [fmt [dict get $r $k $c packet] 1e3 %.3f]"
                puts "# vout_mv_${k}_$c: not computed (each point of this model is a run of several periods)"
                puts "edge_periods_${k}_$c = [dict get $r $k $c steps]"
                foreach e [concat $edge_names $edge_mids] {
                    puts "edge_${e}_ns_$c = [format %.4f [expr {[dict get $r p $c edges $e] * 1e9}]]"
                }
            } elseif {$k ne $b} {
                puts "iout_ua_${k}_$c = [fmt [dict get $r $k $c iout] 1e6 %.3f]"
                puts "packet_mv_${k}_$c = [fmt [dict get $r $k $c packet] 1e3 %.3f]"
                say vout_mv_${k}_$c [dict get $r $k $c vout] 1e3 %.1f "cannot carry the 5 uA load"
                puts "refill_steps_${k}_$c = [dict get $r $k $c steps]"
            }
            puts "stress_mv_${k}_$c = [fmt [dict get $r $k $c stress] 1e3 %.1f]"
            puts "stress_met_${k}_$c = [dict get $r $k $c stress_met]"
        }
    }
    foreach k [lrange $gate_models 1 end] {
        puts "iout_halved_ua_ss_cold_$k = [fmt [dict get $r $k halved_iout] 1e6 %.3f]"
        puts "catch_ratio_$k = [format %.4f [dict get $r $k ratio]]"
        puts "fault_caught_by_hand_$k = [dict get $r $k caught]"
    }
    puts "fault_caught_by_edge_model_halved = [dict get $r pmos_gate_edge halved_caught]"
    puts "packet_mv_ff_hot_refill = [fmt [dict get $r pmos_gate_refill ff_hot packet] 1e3 %.3f]"
    puts "catch_ratio_refill = [format %.4f [dict get $r pmos_gate_refill ratio]]"
    puts "fault_caught_by_hand_refill = [dict get $r pmos_gate_refill caught]"
    puts "# units_needed_ss_cold_*: least MIM units of [dict get $r unit_w] x [dict get $r unit_l] um per branch for the need at ss_cold, 0: none up to [dict get $design units_max]"
    foreach k [concat $kinds [lrange $gate_models 1 end]] {
        puts "units_needed_ss_cold_$k = [dict get $r $k units_needed]"
        say c_needed_pf_ss_cold_$k [dict get $r $k c_needed] 1e12 %.4f "no unit count up to [dict get $design units_max] meets the need"
    }
    puts ""
    puts "| Figure | Corner | nmos_diode | pmos_diode | pmos_gate (baseline) |"
    puts "|---|---|---|---|---|"
    proc row {label c vals} { puts "| $label | $c | [join $vals { | }] |" }
    foreach c $corners {
        set p [dict get $r p $c]
        set cc [format %.3f [expr {[dict get $p c_f] * 1e12}]]
        row "C per branch, pF ([dict get $r units] units [dict get $r unit_w] x [dict get $r unit_l] um)" $c [list $cc $cc $cc]
    }
    foreach c $corners {
        set cp [format %.1f [expr {[dict get $r p $c cpar_f] * 1e15}]]
        row "Top-plate parasitic, fF" $c [list $cp $cp $cp]
    }
    foreach c $corners {
        set vals {}
        foreach k $kinds { lappend vals "[format %.3f [dict get $r $k $c vfall]] ([dict get $r $k $c term])" }
        row "Vfall at VNW = 1.5 VDD - 50 mV, V (ends by)" $c $vals
    }
    foreach {label key scale fmt} {
        "vout open loop at 5 uA, mV (none: cannot carry 5 uA)" vout 1e3 %.0f
        "iout at VNW = 1.5 VDD - 50 mV, uA" iout 1e6 %.2f
        "Packet, one branch transfer on 200 pF, mV" packet 1e3 %.2f
    } {
        foreach c $corners {
            set vals {}
            foreach k $kinds { lappend vals [fmt [dict get $r $k $c $key] $scale $fmt] }
            row $label $c $vals
        }
    }
    foreach {label key fig} {"Corner of least iout" worst_iout iout "Corner of largest packet" worst_packet packet} {
        set vals {}
        foreach k $kinds {
            set vs {}; foreach c $corners { lappend vs [dict get $r $k $c $fig] }
            # the pick, and any corner tied with it
            set pick [dict get $r $k $key]
            set tied {}
            foreach c $corners { if {[dict get $r $k $c $fig] == [dict get $r $k $pick $fig]} { lappend tied $c } }
            lappend vals [expr {[llength $tied] == [llength $corners] ? "all equal" : [join $tied {, }]}]
        }
        row $label all $vals
    }
    set nd [format %.2f [expr {[dict get $r need] * 1e6}]]
    row "Start-up need, uA" ss_cold [list $nd $nd $nd]
    set vals {}; foreach k $kinds { lappend vals [format %.3f [dict get $r $k ratio]] }
    row "iout / need (fault caught below 4/3)" ss_cold $vals
    set vals {}; foreach k $kinds { lappend vals [dict get $r $k caught] }
    row "Halved capacitor caught by start-up" ss_cold $vals
    set vals {}; foreach k $kinds { set n [dict get $r $k n_needed]; lappend vals [expr {$n ? $n : "none to [dict get $design n_max]"}] }
    row "N needed for the need" ss_cold $vals
    set vals {}; foreach k $kinds { lappend vals [fmt [dict get $r $k voc_ff] 1e3 %.0f] }
    row "Open-circuit VNW with that N, mV" ff_hot $vals
    set vals {}; foreach k $kinds { set n [dict get $r $k n_reach]; lappend vals [expr {$n ? $n : "none to [dict get $design n_max]"}] }
    row "N that reaches 1.5 VDD - 50 mV at all" ss_cold $vals
    set vals {}; foreach k $kinds { lappend vals [fmt [dict get $r $k voc_ff_reach] 1e3 %.0f] }
    row "Open-circuit VNW with that N, mV" ff_hot $vals

    # the gate-driven switch's three models and the bound, N = 1
    puts ""
    puts "| Figure | Corner | pmos_gate, first model: refill to VDD (premise) | pmos_gate, second model: refill level | bound: switch's gate at its post-edge low | third model: drive edge |"
    puts "|---|---|---|---|---|---|"
    foreach {label key scale fmt endkey} [subst -nobackslashes -novariables {
        "V_low, refilled node, V (ends by)" v_low 1 %.3f term_low
        "V_stop, transfer's end, V (ends by)" v_stop 1 %.3f term
        "iout at VNW = 1.5 VDD - 50 mV, uA" iout 1e6 %.2f ""
        "Packet, one branch transfer on 200 pF, mV" packet 1e3 %.2f ""
        "vout open loop at 5 uA, mV (none: cannot carry 5 uA)" vout 1e3 %.0f ""
        "Stress, largest \\|FA - FB\\|, mV (step edge, or the edge model's own)" stress 1e3 %.0f ""
        "Stress within [format %.3g $stress_limit_v] V (1 met, 0 not)" stress_met 1 %d ""
    }] {
        foreach c $corners {
            set vals {}
            foreach k $gate_models {
                if {$k eq "pmos_gate_edge" && $key eq "vout"} { lappend vals "not computed"; continue }
                set v [fmt [dict get $r $k $c $key] $scale $fmt]
                if {$endkey ne ""} { append v " ([dict get $r $k $c $endkey])" }
                lappend vals $v
            }
            row $label $c $vals
        }
    }
    set vals {}; foreach k $gate_models { lappend vals [format %.3f [dict get $r $k ratio]] }
    row "iout / need (fault caught below 4/3)" ss_cold $vals
    set vals {}; foreach k $gate_models { lappend vals [dict get $r $k caught] }
    row "Halved capacitor caught by start-up (the 4/3 rule)" ss_cold $vals
    set vals {}; foreach k $gate_models { lappend vals [fmt [dict get $r $k halved_iout] 1e6 %.2f] }
    row "iout with one branch capacitor halved, uA" ss_cold $vals
}

proc pump::main {argv} {
    variable root
    if {[llength $argv] < 1 || [llength $argv] > 3} { error "usage: tclsh analysis/pump_sizing.tcl sky130|sg13g2 \[DEVICES.tcl \[EDGES.tcl\]\]" }
    set kit [lindex $argv 0]
    use_kit $kit
    set devfile [expr {[llength $argv] >= 2 ? [lindex $argv 1] : [file join $root analysis ${kit}_devices.tcl]}]
    set edgefile [expr {[llength $argv] == 3 ? [lindex $argv 2] : [file join $root analysis ${kit}_edges.tcl]}]
    set devs [load_devices $devfile $kit]
    set unit [design_cap [file join $root cells $kit rbb_pump.spice] $kit]
    set rect [rectifier_w [file join $root cells $kit rbb_rectifier.spice] $kit]
    lappend rect {*}[rectifier_l [file join $root cells $kit rbb_rectifier.spice] $kit]
    set fill [fill_switch [file join $root cells $kit rbb_pump.spice] $kit]
    set edges [load_edges $edgefile $kit]
    report [analyse $devs $unit $rect $fill $edges] $devfile $edgefile
}

if {![info exists ::pump_sizing_lib] && [info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pump::main $::argv} err]} {
        puts stderr "pump_sizing: $err"
        exit 1
    }
}
