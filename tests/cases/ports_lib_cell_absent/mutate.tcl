# Deliberate test bug: a copy of a Liberty file (argument 1, written to argument 2) without the cell group of plumbrow__inv_1, for the planted case ports_lib_cell_absent.
lassign $argv src dst
set fh [open $src]; set t [read $fh]; close $fh
set c [string first {    cell ("plumbrow__inv_1") } $t]
if {$c < 0} { puts stderr "mutate: $src: no cell plumbrow__inv_1"; exit 1 }
# the group's end: its braces matched
set depth 0
for {set i [string first "\{" $t $c]} {$i < [string length $t]} {incr i} {
    set ch [string index $t $i]
    if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
}
if {$depth} { puts stderr "mutate: $src: cell plumbrow__inv_1 not closed"; exit 1 }
set t [string replace $t $c [expr {$i + 1}] ""]
set fh [open $dst w]; puts -nonewline $fh $t; close $fh
