#!/usr/bin/env tclsh
# Device table of the pump's hand analysis

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_cold ff_hot}

# Kit tables: the fit deck, the model library and how a process names its section, the
# res/cap settings a corner may take, the .spiceinit lines, the reader of the MIM figures, and
# the cell instance that each fitted device is (deck instance, cell file, cell instance).
set kits {
    sky130 {
        deck       dcfit.sp
        models     sky130A/libs.tech/ngspice/sky130.lib.spice
        section    %s
        processes  {tt ss ff sf fs}
        rc_default typical
        rc_pairs   {{typical typical} {low low} {low high} {high low} {high high}}
        spiceinit  {{set num_threads=1} {set ng_nomodcheck} {set ngbehavior=hsa}}
        mim        cap_mim_m3_1
        mim_reader mim_from_rc_files
        mirrors    {XMN cells/sky130/rbb_pump.spice XMNA XMP cells/sky130/rbb_rectifier.spice XMO}
    }
    sg13g2 {
        deck       dcfit_sg13g2.sp
        models     ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
        section    mos_%s
        processes  {tt ss ff sf fs}
        rc_default typ
        rc_pairs   {{typ typ} {typ bcs} {typ wcs} {bcs typ} {bcs bcs} {bcs wcs} {wcs typ} {wcs bcs} {wcs wcs}}
        spiceinit  {{set num_threads=1} {set ng_nomodcheck}
                    {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}
                    {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
                    {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi}
                    {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi}}
        mim        cap_cmim
        mim_reader mim_from_cap_lib
        mirrors    {XMP cells/sg13g2/rbb_rectifier.spice XMO}
    }
}

# Figures that the deck must print, each once, as "name = number".
set figures {
    vdd
    n_vt_vsb0 n_vt_vsb300 n_vt_vsb600 n_vt_vsb900 n_vt_vsb1200 n_vt_vsb1500 n_vt_vsb1800
    n_vtgm_vsb0 n_s_mvdec n_vt0 n_gamma n_phi2 n_phi2_at_bound n_fit_rms_mv
    p_vt_vsb0 p_vt_vsb300 p_vt_vsb600 p_vt_vsb900 p_vt_vsb1200 p_vt_vsb1500 p_vt_vsb1800
    p_vtgm_vsb0 p_s_mvdec p_vt0 p_gamma p_phi2 p_phi2_at_bound p_fit_rms_mv
    n_dibl p_dibl n_ron_sq p_ron_sq n_kp_uav2 p_kp_uav2 n_cgg_ff p_cgg_ff n_cgmean_ff p_cgmean_ff
    n_cdb_ff p_cdb_ff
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

# A product of plain numbers ("0.9*1.5E-15"), as the kit writes its corner parameters.
proc product {s what} {
    set v 1.0
    foreach factor [split [string map {" " ""} $s] *] {
        if {![is_num $factor]} { die "$what = '$s' is not a number or a product of numbers" }
        set v [expr {$v * $factor}]
    }
    return $v
}

# The mim unit's geometry terms: m3_dw from the kit's r+c model, tol_m3 and the area and
# perimeter capacitance from the corner's res/cap file. The subcircuit must still use them
# as wc = w + m3_dw + tol_m3, carea = camimc wc lc, cperim = cpmimc 2 (wc + lc).
# Returns {area fF/um^2, perimeter fF/um, edge bias um}.
proc mim_from_rc_files {pdk res cap} {
    set ngdir [file join $pdk sky130A libs.tech ngspice]
    set mimsub [slurp [file join $pdk sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]]
    foreach pat {{wc = 'w\+m3_dw\*1e6\+tol_m3\*1e6'} {carea = 'camimc\*\(wc\)\*\(lc\)'} {cperim = 'cpmimc\*\(\(wc\)\+\(lc\)\)\*2'}} {
        if {![regexp $pat $mimsub]} { die "cap_mim_m3_1 model no longer reads $pat; update fit_devices.tcl" }
    }
    set m3_dw [kit_param [file join $ngdir sky130_fd_pr__model__r+c.model.spice] m3_dw]
    set rc [file join $ngdir r+c "res_${res}__cap_${cap}"]
    list [expr {[kit_param ${rc}__lin.spice camimc] * 1e15}] \
         [expr {[kit_param ${rc}__lin.spice cpmimc] * 1e15}] \
         [expr {($m3_dw + [kit_param $rc.spice tol_m3]) * 1e6}]
}

# cap_cmim: area capacitance cap_carea from the corner's section of cornerCAP.lib, perimeter
# CJSW from the cmim_core model, no edge bias. The subcircuit must still hand w and l to the
# model in um (l=l/sf w=w/sf with sf=1E-6) and the model must take CJ=cap_carea.
proc mim_from_cap_lib {pdk res cap} {
    set mdir [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set mod [slurp [file join $mdir capacitors_mod.lib]]
    foreach pat {{\.param sf=1E-6} {C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1}} {
        if {![regexp -- $pat $mod]} { die "cap_cmim subcircuit no longer reads $pat; update fit_devices.tcl" }
    }
    if {![regexp -line {^\.model cmim_core C \((.*)\)\s*$} $mod -> card]} { die "capacitors_mod.lib: no cmim_core model line" }
    if {![regexp {(^|\s)CJ=cap_carea(\s|$)} $card]} { die "cmim_core no longer takes CJ=cap_carea: $card" }
    if {![regexp {(^|\s)CJSW=(\S+)(\s|$)} $card -> - cjsw]} { die "cmim_core has no CJSW: $card" }
    if {![is_num $cjsw]} { die "cmim_core CJSW = $cjsw is not a number" }
    # collect the section's lines
    set section {}
    set state before
    foreach line [split [slurp [file join $mdir cornerCAP.lib]] \n] {
        set line [string trim $line]
        if {$state eq "before" && [string equal -nocase $line ".LIB cap_$cap"]} { set state in; continue }
        if {$state eq "in" && [string equal -nocase $line ".ENDL cap_$cap"]} { set state done; break }
        if {$state eq "in"} { append section $line \n }
    }
    if {$state ne "done"} { die "cornerCAP.lib: no complete section cap_$cap" }
    set hits [regexp -all -inline -line {^\.param cap_carea\s*=\s*(.+?)\s*$} $section]
    if {[llength $hits] != 2} { die "cornerCAP.lib cap_$cap: expected one cap_carea, found [expr {[llength $hits]/2}]" }
    set carea [product [lindex $hits 1] "cap_$cap cap_carea"]
    list [expr {$carea * 1e15}] [expr {$cjsw * 1e15}] 0
}

# ---- inputs ----
set usage "usage: tclsh analysis/fit_devices.tcl sky130|sg13g2 \[-j 1|2\]"
set kit [lindex $argv 0]
if {$kit eq ""} { die $usage }
if {![dict exists $kits $kit]} { die "unknown kit '$kit' (known: [join [dict keys $kits] {, }])" }
set kitdef [dict get $kits $kit]
set opts [lrange $argv 1 end]
if {[llength $opts] == 0} {
    set jobs 1
} elseif {[llength $opts] == 2 && [lindex $opts 0] eq "-j" && [lindex $opts 1] in {1 2}} {
    set jobs [lindex $opts 1]
} else {
    die $usage
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set" }
set pdk $::env(PDK_ROOT)
if {[auto_execok ngspice] eq ""} { die "ngspice is not on PATH" }
set limits  [file join $root signoff rbbgen_$kit.limits.toml]
set deck    [file join $root benches [dict get $kitdef deck]]
set out     [file join $root analysis ${kit}_devices.tcl]
set libfile [file join $pdk [dict get $kitdef models]]
if {![file readable $libfile]} { die "model library $libfile missing (PDK_ROOT=$pdk)" }
set deck_text [slurp $deck]
set table [read_corners $limits]

# Mirrored devices: the deck's instance takes the cell instance's model, L, W and fingers.
# Its model name is renamed everywhere in the deck, so that the op-point vectors
# (@m.xmp.mMODEL[id]) name the new device.
set mirrored {}
foreach {inst cellpath cellinst} [dict get $kitdef mirrors] {
    set cellfile [file join $root $cellpath]
    set hits [regexp -all -inline -line "^$cellinst\\s.*\$" [slurp $cellfile]]
    if {[llength $hits] != 1} { die "$cellpath: expected one $cellinst line, found [llength $hits]" }
    set tokens [regexp -all -inline {\S+} [lindex $hits 0]]
    if {[llength $tokens] < 7} { die "$cellpath: $cellinst is not a four-terminal device with parameters" }
    set model [lindex $tokens 5]
    set params {}
    set keys {}
    foreach token [lrange $tokens 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $token -> key value]} { die "$cellpath: $cellinst: unread parameter $token" }
        set key [string tolower $key]
        if {$key eq "m"} {
            # one device is fitted; a multiplier would only scale what the hand analysis scales
            if {$value ne "1"} { die "$cellpath: $cellinst has m=$value; the fit takes one device" }
            continue
        }
        if {$key ni {l w nf ng}} { die "$cellpath: $cellinst: parameter $key is not L, W, nf or ng" }
        lappend keys [expr {$key eq "ng" ? "nf" : $key}]
        lappend params $token
    }
    if {[lsort $keys] ne {l nf w}} { die "$cellpath: $cellinst does not give L, W and nf (or ng) once each" }
    set hits [regexp -all -inline -line "^$inst\\s.*\$" $deck_text]
    if {[llength $hits] != 1} { die "$deck: expected one $inst line, found [llength $hits]" }
    set dtokens [regexp -all -inline {\S+} [lindex $hits 0]]
    set old [lindex $dtokens 5]
    set line [join [concat [lrange $dtokens 0 4] [list $model] $params]]
    regsub -line "^$inst\\s.*\$" $deck_text $line deck_text
    regsub -all "${old}(?!\\w)" $deck_text $model deck_text
    lappend mirrored "$inst = $cellpath $cellinst"
}

# Device sizes of the fit, from the deck's instance lines: L, W and fingers (nf or ng),
# in um as the deck writes them or with a u suffix.
foreach {dev inst} {n XMN p XMP} {
    set hits [regexp -all -inline -line "^$inst\\s.*\$" $deck_text]
    if {[llength $hits] != 1} { die "$deck: expected one $inst line, found [llength $hits]" }
    set params [dict create]
    foreach token [lrange [lindex $hits 0] 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $token -> key value]} { die "$deck: $inst: unread parameter $token" }
        set key [string tolower $key]
        if {$key eq "ng"} { set key nf }
        regexp {^(.*)u$} $value -> value
        if {![is_num $value]} { die "$deck: $inst $key = $value is not a length in um" }
        dict set params $key $value
    }
    foreach key {l w nf} {
        if {![dict exists $params $key]} { die "$deck: no $inst line with L, W and nf or ng" }
    }
    set size($dev) [list ${dev}_l_um [dict get $params l] ${dev}_w_um [dict get $params w] ${dev}_nf [dict get $params nf]]
    set fitmodel($dev) [lindex [lindex $hits 0] 5]
}

