# Deliberate test bug (planted fault): the staged dice_1 schematic netlist is deleted.
set f plumbrow__dice_1/plumbrow__dice_1.spice
if {![file exists $f]} { puts stderr "$f: not staged"; exit 1 }
file delete $f
