#!/usr/bin/env tclsh
# The unmet list: every row of the brief (spec/brief.tcl) whose probes do not all pass.
#   tclsh spec/unmet.tcl ?-brief FILE? ?-ci DIR? ?-root DIR? ?-release?
# -ci DIR: results of the last `make test` (default build/ci: results.txt, stages.txt, t0, cores,
#   commit).  -root DIR: the tree the probes read (default: the repo).  Prints `unmet: N` and one
#   line per row (id, text, why: the measured value or the missing thing).  Exit 0, or with
#   -release: 1 while any row is unmet (and when the test results are not of this commit), 2 on a
#   malformed brief.
set here [file dirname [file normalize [info script]]]
set opt [dict create brief [file join $here brief.tcl] ci "" root [file dirname $here] release 0]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -brief - -ci - -root { dict set opt [string range $a 1 end] [lindex $argv [incr i]] }
        -release { dict set opt release 1 }
        default { puts stderr "unmet.tcl: unknown option '$a'"; exit 2 }
    }
}
set root [file normalize [dict get $opt root]]
set ci [expr {[dict get $opt ci] eq "" ? [file join $root build ci] : [file normalize [dict get $opt ci]]}]

proc die {msg} { puts stderr "unmet: error: $msg"; exit 2 }
proc path {f} { return [file join $::root $f] }
proc slurp {f} {
    if {![file readable $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
# lines of a text matching a regexp
proc matching {text re} { return [regexp -all -inline -line -- "^.*(?:$re).*$" $text] }

# ---- the brief
set rows {}
proc row {id text args} {
    if {![llength $args]} { die "[dict get $::opt brief]: row $id has no probe" }
    lappend ::rows [list $id $text $args]
}
if {![file readable [dict get $opt brief]]} { die "[dict get $opt brief]: brief not found" }
if {[catch {source [dict get $opt brief]} e]} { die "[dict get $opt brief]: $e" }

# ---- results of the last make test
set results [dict create]
foreach line [split [slurp [file join $ci results.txt]] \n] {
    if {[regexp {^(PASS|FAIL) (\S+)} $line -> st name]} { dict set results $name $st }
}
set stages [dict create]
foreach line [split [slurp [file join $ci stages.txt]] \n] {
    if {[regexp {^(\S+) (\d+) } $line -> name rc]} { dict set stages $name $rc }
}
set have_results [file exists [file join $ci results.txt]]

# ---- library facts the probes share
proc lib_cells {f} { return [regexp -all -inline -line {^\s*cell \("([^"]+)"\)} [slurp $f]] }
proc report_row {cell} {
    # the library report's row of the cell: {status ...} in column order, and the column keys
    set t [slurp [path reports/plumbrow_hs.txt]]
    set keys [regexp -all -inline {\(([a-z])\)} [lindex [matching $t {^cell\s}] 0]]
    set keys [lmap {- k} $keys {set k}]
    set l [lindex [matching $t "^[string map {. \\.} $cell]\\s"] 0]
    return [list $keys [lrange $l 1 [llength $keys]]]
}
proc invariant_keys {} {
    set t [slurp [path kit/core.tcl]]
    if {![regexp {variable invariants \{([^\}]*)\}} $t -> body]} { return {} }
    return [lmap l [split $body \n] {expr {[regexp {^\s*([a-z])\s} $l -> k] ? $k : [continue]}}]
}
proc make_targets {} {
    set t ""
    foreach f [list [path Makefile] {*}[glob -nocomplain [path flow/*.mk]] {*}[glob -nocomplain [path char/*.mk]]] { append t [slurp $f] \n }
    return [lmap l [regexp -all -inline -line {^[A-Za-z][A-Za-z0-9_.-]*( [A-Za-z][A-Za-z0-9_.-]*)*:(?!=)} $t] {string trimright $l :}]
}

# ---- probes: each returns "" when it passes, else why not
proc probe_cell {c} {
    set d [path cells/$c]
    if {![file isdirectory $d]} { return "cells/$c: not built" }
    set miss [lmap e {sch mag.tcl v lef} {expr {[file exists $d/$c.$e] ? [continue] : $e}}]
    if {[llength $miss]} { return "cells/$c: no [join $miss {, }]" }
    lassign [report_row $c] keys sts
    if {![llength $sts]} { return "not in reports/plumbrow_hs.txt" }
    set vuln [regexp {plumbrow_vulnerable_pairs=} [slurp $d/$c.sch]]
    set bad {}
    foreach k $keys s $sts {
        if {$s eq "pass" || ($s eq "-" && !($k eq "f" && $vuln))} continue
        lappend bad "($k) $s"
    }
    if {[llength $bad]} { return "reports/plumbrow_hs.txt: [join $bad {, }]" }
    foreach f [lsort [glob -nocomplain [path lib/*.lib]]] {
        if {$c ni [lib_cells $f]} { return "not in [file tail $f]" }
    }
    set np [lindex [matching [slurp [path reports/block.txt]] {library cells not placed:}] 0]
    if {$np eq ""} { return "reports/block.txt: no routed block" }
    if {[lsearch -exact [regsub {.*not placed:} $np ""] $c] >= 0} { return "not placed in the routed block" }
    return ""
}
proc probe_invariant {k} {
    if {$k ni [invariant_keys]} { return "kit has no invariant ($k)" }
    lassign [report_row plumbrow__inv_1] keys
    if {$k ni $keys} { return "reports/plumbrow_hs.txt has no column ($k)" }
    return ""
}
proc probe_case {args} {
    set why {}
    foreach n $args {
        if {![file exists [path tests/cases/$n/case]]} { lappend why "$n: no case"; continue }
        if {!$::have_results} { lappend why "$n: not run (no make test results)"; continue }
        if {![dict exists $::results $n]} { lappend why "$n: not run"; continue }
        if {[dict get $::results $n] ne "PASS"} { lappend why "$n: failed" }
    }
    return [join $why {; }]
}
proc probe_stage {s} {
    if {![dict exists $::stages $s]} { return "stage $s: not run" }
    if {[dict get $::stages $s] != 0} { return "stage $s: failed" }
    return ""
}
proc probe_log {f args} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set t [slurp [path $f]]
    foreach re $args { if {![llength [matching $t $re]]} { return "$f: no line /$re/" } }
    return ""
}
proc probe_nolog {f re} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set l [matching [slurp [path $f]] $re]
    if {[llength $l] == 1} { return "$f: [string trim [lindex $l 0]]" }
    if {[llength $l]} { return "$f: [llength $l] lines /$re/, the first: [string trim [lindex $l 0]]" }
    return ""
}
proc probe_line {f re} {
    if {![file exists [path $f]]} { return "$f: not found" }
    if {![llength [matching [slurp [path $f]] $re]]} { return "$f: no line /$re/" }
    return ""
}
proc probe_figure {f key word op goal} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set v ""; set line ""
    foreach l [split [slurp [path $f]] \n] {
        if {[string first $key $l] != 0} continue
        set line [string trim $l]
        set w [lsearch -exact $l $word]
        if {$w >= 0} { set v [lindex $l [expr {$w + 1}]] }
        break
    }
    if {![string is double -strict $v]} { return "$f: no figure '[string trim $key]' ... $word <number>" }
    if {$op ni {<= < >= > ==}} { die "[dict get $::opt brief]: figure operator '$op'" }
    if {[expr "\$v $op \$goal"]} { return "" }
    return "measured $v, goal $op $goal ($f: $line)"
}
proc probe_liberty {f} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set have [lib_cells [path $f]]
    set miss {}
    foreach d [lsort [glob -nocomplain -type d [path cells/*]]] {
        set c [file tail $d]
        if {[file exists $d/$c.mag.tcl] && $c ni $have} { lappend miss $c }
    }
    if {[llength $miss]} { return "$f lacks [join $miss {, }]" }
    return ""
}
proc probe_target {t} {
    if {$t ni [make_targets]} { return "no make target $t" }
    return ""
}
proc probe_ci_time {limit cores} {
    set t0 [string trim [slurp [file join $::ci t0]]]
    set t1 [string trim [slurp [file join $::ci t1]]]
    set n [string trim [slurp [file join $::ci cores]]]
    if {![string is integer -strict $t0]} { return "not measured (no make test results)" }
    if {![string is integer -strict $t1]} { set t1 [clock seconds] }
    set s [expr {$t1 - $t0}]
    if {![string is integer -strict $n]} { return "measured $s s on an unknown core count" }
    if {$n > $cores} { return "measured $s s on $n cores, not on $cores" }
    if {$s > $limit} { return "measured $s s on $n cores, goal <= $limit s" }
    return ""
}

# ---- evaluate
set unmet {}
foreach r $rows {
    lassign $r id text probes
    set why {}
    foreach p $probes {
        set kind [lindex $p 0]
        if {[info commands probe_$kind] eq ""} { die "[dict get $opt brief]: row $id: unknown probe '$kind'" }
        if {[catch {probe_$kind {*}[lrange $p 1 end]} w]} { die "[dict get $opt brief]: row $id: probe {$p}: $w" }
        if {$w ne ""} { lappend why $w }
    }
    if {[llength $why]} { lappend unmet [list $id $text [join $why {; }]] }
}
if {[dict get $opt release]} {
    set head [string trim [slurp [file join $ci commit]]]
    if {[catch {exec git -C $root rev-parse HEAD} cur]} { set cur "" }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} dirty]} { set dirty "?" }
    if {$head eq "" || $head ne $cur || $dirty ne ""} {
        lappend unmet [list release.tested "make test passed on this commit, clean tree" \
            "results are of [expr {$head eq "" ? "no commit" : [string range $head 0 9]}], HEAD [string range $cur 0 9][expr {$dirty ne "" ? ", uncommitted changes" : ""}]"]
    }
}
puts "unmet: [llength $unmet] of [llength $rows] rows"
foreach u $unmet {
    lassign $u id text why
    puts "  [format %-20s $id] $text: $why"
}
exit [expr {[dict get $opt release] && [llength $unmet] ? 1 : 0}]
