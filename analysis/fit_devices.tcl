#!/usr/bin/env tclsh
# fit_devices.tcl: the SKY130 device table of the pump's hand analysis.
#
#   tclsh analysis/fit_devices.tcl [-j JOBS]        (JOBS 1 or 2, default 1)
#
# Runs benches/dcfit.sp once per corner tt, ss_cold and ff_hot, each in build/analysis/CORNER/
# with one ngspice thread, and writes analysis/sky130_devices.tcl: one dict per corner with the
# corner's vdd and temp, the body-effect fit of both devices (form of System Integrated Circuit
# Engineering: Leakage Current Reduction Circuits, section 1), on-resistance per square, kp,
# gate and junction capacitance, and the kit's cap_mim_m3_1 parameters at the corner's cap
# setting. Process, temp, vdd, res and cap of each corner come from the locked limits file.
# Any missing tool, file, figure or number stops it with a message and a non-zero exit; the
# table is written only when all three corners are complete.

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_cold ff_hot}
set limits  [file join $root signoff rbbgen_sky130.limits.toml]
set deck    [file join $root benches dcfit.sp]
set out     [file join $root analysis sky130_devices.tcl]
set pdk     [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ngdir   [file join $pdk sky130A libs.tech ngspice]

# Figures that the deck must print, each once, as "name = number".
set figures {
    vdd
    n_vt_vsb0 n_vt_vsb300 n_vt_vsb600 n_vt_vsb900 n_vt_vsb1200 n_vt_vsb1500 n_vt_vsb1800
    n_vtgm_vsb0 n_s_mvdec n_vt0 n_gamma n_phi2 n_phi2_at_bound n_fit_rms_mv
    p_vt_vsb0 p_vt_vsb300 p_vt_vsb600 p_vt_vsb900 p_vt_vsb1200 p_vt_vsb1500 p_vt_vsb1800
    p_vtgm_vsb0 p_s_mvdec p_vt0 p_gamma p_phi2 p_phi2_at_bound p_fit_rms_mv
    n_ron_sq p_ron_sq n_kp_uav2 p_kp_uav2 n_cgg_ff p_cgg_ff n_cdb_ff p_cdb_ff
}

proc die {msg} {
    puts stderr "fit_devices: $msg"
    exit 1
}

# A plain finite decimal; Tcl's own test also takes nan, inf and blanks.
proc is_num {s} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s
}

proc slurp {path} {
    if {![file readable $path]} { die "cannot read $path" }
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

# The [[corner]] tables of a TOML file: a dict name -> dict key -> value. Only the flat
# "key = value" lines that the limits file uses (strings and numbers).
proc read_corners {path} {
    set corners [dict create]
    set in 0
    set cur {}
    foreach line [split [slurp $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {$in} { dict set corners [dict get $cur name] $cur }
            set in [expr {$line eq "\[\[corner\]\]"}]
            set cur {}
            continue
        }
        if {!$in} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> k v]} { die "$path: unread line: $line" }
        set v [string trim $v]
        if {[regexp {^"(.*)"$} $v -> s]} { set v $s } elseif {![is_num $v]} { die "$path: $k = $v is neither string nor number" }
        dict set cur $k $v
    }
    if {$in} { dict set corners [dict get $cur name] $cur }
    return $corners
}

# One kit parameter "name = value" (or name=value) from a model file, as a number.
proc kit_param {path name} {
    set hits [regexp -all -inline -line "^\\+?\\s*${name}\\s*=\\s*(\[-+0-9.eE\]+)(u?)" [slurp $path]]
    if {[llength $hits] != 3} { die "$path: expected one $name, found [expr {[llength $hits]/3}]" }
    lassign $hits -> v unit
    if {![is_num $v]} { die "$path: $name = $v is not a number" }
    return [expr {$unit eq "u" ? $v * 1e-6 : $v}]
}

