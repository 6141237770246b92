#!/usr/bin/env tclsh
# Hand analysis checks

set root [file normalize [file join [file dirname [info script]] ..]]
set ::pump_sizing_lib 1
source [file join $root analysis pump_sizing.tcl]

set ::failed 0
proc case {name ok} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name"; set ::failed 1 }
}
# a case whose script must raise an error
proc refused {name script} {
    case $name [catch {uplevel 1 $script}]
}
# a check that errors out is a failed case, never a crash of the script
proc check {name script} {
    if {[catch {uplevel 1 [list expr $script]} ok]} { puts "# $name: $ok"; set ok 0 }
    case $name $ok
}
proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# select SKY130 for the cases up to the SG13G2 ones at the end
set rc [catch {pump::use_kit sky130} err]
if {$rc} { puts "# $err" }
case kit_sky130_selects [expr {!$rc}]

set eps 1e-9

# ---- the catch condition at 4/3 ----
case catch_just_below_4_3 [expr {[pump::fault_caught [expr {4.0/3 - $eps}]] == 1}]
case catch_just_above_4_3 [expr {[pump::fault_caught [expr {4.0/3 + $eps}]] == 0}]
refused catch_refuses_negative_ratio { pump::fault_caught -0.1 }
refused catch_refuses_text { pump::fault_caught abc }

# ---- the floor pick: VNW + I R just above and just below VDD + |Vtp| ----
lassign [pump::floor_pick [expr {2.0 + $eps}] 2.0] v t
case floor_ir_just_above [expr {$t eq "ir" && [near $v [expr {2.0 + $eps}] 0]}]
lassign [pump::floor_pick [expr {2.0 - $eps}] 2.0] v t
case floor_ir_just_below [expr {$t eq "vtp" && $v == 2.0}]
refused floor_refuses_text { pump::floor_pick x 2.0 }

# ---- greatest and least of two, both orders ----
case pick_max_order_ab [expr {[pump::pick_max 1.5 2.5] == 2.5}]
case pick_max_order_ba [expr {[pump::pick_max 2.5 1.5] == 2.5}]
case pick_min_order_ab [expr {[pump::pick_min 1.5 2.5] == 1.5}]
case pick_min_order_ba [expr {[pump::pick_min 2.5 1.5] == 1.5}]
# the need picks the larger of the arithmetic and the locked row: a VDD whose ramp lifts the
# arithmetic above 6.9 uA must win, and the row must win below it
lassign [pump::need 1.14] nd arith
case need_row_above_arith [expr {$arith < 6.9e-6 && [near $nd 6.9e-6]}]
lassign [pump::need 3.0] nd arith
case need_arith_above_row [expr {$arith > 6.9e-6 && [near $nd $arith]}]

# ---- corner of least and greatest, both orders ----
case corner_min_order_ab [expr {[pump::corner_of_min {tt 2.0 ss_cold 1.0}] eq "ss_cold"}]
case corner_min_order_ba [expr {[pump::corner_of_min {ss_cold 1.0 tt 2.0}] eq "ss_cold"}]
case corner_max_order_ab [expr {[pump::corner_of_max {tt 2.0 ff_hot 3.0}] eq "ff_hot"}]
case corner_max_order_ba [expr {[pump::corner_of_max {ff_hot 3.0 tt 2.0}] eq "ff_hot"}]
refused corner_pick_refuses_empty { pump::corner_of_min {} }

# ---- a made-up corner whose answer is known by hand ----
# 1 V, |Vtp| 0.5 V, no parasitic, ron 0: a = 1, the node lifts to 2 V, the switch turns off
# at 1.5 V, so at VNW 1.2 V the floor is VDD + |Vtp| and iout = 2 x 1 MHz x 1 pF x 0.5 V = 1 uA;
# at VNW 1.8 V the floor is VNW and iout = 2 x 1 MHz x 1 pF x 0.2 V = 0.4 uA.
set cd {vdd 1.0 temp 27 n_vt0 0.5 n_gamma 0.2 n_phi2 0.6 p_vt0 0.5 p_gamma 0.2 p_phi2 0.6
        n_ron_sq 0 p_ron_sq 0 n_cgmean_ff 0 p_cgmean_ff 0 n_cdb_ff 0 p_cdb_ff 0 p_w_um 16 p_l_um 0.15
        mim_ca_ff_um2 2 mim_cp_ff_um 0 mim_dw_um 0}
set p {c_f 1e-12 cpar_f 0 f_hz 1e6 branches 2 n 1}
if {[catch {pump::transfer pmos_gate $cd $p 1.2} t]} { set t {iout -1 term none} }
check gate_floor_vtp_known {[near [dict get $t iout] 1e-6] && [dict get $t term] eq "vtp"}
if {[catch {pump::transfer pmos_gate $cd $p 1.8} t]} { set t {iout -1 term none} }
check gate_floor_ir_known {[near [dict get $t iout] 0.4e-6] && [dict get $t term] eq "ir"}
# the diode kinds: pmos Vout = 2 - 0.5 = 1.5 V open circuit; nmos with Vt(1.2) by the form
check pmos_diode_known {[near [pump::iout pmos_diode $cd $p 1.2] [expr {2e-12 * 1e6 * 0.3}]]}
set vtn [expr {0.5 + 0.2 * (sqrt(0.6 + 1.2) - sqrt(0.6))}]
check nmos_diode_body_effect {[near [pump::iout nmos_diode $cd $p 1.2] [expr {2e-12 * 1e6 * (2.0 - $vtn - 1.2)}]]}
check pmos_diode_voc_known {[near [pump::vout pmos_diode $cd $p 0] 1.5 1e-9]}
# the threshold caps the gate-driven switch at 1 uA here: just below it there is an open-loop
# VNW (the switch turns off before VNW + I R binds up to 1.5 V), just above it there is none
check vout_carries_just_below_cap {[pump::vout pmos_gate $cd $p 0.999e-6] ne "" && [pump::vout pmos_gate $cd $p 0.999e-6] > 1.5}
check vout_none_just_above_cap {[pump::vout pmos_gate $cd $p 1.001e-6] eq ""}
# a rectifier that cannot reach VNW carries nothing
check diode_no_reverse_current {[pump::iout pmos_diode $cd $p 1.9] == 0}
# the mim unit as the kit computes it: 2 fF/um2 x 16 x 16 um, no perimeter
check mim_unit_known {[near [pump::mim_c $cd 16 16 1] 512e-15]}

