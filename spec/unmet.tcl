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

# ---- results of the last make test, and whether they are of this commit
set results [dict create]
foreach line [split [slurp [file join $ci results.txt]] \n] {
    if {[regexp {^(PASS|FAIL) (\S+)} $line -> st name]} { dict set results $name $st }
}
set stages [dict create]
foreach line [split [slurp [file join $ci stages.txt]] \n] {
    if {[regexp {^(\S+) (\d+) } $line -> name rc]} { dict set stages $name $rc }
}
set have_results [file exists [file join $ci results.txt]]
set run_t0 [string trim [slurp [file join $ci t0]]]
set run_commit [string trim [slurp [file join $ci commit]]]
if {[catch {exec git -C $root rev-parse HEAD 2>/dev/null} head]} { set head "" }
# "" when the results in $ci are of a make test of HEAD (a run on a tree with uncommitted changes
# counts for the list; make release refuses it below), else why they do not count
proc run_why {} {
    global have_results run_t0 run_commit head
    if {!$have_results} { return "no make test results" }
    if {![string is integer -strict $run_t0]} { return "make test results without a start time" }
    if {$run_commit eq ""} { return "make test results of no commit" }
    if {$head eq ""} { return "the tree has no commit" }
    if {[regsub {\+dirty$} $run_commit ""] ne $head} { return "make test results are of [string range $run_commit 0 9], HEAD is [string range $head 0 9]" }
    return ""
}
# a file of this run: under build/, written after make test began (a log an older run wrote does
# not count); a committed file (a report a case keeps current) is read as it is
proc this_run {f} {
    if {![file exists [path $f]]} { return "$f: not found" }
    if {[string match build/* $f]} {
        if {[set w [run_why]] ne ""} { return $w }
        if {[file mtime [path $f]] < $::run_t0} { return "$f: written before this make test began" }
    }
    return ""
}
# what a case or stage printed in this run: case -> build/ci/cases/<case>.txt (kept by the
# runner), stage:S -> build/ci/S.out (flow/ci_stage.sh); "" and the reason when it did not pass
proc run_output {name} {
    if {[set w [run_why]] ne ""} { return [list "" "$name: $w"] }
    if {[regexp {^stage:(.+)$} $name -> s]} {
        if {![dict exists $::stages $s]} { return [list "" "stage $s: not run"] }
        if {[dict get $::stages $s] != 0} { return [list "" "stage $s: failed"] }
        set f [file join $::ci $s.out]
    } else {
        if {![file exists [path tests/cases/$name/case]]} { return [list "" "$name: no case"] }
        if {![dict exists $::results $name]} { return [list "" "$name: not run"] }
        if {[dict get $::results $name] ne "PASS"} { return [list "" "$name: failed"] }
        set f [file join $::ci cases $name.txt]
    }
    if {![file exists $f]} { return [list "" "$name: its output was not kept ([file tail $f])"] }
    set t [slurp $f]
    if {[string trim $t] eq ""} { return [list "" "$name: printed nothing"] }
    return [list $t ""]
}

# ---- library facts the probes share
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
# the Liberty reader of the project (char/libread.tcl): a file it cannot read whole stops the list
# (exit 2 naming file and line); the cell groups of a file, read once
source [file join $here .. char charlib.tcl]
source [file join $here .. char libread.tcl]
set libgroups [dict create]
proc lib_groups {f} {
    if {![dict exists $::libgroups $f]} {
        set ::libfile $f
        set t [slurp $f]
        lib_validate $f $t
        set g [dict create]
        foreach c [groups $t cell] { dict set g [lindex $c 0] [lindex $c 1] }
        dict set ::libgroups $f $g
    }
    return [dict get $::libgroups $f]
}
# the signal ports of a cell's Verilog model (power ports sit inside `ifdef USE_POWER_PINS)
proc verilog_ports {c} {
    set t [slurp [path cells/$c/$c.v]]
    regsub -all {`ifdef\s+USE_POWER_PINS.*?`endif} $t "" t
    regsub -all {//[^\n]*} $t "" t
    set ports {}
    foreach {- dir name} [regexp -all -inline {\m(input|output|inout)\s+(?:wire\s+|reg\s+)?([A-Za-z_]\w*)} $t] { lappend ports $name $dir }
    return $ports
}
# "" when the Liberty F holds cell C as a cell: an area, a pin for each signal port of its Verilog
# model with that direction, and a delay arc (a timing group with cell_rise or cell_fall) into each
# output whose function is not a constant; else what it lacks
proc lib_cell_why {f c} {
    set g [lib_groups [path $f]]
    if {![dict exists $g $c]} { return "not in [file tail $f]" }
    set body [dict get $g $c]
    if {![regexp {\marea\s*:\s*([-+0-9.eE]+)\s*;} $body -> area] || ![string is double -strict $area] || $area <= 0} {
        return "[file tail $f]: cell $c has no area"
    }
    if {![file exists [path cells/$c/$c.v]]} { return "[file tail $f]: cells/$c/$c.v not found (its ports)" }
    set pins [dict create]
    foreach p [groups $body pin] { dict set pins [lindex $p 0] [lindex $p 1] }
    foreach {name dir} [verilog_ports $c] {
        if {![dict exists $pins $name]} { return "[file tail $f]: cell $c has no pin $name" }
        set pb [dict get $pins $name]
        if {![regexp {\mdirection\s*:\s*"?(\w+)"?\s*;} $pb -> ldir] || $ldir ne $dir} {
            return "[file tail $f]: cell $c pin $name is not $dir"
        }
        if {$dir eq "output"} {
            if {[regexp {\mfunction\s*:\s*"\s*([01])\s*"} $pb]} continue
            set arcs 0
            foreach tg [groups $pb timing] { if {[regexp {\m(cell_rise|cell_fall)\M} [lindex $tg 1]]} { incr arcs } }
            if {!$arcs} { return "[file tail $f]: cell $c output $name has no delay arc" }
        }
    }
    return ""
}

# ---- probes: each returns "" when it passes, else why not
proc probe_cell {c args} {
    set hardened [expr {"hardened" in $args}]
    foreach a $args { if {$a ne "hardened"} { die "[dict get $::opt brief]: cell $c: unknown option '$a'" } }
    set d [path cells/$c]
    if {![file isdirectory $d]} { return "cells/$c: not built" }
    set miss [lmap e {sch mag.tcl v lef} {expr {[file exists $d/$c.$e] ? [continue] : $e}}]
    if {[llength $miss]} { return "cells/$c: no [join $miss {, }]" }
    set vuln [regexp -line {plumbrow_vulnerable_pairs=\S} [slurp $d/$c.sch]]
    if {$hardened && !$vuln} { return "cells/$c/$c.sch declares no vulnerable pairs (a hardened cell)" }
    # the committed report counts only when this run's kit wrote the same (case library_clean)
    lassign [run_output library_clean] - w
    if {$w ne ""} { return "reports/plumbrow_hs.txt not current: $w" }
    lassign [report_row $c] keys sts
    if {![llength $sts]} { return "not in reports/plumbrow_hs.txt" }
    set bad {}
    foreach k $keys s $sts {
        if {$s eq "pass" || ($s eq "-" && !($k eq "f" && $vuln))} continue
        lappend bad "($k) $s"
    }
    if {[llength $bad]} { return "reports/plumbrow_hs.txt: [join $bad {, }]" }
    foreach f [lsort [glob -nocomplain [path lib/*.lib]]] {
        set w [lib_cell_why lib/[file tail $f] $c]
        if {$w ne ""} { return $w }
    }
    # reports/block.txt is written by this run's block stage
    lassign [run_output stage:block] - w
    if {$w ne ""} { return "reports/block.txt: $w" }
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
    if {[set w [run_why]] ne ""} { return "[join $args {, }]: $w" }
    set why {}
    foreach n $args {
        lassign [run_output $n] - w
        if {$w ne ""} { lappend why $w }
    }
    return [join $why {; }]
}
# at least MIN lines of what case (or stage:S) N printed in this run match RE
proc probe_out {n re {min 1}} {
    lassign [run_output $n] t w
    if {$w ne ""} { return $w }
    set k [llength [matching $t $re]]
    if {$k < $min} { return "$n: [expr {$k ? "$k lines" : "no line"}] /$re/[expr {$min > 1 ? ", wanted $min" : ""}]" }
    return ""
}
# a line of what N printed in this run matches RE, whose group (\d+) is at least MIN ("cells":
# the number of library cells, the cell folders with a layout script)
proc library_cells {} {
    return [lmap d [lsort [glob -nocomplain -type d [path cells/*]]] {expr {[file exists $d/[file tail $d].mag.tcl] ? [file tail $d] : [continue]}}]
}
proc probe_count {n re min} {
    if {$min eq "cells"} { set min [llength [library_cells]] }
    if {![string is integer -strict $min]} { die "[dict get $::opt brief]: count $n: minimum '$min'" }
    lassign [run_output $n] t w
    if {$w ne ""} { return $w }
    foreach l [split $t \n] {
        if {[regexp -- $re $l -> v]} {
            if {![string is integer -strict $v] || $v < $min} { return "$n: counted $v, goal >= $min ([string trim $l])" }
            return ""
        }
    }
    return "$n: no line /$re/"
}
proc probe_stage {s} {
    lassign [run_output stage:$s] - w
    return $w
}
proc probe_log {f args} {
    if {[set w [this_run $f]] ne ""} { return $w }
    set t [slurp [path $f]]
    foreach re $args { if {![llength [matching $t $re]]} { return "$f: no line /$re/" } }
    return ""
}
proc probe_nolog {f re} {
    if {[set w [this_run $f]] ne ""} { return $w }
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
# the first line of F matching RE holds at least MIN numbers (split at white space and '/'; a
# leading < or > and a trailing unit letter n are read as part of the number: ">100", "29.00n")
proc probe_numbers {f re min} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set l [lindex [matching [slurp [path $f]] $re] 0]
    if {$l eq ""} { return "$f: no line /$re/" }
    set n 0
    foreach tok [split [regsub -all {\s+} [string trim $l] /] /] {
        if {[regexp {^[<>]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?n?$} $tok]} { incr n }
    }
    if {$n < $min} { return "$f: $n numbers, wanted $min ([string trim $l])" }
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
# the committed Liberty F holds every library cell as a cell (lib_cell_why)
proc probe_liberty {f} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set why {}
    foreach c [library_cells] {
        set w [lib_cell_why $f $c]
        if {$w ne ""} { lappend why $w }
    }
    if {[llength $why] > 3} { return "[join [lrange $why 0 2] {; }]; and [expr {[llength $why] - 3}] more" }
    return [join $why {; }]
}
# this run's log F holds a PASS resim line for every cell of the Liberty L with a delay arc, and
# no FAIL resim line (a re-simulation of some cells only leaves the rest missing)
proc probe_resim {f l} {
    if {[set w [this_run $f]] ne ""} { return $w }
    set t [slurp [path $f]]
    set miss {}
    dict for {c body} [lib_groups [path $l]] {
        if {![regexp {\mcell_(rise|fall)\M} $body]} continue
        if {![llength [matching $t "^PASS resim [string map {. \\.} $c] "]]} { lappend miss $c }
    }
    if {[llength $miss]} { return "$f: [llength $miss] cells of [file tail $l] with a delay arc not re-simulated: [lrange $miss 0 4][expr {[llength $miss] > 5 ? " ..." : ""}]" }
    if {[llength [set fl [matching $t {^FAIL resim }]]]} { return "$f: [string trim [lindex $fl 0]]" }
    return ""
}
# this run's log F says the committed Liberty L equals a regeneration: the file it names is not L,
# was written in this run, and equals L
proc probe_regen {f l} {
    if {[set w [this_run $f]] ne ""} { return $w }
    set line [lindex [matching [slurp [path $f]] "^PASS regen: \\S+ .*equals [string map {. \\.} [file tail $l]]"] 0]
    if {$line eq ""} { return "$f: no PASS regen line for [file tail $l]" }
    regexp {^PASS regen: (\S+)} $line -> g
    set gp [expr {[file pathtype $g] eq "absolute" ? $g : [path $g]}]
    if {[file normalize $gp] eq [file normalize [path $l]]} { return "$f: the regeneration it names is [file tail $l] itself" }
    if {![file exists $gp]} { return "$f: the regeneration $g is not there" }
    if {[file mtime $gp] < $::run_t0} { return "$f: the regeneration $g was written before this make test began" }
    if {[slurp $gp] ne [slurp [path $l]]} { return "$f: the regeneration $g differs from $l" }
    return ""
}
proc probe_target {t} {
    if {$t ni [make_targets]} { return "no make target $t" }
    return ""
}
# the xschem schematic F places at least N instances of symbol S (an array of N cells, not one
# cell renamed)
proc probe_instances {f sym n} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set k [llength [regexp -all -inline -line "^C \\{(?:\[^\}\]*/)?[string map {. \\.} $sym]\\.sym\\}" [slurp [path $f]]]]
    if {$k < $n} { return "$f: $k instances of $sym, wanted $n" }
    return ""
}
# tests/README.md lists each gate: a table row "| <gate> | <limit> | <failing cases> | <passing cases> |"
# whose failing and passing cases (names separated by spaces or commas) passed in this run
proc probe_gates {f args} {
    if {![file exists [path $f]]} { return "$f: not found" }
    set rows [dict create]
    foreach l [split [slurp [path $f]] \n] {
        set cols [lmap c [split [string trim $l] |] {string trim $c}]
        if {[llength $cols] < 6 || [lindex $cols 0] ne "" || [lindex $cols end] ne ""} continue
        dict set rows [lindex $cols 1] [lrange $cols 3 4]
    }
    set why {}
    foreach g $args {
        if {![dict exists $rows $g]} { lappend why "no row for gate $g"; continue }
        lassign [dict get $rows $g] bad good
        foreach side {bad good} what {"failing case" "passing case"} {
            set names [regexp -all -inline {[A-Za-z0-9_]+} [set $side]]
            if {![llength $names]} { lappend why "gate $g: no $what"; continue }
            foreach n $names { lassign [run_output $n] - w; if {$w ne ""} { lappend why "gate $g: $w" } }
        }
    }
    if {[llength $why] > 3} { return "$f: [join [lrange $why 0 2] {; }]; and [expr {[llength $why] - 3}] more" }
    return [expr {[llength $why] ? "$f: [join $why {; }]" : ""}]
}
# the last make test of this commit passed whole (every stage and every test) on at most CORES
# cores within SECONDS
proc probe_ci_time {limit cores} {
    if {[set w [run_why]] ne ""} { return "not measured ($w)" }
    set t1 [string trim [slurp [file join $::ci t1]]]
    set n [string trim [slurp [file join $::ci cores]]]
    if {![string is integer -strict $t1]} { return "not measured (the run did not end)" }
    foreach s {lib libcheck block} {
        if {![dict exists $::stages $s]} { return "not measured (stage $s not run)" }
        if {[dict get $::stages $s] != 0} { return "not measured (stage $s failed)" }
    }
    set nf [llength [lmap {k v} $::results {expr {$v eq "FAIL" ? $k : [continue]}}]]
    if {$nf} { return "not measured ($nf tests failed)" }
    if {[dict size $::results] < 4} { return "not measured ([dict size $::results] results)" }
    set s [expr {$t1 - $::run_t0}]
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
        # one reason once (a case named by two probes of the row)
        foreach x [split [string map [list "; " \x00] $w] \x00] { if {$x ne "" && $x ni $why} { lappend why $x } }
    }
    if {[llength $why]} { lappend unmet [list $id $text [join $why {; }]] }
}
if {[dict get $opt release]} {
    set tested $run_commit
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} dirty]} { set dirty "?" }
    if {$tested eq "" || $tested ne $head || $dirty ne ""} {
        lappend unmet [list release.tested "make test passed on this commit, clean tree" \
            "results are of [expr {$tested eq "" ? "no commit" : [string range $tested 0 9]}], HEAD [string range $head 0 9][expr {$dirty ne "" ? ", uncommitted changes" : ""}]"]
    }
}
puts "unmet: [llength $unmet] of [llength $rows] rows"
foreach u $unmet {
    lassign $u id text why
    puts "  [format %-20s $id] $text: $why"
}
exit [expr {[dict get $opt release] && [llength $unmet] ? 1 : 0}]