# ---- inputs ----
if {[llength $argv] == 0} {
    set jobs 1
} elseif {[llength $argv] == 2 && [lindex $argv 0] eq "-j" && [lindex $argv 1] in {1 2}} {
    set jobs [lindex $argv 1]
} else {
    die "usage: tclsh analysis/fit_devices.tcl \[-j 1|2\]"
}
if {[auto_execok ngspice] eq ""} { die "ngspice is not on PATH" }
set libfile [file join $ngdir sky130.lib.spice]
if {![file readable $libfile]} { die "model library $libfile missing (PDK_ROOT=$pdk)" }
set deck_text [slurp $deck]
set table [read_corners $limits]

# The mim unit's geometry terms: m3_dw from the kit's r+c model, tol_m3 and the area and
# perimeter capacitance from the corner's res/cap file; the subcircuit must still use them
# as wc = w + m3_dw + tol_m3, carea = camimc wc lc, cperim = cpmimc 2 (wc + lc).
set mimsub [slurp [file join $pdk sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]]
foreach pat {{wc = 'w\+m3_dw\*1e6\+tol_m3\*1e6'} {carea = 'camimc\*\(wc\)\*\(lc\)'} {cperim = 'cpmimc\*\(\(wc\)\+\(lc\)\)\*2'}} {
    if {![regexp $pat $mimsub]} { die "cap_mim_m3_1 model no longer reads $pat; update fit_devices.tcl" }
}
set m3_dw [kit_param [file join $ngdir sky130_fd_pr__model__r+c.model.spice] m3_dw]

# Device sizes of the fit, from the deck's own instance lines.
foreach {dev inst} {n XMN p XMP} {
    if {![regexp -line "^$inst .* L=(\\S+) W=(\\S+) nf=(\\S+)" $deck_text -> l w nf]} { die "$deck: no $inst line with L, W, nf" }
    set size($dev) [list ${dev}_l_um $l ${dev}_w_um $w ${dev}_nf $nf]
}

# ---- one deck per corner ----
set rundirs {}
foreach c $corners {
    if {![dict exists $table $c]} { die "$limits: no \[\[corner\]\] named $c" }
    set cd [dict get $table $c]
    foreach k {process vdd temp} {
        if {![dict exists $cd $k]} { die "$limits: corner $c has no $k" }
    }
    set proc_ [dict get $cd process]
    if {$proc_ ni {tt ss ff sf fs}} { die "$limits: corner $c process $proc_ is not a section of sky130.lib.spice" }
    set res [expr {[dict exists $cd res] ? [dict get $cd res] : "typical"}]
    set cap [expr {[dict exists $cd cap] ? [dict get $cd cap] : "typical"}]
    if {!(($res eq "typical" && $cap eq "typical") || ($res in {low high} && $cap in {low high}))} {
        die "$limits: corner $c has res $res, cap $cap; the kit has typical/typical or low/high pairs"
    }
    dict set cd res $res
    dict set cd cap $cap
    dict set spec $c $cd

    # the deck with its three corner lines replaced; each must be there exactly once
    set d $deck_text
    foreach {pat new} [list \
        {^\.lib .*$}        ".lib \"$libfile\" $proc_" \
        {^\.temp .*$}       ".temp [dict get $cd temp]" \
        {^\.param vdd=.*$}  ".param vdd=[dict get $cd vdd]"] {
        if {[regexp -all -line $pat $d] != 1} { die "$deck: expected one line matching $pat" }
        regsub -line $pat $d $new d
    }
    set dir [file join $root build analysis $c]
    file mkdir $dir
    foreach f {dcfit.sp dcfit.log .spiceinit} { file delete -force [file join $dir $f] }
    set fh [open [file join $dir dcfit.sp] w]; puts -nonewline $fh $d; close $fh
    # as signoff's runs: one thread, and the kit's reading of W with nf
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $fh
    lappend rundirs $c $dir
}

# at most $jobs ngspice at a time; close waits for each and raises on a non-zero exit
set queue $rundirs
while {[llength $queue]} {
    set running {}
    foreach {c dir} [lrange $queue 0 [expr {2*$jobs - 1}]] {
        set cmd [list sh -c "cd '$dir' && exec ngspice -b dcfit.sp > dcfit.log 2>&1"]
        lappend running $c [open |$cmd r]
    }
    set queue [lrange $queue [expr {2*$jobs}] end]
    foreach {c fh} $running {
        if {[catch {close $fh} err]} { die "ngspice failed at $c (build/analysis/$c/dcfit.log): $err" }
    }
}

