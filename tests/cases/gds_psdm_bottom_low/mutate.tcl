# Deliberate test bug (planted fault): nor2_1's psdm band (94/20) has its bottom edge, at mid-row, one grid step (0.005 um) below the template's psdm_y, at 1.655 for 1.66 (over the nsdm band).
set here [file dirname [file normalize [info script]]]
set f plumbrow__nor2_1/plumbrow__nor2_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__nor2_1 -rd op=edge -rd layer=94/20 -rd side=bottom -rd d=-0.005 -rd nth=0 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
