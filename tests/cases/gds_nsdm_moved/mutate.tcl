# Deliberate test bug (planted fault): the first nsdm (93/44) box of plumbrow__inv_1, in (bottom,
# left) order, is moved up by 0.005 um in the cell's GDS alone: the implant edge leaves the
# template's nsdm_y by one grid step.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__inv_1 -rd op=move -rd layer=93/44 -rd dx=0 -rd dy=0.005 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
