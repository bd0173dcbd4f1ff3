# Deliberate test bug (planted fault of the swing gate, sim/swing.tcl): a copy of dice_1's R+C
# netlist whose four nMOS pass devices (gate GATE, between the storage nodes and the write lines
# DP, DN) are narrowed from W 0.74 um to the W given, so the write is slower and the swing at the
# storage nodes when the enable falls is smaller.  The library cell is not changed.
# swing_pass_narrow_past runs it at W 0.57 um (past the minimum swing at ss), swing_pass_narrow_inside
# at W 0.60 um (a change of the same kind that stays inside the minimum).
#   tclsh tests/cases/swing_pass_narrow_past/plant.tcl W OUTDIR    (from the repo root)
# Extracts build/lib/plumbrow__dice_1/plumbrow__dice_1.mag as sim/swing.tcl does (flow/pex.tcl) into
# OUTDIR/pex and writes OUTDIR/plumbrow__dice_1.spice; exit 2 naming the file when the layout is
# missing, the extraction fails or the netlist does not hold exactly four such devices.
lassign $argv w out
set cell plumbrow__dice_1
if {![string is double -strict $w] || $out eq ""} { puts stderr "usage: plant.tcl W OUTDIR"; exit 2 }
set mag build/lib/$cell/$cell.mag
if {![file readable $mag]} { puts stderr "plant.tcl: $mag: not found (run make lib)"; exit 2 }
source flow/pex.tcl
if {[catch {pex::run [list [list $cell $mag]] [file join $out pex]} r] || [dict get $r $cell] ne ""} {
    puts stderr "plant.tcl: $mag: extraction failed: $r"; exit 2
}
set f [file join $out pex ${cell}_pex.spice]
set fh [open $f]; set t [read $fh]; close $fh
set n 0; set lines {}
foreach line [split $t \n] {
    # X<n> drain gate source body model ... w=0.74 l=0.15: an nfet whose gate is the GATE net
    if {[regexp {^X\S+ \S+ GATE(\.\S+)? \S+ \S+ sky130_fd_pr__nfet_01v8 } $line] && [regsub { w=0\.74 } $line " w=$w " line]} { incr n }
    lappend lines $line
}
if {$n != 4} { puts stderr "plant.tcl: $f: $n nMOS pass devices of W 0.74 gated by GATE, wanted 4"; exit 2 }
set fh [open [file join $out $cell.spice] w]; puts -nonewline $fh [join $lines \n]; close $fh
puts "plant: $cell pass devices W 0.74 -> $w um (4 devices) in [file join $out $cell.spice]"