# the sizes line that the deck's measures divide by, in um
set pat {^\.param w_n=.*$}
if {[regexp -all -line $pat $deck_text] != 1} { die "$deck: expected one line matching $pat" }
regsub -line $pat $deck_text [format ".param w_n=%s l_n=%s w_p=%s l_p=%s" \
    [lindex $size(n) 3] [lindex $size(n) 1] [lindex $size(p) 3] [lindex $size(p) 1]] deck_text

# ---- one deck per corner ----
set rundirs {}
foreach c $corners {
    if {![dict exists $table $c]} { die "$limits: no \[\[corner\]\] named $c" }
    set cd [dict get $table $c]
    foreach k {process vdd temp} {
        if {![dict exists $cd $k]} { die "$limits: corner $c has no $k" }
    }
    set proc_ [dict get $cd process]
    if {$proc_ ni [dict get $kitdef processes]} { die "$limits: corner $c process $proc_ is not a section of [file tail $libfile]" }
    set res [expr {[dict exists $cd res] ? [dict get $cd res] : [dict get $kitdef rc_default]}]
    set cap [expr {[dict exists $cd cap] ? [dict get $cd cap] : [dict get $kitdef rc_default]}]
    if {[list $res $cap] ni [dict get $kitdef rc_pairs]} {
        die "$limits: corner $c has res $res, cap $cap; the kit has the res/cap pairs [join [dict get $kitdef rc_pairs] {, }]"
    }
    dict set cd res $res
    dict set cd cap $cap
    dict set spec $c $cd

    # the deck with its three corner lines replaced; each must be there exactly once
    set d $deck_text
    foreach {pat new} [list \
        {^\.lib .*$}        ".lib \"$libfile\" [format [dict get $kitdef section] $proc_]" \
        {^\.temp .*$}       ".temp [dict get $cd temp]" \
        {^\.param vdd=.*$}  ".param vdd=[dict get $cd vdd]"] {
        if {[regexp -all -line $pat $d] != 1} { die "$deck: expected one line matching $pat" }
        regsub -line $pat $d $new d
    }
    set dir [file join $root build analysis $kit $c]
    file mkdir $dir
    foreach f {dcfit.sp dcfit.log .spiceinit} { file delete -force [file join $dir $f] }
    set fh [open [file join $dir dcfit.sp] w]; puts -nonewline $fh $d; close $fh
    # as signoff's runs of the kit: one thread, its own reading of W with fingers, its OSDI models
    set fh [open [file join $dir .spiceinit] w]
    foreach line [dict get $kitdef spiceinit] { puts $fh [string map [list \$PDK_ROOT $pdk] $line] }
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
        if {[catch {close $fh} err]} { die "ngspice failed at $c (build/analysis/$kit/$c/dcfit.log): $err" }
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
        if {[llength $hits] != 2} { die "$c: figure $name printed [expr {[llength $hits]/2}] times, not once (build/analysis/$kit/$c/dcfit.log)" }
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
        dict set row ${dev}_model $fitmodel($dev)
    }
    # MIM parameters at the corner's res/cap setting
    lassign [[dict get $kitdef mim_reader] $pdk [dict get $cd res] [dict get $cd cap]] ca cp dw
    dict set row mim_ca_ff_um2 [format %.6g $ca]
    dict set row mim_cp_ff_um  [format %.6g $cp]
    dict set row mim_dw_um     [format %.6g $dw]
    dict set result $c $row
}