# ---- MIM units per branch for a need, just either side of a whole unit and of the unit limit ----
# pmos_diode at VNW 1.2 V: iout = 2 x 1 MHz x m x 512 fF x 0.3 V = m x 0.3072 uA, so 0.9216 uA
# takes exactly 3 units
set need3 0.9216e-6
check units_just_below_three {[pump::units_needed pmos_diode $cd $p 1.2 [expr {$need3 * (1 - $eps)}] 16 16 64] == 3}
check units_just_above_three {[pump::units_needed pmos_diode $cd $p 1.2 [expr {$need3 * (1 + $eps)}] 16 16 64] == 4}
check units_none_within_limit {[pump::units_needed pmos_diode $cd $p 1.2 [expr {$need3 * (1 + $eps)}] 16 16 3] == 0}
refused units_zero_limit { pump::units_needed pmos_diode $cd $p 1.2 $need3 16 16 0 }
refused units_text_need { pump::units_needed pmos_diode $cd $p 1.2 1u 16 16 64 }
# the bound's switch stays shut while a VDD <= |Vtp| 0.9 V (0.2 pF parasitic: a = 0.885 at 3
# units, 0.911 at 4), which counts as no current, not as an error
set cde [dict replace $cd p_vt0 0.9 n_vt0 0.6 n_gamma 0]
check units_skip_closed_bound {[pump::units_needed pmos_gate_bound $cde [dict replace $p cpar_f 0.2e-12] 1.45 1e-12 16 16 64] == 4}
refused units_other_error_stands { pump::units_needed pmos_gate_bound [dict remove $cde n_gamma] [dict replace $p cpar_f 0.2e-12] 1.45 1e-12 16 16 64 }

# ---- inputs that must be refused ----
refused negative_c { pump::iout pmos_gate $cd [dict replace $p c_f -1e-12] 1.2 }
refused zero_c { pump::iout pmos_gate $cd [dict replace $p c_f 0] 1.2 }
refused text_f { pump::iout pmos_gate $cd [dict replace $p f_hz ten] 1.2 }
refused negative_f { pump::iout pmos_gate $cd [dict replace $p f_hz -1e6] 1.2 }
refused negative_vdd { pump::iout pmos_gate [dict replace $cd vdd -1.0] $p 1.2 }
refused nan_vdd { pump::iout pmos_gate [dict replace $cd vdd nan] $p 1.2 }
refused missing_device_figure { pump::iout pmos_gate [dict remove $cd p_vt0] $p 1.2 }
refused unknown_kind { pump::iout ndiode $cd $p 1.2 }
refused stages_zero { pump::iout pmos_gate $cd [dict replace $p n 0] 1.2 }

# ---- second model, the refill level: its picks, both orders and just past each limit ----
# min(VDD, V_g - Vtn): the same two values in both orders, and V_g - Vtn just either side of VDD
case refill_pick_vdd_lower [expr {[pump::refill_pick 1.0 1.2] eq {1.0 vdd}}]
case refill_pick_vtn_lower [expr {[pump::refill_pick 1.2 1.0] eq {1.0 vtn}}]
lassign [pump::refill_pick 1.2 [expr {1.2 - $eps}]] v t
case refill_pick_just_below_vdd [expr {$t eq "vtn" && $v < 1.2}]
lassign [pump::refill_pick 1.2 [expr {1.2 + $eps}]] v t
case refill_pick_just_above_vdd [expr {$t eq "vdd" && $v == 1.2}]
refused refill_pick_refuses_text { pump::refill_pick 1.2 x }
# max(VNW + I R, V_low + |Vtp|): the same two values in both orders
case refill_floor_ir_higher [expr {[pump::floor_pick 2.0 1.9] eq {2.0 ir}}]
case refill_floor_vtp_higher [expr {[pump::floor_pick 1.9 2.0] eq {2.0 vtp}}]
# the stress figure and the build rule's 1.26 V
check stress_known {[near [pump::stress 0.9 1.7 1.0 1.2] 1.6]}
case stress_just_below_limit [expr {[pump::stress_met [expr {1.26 - $eps}]] == 1}]
case stress_just_above_limit [expr {[pump::stress_met [expr {1.26 + $eps}]] == 0}]
case stress_own_limit_just_above [expr {[pump::stress_met [expr {1.0 + $eps}] 1.0] == 0}]
refused stress_refuses_text { pump::stress_met 1.2v }
refused stress_refuses_negative_a { pump::stress 0.9 1.7 -1 1.2 }
# the catch from a current and the need, just either side of 4/3
lassign [pump::catch_of [expr {6.9e-6 * (4.0/3 - $eps)}] 6.9e-6] ratio caught
case refill_catch_just_below_4_3 [expr {$caught == 1}]
lassign [pump::catch_of [expr {6.9e-6 * (4.0/3 + $eps)}] 6.9e-6] ratio caught
case refill_catch_just_above_4_3 [expr {$caught == 0}]
refused catch_refuses_zero_need { pump::catch_of 1e-6 0 }
refused catch_refuses_negative_iout { pump::catch_of -1e-6 6.9e-6 }

