#!/usr/bin/env tclsh
# Liberty checks for CI.
#   tclsh char/check.tcl -liberty lib/plumbrow__tt_025C_1v80.lib -corner tt_025C_1v80 \
#         -lib build/lib -pex build/char/pex -work build/char/check_tt ?-only sta,yosys,resim,regen?
#         ?-regenerated FILE? ?-resimulated FILE? ?cell ...?
#   sta    OpenSTA reads the Liberty without a warning and reports a path through every cell
#          with a timing arc (one generated Verilog with one instance of each cell)
#   yosys  read_liberty -lib reads it
#   resim  per cell with a timing arc: the first arc re-simulated at a point between the
#          table indices agrees within 10% with the bilinear interpolation of cell_rise,
#          cell_fall, rise_transition and fall_transition
#   regen  a regeneration (char/char.tcl) is byte-identical to the file
# -regenerated FILE / -resimulated FILE: compare with the regeneration / re-simulation an earlier
# run wrote (make libcheck: build/char/check_<corner>/regen.lib, resim.lib) instead of running one:
# to judge a Liberty file (a hand-over, an edited copy) against a corner already characterized
# without the characterizer's minutes; the lib_* cases use it for that reason.  Missing, the
# -liberty file itself, or (resim) not a re-simulation of this corner at this file's point is exit 2.
# sta and resim name every cell they leave out and why, and end with a count line:
#   resim: <n> cells: <r> re-simulated, <k> without a delay arc (<p> without an output pin, <q> with constant outputs only, <u> with a non-constant output)
#   sta: <n> cells: <r> with a path, <k> without a delay arc (<p> without an output pin, <q> with constant outputs only, <u> with a non-constant output)
# An output pin whose function is not a constant (or that has no function: a storage output)
# and that has no delay arc is a FAIL; so is zero cells re-simulated or path-checked, and counts
# that do not add up to the Liberty's cells.
# The cells given are the ones regen regenerates; each must be a cell of the Liberty.
# Prints PASS/FAIL lines and "check: <n> failures"; exit 1 on any FAIL, 2 on bad input.
source [file join [file dirname [info script]] charlib.tcl]
source [file join [file dirname [info script]] libread.tcl]
set chardir [file dirname [file normalize [info script]]]
set repo [file dirname $chardir]
set tolerance 0.10
set known_checks {sta yosys resim regen}

set opt [dict create liberty "" corner "" lib "" pex "" work "" only [join $known_checks ,] regenerated "" resimulated ""]
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        set k [string range $a 1 end]
        if {![dict exists $opt $k] || $i + 1 >= [llength $argv]} { puts stderr "usage: check.tcl -liberty F -corner C -lib DIR -pex DIR -work DIR ?-only LIST? ?-regenerated F? ?-resimulated F? ?cell ...?"; exit 2 }
        dict set opt $k [lindex $argv [incr i]]
    } else { lappend cells $a }
}
foreach k {liberty corner work} { if {[dict get $opt $k] eq ""} { puts stderr "check.tcl: -$k missing"; exit 2 } }
# -only: every key a known check, at least one (an unknown key used to run nothing and pass)
set only [lmap k [split [dict get $opt only] ,] {expr {[string trim $k] eq "" ? [continue] : [string trim $k]}}]
foreach k $only {
    if {$k ni $known_checks} { puts stderr "check.tcl: -only: unknown check '$k' (known: [join $known_checks {, }])"; exit 2 }
}
if {![llength $only]} { puts stderr "check.tcl: -only '[dict get $opt only]' names no check (known: [join $known_checks {, }])"; exit 2 }
set libfile [file normalize [dict get $opt liberty]]
set work [file normalize [dict get $opt work]]
# a path as the output names it: repo-relative when under the repo
proc shown {f} {
    set n [file normalize $f]
    if {[string first $::repo/ $n] == 0} { return [string range $n [string length $::repo/] end] }
    return $n
}
# the same file: the same normalized path, or (a link, a second path) the same device and inode
proc same_file {a b} {
    if {[file normalize $a] eq [file normalize $b]} { return 1 }
    if {![file exists $a] || ![file exists $b]} { return 0 }
    file stat $a sa; file stat $b sb
    return [expr {$sa(dev) == $sb(dev) && $sa(ino) == $sb(ino)}]
}
# regen compares the file with a regeneration: never with itself
if {"regen" in $only} {
    if {[dict get $opt regenerated] ne ""} {
        if {[same_file [dict get $opt regenerated] $libfile]} {
            puts stderr "check.tcl: -regenerated [dict get $opt regenerated] is the -liberty file itself: a file compared with itself proves nothing"; exit 2
        }
    } elseif {[same_file [file join $work regen.lib] $libfile]} {
        puts stderr "check.tcl: -liberty [dict get $opt liberty] is the file the regeneration writes ([file join [dict get $opt work] regen.lib])"; exit 2
    }
}
# resim compares the file with a re-simulation: an earlier one must be there, and not be the file
if {"resim" in $only && [dict get $opt resimulated] ne ""} {
    set f [dict get $opt resimulated]
    if {![file isfile $f] || ![file readable $f]} {
        puts stderr "check.tcl: -resimulated $f: not found (make libcheck writes build/char/check_<corner>/resim.lib)"; exit 2
    }
    if {[same_file $f $libfile]} {
        puts stderr "check.tcl: -resimulated $f is the -liberty file itself: a file compared with itself proves nothing"; exit 2
    }
}
set libtext [char::readfile $libfile]
# read whole first (exit 2 naming file and line on anything unreadable), then extracted
lib_validate [dict get $opt liberty] $libtext
file mkdir $work
set nfail 0
proc result {ok what} {
    global nfail
    if {$ok} { puts "PASS $what" } else { puts "FAIL $what"; incr nfail }
}

