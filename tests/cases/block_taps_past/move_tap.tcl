# Deliberate test bug: this OpenROAD script makes the faulty copy for the planted case block_taps_past (tests/cases/block_taps_past/case says what must catch it).
# It reads the routed block (TAPS_IN), moves the second tap of the one-row row ROW_0 one site to
# the right, so that it lies one site farther from the first tap than the template's pitch, and
# writes the copy (TAPS_OUT).  Nothing else changes: the GDS, which DRC and LVS read, is the
# routed block's.
read_db $::env(TAPS_IN)
set block [ord::get_db_block]
set row ""
foreach r [$block getRows] { if {[$r getName] eq "ROW_0"} { set row $r } }
if {$row eq ""} { puts "move_tap: no row ROW_0"; exit 1 }
lassign [$row getOrigin] x0 y0
set sw [[$row getSite] getWidth]
set taps {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "plumbrow__tap_1"} continue
    lassign [$inst getLocation] x y
    if {$y == $y0} { lappend taps [list $x $inst] }
}
set taps [lsort -integer -index 0 $taps]
if {[llength $taps] < 3} { puts "move_tap: ROW_0 holds [llength $taps] taps (3 or more wanted)"; exit 1 }
lassign [lindex $taps 1] x inst
$inst setPlacementStatus PLACED
$inst setLocation [expr {$x + $sw}] $y0
$inst setPlacementStatus LOCKED
puts "move_tap: [$inst getName] moved from x [expr {$x / 1000.0}] to [expr {($x + $sw) / 1000.0}] um, [expr {($x + $sw - [lindex $taps 0 0]) / $sw}] sites from the first tap of ROW_0"
write_db $::env(TAPS_OUT)
puts MOVE_TAP_DONE
