# Deliberate test bug (planted fault): the first mcon (67/44) box of plumbrow__inv_2, in (bottom,
# left) order, is moved by 0.005 um in x in the cell's GDS alone.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_2/plumbrow__inv_2.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__inv_2 -rd op=move -rd layer=67/44 -rd dx=0.005 -rd dy=0 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