# ---- second model: answers known by hand on the made-up corner ----
# Vtn 0.6 V flat (gamma 0) above |Vtp| 0.5 V: the refill stops at V_stop - Vtn, the floor never
# binds, so at VNW 1.45 V: V_stop 1.45, V_low 0.85, iout = 2 MHz x 1 pF x (0.85 + 1 - 1.45) = 0.8 uA
set cdv [dict replace $cd n_vt0 0.6 n_gamma 0 p_vt0 0.5]
if {[catch {pump::transfer pmos_gate_refill $cdv $p 1.45} t]} { puts "# $t"; set t {iout -1 v_low -1 v_stop -1 term_low none term none} }
check refill_vtn_regime_known {[near [dict get $t iout] 0.8e-6] && [near [dict get $t v_low] 0.85]
                               && [near [dict get $t v_stop] 1.45] && [dict get $t term_low] eq "vtn" && [dict get $t term] eq "ir"}
check refill_vtn_regime_stress {[near [dict get $t stress] [expr {0.85 + 1 - (1.45 - 1)}]]}
# |Vtp| 0.7 V above Vtn 0.6 V: the only fixed point is the premise, V_low = VDD, V_stop = VDD + |Vtp|
set cdp [dict replace $cd n_vt0 0.6 n_gamma 0 p_vt0 0.7]
if {[catch {pump::transfer pmos_gate_refill $cdp $p 1.45} t]} { puts "# $t"; set t {iout -1 v_low -1 v_stop -1 term_low none term none} }
check refill_vdd_regime_known {[near [dict get $t iout] 0.6e-6] && [near [dict get $t v_low] 1.0]
                               && [near [dict get $t v_stop] 1.7] && [dict get $t term_low] eq "vdd" && [dict get $t term] eq "vtp"}
check refill_vdd_regime_is_premise {[near [dict get $t iout] [pump::iout pmos_gate $cdp $p 1.45]]}
# the bound (gate at its post-edge low) on the same corner: the floor 0.3 + 0.7 V stays below VNW
if {[catch {pump::transfer pmos_gate_bound $cdp $p 1.45} t]} { puts "# $t"; set t {iout -1 v_low -1} }
check edge_bound_known {[near [dict get $t iout] 0.8e-6] && [near [dict get $t v_low] 0.85]}
refused edge_refuses_closed_switch { pump::transfer pmos_gate_bound [dict replace $cdp p_vt0 1.0] $p 1.45 }
# with body effect and R: the answer satisfies both equations of the fixed point
set cdb [dict replace $cd n_vt0 0.5 n_gamma 0.2 n_phi2 0.6 p_vt0 0.4 p_ron_sq 30000]
if {[catch {pump::refill_levels $cdb $p 1.45} lv]} { puts "# $lv"; set lv {v_low -9 v_stop -9} }
set x [dict get $lv v_low]; set s [dict get $lv v_stop]
set ron [expr {30000 * 0.15 / 16}]
set iir [expr {2e6 * 1e-12 * ($x + 1.0 - 1.45) / (1 + 2e6 * 1e-12 * $ron)}]
check refill_body_fixed_point {$x > 0 && $x < 1.0 && [near $x [expr {$s - (0.5 + 0.2 * (sqrt(0.6 + $x) - sqrt(0.6)))}]]
                               && [near $s [expr {max(1.45 + $iir * $ron, $x + 0.4)}]]}

# ---- second model: a fixed point that does not converge errors out ----
# Vtn rising steeper than 1 V/V (gamma 3, 2psiF 1 V) makes the map swing between VDD and 0.15 V
set cdo [dict replace $cd n_vt0 0.2053 n_gamma 3 n_phi2 1 p_vt0 0.1]
refused refill_oscillation_errors { pump::refill_levels $cdo $p 1.6 }
# the known corner above needs more than one step from the premise
refused refill_step_limit_errors { pump::refill_levels $cdv $p 1.45 rest 1 }
case refill_converges_within_default [expr {![catch {pump::refill_levels $cdv $p 1.45}]}]

# ---- second model: bad input ----
refused refill_text_vnw { pump::refill_levels $cdv $p 1.4x }
refused refill_negative_c { pump::refill_levels $cdv [dict replace $p c_f -1e-12] 1.45 }
refused refill_two_stages { pump::refill_levels $cdv [dict replace $p n 2] 1.45 }
refused refill_unknown_gate { pump::refill_levels $cdv $p 1.45 late }
refused refill_zero_step_limit { pump::refill_levels $cdv $p 1.45 rest 0 }
refused refill_missing_gamma { pump::refill_levels [dict remove $cdv n_gamma] $p 1.45 }
refused refill_nan_vdd { pump::transfer pmos_gate_refill [dict replace $cdv vdd nan] $p 1.45 }

# ---- the device table ----
set devfile [file join $root analysis sky130_devices.tcl]
set devs {}
case device_table_reads [expr {![catch {pump::load_devices $devfile sky130} devs]}]
refused missing_corner { pump::corner $devs nosuch }
set tmp [file join $root build tests pump_sizing]
file mkdir $tmp
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
set f [open $devfile r]; set good [read $f]; close $f
# garbled: one figure made non-numeric
set bad [regsub -line {^(\s+p_vt0\s+)\S+} $good {\1 1.0x2}]
write $tmp/garbled.tcl $bad
case garbled_fixture_differs [expr {$bad ne $good}]
refused garbled_device_table { pump::load_devices $tmp/garbled.tcl sky130 }
# one figure dropped
write $tmp/dropped.tcl [regsub -line -all {^\s+n_gamma\s+\S+\n} $good ""]
refused device_figure_dropped { pump::load_devices $tmp/dropped.tcl sky130 }
# not Tcl at all, and a table that tries to act
write $tmp/broken.tcl "dict set sky130_devices tt \{\n"
refused device_table_broken { pump::load_devices $tmp/broken.tcl sky130 }
write $tmp/acts.tcl "exec rm -rf /nonexistent\nset sky130_devices {}\n"
refused device_table_runs_nothing { pump::load_devices $tmp/acts.tcl sky130 }
refused device_table_missing { pump::load_devices $tmp/nosuch.tcl sky130 }
# the fit's model names: missing or not a name is refused, and a table of another device than
# the cell's output switch stops the script
write $tmp/no_model.tcl [regsub -line -all {^\s+p_model\s+\S+\n} $good ""]
refused device_model_dropped { pump::load_devices $tmp/no_model.tcl sky130 }
write $tmp/bad_model.tcl [regsub -line -all {^(\s+p_model\s+)\S+} $good {\1 1pfet}]
refused device_model_garbled { pump::load_devices $tmp/bad_model.tcl sky130 }
set p_model_good [dict get [pump::corner $devs ss_cold] p_model]
write $tmp/other_model.tcl [regsub -line -all {^(\s+p_model\s+)\S+} $good "\\1 ${p_model_good}_other"]
case other_model_fixture_reads [expr {![catch {pump::load_devices $tmp/other_model.tcl sky130}]}]
set rc [catch {exec [info nameofexecutable] [file join $root analysis pump_sizing.tcl] sky130 $tmp/other_model.tcl 2>@1} out]
case script_refuses_other_output_switch [expr {$rc && [string match "*the fit's ${p_model_good}_other*" $out]}]

