# Deliberate test bug (planted fault): the psdm (94/20) band of inv_1's GDS, which the layout flow
# draws at the template's psdm_y, moved down by one grid step (0.005 um): both its edges leave
# the template's psdm_y.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__inv_1 -rd op=move -rd layer=94/20 -rd dx=0 -rd dy=-0.005 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
