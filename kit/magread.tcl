# Magic .mag reader (pure Tcl).
#   mag::read file -> cell dict (cached per file):
#     file tech magscale {N D}
#     types      dict magic-type -> rects          (canonical Magic type names, subcells flattened)
#     layers     dict physical-layer -> rects      (li1 met1 mcon diff tap poly licon nwell ...)
#     labels     list of dicts {text type layers rect port line}   (top cell only)
#     fixed_bbox rect or ""   (property FIXED_BBOX)
#     items      list of {desc rect line}     every coordinate-bearing line, for the grid check
#     inexact    list of {desc line}          coordinates not representable in geom units
# Coordinates are integers in geom::unit per um.  One .mag unit is 0.01 um * N/D for
# 'magscale N D' (sky130A lambda 0.01 um; 'magscale 1 2' -> 0.005 um, checked with magic:
# a 'magscale 1 1' file loads at twice the internal coordinates).
# The physical layers come from the tech file (types, contact, aliases and lef sections), so
# a contact counts on both of its residue layers plus its cut: ndiffc -> diff li1 licon,
# viali -> li1 mcon met1, polycont -> poly li1 licon, nfet -> diff poly.
if {[info commands ::mag::read] ne ""} return
namespace eval ::mag {
    variable cache [dict create]
    variable techs [dict create]
}

# The tech file of a .mag's tech: beside the template's magicrc (the kit), else under $PDK_ROOT
# (a reader outside the kit).
proc ::mag::techfile {tech} {
    set dir ""
    if {[llength [info commands ::kit::tpl_has]] && [::kit::tpl_has magicrc]} {
        set dir [file dirname [::kit::tpl magicrc]]
    }
    if {$dir eq "" && [info exists ::env(PDK_ROOT)]} { set dir [file join $::env(PDK_ROOT) $tech libs.tech magic] }
    return [file join $dir $tech.tech]
}

# Tech file -> dict {canon: name->canonical type, phys: canonical type -> physical layers}
proc ::mag::load_tech {tech} {
    variable techs
    if {[dict exists $techs $tech]} { return [dict get $techs $tech] }
    set tf [techfile $tech]
    if {![file readable $tf]} { ::kit::die "$tf: Magic tech file for '$tech' not readable" }
    set fh [open $tf]; set text [::read $fh]; close $fh
    set section ""
    set canon [dict create]; set plane [dict create]
    set contacts [dict create]; set aliases [dict create]
    set lefname [dict create]; set lefobs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section eq ""} { set section [lindex $line 0]; continue }
        if {$line eq "end"} { set section ""; continue }
        switch -- $section {
            types {
                lassign $line pl names
                set pl [string trimleft $pl -]
                set names [split $names ,]
                foreach n $names { dict set canon $n [lindex $names 0] }
                dict set plane [lindex $names 0] $pl
            }
            contact {
                if {[lindex $line 0] in {stackable contact}} continue
                dict set contacts [lindex $line 0] [lrange $line 1 end]
            }
            aliases { dict set aliases [lindex $line 0] [split [lindex $line 1] ,] }
            lef {
                lassign $line kind mt ln
                switch -- $kind {
                    routing - cut - masterslice { dict set lefname $mt $ln }
                    obs { if {![dict exists $lefobs $mt]} { dict set lefobs $mt $ln } }
                }
            }
        }
    }
    # canonical names in every table
    set lefc [dict create]
    dict for {k v} $lefname { dict set lefc [canon_of $canon $k] $v }
    set obsc [dict create]
    dict for {k v} $lefobs { dict set obsc [canon_of $canon $k] $v }
    set contc [dict create]
    dict for {k v} $contacts { dict set contc [canon_of $canon $k] [lmap r $v {canon_of $canon $r}] }
    # routing layer name of each plane (for resistor/fill types on a metal plane)
    set planelef [dict create]
    dict for {t l} $lefc {
        if {[dict exists $plane $t] && ![dict exists $contc $t]} { dict set planelef [dict get $plane $t] $l }
    }
    set fets [expand_alias $aliases allfets $canon]
    set polys [concat [expand_alias $aliases allpoly $canon] [expand_alias $aliases allpolyres $canon]]
    set diffs [concat [expand_alias $aliases alldiff $canon] [expand_alias $aliases allactiveres $canon]]
    set taps [concat [expand_alias $aliases allnactivetap $canon] [expand_alias $aliases allpactivetap $canon]]
    set phys [dict create]
    dict for {t pl} $plane {
        dict set phys $t [base_layers $t $pl $fets $polys $diffs $taps $lefc $obsc $planelef]
    }
    # contacts: both residues plus the cut
    dict for {t res} $contc {
        set ls {}
        foreach r $res {
            if {$r eq $t} { set rl [base_layers $r [dict get $plane $r] $fets $polys $diffs $taps {} {} $planelef] } \
            elseif {[dict exists $phys $r]} { set rl [dict get $phys $r] } else { set rl [list $r] }
            lappend ls {*}$rl
        }
        if {[dict exists $obsc $t]} {
            set cut obs:[dict get $obsc $t]
        } elseif {[dict exists $lefc $t]} {
            set cut [dict get $lefc $t]
        } elseif {"li1" in $ls} {
            set cut licon    ;# local contact (diff/poly to li1): no LEF name in the tech
        } else {
            set cut $t
        }
        dict set phys $t [lsort -unique [concat $ls [list $cut]]]
    }
    set d [dict create canon $canon phys $phys file $tf]
    dict set techs $tech $d
    return $d
}

