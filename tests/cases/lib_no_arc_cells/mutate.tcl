# Deliberate test bug: this script makes the reduced Liberty copy for the planted case lib_no_arc_cells (tests/cases/lib_no_arc_cells/case says what must catch it).
# Planted fault for char/check.tcl (sta, resim): a copy of the Liberty holding only plumbrow__tiehi_1 and plumbrow__fill_1, cells without a delay arc, so nothing is there to path-check or re-simulate.
#   tclsh tests/cases/lib_no_arc_cells/mutate.tcl IN.lib OUT.lib
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: mutate.tcl IN.lib OUT.lib"; exit 2 }
if {![file readable $in]} { puts stderr "mutate.tcl: $in: Liberty not found"; exit 2 }
set fh [open $in]; set L [split [read $fh] \n]; close $fh
# cell groups begin at "    cell (" and end at the next line "    }" (the generator's indentation)
set keep {plumbrow__tiehi_1 plumbrow__fill_1}
set O {}; set in_cell 0; set drop 0; set kept {}
foreach l $L {
    if {[regexp {^    cell \("([^"]+)"\) \{$} $l -> c]} { set in_cell 1; set drop [expr {$c ni $keep}]; if {!$drop} { lappend kept $c } }
    if {!($in_cell && $drop)} { lappend O $l }
    if {$in_cell && $l eq "    \}"} { set in_cell 0 }
}
if {[lsort $kept] ne [lsort $keep]} { puts stderr "mutate.tcl: $in: found [lsort $kept], not [lsort $keep]"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [join $O \n]; close $fh
