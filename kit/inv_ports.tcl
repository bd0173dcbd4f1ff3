# (p) One port list in every view.  A cell's ports are written six times over: the schematic
# (<cell>.sch pin symbols), the layout (<cell>.mag port labels), the LEF (<cell>.lef PINs), each
# Liberty file (the template's liberty, or -liberty), and the Verilog model (<cell>.v, or the
# library Verilog file the template's entry verilog names, read per module).  A tool reads one of
# them and trusts it: a port missing from one view, an extra port, or a direction or use that
# differs between two views is a cell that works in one tool and not in the next.  Per cell, (p)
# compares
#   names       every port of any view is a port of every view;
#   directions  schematic ipin/opin/iopin, layout class input/output/bidirectional (tristate:
#               output), LEF DIRECTION, Liberty pin direction, Verilog input/output/inout;
#   uses        layout use, LEF USE, Liberty (pg_pin pg_type primary_power, backup_power, nwell:
#               power; primary_ground, backup_ground, pwell: ground; a pin group: signal) and the
#               template's pin_use (a pin it does not name is a signal pin); CLOCK and Magic's
#               digital/clock count as signal (c.use tells CLOCK from SIGNAL);
#   Liberty     a function only on output (or inout) pins, and every output pin of a cell that has
#               a delay arc has a function (the gated clock of an integrated clock gate excepted:
#               Liberty states its function by clock_gating_integrated_cell and clock_gate_out_pin).
# A view that states no direction or use where its format has one (a LEF PIN without DIRECTION,
# a Magic port of class default) takes part as "not stated", which disagrees with a stated one.
# The schematic and the Verilog model have no use, and a Liberty pg_pin no direction: those are
# not compared there.  Port ORDER is (e)'s; (p) compares sets.
# A view that is not there (no .sch, .mag, .lef or Verilog model; no Liberty named) is a check not
# run (kit::skip, counted); a Liberty file without the cell, or a library Verilog without its
# module, is that view's port list missing: a FAIL naming the file.  A Liberty cell without any
# pg_pin does not model its supplies: its supply pins (pin_use) are not compared there, which is
# a check not run too.  Bad input (a file the readers cannot read, a value none of the above) stops
# the run naming file and line (kit::die, exit 2).
namespace eval ::inv::p {
    foreach readerfile {geom.tcl lefread.tcl magread.tcl portread.tcl libread.tcl} { source [file join $::kit::kitdir $readerfile] }
    variable libs {}        ;# Liberty files read: list of {path pins-dict}
    # Magic port use and class words -> (p)'s values
    variable mag_use {default none signal signal digital signal clock signal analog analog power power ground ground}
    variable mag_class {default none input input output output tristate output bidirectional inout inout inout feedthrough feedthru feedthru feedthru}
    variable sch_dir {ipin input opin output iopin inout}
    variable lef_use {SIGNAL signal CLOCK signal ANALOG analog POWER power GROUND ground}
    variable pg_use {primary_power power backup_power power internal_power power nwell power deepnwell power
        primary_ground ground backup_ground ground internal_ground ground pwell ground deeppwell ground}
    # Liberty timing types that constrain instead of delay (the rest are delay arcs)
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling recovery_rising
        recovery_falling removal_rising removal_falling skew_rising skew_falling min_pulse_width
        minimum_period nochange_high_high nochange_high_low nochange_low_high nochange_low_low
        non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling}
    variable delay_types {"" combinational combinational_rise combinational_fall three_state_enable
        three_state_enable_rise three_state_enable_fall three_state_disable three_state_disable_rise
        three_state_disable_fall rising_edge falling_edge preset clear max_clock_tree_path min_clock_tree_path}
}

# A view: dict name (how messages call it) ports: dict port -> {dir use at what}
#   dir  input output inout feedthru none (not stated), or "-" (the view has no direction)
#   use  signal power ground analog none, or "-" (the view has no use)
#   at   file:line of the port in the view; what: its own words there ("opin", "USE POWER", ...)
proc ::inv::p::port {dir use at what} { return [list dir $dir use $use at $at what $what] }

proc ::inv::p::sch_view {path} {
    variable sch_dir
    set ports [dict create]
    dict for {n kl} [::kit::pindir::sch_ports $path] {
        lassign $kl kind ln
        dict set ports $n [port [dict get $sch_dir $kind] - [file tail $path]:$ln $kind]
    }
    return [dict create name "the schematic" ports $ports]
}

