# Deliberate test bug (planted fault): the first licon1 (66/44) box of plumbrow__nand2_1, in (bottom,
# left) order, is deleted from the cell's GDS alone.
set here [file dirname [file normalize [info script]]]
set f plumbrow__nand2_1/plumbrow__nand2_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/gds_edit.py -rd gds=$f -rd cell=plumbrow__nand2_1 -rd op=delete -rd layer=66/44 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
