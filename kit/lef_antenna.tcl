# (d) d.antenna: the antenna figures of the cell LEF equal the layout.
# OpenROAD's antenna check and repair take a cell's gate and diffusion areas from its LEF pins
# (ANTENNAGATEAREA, ANTENNADIFFAREA) and never look at the layout, so a figure missing, wrong or
# invented lets a routed block keep antenna violations (or buys diodes it does not need).
#   - A pin whose port kind is input (schematic, else Verilog model, else the LEF DIRECTION, which
#     c.dir then reports unchecked) and whose net reaches a transistor gate carries ANTENNAGATEAREA;
#     an output pin whose net reaches diffusion carries ANTENNADIFFAREA.
#   - Every ANTENNAGATEAREA / ANTENNADIFFAREA on any pin equals the layout's own figure within the
#     template's antenna_tolerance, and a figure the net does not support (no gate, no diffusion) fails.
# The layout's figures come from Magic's extractor, not from `lef write` (which wrote them): one
# Magic run flattens each .mag (its own labels only, as `lef write` does), extracts it, and the
# kit reads the .ext.  Gate area of a net: the sum of L x W of the transistors whose gate is the
# net (`device` lines).  Diffusion area: the node's area in the resistance classes whose types are
# the tech's antenna diffusion (its extract style's `tiedown` types), plus the area of a diffusion
# device (the diode) on the net.  The resistance classes and devices are read from the tech file's
# extract section for the style the .ext names; the classes' count and sheet values must equal the
# .ext's own `resistclasses` line, or the run stops (a misread section would put metal area into
# diffusion).  Magic without its closing sentinel, a cell it could not extract, or an .ext line the
# kit does not understand stop the run (exit 2).
# Not compared (the pass line says so): the ANTENNAPARTIAL* and ANTENNAMAX*CAR figures and those
# under an ANTENNAMODEL other than OXIDE1 (Magic's `lef write` writes none of them).
namespace eval ::inv::d::ant {
    foreach readerfile {lefread.tcl magread.tcl pin_dir.tcl} { source [file join $::kit::kitdir $readerfile] }
    variable techs [dict create]
}

# The LEF figures the check compares with the layout, and what each measures.
proc ::inv::d::ant::what {kw} {
    return [dict get {ANTENNAGATEAREA "gate area" ANTENNADIFFAREA "diffusion area"} $kw]
}

# ---- the tech file's extract section -----------------------------------------------------------

# Logical lines of a Magic tech file: {line-number text}, comments dropped, a line ending in '\'
# joined with the next.
proc ::inv::d::ant::tech_lines {tf} {
    set fh [open $tf]; set text [read $fh]; close $fh
    set out {}; set acc ""; set at 0; set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$acc eq "" && ($t eq "" || [string index $t 0] eq "#")} continue
        if {$acc eq ""} { set at $n }
        if {[string index $t end] eq "\\"} { append acc [string range $t 0 end-1] " "; continue }
        append acc $t
        lappend out $at $acc
        set acc ""
    }
    return $out
}