proc ::mag::expand_alias {aliases name canon {depth 0}} {
    if {$depth > 10 || ![dict exists $aliases $name]} { return {} }
    set out {}
    foreach m [dict get $aliases $name] {
        set m [string trimleft $m *]
        if {[dict exists $aliases $m]} { lappend out {*}[expand_alias $aliases $m $canon [expr {$depth+1}]] } \
        else { lappend out [canon_of $canon $m] }
    }
    return $out
}

# Physical layers of a non-contact type.
proc ::mag::base_layers {t pl fets polys diffs taps lefc obsc planelef} {
    if {[dict exists $obsc $t]} { return [list obs:[dict get $obsc $t]] }
    if {[dict exists $lefc $t]} { return [list [dict get $lefc $t]] }
    if {$t in $fets} { return {diff poly} }
    if {$t in $taps} { return {tap} }
    if {$t in $diffs} { return {diff} }
    if {$t in $polys} { return {poly} }
    if {[dict exists $planelef $pl] && $pl ne "active"} { return [list [dict get $planelef $pl]] }
    return [list $t]
}

proc ::mag::read {path} {
    variable cache
    set path [file normalize $path]
    if {[dict exists $cache $path]} { return [dict get $cache $path] }
    set c [parse $path {}]
    dict set cache $path $c
    return $c
}

# Sections of a .mag that are not layout layers.
proc ::mag::meta_section {s} {
    return [expr {$s in {checkpaint labels properties end} || [string match error_* $s]}]
}