# ---- figures ----
set result [dict create]
foreach {c dir} $rundirs {
    set log [slurp [file join $dir dcfit.log]]
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} { die "$c: ngspice reported: $line" }
    set cd [dict get $spec $c]
    set row [dict create process [dict get $cd process] vdd [dict get $cd vdd] temp [dict get $cd temp] \
                 res [dict get $cd res] cap [dict get $cd cap]]
    foreach name $figures {
        set hits [regexp -all -inline -line "^${name} = (.*)\$" $log]
        if {[llength $hits] != 2} { die "$c: figure $name printed [expr {[llength $hits]/2}] times, not once (build/analysis/$c/dcfit.log)" }
        set v [string trim [lindex $hits 1]]
        if {![is_num $v]} { die "$c: figure $name = '$v' is not a number" }
        dict set row $name $v
    }
    if {abs([dict get $row vdd] - [dict get $cd vdd]) > 1e-9} { die "$c: the deck ran at vdd [dict get $row vdd], not [dict get $cd vdd]" }
    foreach dev {n p} {
        if {[dict get $row ${dev}_phi2_at_bound] != 0} {
            puts stderr "fit_devices: note: $c ${dev}_phi2 = [dict get $row ${dev}_phi2] is an end of the 2psiF grid"
        }
        dict set row {*}[lrange $size($dev) 0 1]
        dict set row {*}[lrange $size($dev) 2 3]
        dict set row {*}[lrange $size($dev) 4 5]
    }
    # MIM parameters at the corner's res/cap file (typical/typical for tt)
    set rc [file join $ngdir r+c "res_[dict get $cd res]__cap_[dict get $cd cap]"]
    dict set row mim_ca_ff_um2 [format %.6g [expr {[kit_param ${rc}__lin.spice camimc] * 1e15}]]
    dict set row mim_cp_ff_um  [format %.6g [expr {[kit_param ${rc}__lin.spice cpmimc] * 1e15}]]
    dict set row mim_dw_um     [format %.6g [expr {($m3_dw + [kit_param $rc.spice tol_m3]) * 1e6}]]
    dict set result $c $row
}

# ---- the table ----
set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} h] ? "unknown" : $h}]
set dirty  [expr {[catch {exec git -C $root diff --quiet HEAD -- benches/dcfit.sp analysis/fit_devices.tcl}] ? ", with benches/dcfit.sp or this script changed since" : ""}]
set date   [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set tmp $out.tmp
set fh [open $tmp w]
puts $fh "# Generated by analysis/fit_devices.tcl; do not edit. Rerun it to refresh."
puts $fh "# Run: benches/dcfit.sp at [join $corners {, }], commit $commit$dirty, $date, ngspice one thread,"
puts $fh "# models \$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, corners from signoff/rbbgen_sky130.limits.toml."
puts $fh "# Read by analysis/pump_sizing.tcl. Units: V, C (temp), Ohm per square, uA/V^2, fF, um;"
puts $fh "# *_vt0, *_gamma, *_phi2 fit Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) to the constant-current"
puts $fh "# threshold (100 nA W/L, |Vds| 0.1 V); p_* thresholds are |Vtp|; *_phi2 is an effective 2psiF of the fit;"
puts $fh "# *_vtgm_vsb0 is the gm-max threshold, for reference only."
puts $fh "# mim_*: cap_mim_m3_1 area (fF/um^2) and perimeter (fF/um) capacitance and the edge bias added to W and L."
puts $fh ""
puts $fh "set sky130_devices \[dict create\]"
dict for {c row} $result {
    foreach dev {n p} {
        if {[dict get $row ${dev}_phi2_at_bound]} {
            puts $fh "# $c: ${dev}_phi2 is the grid's end: the form cannot bend as fast as this Vt(Vsb); see ${dev}_fit_rms_mv."
        }
    }
    puts $fh "dict set sky130_devices $c {"
    dict for {k v} $row { puts $fh [format "    %-16s %s" $k $v] }
    puts $fh "}"
}
close $fh
file rename -force $tmp $out
puts "fit_devices: wrote [file tail $out] ([join $corners {, }])"