# The extract style's antenna data: dict
#   classes  list of {basetypes diff value line}  every `resist` line of the style and variant, in order
#   tiedown  base types of the `tiedown` line
#   devices  dict model -> {class basetypes diff}
#   file     the tech file
proc ::inv::d::ant::ext_tech {tech style variant} {
    variable techs
    set key [list $tech $style $variant]
    if {[dict exists $techs $key]} { return [dict get $techs $key] }
    set td [::mag::load_tech $tech]
    set tf [dict get $td file]; set canon [dict get $td canon]
    set lines [tech_lines $tf]
    set tn [file tail $tf]
    # aliases (section aliases) for the type lists below
    set aliases [dict create]; set section ""
    foreach {n t} $lines {
        if {$section eq ""} { set section [lindex $t 0]; continue }
        if {$t eq "end"} { set section ""; continue }
        if {$section eq "aliases"} { dict set aliases [lindex $t 0] [split [lindex $t 1] ,] }
    }
    set section ""; set cur ""; set active 1; set found 0
    set classes {}; set tiedown ""; set tdline ""; set devices [dict create]
    foreach {n t} $lines {
        if {$section eq ""} { set section [lindex $t 0]; continue }
        if {$t eq "end"} { set section ""; continue }
        if {$section ne "extract"} continue
        set k [lindex $t 0]
        if {$k eq "style"} {
            set cur [lindex $t 1]; set active 1
            if {$cur eq $style} { set found 1 }
            continue
        }
        if {$cur ne $style} continue
        if {$k eq "variants"} {
            set vs [lindex $t 1]
            set active [expr {$vs eq "*" || $variant in [split $vs ,]}]
            continue
        }
        if {!$active} continue
        switch -- $k {
            resist {
                # "resist <types> None" makes no class (Magic leaves such types, blockage and comment
                # layers, out of the resistance classes; the count check below holds it to that)
                if {[lindex $t 2] eq "None"} continue
                set types [lindex [split [lindex $t 1] /] 0]
                set base [base_types [split [string trim $types ()] ,] $aliases $canon]
                lappend classes [list $base [lindex $t 2] $n]
            }
            tiedown { set tiedown [base_types [split [lindex $t 1] ,] $aliases $canon]; set tdline $n }
            device {
                lassign $t - cls model types
                set base [base_types [split [lindex [split $types /] 0] ,] $aliases $canon]
                if {[dict exists $devices $model]} { set base [lsort -unique [concat $base [lindex [dict get $devices $model] 1]]] }
                dict set devices $model [list $cls $base]
            }
        }
    }
    if {!$found} { ::kit::die "$tn: no extract style '$style' (the style Magic's .ext names)" }
    if {$tdline eq ""} {
        ::kit::die "$tn: extract style '$style' has no tiedown line: the tech does not say which types are antenna diffusion (d.antenna)"
    }
    # each resistance class is diffusion or not, never part of both: its area could not be split
    set cl {}
    foreach c $classes {
        lassign $c base value n
        set in [lmap b $base {expr {$b in $tiedown ? $b : [continue]}}]
        if {[llength $in] && [llength $in] != [llength $base]} {
            ::kit::die "$tn:$n: resistance class [join $base ,] mixes antenna diffusion ([join $in ,]) with other types: its area cannot be split (d.antenna)"
        }
        lappend cl [list $base [expr {[llength $in] > 0}] $value $n]
    }
    set dv [dict create]
    dict for {m v} $devices {
        lassign $v cls base
        set in [lmap b $base {expr {$b in $tiedown ? $b : [continue]}}]
        dict set dv $m [list $cls $base [expr {[llength $base] && [llength $in] == [llength $base]}]]
    }
    set d [dict create classes $cl tiedown $tiedown devices $dv file $tf]
    dict set techs $key $d
    return $d
}

# Base (non-contact) canonical types of a Magic type list: '*t' (t and its contacts) is t, an
# alias is expanded, a synonym is its type's first name.
proc ::inv::d::ant::base_types {names aliases canon {depth 0}} {
    set out {}
    foreach nm $names {
        set nm [string trimleft [string trim $nm] *]
        if {$nm eq ""} continue
        if {[dict exists $aliases $nm] && $depth < 10} {
            lappend out {*}[base_types [dict get $aliases $nm] $aliases $canon [expr {$depth+1}]]
        } elseif {[dict exists $canon $nm]} {
            lappend out [dict get $canon $nm]
        } else {
            lappend out $nm
        }
    }
    return [lsort -unique $out]
}

# ---- Magic: flatten and extract every cell ------------------------------------------------------

