# Build one cell's GDS

# First of all, so that no failure below leaves an old GDS behind for make to take
if {[info exists ::env(CELL)] && [info exists ::env(KIT)]} { file delete -force [file join build gds $::env(KIT) $::env(CELL).gds] }

# --- the kit table's entries, read by name; an empty entry is one that the kit has not
namespace eval kit {}

proc kit::get {key} {
    variable t
    if {![info exists t($key)] || $t($key) eq ""} { error "kit $::kit::t(name): no entry $key" }
    return $t($key)
}

proc kit::has {key} {
    variable t
    expr {[info exists t($key)] && $t($key) ne ""}
}

proc kit::rule {key} {
    variable rule
    if {![info exists rule($key)] || $rule($key) eq ""} { error "kit $::kit::t(name): no rule $key" }
    return $rule($key)
}

proc kit::via {name} {
    variable via
    if {![info exists via($name)]} { error "kit $::kit::t(name): no contact $name" }
    return $via($name)
}

# Snap a length in um to the manufacturing grid (round half away from zero).
proc kit::snap {x} {
    set g [get grid]
    set n [expr {$x >= 0 ? int($x / $g + 0.5) : -int(-$x / $g + 0.5)}]
    return [format %.3f [expr {$n * $g}]]
}

namespace eval draw {}
namespace eval cell {
    variable made {}
    variable needs
    variable pins
    array set needs {}
    array set pins {}
}

# --- plain wiring on the grid, in um: box, paint and label, nothing from the kit's generators

# Paint layer over a rectangle given by two corners (any order).
proc draw::rect {layer x1 y1 x2 y2} {
    set xa [kit::snap [expr {min($x1, $x2)}]]
    set xb [kit::snap [expr {max($x1, $x2)}]]
    set ya [kit::snap [expr {min($y1, $y2)}]]
    set yb [kit::snap [expr {max($y1, $y2)}]]
    if {$xa >= $xb || $ya >= $yb} { error "draw::rect $layer: empty box $x1 $y1 $x2 $y2" }
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    return [list $xa $ya $xb $yb]
}

# A wire of width w from (x1,y1) to (x2,y2); horizontal or vertical, ends squared by w/2.
proc draw::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        return [rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]]
    } elseif {$y1 == $y2} {
        return [rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]]
    }
    error "draw::wire $layer: ($x1,$y1)-($x2,$y2) is not straight"
}

