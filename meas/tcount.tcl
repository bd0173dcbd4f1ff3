#!/usr/bin/env tclsh
# Transistor count of the storage core of each storage cell, counted from its schematic, beside
# the memory transistor counts of "Schemes for Eliminating Transient-Width Clock Overhead From
# SET-Tolerant Memory-Based Systems", section VII, Table IV (circuit complexity).
#   tclsh meas/tcount.tcl ?-lib build/lib? ?-template template/plumbrow_hs.tcl? ?-check REPORT?
# From the repo root.  Reads <lib>/<cell>/<cell>.spice (the netlist xschem writes from the
# schematic, make lib) and <lib>/<cell>/<cell>.sch (the declarations) of every cell of `cells`
# below.  Without -check it prints the table that sim/recovery.tcl writes into its report
# (reports/spread.txt).  -check REPORT compares every count of the table in REPORT with the count
# made now and with the Table IV figures stated below; a difference is a FAIL line naming the
# cell and both counts.  Exit 0 every count equal, 1 a difference (or a report without the
# table, a cell missing from it, a line of it not understood), 2 bad input (one line naming the
# file).
#
# Definition (tcount::count):
#   storage nodes  the nodes the schematic's plumbrow_vulnerable_pairs names (docs/storage.md
#                  section 2), and the feedback nets of every storage loop the kit's (f) finds in
#                  the netlist (::inv::f::storage_loops), so a cell that declares itself
#                  unhardened (dlatch_1, dff_1) and names no node is counted from its loops
#   core           every transistor with its source or drain on a storage node, and every
#                  transistor in series with one of those: the two share a net that is no
#                  storage node, no supply (template rails and body pins), no port of the cell,
#                  gates no transistor and reaches no other source or drain (the inner node of a
#                  stack: a clocked keeper's second device, setdice_1's enable-gated pull-down);
#                  repeated until no transistor is added.  Gate connections do not count: an
#                  inverter that reads a storage node (an output, a master-to-slave inverter)
#                  and the driver of a write line are outside the core.
#   cell           every transistor of the netlist.
# Table IV counts the memory of each approach the same way (the DICE or TPDICE ring and the
# access transmission gates that write its nodes; the buffers, output inverters and enable
# inverters are not in it).

namespace eval ::tcount {
    variable here [file dirname [file normalize [info script]]]
    # the storage cells counted, in report order: the plain latch and flip-flop for comparison,
    # then the DICE family
    variable cells {plumbrow__dlatch_1 plumbrow__dff_1 plumbrow__dice_1 plumbrow__setdice_1
        plumbrow__diffdice_1 plumbrow__tpdice_1 plumbrow__tpdiceff_1}
    # Table IV, column Memory: cell -> {figure approach difference why}.  difference: the core
    # count minus the figure, as docs/storage.md section 1 states it for the cell; any other
    # difference fails.  TMR (18 memory + 36 voting transistors) has no cell of its own here.
    variable table4 {
        plumbrow__setdice_1  {12 "SET-tolerant DICE" 2 "X0 and X2 pull down through an nMOS gated by their path's enable complement (GNA, GNB)"}
        plumbrow__diffdice_1 {16 "fully-differential DICE" 0 ""}
        plumbrow__tpdice_1   {24 "TPDICE" 0 ""}
        plumbrow__tpdiceff_1 {48 "TPDICE 24, two latches" 0 ""}
    }
}

proc ::tcount::die {msg} { puts stderr "tcount: $msg"; exit 2 }
# the kit's readers: (e)'s netlist reader and (f)'s declaration parser and loop finder
namespace eval ::kit {}
if {![llength [info commands ::kit::die]]} { proc ::kit::die {msg} { ::tcount::die $msg } }
if {![llength [info commands ::inv::f::storage_loops]]} { source [file join $::tcount::here .. kit inv_harden.tcl] }

# supplies of the template: its rails and body pins, each mapped to its rail
proc ::tcount::supplies {template} {
    if {![file readable $template]} { die "$template: template not found" }
    namespace eval ::tcount::tpl {}
    if {[catch {namespace eval ::tcount::tpl [list source $template]} msg]} { die "$template: $msg" }
    foreach v {rails body_pins} { if {![info exists ::tcount::tpl::$v]} { die "$template: missing entry '$v'" } }
    set s [dict create]
    foreach {r -} $::tcount::tpl::rails { dict set s $r $r }
    foreach {b r} $::tcount::tpl::body_pins { dict set s $b $r }
    return $s
}

