# Deliberate test bug (planted fault): the cell in inv_1's GDS is renamed plumbrow__inv_1_other.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__inv_1 -rd op=rename -rd to=plumbrow__inv_1_other 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
