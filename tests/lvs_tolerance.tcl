# Shared by the tests/cases/lvs_tol_* cases (their mutate.tcl sets the variables below and sources
# this file, inside the staged library folder): move one device's W or L of a schematic netlist
# just past, or just inside, the tolerance that the PDK's netgen setup gives that device.
#   cell dev prop (W or L) side (above or below) where (past or inside)
# The tolerance is read from the setup file the template names (netgen_setup), at run time, so the
# cases follow the setup.  netgen compares a property of both netlists as 2|a-b|/(a+b) against
# its tolerance (its report prints that as delta): the values are the nearest on a 0.0001 um grid
# on each side of the limit.
set repo [file dirname [file dirname [file normalize [info script]]]]
proc fail {msg} { puts stderr "lvs_tolerance: $msg"; exit 1 }
namespace eval ::tpl [list source [file join $repo template plumbrow_hs.tcl]]
set setup [subst -nocommands -nobackslashes [regsub -all {\$([A-Z_]+)} $::tpl::netgen_setup {$::env(\1)}]]
set f $cell/$cell.spice
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp -line "^[list $dev] \\S+ \\S+ \\S+ \\S+ (\\S+) .*$" $t line model]} { fail "$f: no device $dev" }
if {![regexp "(?:^| )[list $prop]=(\[0-9.\]+)" $line -> base]} { fail "$f: $dev has no $prop" }

# the tolerance of model's property: the setup's `property "-circuit2 $dev" tolerance {w T} {l T}`
# inside a `foreach dev $devices` loop, for the devices the lines before it appended
set fh [open $setup]; set st [read $fh]; close $fh
set devices {}; set tol ""
foreach l [split $st \n] {
    if {[regexp {^\s*set devices \{\}} $l]} { set devices {} }
    if {[regexp {^\s*lappend devices (\S+)} $l -> d]} { lappend devices $d }
    if {$model in $devices && [regexp {property "-circuit2 \$dev" tolerance (.*)$} $l -> spec]} {
        foreach pair $spec { if {[string equal -nocase [lindex $pair 0] $prop]} { set tol [lindex $pair 1] } }
    }
}
if {$tol eq "" || ![string is double -strict $tol]} { fail "$setup: no tolerance of $prop for $model" }

# the limit: 2|x-base|/(x+base) = tol
set up [expr {$side eq "above"}]
set lim [expr {$up ? $base * (1 + $tol/2.0) / (1 - $tol/2.0) : $base * (1 - $tol/2.0) / (1 + $tol/2.0)}]
set step 0.0001
set lo [expr {floor($lim / $step + 1e-9) * $step}]; set hi [expr {ceil($lim / $step - 1e-9) * $step}]
if {abs($lo - $lim) < 1e-12} { set lo [expr {$lo - $step}] }
if {abs($hi - $lim) < 1e-12} { set hi [expr {$hi + $step}] }
set x [expr {($up == ($where eq "past")) ? $hi : $lo}]
set x [format %.4f $x]
set delta [expr {2.0 * abs($x - $base) / ($x + $base)}]
if {($where eq "past") != ($delta > $tol)} { fail "$x is not $where the tolerance $tol of $base (delta $delta)" }
set new [regsub "((?:^| )[list $prop]=)[string map {. \\.} $base](?= |$)" $line "\\1$x"]
set t [string map [list $line $new] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
puts "$dev $prop $base -> $x (tolerance $tol of $setup, delta [format %.4f [expr {100*$delta}]] %)"