# ---- the script as run: exits 0 and prints its verdict on the real table, non-zero on bad input ----
set tclsh [info nameofexecutable]
set rc [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sky130} out]
set sky_rc $rc
set sky_out $out
case script_runs [expr {!$rc && [regexp -line {^fault_caught_by_hand = [01]$} $out]
                        && [regexp -line {^catch_ratio = [0-9.]+$} $out]
                        && [regexp -line {^\| Figure \| Corner \|} $out]}]
# the second model's figures, each corner once
set ok [expr {!$rc && [regexp -line {^fault_caught_by_hand_refill = [01]$} $out]
              && [regexp -line {^catch_ratio_refill = [0-9.]+$} $out]
              && [regexp -line {^packet_mv_ff_hot_refill = [0-9.]+$} $out]}]
foreach c {tt ss_cold ff_hot} {
    foreach f {v_low_mv v_stop_mv iout_ua stress_mv} {
        if {[llength [regexp -all -inline -line "^${f}_pmos_gate_refill_$c = \[0-9.\]+\$" $out]] != 1} { set ok 0 }
    }
    if {![regexp -line "^stress_met_pmos_gate_refill_$c = \[01\]\$" $out]} { set ok 0 }
}
case script_prints_refill_model $ok
case script_exits_nonzero_on_garbled [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sky130 $tmp/garbled.tcl 2>@1}]
# a table without ss_cold
write $tmp/no_ss.tcl [regsub {dict set sky130_devices ss_cold \{[^\}]*\}} $good ""]
case script_exits_nonzero_on_missing_corner [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sky130 $tmp/no_ss.tcl 2>@1}]

# ---- the rectifier's widths, read from its cell (pump::rectifier_w) ----
set rt [file join $root build tests rectifier_w]
file mkdir $rt
proc rcell {path mo w1 w2 {dev1 "sky130_fd_pr__pfet_01v8_lvt L=0.35"} {dev2 "sky130_fd_pr__pfet_01v8_lvt L=0.35"}} {
    set f [open $path w]
    puts $f ".subckt rbb_rectifier FLY GATE VNW NW VSS"
    puts $f "XMO FLY GATE VNW NW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=$mo nf=8 m=1"
    if {$w1 ne ""} { puts $f "XMW1 NW VNW FLY NW $dev1 W=$w1 nf=6 m=1" }
    puts $f "XMW2 NW FLY VNW NW $dev2 W=$w2 nf=6 m=1"
    puts $f ".ends"
    close $f
}
rcell $rt/ok.spice 16 24 24
check rectifier_w_reads_widths {[pump::rectifier_w $rt/ok.spice sky130] eq {16 24}}
check rectifier_w_reads_the_cell {[lindex [pump::rectifier_w [file join $root cells sky130 rbb_rectifier.spice] sky130] 1] > 0}
rcell $rt/diff12.spice 16 24 23.99
refused rectifier_w_switches_differ_12 { pump::rectifier_w $rt/diff12.spice sky130 }
rcell $rt/diff21.spice 16 23.99 24
refused rectifier_w_switches_differ_21 { pump::rectifier_w $rt/diff21.spice sky130 }
rcell $rt/garbled.spice 16 2x4 2x4
refused rectifier_w_garbled_width { pump::rectifier_w $rt/garbled.spice sky130 }
rcell $rt/missing.spice 16 "" 24
refused rectifier_w_missing_switch { pump::rectifier_w $rt/missing.spice sky130 }
refused rectifier_w_missing_file { pump::rectifier_w $rt/absent.spice sky130 }
# the well switches are scaled from the output switch, so each must be its model and length
rcell $rt/model1.spice 16 24 24 "sky130_fd_pr__pfet_01v8 L=0.35"
refused rectifier_w_well_model_differs_1 { pump::rectifier_w $rt/model1.spice sky130 }
rcell $rt/model2.spice 16 24 24 "sky130_fd_pr__pfet_01v8_lvt L=0.35" "sky130_fd_pr__pfet_01v8 L=0.35"
refused rectifier_w_well_model_differs_2 { pump::rectifier_w $rt/model2.spice sky130 }
rcell $rt/length1.spice 16 24 24 "sky130_fd_pr__pfet_01v8_lvt L=0.36"
refused rectifier_w_well_length_differs_1 { pump::rectifier_w $rt/length1.spice sky130 }
rcell $rt/length2.spice 16 24 24 "sky130_fd_pr__pfet_01v8_lvt L=0.35" "sky130_fd_pr__pfet_01v8_lvt L=0.34"
refused rectifier_w_well_length_differs_2 { pump::rectifier_w $rt/length2.spice sky130 }
check rectifier_l_reads_model {[pump::rectifier_l $rt/ok.spice sky130] eq {0.35 sky130_fd_pr__pfet_01v8_lvt}}
rcell $rt/nokit.spice 16 24 24
set f [open $rt/nokit.spice r]; set nk [read $f]; close $f
write $rt/nokit.spice [string map {"XMO FLY GATE VNW NW sky130_fd_pr__pfet_01v8_lvt" "XMO FLY GATE VNW NW nokit_pfet"} $nk]
refused rectifier_l_other_kit_model { pump::rectifier_l $rt/nokit.spice sky130 }