# The layout's ports: the .mag labels that carry a port line (port N dirs use class [shape]).
# mag::read reads the file whole and ties each port line to its label; the use and class words
# are read here from that port line, the first line after the label that begins with 'port'.
proc ::inv::p::mag_view {path} {
    variable mag_use; variable mag_class
    set c [::mag::read $path]
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set f [file tail $path]
    set ports [dict create]
    foreach lb [dict get $c labels] {
        if {[dict get $lb port] eq ""} continue
        set ln [dict get $lb line]
        set pl ""
        for {set i $ln} {$i < [llength $lines]} {incr i} {
            set w [lindex $lines $i]
            if {[lindex $w 0] eq "port"} { set pl $w; set pln [expr {$i + 1}]; break }
            if {[lindex $w 0] in {flabel rlabel label}} break
        }
        if {$pl eq ""} { ::kit::die "$path:$ln: label [dict get $lb text] has a port, but no 'port' line follows it" }
        set u [expr {[llength $pl] > 3 ? [lindex $pl 3] : "default"}]
        set k [expr {[llength $pl] > 4 ? [lindex $pl 4] : "default"}]
        if {![dict exists $mag_use $u]} { ::kit::die "$path:$pln: port use '$u' is none of [join [dict keys $mag_use] {, }]" }
        if {![dict exists $mag_class $k]} { ::kit::die "$path:$pln: port class '$k' is none of [join [dict keys $mag_class] {, }]" }
        set n [dict get $lb text]
        set p [port [dict get $mag_class $k] [dict get $mag_use $u] $f:$pln "class $k, use $u"]
        if {[dict exists $ports $n]} {
            # one port, several labels (a rail labelled at both ends): they must say the same
            set q [dict get $ports $n]
            if {[dict get $q dir] ne [dict get $p dir] || [dict get $q use] ne [dict get $p use]} {
                dict lappend badlabels $n "[dict get $q at] [dict get $q what]; $f:$pln [dict get $p what]"
            }
            continue
        }
        dict set ports $n $p
    }
    set v [dict create name "the layout" ports $ports]
    if {[info exists badlabels]} { dict set v conflicts $badlabels }
    return $v
}

proc ::inv::p::lef_view {m} {
    variable lef_use
    set f [file tail [dict get $m file]]
    set ports [dict create]
    dict for {n p} [dict get $m pins] {
        set d [dict get $p direction]; set u [dict get $p use]
        set dv [expr {$d eq "" ? "none" : [string tolower $d]}]
        set uv [expr {$u eq "" ? "none" : [dict get $lef_use $u]}]
        set what [expr {$d eq "" ? "no DIRECTION" : "DIRECTION $d[expr {[dict get $p tristate] ? { TRISTATE} : {}}]"}]
        append what [expr {$u eq "" ? ", no USE" : ", USE $u"}]
        dict set ports $n [port $dv $uv $f:[dict get $p line] $what]
    }
    return [dict create name "the LEF" ports $ports]
}

proc ::inv::p::v_view {path cell} {
    set ports [dict create]
    dict for {n kl} [::kit::pindir::v_ports $path $cell] {
        lassign $kl kind ln
        dict set ports $n [port $kind - [file tail $path]:$ln $kind]
    }
    return [dict create name "the Verilog model" ports $ports]
}

# A Liberty file, read whole once (lib_validate, through lib_pins): its cells and their pins.
proc ::inv::p::liberty {path} {
    variable libs
    if {[dict exists $libs $path]} { return [dict get $libs $path] }
    set ::libfile $path
    set fh [open $path]; set text [read $fh]; close $fh
    set r [lib_pins $path $text]
    dict set libs $path $r
    return $r
}