# One square contact centred at (x,y), with both metals reaching past it as the kit says
# (hi_reach, where given, for the upper metal).
proc draw::via {name x y} {
    array set v [kit::via $name]
    set h [expr {$v(size) / 2.0}]
    set r [expr {$h + $v(reach)}]
    set rh [expr {[info exists v(hi_reach)] ? $h + $v(hi_reach) : $r}]
    rect $v(lo) [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
    rect $v(hi) [expr {$x - $rh}] [expr {$y - $rh}] [expr {$x + $rh}] [expr {$y + $rh}]
    rect $v(type) [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    return [list [expr {$x - $rh}] [expr {$y - $rh}] [expr {$x + $rh}] [expr {$y + $rh}]]
}

# A stack of contacts at (x,y) from layer lo up to layer hi, in the kit's order of layers and
# contacts (li m1 m2 ... as the kit table names them). Each metal between two contacts gets a
# pad of its least area: square, or with ALONG x as high as its contacts' pads and as long as
# the area needs, where a square would crowd the lines above and below.
proc draw::stack {lo hi x y {along square}} {
    set order [kit::get stack]
    set a [lsearch $order $lo]
    set b [lsearch $order $hi]
    if {$a < 0 || $b < 0 || $a >= $b} { error "draw::stack: $lo to $hi" }
    if {$along ni {square x}} { error "draw::stack: along $along is neither square nor x" }
    for {set i [expr {$a + 1}]} {$i < $b} {incr i 2} { via [lindex $order $i] $x $y }
    set g [kit::get grid]
    for {set i [expr {$a + 2}]} {$i < $b} {incr i 2} {
        set layer [lindex $order $i]
        if {$layer in {li}} continue
        set area [kit::rule ${layer}_area]
        if {$along eq "square"} {
            set hx [expr {sqrt($area) / 2.0}]
            set hy $hx
        } else {
            set hy 0.0
            foreach c [list [lindex $order [expr {$i - 1}]] [lindex $order [expr {$i + 1}]]] {
                array set v [kit::via $c]
                set hy [expr {max($hy, $v(size) / 2.0 + $v(reach))}]
            }
            set hx [expr {max($hy, $area / (4.0 * $hy))}]
        }
        set hx [expr {ceil($hx / $g - 1e-9) * $g}]
        set hy [expr {ceil($hy / $g - 1e-9) * $g}]
        rect [kit::get $layer] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# A net label on a metal, centred on (x,y), in the edit cell; with a port index when given.
proc draw::pin {text layer x y {port {}}} {
    set x [kit::snap $x]
    set y [kit::snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    # plain command names: Magic does not know its commands by a ::name
    label $text c $layer
    if {$port ne {}} {
        port make $port
    }
}

# Centre of a box {x1 y1 x2 y2}.
proc draw::cx {b} { expr {([lindex $b 0] + [lindex $b 2]) / 2.0} }
proc draw::cy {b} { expr {([lindex $b 1] + [lindex $b 3]) / 2.0} }

# --- the run
namespace eval make_gds {
    variable root [pwd]
    proc fail {msg} {
        puts stderr "make_gds: $msg"
        exit 1
    }
    proc run {} {
        variable root
        if {![info exists ::env(KIT)] || $::env(KIT) eq ""} { fail "KIT is not set" }
        if {![info exists ::env(CELL)] || $::env(CELL) eq ""} { fail "CELL is not set" }
        variable kit $::env(KIT)
        set cell $::env(CELL)
        set table [file join $root kits $kit.tcl]
        if {![file exists $table]} { fail "no kit table $table" }
        set script [file join $root layout $cell.tcl]
        if {![file exists $script]} { fail "no layout script $script" }
        set gdsdir [file join $root build gds $kit]
        file mkdir $gdsdir [file join $root build mag $kit]
        set ::draw::magdir [file join $root build mag $kit]
        # at global level, so that namespaces kit, prim and cell are ::kit, ::prim, ::cell
        uplevel #0 [list source $table]
        # every primitive, in any order: the namespace comes first
        namespace eval ::prim {}
        foreach p [lsort [glob -directory [file join $root prims] *.tcl]] {
            uplevel #0 [list source $p]
        }
        if {[tech name] ne [kit::get name]} { fail "Magic runs [tech name], the kit table is [kit::get name]" }
        uplevel #0 [list source $script]
        drc off
        # the full rule set, as signoff runs it
        drc style drc(full)
        # the cell's script draws it (and its subcells) and leaves it the edit cell
        cell::make $cell
        # keep the .mag views out of the repository
        foreach c [cellname list allcells] {
            if {$c eq "(UNNAMED)"} continue
            catch {cellname filepath $c $::draw::magdir}
        }
        writeall force
        # Write the GDS ahead of the DRC run. After a full-rule check Magic's GDS writer drops
        # the layers that it makes by bloat-all, such as the URPM of res_xhigh_po, which then
        # reads back as a generic poly resistor.
        gds write [file join $gdsdir $cell.gds]
        puts "make_gds: wrote build/gds/$kit/$cell.gds"

        select top cell
        drc on
        drc catchup
        drc check
        drc catchup
        # a quick look only: signoff's drc (KLayout deck and Magic's full rules) is the judge
        set n 0
        foreach {why boxes} [drc listall why] {
            incr n [llength $boxes]
            puts "make_gds: Magic DRC [llength $boxes] x $why"
            foreach b [lrange $boxes 0 2] {
                puts "make_gds:     at [lmap v $b {format %.3f [expr {$v * [magic::i2u 1]}]}] um"
            }
        }
        puts "make_gds: $cell Magic DRC count: $n"
        drc off
    }
}

# cell::dev CELL INST: the instance's parameters in the schematic cells/KIT/CELL.spice, the
# source of truth for sizes, as a dict with lower-case keys (w l nf m ...), and its model
# (the last word that is no parameter) under the key model.
proc cell::dev {cellname inst} {
    set path [file join $::make_gds::root cells $::make_gds::kit $cellname.spice]
    set f [open $path r]
    set text [read $f]
    close $f
    # join SPICE continuation lines first
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $inst]} {
            set out [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]+)=(\S+)$} $word -> k v]} {
                    set k [string tolower $k]
                    # lengths in metres (w=16u, w=1.6e-05) are taken in um
                    if {$k in {w l}} {
                        if {[regexp -nocase {^([0-9.eE+-]+)u$} $v -> num]} {
                            set v $num
                        } elseif {[string is double -strict $v] && $v > 0 && $v < 1e-3} {
                            set v [expr {$v * 1e6}]
                        }
                    }
                    # fingers: ng or nf, as the kit's model names them
                    if {$k eq "ng"} { set k nf }
                    dict set out $k $v
                } elseif {![string match *=* $word]} {
                    dict set out model $word
                }
            }
            if {![dict exists $out m]} { dict set out m 1 }
            if {![dict exists $out nf]} { dict set out nf 1 }
            return $out
        }
    }
    error "cells/$::make_gds::kit/$cellname.spice has no instance $inst"
}