# ---- the kit argument ----
puts "# kit argument"
refused kit_unknown_refused { pump::use_kit nokit }
refused kit_unknown_table_refused { pump::load_devices $devfile nokit }
set rc [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] nokit 2>@1} out]
case script_nokit_fails [expr {$rc && [string match "*unknown kit 'nokit'*" $out]}]
case script_without_kit_fails [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] 2>@1}]
set rc [catch {exec $tclsh [file join $root analysis fit_devices.tcl] nokit 2>@1} out]
case fit_nokit_fails [expr {$rc && [string match "*unknown kit 'nokit'*" $out]}]
case fit_without_kit_fails [catch {exec $tclsh [file join $root analysis fit_devices.tcl] -j 2 2>@1}]
# the fit takes its devices from the cells: a copy of the project's fit inputs with one cell
# line spoiled must stop before any ngspice run, naming the instance
set ft [file join $root build tests fit_cells]
proc fit_copy {dir cellfile from to} {
    global root
    file delete -force $dir
    foreach sub {analysis benches cells/sky130 signoff} { file mkdir [file join $dir $sub] }
    file copy [file join $root analysis fit_devices.tcl] [file join $dir analysis]
    file copy [file join $root benches dcfit.sp] [file join $dir benches]
    file copy [file join $root signoff rbbgen_sky130.limits.toml] [file join $dir signoff]
    foreach cell {rbb_pump rbb_rectifier} { file copy [file join $root cells sky130 $cell.spice] [file join $dir cells sky130] }
    set path [file join $dir cells sky130 $cellfile]
    set f [open $path r]; set text [read $f]; close $f
    set new [string map [list $from $to] $text]
    if {$new eq $text} { error "fit_copy: '$from' is not in $cellfile" }
    set f [open $path w]; puts -nonewline $f $new; close $f
}
foreach {name cellfile from to inst} {
    fit_cell_multiplier  rbb_rectifier.spice "W=16 nf=8 m=1" "W=16 nf=8 m=2" XMO
    fit_cell_no_fingers  rbb_pump.spice      "XMNA FA FB VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2" "XMNA FA FB VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4" XMNA
    fit_cell_unknown_key rbb_rectifier.spice "W=16 nf=8 m=1" "W=16 nf=8 ad=1 m=1" XMO
    fit_cell_no_instance rbb_rectifier.spice "XMO FLY" "XMOUT FLY" XMO
} {
    if {[catch {fit_copy $ft/$name $cellfile $from $to} err]} { puts "# $err"; case $name 0; continue }
    set rc [catch {exec $tclsh [file join $ft $name analysis fit_devices.tcl] sky130 2>@1} out]
    case $name [expr {$rc && [string match "*$inst*" $out] && ![file exists [file join $ft $name build analysis]]}]
}
# the SKY130 table read as the SG13G2 one sets no sg13g2_devices
refused device_table_of_other_kit { pump::load_devices $devfile sg13g2 }
set rc [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sg13g2 $tmp/nosuch.tcl 2>@1} out]
case script_missing_device_table_fails [expr {$rc && [string match "*device table*missing*" $out]}]

# ---- the rows read from each kit's configuration ----
check config_sky130_rows {[near [pump::config_row [file join $root signoff rbbgen_sky130.toml] pump_iout min uA] 6.9]
                          && [near [pump::config_row [file join $root signoff rbbgen_sky130.toml] pump_stress max mV] 1260]}
check config_sg13g2_rows {[near [pump::config_row [file join $root signoff rbbgen_sg13g2.toml] pump_iout min uA] 6.6]
                          && [near [pump::config_row [file join $root signoff rbbgen_sg13g2.toml] pump_stress max mV] 945]}
set ct [file join $root build tests config_row]
file mkdir $ct
proc spec_rows {path rows} {
    set f [open $path w]
    foreach row $rows { puts $f "\[\[spec\]\]\n$row\n" }
    close $f
}
spec_rows $ct/ok.toml {{name = "pump_iout"
min = 6.6
unit = "uA"}}
check config_fixture_reads {[near [pump::config_row $ct/ok.toml pump_iout min uA] 6.6]}
spec_rows $ct/garbled.toml {{name = "pump_iout"
min = 6.6x
unit = "uA"}}
refused config_garbled_min { pump::config_row $ct/garbled.toml pump_iout min uA }
spec_rows $ct/unit.toml {{name = "pump_iout"
min = 6.6
unit = "mA"}}
refused config_wrong_unit { pump::config_row $ct/unit.toml pump_iout min uA }
spec_rows $ct/twice.toml {{name = "pump_iout"
min = 6.6
unit = "uA"} {name = "pump_iout"
min = 6.9
unit = "uA"}}
refused config_row_twice { pump::config_row $ct/twice.toml pump_iout min uA }
refused config_row_absent { pump::config_row $ct/ok.toml pump_stress max mV }
refused config_missing_file { pump::config_row $ct/absent.toml pump_iout min uA }