# The Liberty view of a cell in one file: {view notes}; notes: {FAIL|SKIP message} of the file
# itself (function on an input, output without a function, no pg_pin at all, a bus not read).
proc ::inv::p::lib_view {path cell} {
    variable pg_use; variable constraint_types; variable delay_types
    set f [file tail $path]
    set cells [liberty $path]
    if {![dict exists $cells $cell]} { return "" }
    set d [dict get $cells $cell]
    set ports [dict create]; set notes {}
    set npg 0; set outs {}
    dict for {n p} [dict get $d pins] {
        set ln [dict get $p line]
        if {[dict get $p group] eq "pg_pin"} {
            incr npg
            if {![dict exists $p pg_type]} { ::kit::die "$path:$ln: cell $cell, pg_pin($n): no pg_type" }
            lassign [dict get $p pg_type] t tl
            if {![dict exists $pg_use $t]} { ::kit::die "$path:$tl: cell $cell, pg_pin($n): pg_type '$t' is none of [join [dict keys $pg_use] {, }]" }
            set dir -; set what "pg_type $t"
            if {[dict exists $p direction]} {
                lassign [dict get $p direction] dir dl
                if {$dir ni {input output inout}} { ::kit::die "$path:$dl: cell $cell, pg_pin($n): direction '$dir' is none of input, output, inout" }
                append what ", direction $dir"
            }
            dict set ports $n [port $dir [dict get $pg_use $t] $f:$ln $what]
            continue
        }
        if {![dict exists $p direction]} {
            set dir none
        } else {
            lassign [dict get $p direction] dir dl
            if {$dir ni {input output inout internal}} { ::kit::die "$path:$dl: cell $cell, pin($n): direction '$dir' is none of input, output, inout, internal" }
        }
        # an internal pin is no port of the cell (Liberty: a node inside it)
        if {$dir eq "internal"} continue
        if {[dict exists $p function]} {
            lassign [dict get $p function] fn fl
            if {$dir eq "input"} { lappend notes [list FAIL "$f:$fl: input pin $n has a function (\"$fn\"); a function belongs to an output"] }
        } elseif {$dir eq "output" && !([dict exists $d icg] && [dict exists $p clock_gate_out_pin] && [lindex [dict get $p clock_gate_out_pin] 0] eq "true")} {
            # the gated clock of an integrated clock gate has no function: Liberty gives it by the
            # cell's clock_gating_integrated_cell and the pin's clock_gate_out_pin
            lappend outs [list $n $ln]
        }
        dict set ports $n [port $dir signal $f:$ln [expr {$dir eq "none" ? "pin, no direction" : "pin, direction $dir"}]]
    }
    # a cell with a delay arc: every output pin has a function
    set arc ""
    foreach a [dict get $d arcs] {
        lassign $a pin rel tt al
        if {$tt in $constraint_types} continue
        if {$tt ni $delay_types} { ::kit::die "$path:$al: cell $cell, pin($pin) / timing(related_pin $rel): timing_type '$tt' not known to the kit (neither a delay nor a constraint)" }
        set arc "pin $pin from $rel (line $al)"; break
    }
    if {$arc ne ""} {
        foreach o $outs {
            lassign $o n ln
            lappend notes [list FAIL "$f:$ln: output pin $n has no function, and the cell has delay arcs ($arc)"]
        }
    }
    if {!$npg} {
        lappend notes [list SKIP "$f:[dict get $d line]: cell $cell has no pg_pin: its supply pins not compared with the other views there (p)"]
    }
    foreach u [dict get $d unread] {
        lassign $u what ul
        lappend notes [list SKIP "$f:$ul: $what: the ports of a bus or bundle are not read by the kit: not compared (p)"]
    }
    return [list [dict create name "Liberty $f" ports $ports nopg [expr {!$npg}]] $notes]
}

# The Verilog view: the template's library Verilog (entry verilog) read per module, else the cell's
# own <cell>.v; "" when there is neither.  A relative path in the template is taken from the
# template file's folder, as for liberty.
proc ::inv::p::verilog_file {cell} {
    if {[kit::tpl_has verilog]} {
        set f [kit::tpl verilog]
        if {[file pathtype $f] eq "relative"} {
            set f [file normalize [file join [file dirname [set ::tpl::_file]] $f]]
            if {[string first [pwd]/ $f] == 0} { set f [string range $f [string length [pwd]/] end] }
        }
        if {![file readable $f]} { kit::die "$f: Verilog file not found (entry verilog of template [set ::tpl::_file])" }
        return [list $f 1]
    }
    return [list [kit::view $cell v] 0]
}

# "the LEF (x.lef:12 DIRECTION INPUT), Liberty a.lib (a.lib:30 pin, direction input)"
proc ::inv::p::list_views {views pname} {
    set out {}
    foreach v $views {
        set p [dict get $v ports $pname]
        # a Liberty view is named by its file, which the file:line names already
        set nm [dict get $v name]
        if {[string match "Liberty *" $nm]} { set nm Liberty }
        lappend out "$nm ([dict get $p at] [dict get $p what])"
    }
    return [join $out ", "]
}

# Group the views holding a port by one attribute's value: "value1 in views; value2 in views",
# the most common value first.  Values "-" (the view has no such attribute) are left out.
proc ::inv::p::disagree {views pname attr} {
    set by [dict create]
    foreach v $views {
        if {![dict exists $v ports $pname]} continue
        set val [dict get $v ports $pname $attr]
        if {$val eq "-"} continue
        dict lappend by $val $v
    }
    if {[dict size $by] < 2} { return "" }
    set groups {}
    dict for {val vs} $by { lappend groups [list $val $vs [llength $vs]] }
    set groups [lsort -integer -decreasing -index 2 $groups]
    set out {}
    foreach g $groups {
        lassign $g val vs
        set names [lmap v $vs {list_views [list $v] $pname}]
        set shown [expr {$val eq "none" ? "not stated" : $val}]
        lappend out "$shown in [join $names {, }]"
    }
    return [join $out "; "]
}