# cell::mos NAME KIND CELL X Y ?ANCHOR? ?FLIP?: prim::mos with the sizes of instance NAME in CELL's
# schematic (m must be 1: a multiplier would be drawn as fingers, which LVS tells apart).
proc cell::mos {name kind cellname x y {anchor centre} {flip 0}} {
    set d [dev $cellname $name]
    if {[dict get $d m] != 1} { error "$cellname $name: m=[dict get $d m]; draw it as fingers (nf)" }
    return [prim::mos $name $kind [dict get $d w] [dict get $d l] [dict get $d nf] $x $y $anchor $flip]
}

# cell::kind CELL NAME: the primitive kind (nfet, pfet, pfet_lvt) of instance NAME's model in CELL's
# schematic, looked up in the kit table.
proc cell::kind {cellname inst} {
    set model [dict get [dev $cellname $inst] model]
    foreach kind {nfet pfet pfet_lvt} {
        if {[kit::has dev,$kind] && [kit::get dev,$kind] eq $model} { return $kind }
    }
    error "$cellname $inst: model $model is no device of the kit table"
}

# cell::mos_extent NAME KIND CELL: prim::mos_extent with the sizes of instance NAME in CELL's schematic.
proc cell::mos_extent {name kind cellname} {
    set d [dev $cellname $name]
    prim::mos_extent $name $kind [dict get $d w] [dict get $d l] [dict get $d nf]
}

# cell::make NAME loads (creates) the cell NAME and calls its drawing proc once, after the
# cells that its script lists in cell::needs(NAME). A cell's proc may leave its pins in
# cell::pins(NAME) for the cells that place it.
proc cell::make {name} {
    variable made
    variable needs
    if {[lsearch $made $name] >= 0} { return $name }
    if {[info commands ::cell::$name] eq ""} {
        set script [file join $::make_gds::root layout $name.tcl]
        if {![file exists $script]} { error "no layout script for $name" }
        uplevel #0 [list source $script]
    }
    if {[info exists needs($name)]} {
        foreach sub $needs($name) { make $sub }
    }
    load $name -force
    box values 0 0 0 0
    ::cell::$name
    lappend made $name
    return $name
}

if {[catch {make_gds::run} err]} {
    puts stderr "make_gds: $err"
    puts stderr $::errorInfo
    # remove the GDS too: it is written before the DRC step, which can still fail
    if {[info exists ::env(CELL)] && $::env(CELL) ne "" && [info exists ::env(KIT)]} { file delete -force [file join build gds $::env(KIT) $::env(CELL).gds] }
    # exit, not quit: Magic's quit ends with status 0 and make must see the failure
    exit 1
}
quit -noprompt
