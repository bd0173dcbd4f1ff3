# Core of the plumbrow kit: argument parsing, the template, result bookkeeping, reports.
# Each invariant lives in its own file kit/inv_<name>.tcl and defines
#   proc ::inv::<name>::run {cells}    -> records results with kit::result
# The invariants run in the order of kit::invariants.
namespace eval kit {
    variable kitdir [file dirname [file normalize [info script]]]
    # name  file  description
    variable invariants {
        a  inv_grid.tcl    "width in whole sites, shapes on the manufacturing grid, rails as the template"
        b  inv_abut.tcl    "abutment DRC (self, mirrors, every pair), blame by own shape, taps and their contacts, no tap in another cell (tapless), nwell continuity"
        c  inv_pins.tcl    "LEF pins inside labelled layout shapes, DIRECTION/USE as the schematic, pin access on a track"
        d  inv_lefgeom.tcl "LEF and GDS equal the layout"
        e  inv_lvs.tcl     "netgen LVS, layout against the schematic netlist, port order as the template states"
        p  inv_ports.tcl   "one port list in every view: schematic, layout labels, LEF, Liberty, Verilog agree on names, directions, uses"
        f  inv_harden.tcl  "storage declared, node labels on their LVS nets, vulnerable pairs at least the floor apart"
        k  inv_klayout.tcl "KLayout sky130A_mr.drc (feol, beol, offgrid) on the abutment array, markers blamed on the cell that holds them"
    }
    variable results {}     ;# list of {cell inv status message}
    variable lib ""
    variable out ""
    variable build ""
    variable timing {}
    variable liberty_opt {}  ;# -liberty FILE,...: the Liberty files (p) reads instead of the template's
    # the kit's files a template names: each must be there before any tool starts (a tool started
    # on a missing setup file fails later with a message that does not name it)
    variable tpl_files {magicrc netgen_setup xschemrc klayout_drc tech_lef make_tracks compare_lef}
    # every entry the kit reads: each must be in the template (empty where it does not apply), so
    # that a template cut short at a line boundary, which Tcl reads without an error, stops the run
    # before any check instead of turning a check off
    variable tpl_entries {
        name lib_prefix row_height site_width site_name site_name_dbl max_rows grid rails
        rail_met1_width rail_li1_width tracks pin_layers pin_use body_pins clock_pins
        nwell_y nsdm_y psdm_y gds_implant_bands tap_cell tap_max_spacing tapless tap_contacts
        tap_implant_margin nwell_gap_ok abut_reach abut_reach_touching abut_max_joins
        devices_allowed devices_optional harden_min_distance hardened_cells
        magicrc netgen_setup xschemrc klayout_drc tech_lef make_tracks
        compare_lef compare_prefix compare_map port_order liberty verilog antenna_tolerance
    }
}

# Bad input: one line naming the file, exit 2.
proc kit::die {msg} {
    puts stderr "plumbrow: error: $msg"
    exit 2
}

# Record one result.  status is PASS, FAIL or SKIP.  SKIP: the check could not run (an input is
# missing; the message says which and what was not checked).  A check that cannot run is never a
# pass: a SKIP is counted as a violation like a FAIL, reported as "not checked: <message>".
proc kit::result {cell inv status msg} {
    variable results
    lappend results [list $cell $inv $status $msg]
}
proc kit::fail {cell inv msg} { result $cell $inv FAIL $msg }
proc kit::pass {cell inv msg} { result $cell $inv PASS $msg }
proc kit::skip {cell inv msg} { result $cell $inv SKIP $msg }

# Template access: kit::tpl name -> value with $ENV expanded.
proc kit::tpl {name} {
    if {![info exists ::tpl::$name]} { die "template [set ::tpl::_file]: missing entry '$name'" }
    set v [set ::tpl::$name]
    foreach {- e} [regexp -all -inline {\$([A-Z_]+)} $v] {
        if {![info exists ::env($e)]} { die "template [set ::tpl::_file]: $name needs \$$e, which is not set" }
    }
    return [subst -nocommands -nobackslashes [regsub -all {\$([A-Z_]+)} $v {$::env(\1)}]]
}

# An entry that does not apply to a row is written with an empty value, never left out: a template
# cut short at a line boundary is then a missing entry (exit 2), not a check silently turned off.
proc kit::tpl_has {name} {
    if {![info exists ::tpl::$name]} {
        die "[set ::tpl::_file]: missing entry '$name' (an entry that does not apply is written empty: set $name {})"
    }
    return [expr {[set ::tpl::$name] ne ""}]
}