# Everything below runs under one catch: an input this script did not foresee ends in one line
# naming the Liberty file and exit 2 (char::die exits at once, inside the catch too).
if {[catch {

set lib_cells {}
foreach g [groups $libtext cell] { dict set lib_cells [lindex $g 0] [lindex $g 1] }
if {![dict size $lib_cells]} { char::die "$libfile: no cell groups" }
foreach c $cells {
    if {![dict exists $lib_cells $c]} { result 0 "cells: $c (given) is not a cell of [file tail $libfile]" }
}
# templates: name -> {index_1 index_2}; one without both indices is left out (a table using it
# is then a FAIL of its cell, never a silent skip)
set templates {}
foreach g [groups $libtext lu_table_template] {
    if {[regexp {index_1\s*\(([^)]*)\)} [lindex $g 1] -> i1] && [regexp {index_2\s*\(([^)]*)\)} [lindex $g 1] -> i2]} {
        dict set templates [lindex $g 0] [list [nums $i1] [nums $i2]]
    }
}
# first timing group of a cell: {out related tables} with tables kind -> {template values xs ys}
# (xs ys: the table's own index_1/index_2 when it has them, else "")
proc first_arc {body} {
    foreach pg [groups $body pin] {
        foreach tg [groups [lindex $pg 1] timing] {
            set tb [lindex $tg 1]
            if {![regexp {related_pin\s*:\s*"([^"]+)"} $tb -> rel]} continue
            # delay arcs only (setup/hold groups hold constraint tables)
            if {![regexp {\mcell_rise\M} $tb]} continue
            set t {}
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set g [lindex [groups $tb $kind] 0]
                if {$g eq ""} continue
                set tg_body [lindex $g 1]
                regexp {values\s*\((.*)\)} $tg_body -> v
                set rows [lmap r [regexp -all -inline {"[^"]*"} $v] {nums $r}]
                set own {}
                foreach k {index_1 index_2} {
                    lappend own [expr {[regexp "$k\\s*\\((\[^)\]*)\\)" $tg_body -> x] ? [nums $x] : ""}]
                }
                dict set t $kind [list [lindex $g 0] $rows {*}$own]
            }
            return [list [lindex $pg 0] $rel $t]
        }
    }
    return {}
}
# what a cell's output pins are: {has_arc why} per cell, why the reason a cell has no arc;
# untimed lists the output pins with a function that is not a constant (or none) and no delay arc
set arc_cells {}
set noarc {}            ;# cell -> reason text
set nkind [dict create nopin {} const {} untimed {}]
set untimed {}          ;# {cell pin function} of outputs that must have a delay arc and have none
foreach c [lsort [dict keys $lib_cells]] {
    set body [dict get $lib_cells $c]
    set outs {}; set consts {}
    foreach pg [groups $body pin] {
        lassign $pg p pb
        if {![regexp {\mdirection\s*:\s*"?(\w+)} $pb -> dir]} { char::die "$libfile: cell $c pin $p has no direction" }
        if {$dir ni {output inout}} continue
        lappend outs $p
        set fn ""
        set hasfn [regexp {\mfunction\s*:\s*"([^"]*)"} $pb -> fn]
        set fn [string trim $fn]
        set arcs 0
        # a delay arc as first_arc takes it: a timing group with cell_rise
        foreach tg [groups $pb timing] { if {[regexp {\mcell_rise\M} [lindex $tg 1]]} { incr arcs } }
        if {$arcs} continue
        if {$hasfn && $fn in {0 1}} { lappend consts "output $p is constant $fn"; continue }
        lappend untimed [list $c $p [expr {$hasfn ? "function \"$fn\"" : "no function (a storage or logic output)"}]]
    }
    if {[first_arc $body] ne ""} { lappend arc_cells $c; continue }
    if {![llength $outs]} {
        dict set noarc $c "no output pin"; dict lappend nkind nopin $c
    } elseif {[llength $consts] == [llength $outs]} {
        dict set noarc $c [join $consts ", "]; dict lappend nkind const $c
    } else {
        dict set noarc $c "an output with a function and no delay arc"; dict lappend nkind untimed $c
    }
}
# the cells a check leaves out, named, then the untimed outputs as failures of that check
proc name_left_out {key verb} {
    global noarc untimed
    if {[dict size $noarc]} {
        puts "$key: no delay arc, not $verb: [join [lmap {c why} $noarc {string cat $c " (" $why ")"}] {, }]"
    }
    foreach u $untimed {
        lassign $u c p fn
        result 0 "$key: $c output $p ($fn) has no delay arc: not $verb"
    }
}
# the count line of a check, and the counts adding up to the Liberty's cells
proc count_line {key done_what done} {
    global lib_cells noarc nkind
    set n [dict size $lib_cells]
    puts [format "%s: %d cells: %d %s, %d without a delay arc (%d without an output pin, %d with constant outputs only, %d with a non-constant output)" \
        $key $n [llength $done] $done_what [dict size $noarc] \
        [llength [dict get $nkind nopin]] [llength [dict get $nkind const]] [llength [dict get $nkind untimed]]]
    if {![llength $done]} { result 0 "$key: no cell $done_what" }
    set neither [lmap c [lsort [dict keys $lib_cells]] {expr {$c in $done || [dict exists $noarc $c] ? [continue] : $c}}]
    if {[llength $neither]} {
        result 0 "$key: [llength $neither] of $n cells neither $done_what nor without a delay arc: [join $neither {, }]"
    }
}

# ---- OpenSTA
if {"sta" in $only} {
    set v "module plumbrow_top ();\n"
    set chk ""
    set n 0
    foreach c [lsort [dict keys $lib_cells]] {
        set body [dict get $lib_cells $c]
        set conns {}
        foreach pg [groups $body pin] {
            set p [lindex $pg 0]
            append v "  wire n${n}_$p;\n"
            lappend conns ".${p}(n${n}_$p)"
        }
        append v "  $c u$n ([join $conns {, }]);\n"
        set arc [first_arc $body]
        if {$arc ne ""} {
            lassign $arc out rel
            append chk "puts \"PATH_BEGIN $c\"\nreport_checks -unconstrained -through \[get_pins u$n/$out\] -digits 4\nputs \"PATH_END $c\"\n"
        }
        incr n
    }
    append v "endmodule\n"
    char::writefile [file join $work sta_top.v] $v
    char::writefile [file join $work sta.tcl] "read_liberty $libfile\nread_verilog [file join $work sta_top.v]\nlink_design plumbrow_top\n$chk puts STA_CHECK_DONE\n"
    set rc [catch {exec sta -no_init -exit [file join $work sta.tcl] >& [file join $work sta.log]}]
    set log [char::readfile [file join $work sta.log]]
    result [expr {!$rc && [string first STA_CHECK_DONE $log] >= 0}] "sta: reads [file tail $libfile] and links one instance of each of [dict size $lib_cells] cells"
    set warns [regexp -all -inline -line {^.*(?:Warning|Error).*$} $log]
    result [expr {![llength $warns]}] "sta: no warning ([llength $warns] found[expr {[llength $warns] ? ": [lindex $warns 0]" : ""}])"
    name_left_out sta "path-checked"
    set pathed {}
    foreach c $arc_cells {
        set ok [regexp "PATH_BEGIN $c\n(.*?)PATH_END $c" $log -> rep]
        set ok [expr {$ok && [regexp {data arrival time} $rep] && ![regexp {No paths found} $rep]}]
        result $ok "sta: path through $c"
        if {$ok} { lappend pathed $c }
    }
    count_line sta "with a path" $pathed
}

# ---- Yosys
if {"yosys" in $only} {
    set rc [catch {exec yosys -q -p "read_liberty -lib $libfile" >& [file join $work yosys.log]}]
    set log [char::readfile [file join $work yosys.log]]
    result [expr {!$rc && ![regexp {ERROR|Warning} $log]}] "yosys: read_liberty -lib [file tail $libfile]"
}

# ---- re-simulation at a point between the indices
if {"resim" in $only} {
    if {[dict get $opt resimulated] eq ""} {
        foreach k {lib pex} { if {[dict get $opt $k] eq ""} { puts stderr "check.tcl: resim needs -$k"; exit 2 } }
    }
    # the point: geometric means of index 2,3 (slew) and 1,2 (load) of the x1 template;
    # the characterizer scales loads by the drive strength, the same as the table
    if {![dict exists $templates delay_x1]} { char::die "$libfile: no lu_table_template delay_x1 with index_1 and index_2 (the re-simulation point is taken from it)" }
    lassign [dict get $templates delay_x1] xs ys
    if {[llength $xs] < 4 || [llength $ys] < 3} { char::die "$libfile: lu_table_template delay_x1 has [llength $xs] x [llength $ys] indices, the re-simulation point needs 4 x 3" }
    set ps [expr {sqrt([lindex $xs 2] * [lindex $xs 3])}]
    set pl [expr {sqrt([lindex $ys 1] * [lindex $ys 2])}]
    # an earlier re-simulation (-resimulated), before anything is compared: read whole, and what
    # char.tcl writes for this check (its header with this corner and the partial-run line, the
    # one-point delay_x1 template at this file's point)
    if {[dict get $opt resimulated] ne ""} {
        set rlib [file normalize [dict get $opt resimulated]]
        set rtext [char::readfile $rlib]
        lib_validate [dict get $opt resimulated] $rtext
        set want [list [format %.5f $ps] [format %.5f $pl]]
        set have {{} {}}
        foreach g [groups $rtext lu_table_template] {
            if {[lindex $g 0] eq "delay_x1" && [regexp {index_1\s*\(([^)]*)\)} [lindex $g 1] -> i1] && [regexp {index_2\s*\(([^)]*)\)} [lindex $g 1] -> i2]} {
                set have [list [nums $i1] [nums $i2]]
            }
        }
        set cn [dict get $opt corner]
        if {![regexp "^/\\* plumbrow standard cells, corner [string map {. \\.} $cn]: generated by char/char.tcl" $rtext]
            || ![regexp {\n   Partial run \(-slews \S+ -loads \S+ -cons 0 -leak 0\)} $rtext]
            || [llength [lindex $have 0]] != 1 || [llength [lindex $have 1]] != 1
            || [format %.5f [lindex $have 0 0]] ne [lindex $want 0] || [format %.5f [lindex $have 1 0]] ne [lindex $want 1]} {
            puts stderr "check.tcl: -resimulated [dict get $opt resimulated]: not a re-simulation of $cn at slew [lindex $want 0], load [lindex $want 1] (char/char.tcl -slews/-loads -cons 0 -leak 0, as resim runs it)"; exit 2
        }
    }
    name_left_out resim "re-simulated"
    set resimmed {}
    # no cell with an arc: char.tcl is not run (with no cell named it would characterize them all)
    if {[llength $arc_cells] && [dict get $opt resimulated] ne ""} {
        puts "resim: compared with [shown $rlib] (-resimulated, an earlier re-simulation)"
    } elseif {[llength $arc_cells]} {
        set rlib [file join $work resim.lib]
        file delete $rlib
        # one off-index point, no constraints, no leakage: the first arc of each cell is all it reads
        set cmd [list tclsh [file join $chardir char.tcl] -lib [dict get $opt lib] -pex [dict get $opt pex] \
                     -corner [dict get $opt corner] -work [file join $work resim] -out $rlib -slews $ps -loads $pl -cons 0 -leak 0 {*}$arc_cells]
        if {[catch {exec {*}$cmd > [file join $work resim.log] 2>@stderr}]} {
            char::die "[file join $work resim.log]: re-simulation failed"
        }
        set rtext [char::readfile $rlib]
        lib_validate $rlib $rtext
        puts "resim: compared with [shown $rlib] (char/char.tcl, this run)"
    }
    if {[llength $arc_cells]} {
        set rcells {}
        foreach g [groups $rtext cell] { dict set rcells [lindex $g 0] [lindex $g 1] }
        foreach c $arc_cells {
            lassign [first_arc [dict get $lib_cells $c]] out rel tabs
            set rarc [expr {[dict exists $rcells $c] ? [first_arc [dict get $rcells $c]] : ""}]
            if {$rarc eq "" || [lrange $rarc 0 1] ne [list $out $rel]} { result 0 "resim $c: arc $rel->$out not re-simulated"; continue }
            set rt [lindex $rarc 2]
            set compared 0
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $tabs $kind]} { result 0 "resim $c: no $kind table"; continue }
                if {![dict exists $rt $kind]} { result 0 "resim $c: no $kind table in the re-simulation [file tail $rlib]"; continue }
                lassign [dict get $tabs $kind] tname rows oxs oys
                if {![dict exists $templates $tname]} { result 0 "resim $c $kind: table template '$tname' has no index_1 and index_2"; continue }
                lassign [dict get $templates $tname] txs tys
                if {$oxs ne ""} { set txs $oxs }
                if {$oys ne ""} { set tys $oys }
                # the re-simulated load is pl times the drive: the ratio of this table's first load to the x1 template's
                set drive_load [expr {$pl * [lindex [dict get $templates $tname] 1 0] / [lindex $ys 0]}]
                set interp [bilinear $ps $drive_load $txs $tys $rows]
                set sim [lindex [dict get $rt $kind] 1 0 0]
                if {![string is double -strict $sim] || $sim <= 0} { result 0 "resim $c $kind: re-simulated value '$sim' is not a positive number"; continue }
                set err [expr {abs($interp - $sim) / $sim}]
                result [expr {$err <= $tolerance}] [format "resim %s %s->%s %s at slew %.4f load %.5f: table %.5f, simulated %.5f, %.1f%% (limit %.0f%%)" \
                    $c $rel $out $kind $ps $drive_load $interp $sim [expr {$err * 100}] [expr {$tolerance * 100}]]
                incr compared
            }
            if {$compared == 4} { lappend resimmed $c }
        }
    }
    count_line resim "re-simulated" $resimmed
}

# ---- regeneration equals the committed file
if {"regen" in $only} {
    set glib [file join $work regen.lib]
    if {[dict get $opt regenerated] ne ""} {
        set glib [file normalize [dict get $opt regenerated]]
        if {![file readable $glib]} { char::die "$glib: regenerated Liberty not found (run make libcheck first)" }
        set from "-regenerated, an earlier regeneration"
    } else {
        foreach k {lib pex} { if {[dict get $opt $k] eq ""} { puts stderr "check.tcl: regen needs -$k"; exit 2 } }
        set libname [file rootname [file tail $libfile]]
        file delete $glib
        set cmd [list tclsh [file join $chardir char.tcl] -lib [dict get $opt lib] -pex [dict get $opt pex] \
                     -corner [dict get $opt corner] -work [file join $work regen] -out $glib -libname $libname {*}$cells]
        if {[catch {exec {*}$cmd > [file join $work regen.log] 2>@stderr}]} { char::die "[file join $work regen.log]: regeneration failed" }
        set from "char/char.tcl, this run"
    }
    set gtext [char::readfile $glib]
    set gl [split $gtext \n]; set ll [split $libtext \n]
    set where ""
    if {$gtext ne $libtext} {
        # the first differing line and how many differ, so a CI log alone says what moved
        set ndiff 0; set first -1
        for {set i 0} {$i < max([llength $gl], [llength $ll])} {incr i} {
            if {[lindex $gl $i] ne [lindex $ll $i]} { incr ndiff; if {$first < 0} { set first $i } }
        }
        set where " (not: $ndiff lines differ; first, line [expr {$first + 1}]: committed '[string trim [lindex $ll $first]]', regenerated '[string trim [lindex $gl $first]]')"
    }
    # how much was compared: the cells and lines of the regenerated file
    set gcells [llength [regexp -all -line -inline {^\s*cell\s*\(} $gtext]]
    result [expr {$gtext eq $libtext}] "regen: [shown $glib] ($from, $gcells cells, [llength $gl] lines) equals [file tail $libfile]$where"
}

} msg]} { char::die "[dict get $opt liberty]: check.tcl stopped on unexpected input: [lindex [split $msg \n] 0]" }
puts "check: $nfail failures"
exit [expr {$nfail ? 1 : 0}]