# One Magic run: each .mag loaded, flattened with its own labels (as `lef write` takes them) into
# <cell>__antenna, extracted (no coupling capacitance: not needed, and it doubles the .ext) into
# wd.  Lines: AX_UNITS <cell> <internal units per um>, AX_OK/AX_ERR <cell>, AX_DONE at the end.
# Returns dict cell -> {ext-file units}.
proc ::inv::d::ant::magic_extract {wd cells} {
    set plain {}; set hier {}
    foreach cell $cells {
        set magf [kit::view $cell mag]
        set fh [open $magf]; set text [read $fh]; close $fh
        # a cell with subcells after every flat one: Magic keeps one cell of a name (as d.gds)
        if {[regexp -line {^use\s} $text]} { lappend hier $cell } else { lappend plain $cell }
    }
    set ms [open [file join $wd extract.tcl] w]
    puts $ms "extract no coupling"
    puts $ms [list extract path $wd]
    foreach cell [concat $plain $hier] {
        puts $ms [string map [list @CELL@ [list $cell] @MAG@ [list [file normalize [kit::view $cell mag]]] @FLAT@ [list ${cell}__antenna]] {
if {[catch {
    load @MAG@
    if {[cellname list window] ne {@CELL@}} { error "top cell is '[cellname list window]'" }
    box values 0 0 1um 1um
    puts "AX_UNITS @CELL@ [lindex [box values] 2]"
    flatten -dotoplabels @FLAT@
    load @FLAT@
    extract all
} err]} { puts "AX_ERR @CELL@ [lindex [split $err \n] 0]" } else { puts "AX_OK @CELL@" }
}]
    }
    puts $ms "puts AX_DONE"
    puts $ms "quit -noprompt"
    close $ms
    set log [kit::run_tool [file join $wd extract.log] AX_DONE \
        magic -dnull -noconsole -rcfile [kit::tpl magicrc] [file join $wd extract.tcl] < /dev/null]
    set out [dict create]
    foreach cell $cells {
        set magf [kit::view $cell mag]
        set re [regsub -all {[][\\^$.|?*+(){}]} $cell {\\&}]
        if {[regexp -line "^AX_ERR $re (.*)$" $log -> msg]} { kit::die "$magf: magic could not extract it: $msg (see [file join $wd extract.log])" }
        set ext [file join $wd ${cell}__antenna.ext]
        if {![regexp -line "^AX_OK $re\$" $log] || ![file exists $ext]} {
            kit::die "$magf: magic wrote no extraction $ext (see [file join $wd extract.log])"
        }
        if {![regexp -line "^AX_UNITS $re (\\d+)\$" $log -> u] || $u <= 0} {
            kit::die "$magf: magic gave no internal units per um (see [file join $wd extract.log])"
        }
        dict set out $cell [list $ext $u]
    }
    return $out
}

# ---- the .ext -----------------------------------------------------------------------------------