# The Liberty files (p) reads: those of -liberty as given (relative to the working folder), else the
# template's entry liberty, a relative path there taken from the template file's folder ($PDK_ROOT
# and $FLOW_HOME expanded as kit::tpl does); empty when neither names one.  A file named that is
# not there is bad input: the run stops naming it and where it was named.
proc kit::liberty_files {} {
    variable liberty_opt
    set out {}
    if {[llength $liberty_opt]} {
        foreach f $liberty_opt {
            if {![file readable $f]} { die "$f: Liberty file not found (-liberty)" }
            lappend out $f
        }
        return $out
    }
    foreach f [tpl liberty] {
        set g $f
        if {[file pathtype $f] eq "relative"} {
            # named as a path from the working folder when it lies below it (messages name it)
            set from [expr {[info exists ::kit::liberty_from] && $::kit::liberty_from ne "" ? $::kit::liberty_from : [set ::tpl::_file]}]
            set g [file normalize [file join [file dirname $from] $f]]
            if {[string first [pwd]/ $g] == 0} { set g [string range $g [string length [pwd]/] end] }
        }
        if {![file readable $g]} { die "$g: Liberty file not found (entry liberty of template [set ::tpl::_file]: $f)" }
        lappend out $g
    }
    return $out
}

# Path of a view of a cell, or "" if absent.
proc kit::view {cell ext} {
    variable lib
    set f [file join $lib $cell $cell.$ext]
    if {[file exists $f]} { return $f }
    return ""
}

# Run an external tool; returns its combined output.  A tool that cannot start,
# or whose output lacks the sentinel, is an error of the kit run (exit 2).
proc kit::run_tool {logfile sentinel args} {
    set t0 [clock milliseconds]
    if {[catch {exec {*}$args >& $logfile} err]} {
        # many EDA tools write to stderr or return nonzero for harmless reasons; judged below
    }
    set fh [open $logfile]; set text [read $fh]; close $fh
    if {$sentinel ne "" && [string first $sentinel $text] < 0} {
        die "[lindex $args 0] did not run to its end (no '$sentinel' in $logfile)"
    }
    return $text
}