# Count one cell: dict nodes (storage nodes), core (transistor names), total (transistor count).
proc ::tcount::count {lib cell supplies} {
    set spi [file join $lib $cell $cell.spice]
    set sch [file join $lib $cell $cell.sch]
    foreach f [list $spi $sch] { if {![file readable $f]} { die "$f: not found (run make lib)" } }
    set net [::inv::f::read_netlist $spi $cell]
    set nodes {}
    set pairs [::inv::f::declared_pairs $sch]
    foreach p $pairs { lappend nodes {*}$p }
    foreach loop [::inv::f::storage_loops $net $supplies] { lappend nodes {*}$loop }
    set nodes [lsort -dictionary -unique $nodes]
    if {![llength $nodes]} { die "$sch: no storage node (no vulnerable pair declared, no storage loop in $spi): no core to count" }
    set ports [dict get $net ports]
    # transistors: {name d g s}; every element of the netlist is a sky130_fd_pr fet in these cells
    set fets {}
    foreach el [dict get $net elems] {
        lassign $el name model pins
        if {![string match -nocase *fet* $model] || [llength $pins] < 4} { die "$spi: element $name ($model) is no transistor: the counter counts transistors only" }
        lappend fets [list $name {*}[lrange $pins 0 2]]
    }
    # per net: the transistors whose source or drain is on it, and whether it gates any
    set chan [dict create]; set gates [dict create]
    foreach f $fets {
        lassign $f name d g s
        dict lappend chan $d $name
        if {$s ne $d} { dict lappend chan $s $name }
        dict set gates $g 1
    }
    set core [dict create]
    foreach n $nodes { if {[dict exists $chan $n]} { foreach t [dict get $chan $n] { dict set core $t 1 } } }
    # the inner nodes of stacks: two channel ends, nothing else
    set grew 1
    while {$grew} {
        set grew 0
        foreach f $fets {
            lassign $f name d g s
            if {![dict exists $core $name]} continue
            foreach n [list $d $s] {
                if {$n in $nodes || [dict exists $supplies $n] || $n in $ports || [dict exists $gates $n]} continue
                set on [dict get $chan $n]
                if {[llength $on] != 2} continue
                foreach t $on { if {![dict exists $core $t]} { dict set core $t 1; set grew 1 } }
            }
        }
    }
    return [dict create nodes $nodes core [lsort -dictionary [dict keys $core]] total [llength $fets]]
}

# The table: list of dicts {cell core total paper approach diff why nodes}, every cell of `cells`.
proc ::tcount::table {lib template} {
    variable cells; variable table4
    set sup [supplies $template]
    set rows {}
    foreach c $cells {
        set r [count $lib $c $sup]
        dict set r cell $c
        if {[dict exists $table4 $c]} {
            lassign [dict get $table4 $c] p a d w
            dict set r paper $p; dict set r approach $a; dict set r diff $d; dict set r why $w
        } else {
            dict set r paper -; dict set r approach ""; dict set r diff 0; dict set r why ""
        }
        lappend rows $r
    }
    return $rows
}

# The report section (lines); its heading and table lines are what -check reads back.
proc ::tcount::lines {rows lib} {
    set out {}
    lappend out "Transistors of the storage core, counted from the schematics (meas/tcount.tcl, $lib/<cell>/<cell>.spice"
    lappend out "written by xschem): core = every transistor with its source or drain on a storage node (the nodes the"
    lappend out "vulnerable pairs declare and the feedback nets of the storage loops the kit's (f) finds), and every"
    lappend out "transistor in series with one through an inner stack node; cell = every transistor.  Table IV: the"
    lappend out "memory column of Table IV (circuit complexity) of \"Schemes for Eliminating Transient-Width Clock"
    lappend out "Overhead From SET-Tolerant Memory-Based Systems\" (section VII), which counts the same parts of the circuit."
    lappend out [format "  %-22s %5s %5s %9s   %s" cell core cell "Table IV" "storage nodes"]
    foreach r $rows {
        set p [dict get $r paper]
        lappend out [format "  %-22s %5d %5d %9s   %s" [dict get $r cell] [llength [dict get $r core]] [dict get $r total] $p [join [dict get $r nodes]]]
    }
    foreach r $rows {
        if {[dict get $r paper] eq "-"} continue
        set d [expr {[llength [dict get $r core]] - [dict get $r paper]}]
        lappend out [format "  %s: core %d, Table IV %d (%s)%s" [dict get $r cell] [llength [dict get $r core]] [dict get $r paper] [dict get $r approach] \
            [expr {$d ? [format ", %+d: %s" $d [dict get $r why]] : ""}]]
    }
    return $out
}

