# Deliberate test bug (planted fault): the GDS label A of plumbrow__nand2_1 is moved to where its
# label B is, in the cell's GDS alone.
set here [file dirname [file normalize [info script]]]
set f plumbrow__nand2_1/plumbrow__nand2_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__nand2_1 -rd op=label -rd text=A -rd to=B 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