# dict: tech, style, classes (the resistclasses values), params (model -> dict name -> meaning), nodes
# (name -> per-class areas, summed over nodes of one name), equiv (list of name pairs), devices
# (list of {class model params positional sub slots line}: params the name=value ones, slots the
# terminals' node names, the gate (or the diode's own node) first), ports (the port labels' names).
# A line of a kind the kit does not know, or a known line that does not parse, is bad input.
proc ::inv::d::ant::read_ext {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set e [dict create tech "" style "" classes "" params [dict create] nodes [dict create] equiv {} devices {} ports {}]
    set n 0; set ncl -1
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set toks [regexp -all -inline {"[^"]*"|\S+} $line]
        set k [lindex $toks 0]
        set bad "$path:$n: cannot read this $k line of Magic's extraction"
        switch -- $k {
            timestamp - version - scale - cap - attr - killnode - abstract - substrate - resist - distance - fet - merge - use - subcap {
                # no gate or diffusion area: timestamps, coupling capacitance, labels' attributes,
                # the substrate node (a rail's area is no pin figure); fet (old form), merge and use
                # (hierarchy) cannot occur in a flattened cell's .ext and are refused below
                if {$k in {fet merge use}} { kit::die "$path:$n: '$k' line in the extraction of a flattened cell" }
            }
            style { dict set e style [lindex $toks 1] }
            tech { dict set e tech [lindex $toks 1] }
            resistclasses {
                set v [lrange $toks 1 end]
                foreach x $v { if {![string is integer -strict $x]} { kit::die $bad } }
                dict set e classes $v; set ncl [llength $v]
            }
            parameters {
                set m [dict create]
                foreach p [lrange $toks 2 end] {
                    if {![regexp {^([^=]+)=(.*)$} $p -> pn meaning]} { kit::die $bad }
                    dict set m $pn $meaning
                }
                dict set e params [lindex $toks 1] $m
            }
            port {
                if {[llength $toks] != 8} { kit::die $bad }
                dict lappend e ports [string trim [lindex $toks 1] \"]
            }
            node {
                # node name R C x y type {area perimeter} per class
                if {$ncl < 0 || [llength $toks] != 7 + 2 * $ncl} { kit::die $bad }
                set name [string trim [lindex $toks 1] \"]
                set areas {}
                foreach {a p} [lrange $toks 7 end] {
                    if {![string is integer -strict $a] || ![string is integer -strict $p]} { kit::die $bad }
                    lappend areas $a
                }
                if {[dict exists $e nodes $name]} {
                    set areas [lmap a $areas b [dict get $e nodes $name] {expr {$a + $b}}]
                }
                dict set e nodes $name $areas
            }
            equiv {
                if {[llength $toks] != 3} { kit::die $bad }
                dict lappend e equiv [list [string trim [lindex $toks 1] \"] [string trim [lindex $toks 2] \"]]
            }
            device {
                # device class model llx lly urx ury {name=value ...} "sub" {"node" perim attrs}...
                lassign $toks - cls model
                set rest [lrange $toks 7 end]
                foreach c [lrange $toks 3 6] { if {![string is integer -strict $c]} { kit::die $bad } }
                # a resistor (poly, diffusion or metal body) holds no gate, and a diffusion body's
                # area is in its node's classes: its terminals (whose form differs by class) are not read
                if {$cls in {rsubckt resistor devres}} { dict lappend e devices [list $cls $model {} {} "" {} $n]; continue }
                set params [dict create]; set pos {}
                while {[llength $rest] && [string index [lindex $rest 0] 0] ne "\""} {
                    set p [lindex $rest 0]; set rest [lrange $rest 1 end]
                    if {[regexp {^([^=]+)=(.*)$} $p -> pn pv]} { dict set params $pn $pv } else { lappend pos $p }
                }
                if {![llength $rest] || [llength $rest] % 3 != 1} { kit::die $bad }
                set sub [string trim [lindex $rest 0] \"]
                set slots {}
                foreach {nd per at} [lrange $rest 1 end] {
                    if {[string index $nd 0] ne "\""} { kit::die $bad }
                    lappend slots [string trim $nd \"]
                }
                dict lappend e devices [list $cls $model $params $pos $sub $slots $n]
            }
            default { kit::die "$path:$n: unknown line '$k' in Magic's extraction" }
        }
    }
    if {$ncl < 0} { kit::die "$path: no resistclasses line in Magic's extraction" }
    if {[dict get $e tech] eq "" || [dict get $e style] eq ""} { kit::die "$path: no tech or style line in Magic's extraction" }
    return $e
}

# Node name -> representative (the names an equiv line joins are one node).
proc ::inv::d::ant::find {parentvar x} {
    upvar 1 $parentvar par
    while {[dict exists $par $x] && [dict get $par $x] ne $x} { set x [dict get $par $x] }
    return $x
}

# Gate and diffusion areas of every node of a cell's extraction, in internal units squared:
# dict node -> {gate ngates diff}; plus the devices the kit does not know (their models).
proc ::inv::d::ant::layout_figures {e td extf} {
    set par [dict create]
    foreach q [dict get $e equiv] {
        lassign $q a b
        set ra [find par $a]; set rb [find par $b]
        if {$ra ne $rb} { dict set par $ra $rb }
    }
    set diffcls {}
    foreach c [dict get $td classes] { lappend diffcls [lindex $c 1] }
    set fig [dict create]
    dict for {name areas} [dict get $e nodes] {
        set r [find par $name]
        set d 0
        foreach a $areas isd $diffcls { if {$isd} { incr d $a } }
        if {![dict exists $fig $r]} { dict set fig $r {0 0 0} }
        lassign [dict get $fig $r] g ng dd
        dict set fig $r [list $g $ng [expr {$dd + $d}]]
    }
    set unknown {}
    foreach dv [dict get $e devices] {
        lassign $dv cls model params pos sub slots ln
        if {$cls in {rsubckt resistor devres}} continue    ;# a resistor body is neither gate nor diffusion
        set tdev [expr {[dict exists $td devices $model] ? [dict get $td devices $model] : ""}]
        set meaning [expr {[dict exists $e params $model] ? [dict get $e params $model] : [dict create]}]
        # the parameter that holds each quantity, by the .ext's own `parameters` line
        set pl ""; set pw ""; set pa ""
        dict for {pn m} $meaning {
            if {$m eq "l"} { set pl $pn } elseif {$m eq "w"} { set pw $pn } elseif {[string match area* $m]} { set pa $pn }
        }
        set node [find par [lindex $slots 0]]
        if {![dict exists $fig $node]} { dict set fig $node {0 0 0} }
        lassign [dict get $fig $node] g ng dd
        if {$tdev ne "" && [lindex $tdev 2]} {
            # a diffusion device (the diode): its own area is diffusion of the net it sits on
            if {$pa eq "" || ![dict exists $params $pa] || ![string is integer -strict [dict get $params $pa]]} {
                lappend unknown "$model (diffusion device without its area, $extf:$ln)"; continue
            }
            dict set fig $node [list $g $ng [expr {$dd + [dict get $params $pa]}]]
        } elseif {$tdev ne "" && $cls in {msubckt subckt} && $pl ne "" && $pw ne ""
                  && [dict exists $params $pl] && [dict exists $params $pw]
                  && [string is integer -strict [dict get $params $pl]] && [string is integer -strict [dict get $params $pw]]
                  && ![llength $pos] && [llength $slots] >= 2} {
            # a transistor (or varactor): a gate of L x W on the node of its first terminal
            dict set fig $node [list [expr {$g + [dict get $params $pl] * [dict get $params $pw]}] [expr {$ng + 1}] $dd]
        } else {
            lappend unknown "$model (device class $cls, $extf:$ln)"
        }
    }
    return [list $fig $par [lsort -unique $unknown]]
}

# ---- the check ----------------------------------------------------------------------------------

# The template's tolerance: {rel R abs A}: a LEF figure F passes against the layout's L when
# |F - L| <= R * L + A + half a unit in the last decimal F is written with.
proc ::inv::d::ant::tolerance {} {
    set t [kit::tpl antenna_tolerance]
    if {[catch {dict size $t}] || [lsort [dict keys $t]] ne {abs rel}
        || ![string is double -strict [dict get $t rel]] || ![string is double -strict [dict get $t abs]]
        || [dict get $t rel] < 0 || [dict get $t abs] < 0} {
        kit::die "template [set ::tpl::_file]: antenna_tolerance must read {rel R abs A} (R relative, A in um2, both >= 0), not '$t'"
    }
    return [list [dict get $t rel] [dict get $t abs]]
}

# Half a unit in the last decimal of a number as written (0.261000 -> 5e-7).
proc ::inv::d::ant::half_ulp {text} {
    set m [string tolower $text]
    set ex 0
    if {[regexp {^(.*)e([+-]?\d+)$} $m -> m ex]} { set ex [scan $ex %d] }
    set dec [expr {[regexp {\.(\d*)$} $m -> f] ? [string length $f] : 0}]
    return [expr {0.5 * 10.0 ** ($ex - $dec)}]
}

proc ::inv::d::ant::fmt {v} { return [format %.6f $v] }

proc ::inv::d::check_antenna {cells} {
    set todo {}
    foreach cell $cells {
        # a cell without .mag or .lef has its (d) "not checked" line already (d.size, d.geom, d.antenna)
        if {[kit::view $cell mag] ne "" && [kit::view $cell lef] ne ""} { lappend todo $cell }
    }
    if {![llength $todo]} return
    lassign [ant::tolerance] rel abs
    set wd [file join $kit::build antenna]
    file delete -force $wd
    file mkdir $wd
    set exts [ant::magic_extract $wd $todo]
    foreach cell $todo {
        lassign [dict get $exts $cell] extf upum
        ant::check_cell $cell $extf $upum $rel $abs
    }
}

proc ::inv::d::ant::check_cell {cell extf upum rel abs} {
    set e [read_ext $extf]
    set st [dict get $e style]
    if {![regexp {^(.*?)(\([^()]*\))$} $st -> sname variant]} { set sname $st; set variant "" }
    set tf [::mag::techfile [dict get $e tech]]
    set td [ext_tech [dict get $e tech] $sname $variant]
    # the tech's classes must be the .ext's: same count, same sheet values, in order
    set tv [lmap c [dict get $td classes] {lindex $c 2}]
    if {$tv ne [dict get $e classes]} {
        kit::die "[file tail $tf]: the resist lines of extract style '$st' ([llength $tv]: [join $tv { }]) are not the resistclasses of [file tail $extf] ([llength [dict get $e classes]]: [join [dict get $e classes] { }]): the kit misreads the style (d.antenna)"
    }
    lassign [layout_figures $e $td [file tail $extf]] fig par unknown
    set m [lef::cell_macro $cell]
    set lt [file tail [dict get $m file]]
    set u2 [expr {double($upum) * $upum}]
    if {[llength $unknown]} {
        kit::skip $cell d "[file tail [kit::view $cell mag]] holds devices whose antenna area the kit does not read: [join $unknown {, }]: the LEF antenna figures are not compared (d.antenna)"
        return
    }
    # the port kinds: schematic, else Verilog model, else the LEF's own DIRECTION
    lassign [::kit::pindir::cell_ports $cell] ports src
    set extnodes [concat [dict keys [dict get $e nodes]] [dict get $e ports] [join [dict get $e equiv]]]
    set nbad 0; set ncmp [dict create ANTENNAGATEAREA 0 ANTENNADIFFAREA 0]; set notcmp {}; set worst 0.0
    dict for {pn p} [dict get $m pins] {
        set pl [dict get $p line]
        set kind ""
        if {$ports ne "" && [dict exists $ports $pn]} {
            set kind [dict get $::kit::pindir::dir_of [lindex [dict get $ports $pn] 0]]
            set kfrom "$src: $kind"
        } else {
            set kind [dict get $p direction]
            set kfrom "LEF DIRECTION $kind"
        }
        set figs {}
        foreach a [dict get $p antenna] {
            lassign $a kw val text layer model ln
            if {$kw in {ANTENNAGATEAREA ANTENNADIFFAREA} && $model eq "OXIDE1"} { lappend figs $a } else { lappend notcmp "$pn $kw[expr {$model ne "OXIDE1" ? " ($model)" : ""}]" }
        }
        if {$pn ni $extnodes} {
            if {[llength $figs] || [dict get $p use] ni {POWER GROUND}} {
                kit::skip $cell d "$lt:$pl: PIN $pn is no node of the layout's extraction ([file tail $extf]): its antenna figures are not compared (d.antenna)"
                incr nbad
            }
            continue
        }
        set node [find par $pn]
        lassign [expr {[dict exists $fig $node] ? [dict get $fig $node] : {0 0 0}}] g ng d
        set lay [dict create ANTENNAGATEAREA [expr {$g / $u2}] ANTENNADIFFAREA [expr {$d / $u2}]]
        set how [dict create ANTENNAGATEAREA "$ng transistor gate[expr {$ng == 1 ? "" : "s"}], sum of L x W" \
                     ANTENNADIFFAREA "n and p diffusion of the net"]
        # required figures
        set need {}
        if {$kind eq "INPUT" && $g > 0} { lappend need ANTENNAGATEAREA }
        if {$kind eq "OUTPUT" && $d > 0} { lappend need ANTENNADIFFAREA }
        foreach kw $need {
            if {![llength [lsearch -all -inline -index 0 $figs $kw]]} {
                kit::fail $cell d "$lt:$pl: PIN $pn ($kfrom) has no $kw; its net reaches [what $kw] [fmt [dict get $lay $kw]] um2 in the layout ([dict get $how $kw]) (d.antenna)"
                incr nbad
            }
        }
        # every figure given: supported by the net and equal to it
        foreach kw {ANTENNAGATEAREA ANTENNADIFFAREA} {
            set given [lsearch -all -inline -index 0 $figs $kw]
            set nolayer [lsearch -all -inline -index 3 -exact $given ""]
            if {[llength $nolayer] > 1} {
                kit::fail $cell d "$lt: PIN $pn has [llength $nolayer] $kw statements without LAYER (lines [join [lmap a $nolayer {lindex $a 5}] {, }]): the router takes one of them (d.antenna)"
                incr nbad
            }
            foreach a $given {
                lassign $a kw val text layer model ln
                dict incr ncmp $kw
                set L [dict get $lay $kw]
                set lw [expr {$layer ne "" ? " LAYER $layer" : ""}]
                if {$L == 0} {
                    kit::fail $cell d "$lt:$ln: PIN $pn $kw $text$lw, but its net reaches no [expr {$kw eq "ANTENNAGATEAREA" ? "transistor gate" : "diffusion"}] in the layout (d.antenna)"
                    incr nbad; continue
                }
                set allow [expr {$rel * $L + $abs + [half_ulp $text]}]
                if {abs($val - $L) > abs($worst)} { set worst [expr {$val - $L}] }
                if {abs($val - $L) > $allow} {
                    kit::fail $cell d [format "%s:%s: PIN %s %s %s%s, the layout's %s is %s um2 (%s): %+.4f um2 (%+.2f %%), allowed %.2g um2 (antenna_tolerance) (d.antenna)" \
                        $lt $ln $pn $kw $text $lw [what $kw] [fmt $L] [dict get $how $kw] [expr {$val - $L}] [expr {100.0 * ($val - $L) / $L}] $allow]
                    incr nbad
                }
            }
        }
    }
    if {!$nbad} {
        set msg [format "LEF antenna figures equal the layout's extraction: %d ANTENNAGATEAREA, %d ANTENNADIFFAREA within antenna_tolerance (rel %s, abs %s um2; largest difference %+.1e um2); every input reaching a gate and every output reaching diffusion carries its figure" \
            [dict get $ncmp ANTENNAGATEAREA] [dict get $ncmp ANTENNADIFFAREA] $rel $abs $worst]
        if {$src eq ""} { append msg "; port kinds from the LEF DIRECTION (no .sch or .v)" }
        if {[llength $notcmp]} { append msg "; not compared: [join $notcmp {, }]" }
        kit::pass $cell d "$msg (d.antenna)"
    }
}