proc ::inv::p::check_cell {cell libfiles} {
    set views {}
    set fails {}
    set supplies [dict keys [kit::tpl pin_use]]
    # schematic
    set sch [kit::view $cell sch]
    if {$sch eq ""} { kit::skip $cell p "$cell.sch missing: the schematic's ports not compared with the other views (p)" } else { lappend views [sch_view $sch] }
    # layout
    set mag [kit::view $cell mag]
    if {$mag eq ""} { kit::skip $cell p "$cell.mag missing: the layout's port labels not compared with the other views (p)" } else {
        set v [mag_view $mag]
        if {[dict exists $v conflicts]} {
            dict for {n cs} [dict get $v conflicts] {
                foreach c $cs { lappend fails "port $n: the layout's labels of it disagree: $c" }
            }
        }
        lappend views $v
    }
    # LEF
    set m [::lef::cell_macro $cell]
    if {$m eq ""} { kit::skip $cell p "$cell.lef missing: the LEF's pins not compared with the other views (p)" } else { lappend views [lef_view $m] }
    # Liberty
    if {![llength $libfiles]} {
        kit::skip $cell p "no Liberty file (the template's entry liberty is empty and no -liberty given): the Liberty pins not compared with the other views (p)"
    }
    foreach lf $libfiles {
        set r [lib_view $lf $cell]
        if {$r eq ""} {
            lappend fails "no cell $cell in Liberty [file tail $lf]: its port list is missing from that view"
            continue
        }
        lassign $r v notes
        foreach n $notes {
            lassign $n st msg
            if {$st eq "SKIP"} { kit::skip $cell p $msg } else { lappend fails $msg }
        }
        lappend views $v
    }
    # Verilog
    lassign [verilog_file $cell] vf islib
    if {$vf eq ""} {
        kit::skip $cell p "$cell.v missing (and the template names no library Verilog, entry verilog): the Verilog model's ports not compared with the other views (p)"
    } elseif {$islib && ![::kit::pindir::v_has_module $vf $cell]} {
        lappend fails "no module $cell in the Verilog model [file tail $vf]: its port list is missing from that view"
    } else {
        lappend views [v_view $vf $cell]
    }
    if {[llength $views] < 2} {
        kit::skip $cell p "[llength $views] view(s) of the ports ([join [lmap v $views {dict get $v name}] {, }]): nothing to compare them with (p)"
        foreach f $fails { kit::fail $cell p $f }
        return
    }
    # every port of any view, in the order the views name them
    set names {}
    foreach v $views { foreach n [dict keys [dict get $v ports]] { if {$n ni $names} { lappend names $n } } }
    foreach n $names {
        set in {}; set out {}
        foreach v $views {
            if {[dict exists $v ports $n]} { lappend in $v; continue }
            # a Liberty cell without pg_pin does not model the supplies (a check not run, above)
            if {[dict exists $v nopg] && [dict get $v nopg] && $n in $supplies} continue
            lappend out $v
        }
        if {[llength $out]} {
            set outn [join [lmap v $out {
                set s [dict get $v name]
                set others [lsort [dict keys [dict get $v ports]]]
                expr {[llength $out] == 1 ? "$s (its ports: [join $others { }])" : $s}
            }] ", "]
            if {[llength $in] >= [llength $out]} {
                lappend fails "port $n missing from $outn; it is a port of [list_views $in $n]"
            } else {
                lappend fails "port $n only in [list_views $in $n]; missing from $outn"
            }
        }
        set d [disagree $in $n dir]
        if {$d ne ""} { lappend fails "port $n direction: $d" }
        # the template takes part in the uses: pin_use names the supply and body pins, every other
        # pin is a signal pin
        set pu [kit::tpl pin_use]
        if {[dict exists $pu $n]} {
            set tp [port - [string tolower [dict get $pu $n]] pin_use "$n [dict get $pu $n]"]
        } else {
            set tp [port - signal pin_use "does not name $n: a signal pin"]
        }
        set d [disagree [concat $in [list [dict create name "the template" ports [dict create $n $tp]]]] $n use]
        if {$d ne ""} { lappend fails "port $n use: $d" }
    }
    foreach f $fails { kit::fail $cell p $f }
    if {![llength $fails]} {
        kit::pass $cell p "[llength $names] ports agree in [llength $views] views ([join [lmap v $views {dict get $v name}] {, }]): names, directions, uses; Liberty functions on outputs only, every output of a timed cell with one"
    }
}

proc ::inv::p::run {cells} {
    set libfiles [kit::liberty_files]
    # each Liberty file is read whole before any cell is judged: a file the reader cannot read
    # stops the run (exit 2) whatever cells are asked for
    foreach lf $libfiles { liberty $lf }
    foreach c $cells { check_cell $c $libfiles }
}