# ---- the drive-edge model (third model) ----
puts "# drive edge"
set et [file join $root build tests drive_edge]
file mkdir $et
set edge_ok "set sky130_edges \[dict create\]\ndict set sky130_edges ss_cold {rise_a_ns 10 fall_a_ns 0.25 rise_b_ns 10 fall_b_ns 0.25 rise_a_mid_ns 0.5 fall_a_mid_ns 0.1 rise_b_mid_ns 0.5 fall_b_mid_ns 0.1}\n"
write $et/ok.tcl $edge_ok
if {[catch {pump::load_edges $et/ok.tcl sky130} ed]} { puts "# $ed"; set ed {} }
check edge_table_reads_in_seconds {[near [dict get $ed ss_cold rise_a] 10e-9] && [near [dict get $ed ss_cold fall_b] 0.25e-9]
                                    && [near [dict get $ed ss_cold rise_b_mid] 0.5e-9]}
refused edge_table_missing { pump::load_edges $et/nosuch.tcl sky130 }
write $et/garbled.tcl [string map {"rise_b_ns 10 " "rise_b_ns 10x "} $edge_ok]
refused edge_table_garbled_time { pump::load_edges $et/garbled.tcl sky130 }
write $et/zero.tcl [string map {"fall_a_ns 0.25" "fall_a_ns 0"} $edge_ok]
refused edge_table_zero_time { pump::load_edges $et/zero.tcl sky130 }
write $et/negative.tcl [string map {"fall_a_ns 0.25" "fall_a_ns -0.25"} $edge_ok]
refused edge_table_negative_time { pump::load_edges $et/negative.tcl sky130 }
write $et/lacks.tcl [string map {" fall_b_ns 0.25" ""} $edge_ok]
refused edge_table_lacks_an_edge { pump::load_edges $et/lacks.tcl sky130 }
write $et/lacks_mid.tcl [string map {" fall_b_mid_ns 0.1" ""} $edge_ok]
refused edge_table_lacks_a_first_half { pump::load_edges $et/lacks_mid.tcl sky130 }
write $et/garbled_mid.tcl [string map {"rise_a_mid_ns 0.5" "rise_a_mid_ns 0.5ns"} $edge_ok]
refused edge_table_garbled_first_half { pump::load_edges $et/garbled_mid.tcl sky130 }
write $et/empty.tcl "set sky130_edges \[dict create\]\n"
refused edge_table_no_corner { pump::load_edges $et/empty.tcl sky130 }
write $et/broken.tcl "dict set sky130_edges ss_cold \{\n"
refused edge_table_broken { pump::load_edges $et/broken.tcl sky130 }
refused edge_table_other_kit { pump::load_edges $et/ok.tcl sg13g2 }

# the ramp takes t / 0.8 and must end within the half period (50 ns): 40 ns is the last edge
case ramp_just_within_half [expr {![catch {pump::ramp_time [expr {40e-9 * (1 - $eps)}] 50e-9 rise_a}]}]
refused ramp_just_past_half { pump::ramp_time [expr {40e-9 * (1 + $eps)}] 50e-9 rise_a }
refused ramp_zero { pump::ramp_time 0 50e-9 rise_a }
refused ramp_text { pump::ramp_time 1ns 50e-9 rise_a }

# the two pieces: a first half of exactly half the edge is the straight ramp, one just shorter
# than the edge is taken, one of the whole edge or just past it is refused
check pieces_straight {[near [lindex [pump::edge_pieces 8e-9 4e-9 50e-9 rise_a] 0] 5e-9] && [near [lindex [pump::edge_pieces 8e-9 4e-9 50e-9 rise_a] 1] 5e-9]}
check pieces_just_inside {[lindex [pump::edge_pieces 8e-9 [expr {8e-9 * (1 - $eps)}] 50e-9 rise_a] 1] > 0}
refused pieces_whole_edge { pump::edge_pieces 8e-9 8e-9 50e-9 rise_a }
refused pieces_just_past { pump::edge_pieces 8e-9 [expr {8e-9 * (1 + $eps)}] 50e-9 rise_a }
refused pieces_zero_first_half { pump::edge_pieces 8e-9 0 50e-9 rise_a }
refused pieces_text_first_half { pump::edge_pieces 8e-9 1ns 50e-9 rise_a }
refused pieces_past_half_period { pump::edge_pieces [expr {40e-9 * (1 + $eps)}] 1e-9 50e-9 rise_a }
# a fast first half and a slow second: half the swing at the knee, all of it at the end, none before
set pc [pump::edge_pieces 10e-9 0.4e-9 50e-9 rise_a]
check share_knee {[near [pump::edge_share 0.5e-9 $pc] 0.5] && [near [lindex $pc 0] 0.5e-9]}
check share_end {[near [pump::edge_share 12.5e-9 $pc] 1.0] && [pump::edge_share 20e-9 $pc] == 1.0}
check share_before {[pump::edge_share -1e-9 $pc] == 0.0 && [near [pump::edge_share 0.25e-9 $pc] 0.25]}
check share_second_piece {[near [pump::edge_share [expr {0.5e-9 + 6e-9}] $pc] 0.75]}

# the real SKY130 table's ss_cold with its own edges, and the pump's sizes
set edevs [pump::load_devices [file join $root analysis sky130_devices.tcl] sky130]
set ecd [pump::corner $edevs ss_cold]
set eedges [dict get [pump::load_edges [file join $root analysis sky130_edges.tcl] sky130] ss_cold]
set epl [dict get $ecd p_l_um]
set enl [dict get $ecd n_l_um]
set ep [dict create c_f [pump::mim_c $ecd 16 16 4] cpar_f [pump::cpar $ecd 24 4] f_hz 10e6 branches 2 n 1 \
            out_w_um 16 out_l_um $epl fill_w_um 4 fill_l_um $enl]
set evnw [pump::vnw_held [dict get $ecd vdd]]