proc ::mag::parse {path stack} {
    if {![file readable $path]} { ::kit::die "$path: .mag not readable" }
    if {$path in $stack} { ::kit::die "$path: subcell recursion ([join [lmap s $stack {file tail $s}] { -> }])" }
    set fh [open $path]; set text [::read $fh]; close $fh
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} { ::kit::die "$path:1: not a Magic file (first line is not 'magic')" }
    set tech ""; set N 1; set D 1
    set c [dict create file $path tech "" magscale {1 1} types [dict create] layers [dict create] \
               labels {} fixed_bbox "" items {} inexact {} sublabels {}]
    set section ""
    set ln 0
    set T ""
    set lastlabel -1
    set use ""
    foreach line $lines {
        incr ln
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^<<\s*(\S+)\s*>>$} $line -> sec]} {
            set section $sec
            # Magic stops reading a .mag at << end >>; so does the kit (what follows is not layout)
            if {$sec eq "end"} break
            if {![meta_section $sec]} {
                if {$T eq ""} { ::kit::die "$path:$ln: layer section before 'tech'" }
                if {![dict exists [dict get $T canon] $sec]} { ::kit::die "$path:$ln: unknown layer '$sec' (not a type of [dict get $T file])" }
                set section [dict get [dict get $T canon] $sec]
            }
            continue
        }
        if {[string match <<* $line]} { ::kit::die "$path:$ln: malformed section line '$line'" }
        set w [regexp -all -inline {\S+} $line]
        set kw [lindex $w 0]
        switch -- $kw {
            magic { if {$ln > 1} { ::kit::die "$path:$ln: a second 'magic' line" } }
            tech {
                if {[llength $w] != 2} { ::kit::die "$path:$ln: 'tech' needs one name" }
                if {$tech ne ""} { ::kit::die "$path:$ln: a second 'tech' line" }
                set tech [lindex $w 1]
                dict set c tech $tech
                set T [load_tech $tech]
            }
            magscale {
                lassign [lrange $w 1 2] N D
                if {[llength $w] != 3 || ![string is integer -strict $N] || ![string is integer -strict $D] || $N <= 0 || $D <= 0} {
                    ::kit::die "$path:$ln: bad magscale '[lrange $w 1 end]'"
                }
                dict set c magscale [list $N $D]
            }
            timestamp {
                if {[llength $w] != 2 || ![string is integer -strict [lindex $w 1]]} { ::kit::die "$path:$ln: bad timestamp '[lrange $w 1 end]'" }
            }
            parameters { }
            rect {
                if {[llength $w] != 5} { ::kit::die "$path:$ln: rect needs 4 numbers, got [expr {[llength $w]-1}]" }
                foreach v [lrange $w 1 end] { if {![string is integer -strict $v]} { ::kit::die "$path:$ln: bad number '$v' in rect" } }
                # the checkpaint (Magic's redisplay area) and DRC error markers are no layout
                if {$section eq "checkpaint" || [string match error_* $section]} continue
                if {[meta_section $section] || $section eq ""} { ::kit::die "$path:$ln: rect outside a layer section" }
                set r [coords $path $ln [lrange $w 1 end] 4 $N $D c "rect $section"]
                set r [norm $r]
                lappend_in c types $section $r
                dict lappend c items [list "rect $section" $r $ln]
            }
            tri { ::kit::die "$path:$ln: non-Manhattan 'tri' shapes are not supported" }
            flabel - rlabel - label {
                if {$T eq ""} { ::kit::die "$path:$ln: label before 'tech'" }
                set lb [parse_label $path $ln $w $N $D c]
                dict lappend c items [list "label [dict get $lb text]" [dict get $lb rect] $ln]
                if {[dict get $lb type] ne "space"} {
                    set ty [dict get $lb type]
                    if {![dict exists [dict get $T canon] $ty]} { ::kit::die "$path:$ln: unknown layer '$ty' of a label (not a type of [dict get $T file])" }
                    set ty [dict get [dict get $T canon] $ty]
                    dict set lb type $ty
                    dict set lb layers [dict get [dict get $T phys] $ty]
                }
                dict lappend c labels $lb
                set lastlabel [expr {[llength [dict get $c labels]]-1}]
            }
            port {
                if {$lastlabel < 0} { ::kit::die "$path:$ln: 'port' without a label before it" }
                # port index [directions [use [class [shape]]]]
                if {[llength $w] < 2 || ![string is integer -strict [lindex $w 1]] || [llength $w] > 6} { ::kit::die "$path:$ln: malformed port line '$line'" }
                set labels [dict get $c labels]
                set lb [lindex $labels $lastlabel]
                dict set lb port [lindex $w 1]
                lset labels $lastlabel $lb
                dict set c labels $labels
            }
            use {
                if {[llength $w] < 2} { ::kit::die "$path:$ln: 'use' without a cell name" }
                if {[llength $w] > 4} { ::kit::die "$path:$ln: malformed use line (use cell instance ?path?): '$line'" }
                finish_use $path c $use $stack
                set use [dict create cell [lindex $w 1] inst [lindex $w 2] path [lindex $w 3] line $ln transform {1 0 0 0 1 0}]
            }
            array { ::kit::die "$path:$ln: arrayed subcells are not supported" }
            transform {
                if {$use eq ""} { ::kit::die "$path:$ln: 'transform' outside a 'use'" }
                set t [lrange $w 1 end]
                if {[llength $t] != 6} { ::kit::die "$path:$ln: transform needs 6 numbers" }
                foreach v $t { if {![string is integer -strict $v]} { ::kit::die "$path:$ln: bad number '$v' in transform" } }
                lassign $t a b cc d e f
                set cx [conv $cc $N $D]; set fy [conv $f $N $D]
                if {$cx eq "" || $fy eq ""} { dict lappend c inexact [list "transform of use [dict get $use inst]" $ln]; set cx 0; set fy 0 }
                dict set use transform [list $a $b $cx $d $e $fy]
                dict lappend c items [list "use [dict get $use inst] origin" [list $cx $fy $cx $fy] $ln]
            }
            box {
                if {$use eq ""} { ::kit::die "$path:$ln: 'box' outside a 'use'" }
                # the subcell's bounding box as Magic last saw it; the kit reads the subcell itself
                if {[llength $w] != 5} { ::kit::die "$path:$ln: box needs 4 numbers, got [expr {[llength $w]-1}]" }
                foreach v [lrange $w 1 end] { if {![string is integer -strict $v]} { ::kit::die "$path:$ln: bad number '$v' in box" } }
            }
            string - float - integer - double {
                if {$section ne "properties"} { ::kit::die "$path:$ln: property outside << properties >>" }
                if {[llength $w] < 3} { ::kit::die "$path:$ln: property without a value" }
                if {[lindex $w 1] eq "FIXED_BBOX"} {
                    if {[llength $w] != 6} { ::kit::die "$path:$ln: FIXED_BBOX needs 4 numbers, got [expr {[llength $w]-2}]" }
                    set r [coords $path $ln [lrange $w 2 end] 4 $N $D c "FIXED_BBOX"]
                    dict set c fixed_bbox $r
                    dict lappend c items [list "FIXED_BBOX" $r $ln]
                }
            }
            default { ::kit::die "$path:$ln: unrecognized line '$line'" }
        }
    }
    if {$section ne "end"} { ::kit::die "$path:[expr {[llength $lines] - ([lindex $lines end] eq "" ? 1 : 0)}]: missing '<< end >>' (the file ends here; cut short?)" }
    if {$tech eq ""} { ::kit::die "$path: no 'tech' line" }
    finish_use $path c $use $stack
    # physical layers from the Magic types
    set phys [dict get $T phys]
    dict for {ty rs} [dict get $c types] {
        foreach l [dict get $phys $ty] {
            dict set c layers $l [concat [expr {[dict exists $c layers $l] ? [dict get $c layers $l] : {}}] $rs]
        }
    }
    return $c
}

