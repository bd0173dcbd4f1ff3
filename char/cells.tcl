#!/usr/bin/env tclsh
# Cells of a staged library that can be characterized: every folder holding a layout (.mag),
# its LEF, schematic netlist and Verilog model.  A storage cell whose layout is not drawn
# yet is left out (and named on stderr), so it joins the Liberty as soon as it is laid out.
# Multi-path storage cells (no single D input) join when char/charlib.tcl has their Liberty
# model (char::multipath); one without is named on stderr as not supported.
#   tclsh char/cells.tcl build/lib     -> cell names, one line
source [file join [file dirname [info script]] charlib.tcl]
lassign $argv lib
if {$lib eq "" || ![file isdirectory $lib]} { puts stderr "cells.tcl: library folder '$lib' not found"; exit 2 }
# Cells with every view that are not characterized yet on purpose, with the reason (named on
# stderr like the others; the routed block takes its cells from the Liberty, so they stay out of it).
set deferred {
    plumbrow__tpdice_1 {its R+C netlist alone takes about 1.5 min of ngspice per table point (25 points, ~37 min a corner on this machine) and in the shared circuit it slowed all 24 cells about 3x: CI regenerates both corners and would pass its hour; NOTES.md}
}
set ok {}; set wait {}
foreach d [lsort [glob -nocomplain -type d -directory $lib *]] {
    set c [file tail $d]
    if {[dict exists $deferred $c]} { lappend wait "$c (deferred: [dict get $deferred $c])"; continue }
    set missing [lmap e {mag lef spice v} {expr {[file exists [file join $d $c.$e]] ? [continue] : $e}}]
    if {[llength $missing]} { lappend wait "$c (no [join $missing ,])"; continue }
    # storage cells with several data/enable paths (DA/GATEA/CLKA...) need a model in charlib.tcl
    set fh [open [file join $d $c.v]]; set v [read $fh]; close $fh
    if {[regexp {\malways\M} $v] && ![regexp {\minput\s+D\M} $v] && ![char::is_multipath $c]} { lappend wait "$c (multi-path storage cell without a model in char/charlib.tcl)"; continue }
    lappend ok $c
}
if {[llength $wait]} { puts stderr "cells.tcl: not characterized yet: [join $wait {; }]" }
puts [join $ok " "]