# the law passes the fit's threshold point: 100 nA W/L at Vgs = Vt and |Vds| = 0.1 V, and well
# below it falls by a decade for each fitted swing
foreach dev {p n} w {16 4} l [list $epl $enl] {
    lassign [pump::switch_law $ecd $dev $w $l] is nut dibl x0 n
    set at [pump::ekv $is $nut $x0 [expr {$n * 0.1}]]
    set s [expr {[dict get $ecd ${dev}_s_mvdec] / 1000.0}]
    set below3 [pump::ekv $is $nut [expr {$x0 - 3 * $s}] [expr {$n * 0.1}]]
    set below4 [pump::ekv $is $nut [expr {$x0 - 4 * $s}] [expr {$n * 0.1}]]
    check law_threshold_point_$dev {[near $at [expr {1e-7 * $w / $l}] 1e-6]}
    check law_swing_$dev {abs(log10($below3 / $below4) - 1) < 0.02}
}
refused law_missing_dibl { pump::switch_law [dict remove $ecd p_dibl] p 16 $epl }
refused law_garbled_kp { pump::switch_law [dict replace $ecd n_kp_uav2 x] n 4 $enl }

if {[catch {pump::drive_edge $ecd $ep $evnw $eedges} er]} { puts "# $er"; set er {iout 0 v_low 0 v_stop 0 stress 0 periods 0} }
# the charge balance of a branch over a period, by hand from the model's own levels:
# iout = 2 f (C + Cpar) (a VDD + V_low - V_stop)
set ect [expr {[dict get $ep c_f] + [dict get $ep cpar_f]}]
set ebal [expr {2 * 10e6 * ([dict get $ep c_f] * [dict get $ecd vdd] + $ect * ([dict get $er v_low] - [dict get $er v_stop]))}]
check edge_charge_balance {[dict get $er iout] > 0 && abs([dict get $er iout] - $ebal) <= 0.01 * $ebal}
check edge_levels_ordered {[dict get $er v_low] < [dict get $ecd vdd] + 0.01 && [dict get $er v_stop] > $evnw}
refused edge_period_limit { pump::drive_edge $ecd $ep $evnw $eedges 1 }
refused edge_missing_time { pump::drive_edge $ecd $ep $evnw [dict remove $eedges fall_b] }
refused edge_garbled_time { pump::drive_edge $ecd $ep $evnw [dict replace $eedges rise_a 10n] }
refused edge_time_past_half { pump::drive_edge $ecd $ep $evnw [dict replace $eedges rise_b 41e-9] }
refused edge_two_stages { pump::drive_edge $ecd [dict replace $ep n 2] $evnw $eedges }
refused edge_missing_width { pump::drive_edge $ecd [dict remove $ep fill_w_um] $evnw $eedges }

# the stress is the largest |FA - FB| over the period: one fast lift in either branch sets it,
# the same in both orders, and above the gap with both lifts slow
set fast [dict replace $eedges rise_a 1e-9]
set fastb [dict replace $eedges rise_b 1e-9]
if {[catch {pump::drive_edge $ecd $ep $evnw $fast} ra]} { puts "# $ra"; set ra {stress 0 iout 0} }
if {[catch {pump::drive_edge $ecd $ep $evnw $fastb} rb]} { puts "# $rb"; set rb {stress 0 iout 1} }
check edge_stress_fast_a_or_b_same {[near [dict get $ra stress] [dict get $rb stress] 1e-3]}
check edge_current_fast_a_or_b_same {[near [dict get $ra iout] [dict get $rb iout] 1e-3]}
check edge_stress_fast_above_slow {[dict get $ra stress] > [dict get $er stress] + 0.01}
# the rise moves the lifting plate: a slow lift with a fast fall is not the same pump as a fast
# lift with a slow fall (a swapped edge shows)
set swapped {}
foreach {x y} {rise_a fall_a fall_a rise_a rise_b fall_b fall_b rise_b} {
    dict set swapped $x [dict get $eedges $y]
    dict set swapped ${x}_mid [dict get $eedges ${y}_mid]
}
if {[catch {pump::drive_edge $ecd $ep $evnw $swapped} rs]} { puts "# $rs"; set rs $er }
puts "# V_low: measured edges [dict get $er v_low] V, edges swapped [dict get $rs v_low] V"
check edge_swapped_edges_differ {abs([dict get $rs v_low] - [dict get $er v_low]) > 0.02}

# a VNW above what the pump reaches draws current back through the output switches in the
# model's own run, and the pump then carries nothing, as the other kinds do
set ept [dict replace $ep edges $eedges]
set evhigh [expr {2 * [dict get $ecd vdd] + 0.3}]
if {[catch {pump::drive_edge $ecd $ep $evhigh $eedges} rr]} { puts "# $rr"; set rr {iout 0} }
check edge_reverse_run_negative {[dict get $rr iout] < 0}
check edge_no_reverse_current {[pump::iout pmos_gate_edge $ecd $ept $evhigh] == 0}

# one branch capacitor halved: less current than the whole pump, the same in either branch
set eh [pump::drive_edge $ecd [dict replace $ep c_f [expr {[dict get $ep c_f] / 2}] c_b_f [dict get $ep c_f]] $evnw $eedges]
set ehb [pump::drive_edge $ecd [dict replace $ep c_b_f [expr {[dict get $ep c_f] / 2}]] $evnw $eedges]
check edge_halved_below_whole {[dict get $eh iout] < 0.9 * [dict get $er iout]}
check edge_halved_a_or_b_same {[near [dict get $eh iout] [dict get $ehb iout] 2e-3]}

# the script as run: the third model's figures, each corner once, and its halved-capacitor verdict
set rc $sky_rc
set out $sky_out
set ok [expr {!$rc && [regexp -line {^fault_caught_by_edge_model_halved = [01]$} $out]
              && [regexp -line {^catch_ratio_pmos_gate_edge = [0-9.]+$} $out]}]