# ---- the table ----
set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} h] ? "unknown" : $h}]
set cellpaths [lsort -unique [lmap {inst cellpath cellinst} [dict get $kitdef mirrors] { set cellpath }]]
set dirty  [expr {[catch {exec git -C $root diff --quiet HEAD -- benches/[dict get $kitdef deck] analysis/fit_devices.tcl {*}$cellpaths}] ? ", with the deck, its cells or this script changed since" : ""}]
set date   [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set tmp $out.tmp
set fh [open $tmp w]
puts $fh "# Generated by analysis/fit_devices.tcl; do not edit. Rerun it to refresh."
puts $fh "# Run: benches/[dict get $kitdef deck] at [join $corners {, }], commit $commit$dirty, $date, ngspice one thread,"
puts $fh "# models \$PDK_ROOT/[dict get $kitdef models], corners from signoff/rbbgen_$kit.limits.toml."
puts $fh "# Devices taken from the cells: [join $mirrored {; }]."
puts $fh "# Read by analysis/pump_sizing.tcl. Units: V, C (temp), Ohm per square, uA/V^2, fF, um;"
puts $fh "# *_vt0, *_gamma, *_phi2 fit Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) to the constant-current"
puts $fh "# threshold (100 nA W/L, |Vds| 0.1 V); p_* thresholds are |Vtp|; *_phi2 is an effective 2psiF of the fit;"
puts $fh "# *_vtgm_vsb0 is the gm-max threshold, for reference only; *_dibl is the threshold's drop per volt of |Vds|"
puts $fh "# from 0.1 to 0.4 V at Vsb = 0; *_cgg_ff is the total gate capacitance in the on state, overlap included"
puts $fh "# (1 MHz small signal), *_cgmean_ff its mean from |Vgs| = 0 to VDD at Vds = 0, the load of a switched gate."
puts $fh "# mim_*: [dict get $kitdef mim] area (fF/um^2) and perimeter (fF/um) capacitance and the edge bias added to W and L."
puts $fh ""
puts $fh "set ${kit}_devices \[dict create\]"
dict for {c row} $result {
    foreach dev {n p} {
        if {[dict get $row ${dev}_phi2_at_bound]} {
            puts $fh "# $c: ${dev}_phi2 is the grid's end: the form cannot bend as fast as this Vt(Vsb); see ${dev}_fit_rms_mv."
        }
    }
    puts $fh "dict set ${kit}_devices $c {"
    dict for {k v} $row { puts $fh [format "    %-16s %s" $k $v] }
    puts $fh "}"
}
close $fh
file rename -force $tmp $out
puts "fit_devices: wrote [file tail $out] ([join $corners {, }])"