# Compare the counts made now with the table of a report and with Table IV.  Prints a PASS or
# FAIL line per cell and the closing line; returns the number of differences.
proc ::tcount::check {rows report} {
    if {![file readable $report]} { die "$report: report not found" }
    set fh [open $report]; set text [read $fh]; close $fh
    set L [split $text \n]
    set i [lsearch -regexp $L {^Transistors of the storage core, counted from the schematics}]
    set bad 0
    set got [dict create]
    if {$i < 0} {
        puts "FAIL tcount: $report has no table of storage-core transistors (its line 'Transistors of the storage core, counted from the schematics' is missing)"
        incr bad
    } else {
        set j [lsearch -start $i -regexp $L {^  cell\s+core\s+cell\s+Table IV}]
        if {$j < 0} { puts "FAIL tcount: $report: the table of storage-core transistors has no header line"; incr bad; set j [llength $L] }
        for {set k [expr {$j + 1}]} {$k < [llength $L]} {incr k} {
            set l [lindex $L $k]
            if {[regexp {^  (\S+): core } $l] || [string trim $l] eq ""} break
            if {![regexp {^  (\S+)\s+(\d+)\s+(\d+)\s+(\d+|-)\s+(.*)$} $l -> c core total p nodes]} {
                puts "FAIL tcount: $report:[expr {$k + 1}]: a line of the transistor table not understood: '$l'"; incr bad; continue
            }
            if {[dict exists $got $c]} { puts "FAIL tcount: $report:[expr {$k + 1}]: $c listed twice"; incr bad; continue }
            dict set got $c [list $core $total $p $nodes]
        }
    }
    set n 0
    foreach r $rows {
        set c [dict get $r cell]
        set core [llength [dict get $r core]]; set total [dict get $r total]; set p [dict get $r paper]
        set why {}
        if {![dict exists $got $c]} {
            lappend why "not in the report's table"
        } else {
            lassign [dict get $got $c] rcore rtotal rp rnodes
            if {$rcore != $core} { lappend why "core counted $core, the report says $rcore" }
            if {$rtotal != $total} { lappend why "cell counted $total, the report says $rtotal" }
            if {$rp ne $p} { lappend why "Table IV $p, the report says $rp" }
            if {[string trim $rnodes] ne [join [dict get $r nodes]]} { lappend why "storage nodes [join [dict get $r nodes]], the report says [string trim $rnodes]" }
        }
        if {$p ne "-" && $core - $p != [dict get $r diff]} {
            lappend why "Table IV $p ([dict get $r approach]): core minus Table IV [format %+d [expr {$core - $p}]], docs/storage.md states [format %+d [dict get $r diff]]"
        }
        if {[llength $why]} {
            puts "FAIL tcount $c: [join $why {; }]"; incr bad
        } else {
            puts "PASS tcount $c: core $core, cell $total, Table IV $p[expr {$p ne "-" && [dict get $r diff] ? [format " (%+d as docs/storage.md states)" [dict get $r diff]] : ""}], as the report"
            incr n
        }
    }
    dict for {c -} $got {
        if {$c ni [lmap r $rows { dict get $r cell }]} { puts "FAIL tcount: $report lists $c, which the counter does not count"; incr bad }
    }
    puts "tcount: [llength $rows] cells compared with $report, $n equal, $bad difference[expr {$bad == 1 ? "" : "s"}]"
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set lib build/lib; set template template/plumbrow_hs.tcl; set report ""
    foreach {opt val} $argv {
        switch -- $opt {
            -lib { set lib $val }
            -template { set template $val }
            -check { set report $val }
            default { ::tcount::die "unknown option $opt (usage: tclsh meas/tcount.tcl ?-lib DIR? ?-template FILE? ?-check REPORT?)" }
        }
    }
    if {[llength $argv] % 2} { ::tcount::die "option [lindex $argv end] lacks a value" }
    set rows [::tcount::table $lib $template]
    if {$report eq ""} {
        foreach l [::tcount::lines $rows $lib] { puts $l }
        exit 0
    }
    exit [expr {[::tcount::check $rows $report] ? 1 : 0}]
}