foreach c {tt ss_cold ff_hot} {
    foreach f {v_low_mv v_stop_mv iout_ua stress_mv edge_rise_a_ns edge_fall_b_ns} {
        set name [expr {[string match edge_* $f] ? "${f}_$c" : "${f}_pmos_gate_edge_$c"}]
        if {[llength [regexp -all -inline -line "^$name = \[0-9.\]+\$" $out]] != 1} { set ok 0; puts "# $name" }
    }
}
case script_prints_edge_model $ok
write $et/no_ff.tcl [string map {"ss_cold" "ff_hot"} $edge_ok]
case script_exits_nonzero_on_edge_table_without_corner [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sky130 [file join $root analysis sky130_devices.tcl] $et/no_ff.tcl 2>@1}]
case script_exits_nonzero_on_garbled_edge_table [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sky130 [file join $root analysis sky130_devices.tcl] $et/garbled.tcl 2>@1}]

# ---- SG13G2 cells: ng= and lengths in metres with a u suffix ----
puts "# SG13G2"
proc gcell {path mo w1 w2 {extra ""}} {
    set f [open $path w]
    puts $f ".subckt rbb_rectifier FLY GATE VNW NW VSS"
    puts $f "XMO FLY GATE VNW NW sg13_lv_pmos w=$mo l=0.13u ng=8 m=1$extra"
    puts $f "XMW1 NW VNW FLY NW sg13_lv_pmos w=$w1 l=0.13u ng=6 m=1"
    puts $f "XMW2 NW FLY VNW NW sg13_lv_pmos w=$w2 l=0.13u ng=6 m=1"
    puts $f ".ends"
    close $f
}
gcell $rt/g_ok.spice 16u 24u 24u
check sg13g2_rectifier_w_reads_widths {[pump::rectifier_w $rt/g_ok.spice sg13g2] eq {16 24}}
set f [open $rt/g_ok.spice r]; set gtext [read $f]; close $f
if {[catch {pump::cell_device $gtext XMO 4 sg13_lv_pmos sg13g2 g_ok} d]} { puts "# $d"; set d {} }
check sg13g2_output_switch_fingers {[dict exists $d fingers] && [dict get $d fingers] == 8 && [near [dict get $d w_um] 16] && [near [dict get $d l_um] 0.13]}
if {[catch {pump::cell_device $gtext XMW1 4 sg13_lv_pmos sg13g2 g_ok} d]} { puts "# $d"; set d {} }
check sg13g2_well_switch_fingers {[dict exists $d fingers] && [dict get $d fingers] == 6 && [near [dict get $d w_um] 24]}
# a length without suffix is in metres on SG13G2
gcell $rt/g_metres.spice 1.6e-05 24u 24u
check sg13g2_bare_length_in_metres {[pump::rectifier_w $rt/g_metres.spice sg13g2] eq {16.0 24}}
gcell $rt/g_garbled.spice 16x 24u 24u
refused sg13g2_garbled_width { pump::rectifier_w $rt/g_garbled.spice sg13g2 }
gcell $rt/g_both.spice 16u 24u 24u " nf=8"
refused sg13g2_fingers_given_twice { pump::rectifier_w $rt/g_both.spice sg13g2 }
gcell $rt/g_extra.spice 16u 24u 24u " as=1p"
refused sg13g2_unknown_parameter { pump::rectifier_w $rt/g_extra.spice sg13g2 }
refused sg13g2_cell_read_as_sky130 { pump::rectifier_w $rt/g_ok.spice sky130 }
refused sky130_cell_read_as_sg13g2 { pump::rectifier_w $rt/ok.spice sg13g2 }
check sg13g2_pump_cell_units {[pump::design_cap [file join $root cells sg13g2 rbb_pump.spice] sg13g2] eq {16 16 4}}

# ---- SG13G2: the kit's rows, its table and one figure by hand ----
case kit_sg13g2_selects [expr {![catch {pump::use_kit sg13g2}]}]
# start-up at ss_cold: (0.5 x 0.855 - 0.05) V x 200 pF / 100 us + 5 uA + 0.8 uA = 6.555 uA,
# below the row's 6.6 uA, which wins
if {[catch {pump::need 0.855} nd]} { puts "# $nd"; set nd {0 0 0} }
check sg13g2_need_known {[near [lindex $nd 1] 6.555e-6] && [near [lindex $nd 0] 6.6e-6]}
case sg13g2_stress_just_below_limit [expr {[pump::stress_met [expr {0.945 - $eps}]] == 1}]
case sg13g2_stress_just_above_limit [expr {[pump::stress_met [expr {0.945 + $eps}]] == 0}]
set gdevfile [file join $root analysis sg13g2_devices.tcl]
set gdevs {}
case sg13g2_device_table_reads [expr {![catch {pump::load_devices $gdevfile sg13g2} gdevs]}]
# cap_cmim at ss_cold (cap bcs): 4 x (0.9 x 1.5 fF/um2 x 16 x 16 um + 0.04 fF/um x 2 x 32 um)
# = 4 x (345.6 + 2.56) fF = 1.39264 pF; at ff_hot (cap wcs) 4 x (422.4 + 2.56) fF = 1.69984 pF
check sg13g2_branch_c_ss_cold_known {[near [pump::mim_c [pump::corner $gdevs ss_cold] 16 16 4] 1.39264e-12 1e-3]}
check sg13g2_branch_c_ff_hot_known {[near [pump::mim_c [pump::corner $gdevs ff_hot] 16 16 4] 1.69984e-12 1e-3]}
set rc [catch {exec $tclsh [file join $root analysis pump_sizing.tcl] sg13g2} out]
case sg13g2_script_runs [expr {!$rc && [regexp -line {^# pump_sizing: hand analysis of rbb_pump on SG13G2 } $out]
                               && [regexp -line {^need_ua = 6\.600$} $out]
                               && [regexp -line {^stress_limit_mv = 945$} $out]
                               && [regexp -line {^units_needed_ss_cold_pmos_gate = [0-9]+$} $out]
                               && [regexp -line {^fault_caught_by_hand = [01]$} $out]}]

exit $::failed
