# Deliberate test bug (planted fault): buf_1's nwell (64/20) in its GDS has its top edge one grid step (0.005 um) below the template's nwell_y, at 3.515 for 3.52.
set here [file dirname [file normalize [info script]]]
set f plumbrow__buf_1/plumbrow__buf_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__buf_1 -rd op=edge -rd layer=64/20 -rd side=top -rd d=-0.005 -rd nth=0 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