proc ::mag::norm {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# .mag units -> geom units, "" if not exact.
proc ::mag::conv {v N D} {
    set num [expr {$v * $::geom::unit * $N}]
    set den [expr {100 * $D}]
    if {$num % $den} { return "" }
    return [expr {$num / $den}]
}

proc ::mag::coords {path ln vals n N D cvar what} {
    upvar 1 $cvar c
    if {[llength $vals] < $n} { ::kit::die "$path:$ln: $what needs $n numbers, got [llength $vals]" }
    set out {}
    foreach v [lrange $vals 0 [expr {$n-1}]] {
        if {![string is integer -strict $v]} { ::kit::die "$path:$ln: bad number '$v' in $what" }
        set g [conv $v $N $D]
        if {$g eq ""} {
            dict lappend c inexact [list $what $ln]
            # nearest unit, only used for geometry; the grid check reports the line
            set g [expr {round(double($v) * $::geom::unit * $N / (100.0 * $D))}]
        }
        lappend out $g
    }
    return $out
}

# flabel layer [s] x1 y1 x2 y2 rot font size rot xoff yoff text...
# rlabel layer [s] x1 y1 x2 y2 pos text...     label layer x y pos text (old style)
proc ::mag::parse_label {path ln w N D cvar} {
    upvar 1 $cvar c
    set kw [lindex $w 0]
    set ty [lindex $w 1]
    set rest [lrange $w 2 end]
    if {[lindex $rest 0] eq "s"} { set rest [lrange $rest 1 end] }
    # the integer fields after the coordinates: flabel rotate font size justification xoff
    # yoff (font is a name); rlabel and label a position
    switch -- $kw {
        flabel { set r [coords $path $ln $rest 4 $N $D c "flabel"]; set tx [lrange $rest 10 end]; set ints [lreplace [lrange $rest 4 9] 1 1] }
        rlabel { set r [coords $path $ln $rest 4 $N $D c "rlabel"]; set tx [lrange $rest 5 end]; set ints [lrange $rest 4 4] }
        label  {
            set p [coords $path $ln $rest 2 $N $D c "label"]
            set r [concat $p $p]; set tx [lrange $rest 3 end]; set ints [lrange $rest 2 2]
        }
    }
    foreach v $ints { if {![string is integer -strict $v]} { ::kit::die "$path:$ln: bad number '$v' in $kw" } }
    if {![llength $tx]} { ::kit::die "$path:$ln: $kw without text" }
    return [dict create text [join $tx " "] type $ty layers {} rect [norm $r] port "" line $ln]
}

# Flatten a subcell 'use' into the parent: geometry transformed, labels kept apart.
proc ::mag::finish_use {path cvar use stack} {
    upvar 1 $cvar c
    if {$use eq ""} return
    set name [dict get $use cell]
    set dir [file dirname $path]
    set cands [list [file join $dir $name.mag]]
    if {[dict get $use path] ne ""} { set cands [linsert $cands 0 [file join $dir [dict get $use path] $name.mag]] }
    set sub ""
    foreach f $cands { if {[file readable $f]} { set sub [file normalize $f]; break } }
    if {$sub eq ""} { ::kit::die "$path:[dict get $use line]: subcell '$name' not found (looked for [join $cands { }])" }
    set sc [parse $sub [concat $stack [list $path]]]
    lassign [dict get $use transform] a b cx d e fy
    set inst [dict get $use inst]
    dict for {ty rs} [dict get $sc types] {
        foreach r $rs { lappend_in c types $ty [xform $r $a $b $cx $d $e $fy] }
    }
    foreach it [dict get $sc items] {
        lassign $it desc r l
        dict lappend c items [list "$desc (in use $inst, [file tail $sub]:$l)" [xform $r $a $b $cx $d $e $fy] [dict get $use line]]
    }
    foreach ie [dict get $sc inexact] { dict lappend c inexact [list "[lindex $ie 0] (in [file tail $sub])" [dict get $use line]] }
    foreach lb [dict get $sc labels] {
        dict set lb rect [xform [dict get $lb rect] $a $b $cx $d $e $fy]
        dict lappend c sublabels $lb
    }
}

proc ::mag::xform {r a b cx d e fy} {
    lassign $r x1 y1 x2 y2
    return [norm [list [expr {$a*$x1+$b*$y1+$cx}] [expr {$d*$x1+$e*$y1+$fy}] \
                       [expr {$a*$x2+$b*$y2+$cx}] [expr {$d*$x2+$e*$y2+$fy}]]]
}

proc ::mag::layer {c l} {
    if {[dict exists $c layers $l]} { return [dict get $c layers $l] }
    return {}
}

proc ::mag::canon_of {canon n} {
    if {[dict exists $canon $n]} { return [dict get $canon $n] }
    return $n
}

# lappend to a list inside a nested dict: d key sub value
proc ::mag::lappend_in {dvar key sub value} {
    upvar 1 $dvar d
    set inner [dict get $d $key]
    dict lappend inner $sub $value
    dict set d $key $inner
}