# An error while sourcing the template: one line naming the file and the line Tcl stopped at (the
# innermost "(file ... line N)" of the error trace: a template may source another file), and the
# command there.  A template cut short mostly ends inside a braced value, which Tcl reports as a
# missing close-brace at the line where that value starts.
proc kit::template_error {template err opts} {
    set info [dict get $opts -errorinfo]
    set msg [lindex [split $err \n] 0]
    if {[regexp {"([^\n]*)\n?[^"]*"\s*\n\s*\(file "([^"]+)" line ([0-9]+)\)} $info -> cmd f ln]} {
        return "$f:$ln: $msg (at: [string range [string trim $cmd] 0 59])"
    }
    if {[regexp {\(file "([^"]+)" line ([0-9]+)\)} $info -> f ln]} { return "$f:$ln: $msg" }
    return "$template: $msg"
}

proc kit::usage {} {
    puts stderr "usage: plumbrow check -template T.tcl -lib DIR ?-out DIR? ?-build DIR? ?-only a,b,..? ?-liberty F.lib,..? ?cell ...?"
    exit 2
}

proc kit::main {argv} {
    variable lib; variable out; variable build; variable invariants; variable results; variable timing; variable kitdir
    if {[lindex $argv 0] ne "check"} usage
    set argv [lrange $argv 1 end]
    set template ""; set only ""; set cells {}
    set out ""; set build ""
    while {[llength $argv]} {
        set a [lindex $argv 0]
        switch -- $a {
            -template { set template [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -lib      { set lib [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -out      { set out [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -build    { set build [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -only     { set only [split [lindex $argv 1] ,]; set argv [lrange $argv 2 end] }
            -liberty  {
                variable liberty_opt [split [lindex $argv 1] ,]
                if {[llength $argv] < 2 || ![llength $liberty_opt] || "" in $liberty_opt} { die "-liberty wants FILE\[,FILE...\], not '[lindex $argv 1]'" }
                set argv [lrange $argv 2 end]
            }
            default {
                if {[string match -* $a]} usage
                lappend cells $a; set argv [lrange $argv 1 end]
            }
        }
    }
    if {$template eq "" || $lib eq ""} usage
    if {![file readable $template]} { die "$template: template not found" }
    namespace eval ::tpl {}
    set ::tpl::_file $template
    # a relative path of the entry liberty is taken from the folder of the file that sets it (a
    # case's template may source the row template, whose paths are relative to its own folder)
    trace add variable ::tpl::liberty write [list apply {{args} { set ::kit::liberty_from [info script] }}]
    if {[catch {namespace eval ::tpl [list source $template]} err opts]} { die [template_error $template $err $opts] }
    variable tpl_files; variable tpl_entries
    foreach k $tpl_entries {
        if {![info exists ::tpl::$k]} {
            die "$template: missing entry '$k' (the template is cut short, or an entry that does not apply is not written empty: set $k {})"
        }
    }
    foreach k $tpl_files {
        if {[tpl_has $k] && ![file readable [tpl $k]]} { die "[tpl $k]: not found ($k of template $template)" }
    }
    if {![file isdirectory $lib]} { die "$lib: library folder not found" }
    set lib [file normalize $lib]
    if {$out eq ""} { set out [file join [pwd] build reports [tpl name]] }
    if {$build eq ""} { set build [file join $out work] }
    set out [file normalize $out]; set build [file normalize $build]
    # the kit hands these paths to the tools on their command lines and in the scripts it writes
    # for them; OpenROAD does not start from a script path with a space in it (its include
    # command takes the path apart), so such a path is refused before any tool starts
    set paths [list -lib $lib -out $out -build $build -template [file normalize $template] "the kit folder" $kitdir]
    foreach k $tpl_files { if {[tpl_has $k]} { lappend paths "$k of the template" [file normalize [tpl $k]] } }
    foreach {what p} $paths {
        if {[regexp {\s} $p]} { die "$p: path holds white space ($what), which the kit cannot pass to its tools (OpenROAD does not start from such a path); use a path without spaces" }
    }
    file mkdir $out $build
    if {![llength $cells]} {
        foreach d [lsort [glob -nocomplain -type d -directory $lib *]] { lappend cells [file tail $d] }
    }
    foreach c $cells {
        if {![file isdirectory [file join $lib $c]]} { die "[file join $lib $c]: unknown cell '$c'" }
    }
    if {![llength $cells]} { die "$lib: no cells" }
    # every view is found as <cell>/<cell>.<ext>: a folder that holds no file of its own name
    # (folder X holding Y.mag, Y.lef, ...) would otherwise leave every check without input
    foreach c $cells {
        set d [file join $lib $c]
        if {[regexp {\s} $c]} { die "$d: cell folder name holds white space" }
        if {[llength [glob -nocomplain -type f -directory $d -- $c.*]]} continue
        set held [lsort [lmap f [glob -nocomplain -directory $d *] {file tail $f}]]
        if {![llength $held]} { die "$d: cell folder is empty (no view $c.mag, $c.lef, ...)" }
        if {[llength $held] > 8} { set held [concat [lrange $held 0 7] "and [expr {[llength $held] - 8}] more"] }
        die "$d: cell folder holds no view of cell '$c' (it holds [join $held {, }]); the views of a cell are <cell>/<cell>.<ext>"
    }
    set t0 [clock milliseconds]
    foreach {key file desc} $invariants {
        if {[llength $only] && $key ni $only} continue
        set f [file join $kitdir $file]
        # an invariant whose file is missing cannot run: never a silent skip
        if {![file exists $f]} { die "$f: the file of invariant ($key) is missing from the kit" }
        namespace eval ::inv::$key {}
        source $f
        set t1 [clock milliseconds]
        puts "plumbrow: ($key) $desc ..."
        flush stdout
        if {[catch {::inv::${key}::run $cells} err opts]} {
            # an internal error of the kit is reported as one line, never as a stack trace
            die "invariant ($key): $err"
        }
        lappend timing $key [expr {([clock milliseconds]-$t1)/1000.0}]
    }
    set total [expr {([clock milliseconds]-$t0)/1000.0}]
    return [report $cells $total]
}

# A result as the reports print it: a SKIP is a failure of a check that could not run.
proc kit::shown {status msg} {
    if {$status eq "SKIP"} { return [list FAIL "not checked: $msg"] }
    return [list $status $msg]
}

proc kit::report {cells total} {
    variable results; variable out; variable invariants; variable timing
    # nfail counts every FAIL and SKIP; nskip the SKIPs among them (checks not run)
    set nfail 0; set nskip 0
    set lines {}
    foreach c $cells {
        set fh [open [file join $out $c.txt] w]
        puts $fh "plumbrow cell report: $c"
        puts $fh "template: [tpl name]"
        set row [list $c]
        foreach {key file desc} $invariants {
            set st ""
            foreach r $results {
                lassign $r rc ri rs rm
                if {$rc ne $c || $ri ne $key} continue
                lassign [shown $rs $rm] ps pm
                puts $fh [format "%-4s (%s) %s" $ps $key $pm]
                # the column: FAIL before nochk (a check not run) before pass
                if {$rs eq "FAIL"} {
                    set st FAIL; incr nfail
                } elseif {$rs eq "SKIP"} {
                    if {$st ne "FAIL"} { set st nochk }
                    incr nfail; incr nskip
                } elseif {$rs eq "PASS" && $st eq ""} { set st pass }
            }
            if {$st eq ""} { set st - }
            lappend row $st
        }
        close $fh
        lappend lines $row
    }
    # a FAIL or a check not run on a cell that was not asked for (the template's tap cell, placed
    # by (b) and (k)) is still a violation of this run: it is listed below and counted
    foreach r $results {
        lassign $r rc ri rs rm
        if {$rs in {FAIL SKIP} && $rc ni $cells} { incr nfail; if {$rs eq "SKIP"} { incr nskip } }
    }
    set fh [open [file join $out library.txt] w]
    puts $fh "plumbrow library report: template [tpl name], [llength $cells] cells"
    set hdr [format "%-28s" cell]
    foreach {key file desc} $invariants { append hdr [format " %-5s" ($key)] }
    append hdr "  width  ref-width"
    puts $fh $hdr
    foreach row $lines {
        set c [lindex $row 0]
        set s [format "%-28s" $c]
        foreach st [lrange $row 1 end] { append s [format " %-5s" $st] }
        append s "  [extra_width $c]"
        puts $fh $s
    }
    puts $fh ""
    foreach {key file desc} $invariants { puts $fh "($key) $desc" }
    puts $fh ""
    # the hardening results are listed in full: each pair and its distance
    foreach r $results {
        lassign $r rc ri rs rm
        if {$ri eq "f" && $rs eq "PASS"} { puts $fh "$rs $rc (f) $rm" }
    }
    # every failure, a check that could not run included ("FAIL <cell> (<key>) not checked: ...")
    set faillines {}
    foreach r $results {
        lassign $r rc ri rs rm
        if {$rs in {FAIL SKIP}} { lappend faillines "FAIL $rc ($ri) [lindex [shown $rs $rm] 1]" }
    }
    foreach l $faillines { puts $fh $l }
    puts $fh [format "violations: %d" $nfail]
    puts $fh [format "checks not run: %d (counted in the violations; each is a FAIL line \"not checked\" above)" $nskip]
    close $fh
    # the run time changes every run: beside the report and on the terminal, not in it
    set n [llength $cells]
    set rt [format "kit runtime: %.1f s total, %.2f s per cell;" $total [expr {$total/$n}]]
    foreach {k t} $timing { append rt [format " (%s) %.1f s" $k $t] }
    set fh [open [file join $out runtime.txt] w]; puts $fh $rt; close $fh
    puts $rt
    foreach l $faillines { puts $l }
    # the closing line sums up the run, the checks not run among the violations
    puts "plumbrow: [llength $cells] cells, $nfail violations ($nskip of them checks not run); report [file join $out library.txt]"
    return [expr {$nfail ? 1 : 0}]
}

# Width of the cell (from its LEF) and of the comparison library's cell of the same function.
proc kit::extra_width {cell} {
    variable widths
    set w -
    if {[info exists widths($cell)]} { set w [format %.2f $widths($cell)] }
    set r -
    if {[tpl_has compare_lef] && [tpl_has lib_prefix]} {
        set func [string range $cell [string length [tpl lib_prefix]] end]
        if {[tpl_has compare_map] && [dict exists [tpl compare_map] $func]} { set func [dict get [tpl compare_map] $func] }
        set ref [compare_width [tpl compare_prefix]$func]
        if {$ref ne ""} { set r "$ref ([tpl compare_prefix]$func)" }
    }
    return [format "%-6s %s" $w $r]
}
proc kit::compare_width {macro} {
    variable cmpw
    if {![info exists cmpw]} {
        array set cmpw {}
        set f [tpl compare_lef]
        if {[file readable $f]} {
            set fh [open $f]; set m ""
            while {[gets $fh line] >= 0} {
                if {[regexp {^MACRO\s+(\S+)} $line -> m]} continue
                if {$m ne "" && [regexp {^\s+SIZE\s+([0-9.]+)\s+BY} $line -> w]} { set cmpw($m) [format %.2f $w]; set m "" }
            }
            close $fh
        }
    }
    if {[info exists cmpw($macro)]} { return $cmpw($macro) }
    return ""
}
