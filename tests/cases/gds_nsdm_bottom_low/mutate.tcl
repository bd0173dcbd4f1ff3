# Deliberate test bug (planted fault): inv_1's nsdm band (93/44, the first box in (bottom, left) order) has its bottom edge one grid step (0.005 um) below the template's nsdm_y, at -0.195 for -0.19.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__inv_1 -rd op=edge -rd layer=93/44 -rd side=bottom -rd d=-0.005 -rd nth=0 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
