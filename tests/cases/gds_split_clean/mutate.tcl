# Deliberate test bug (planted, harmless by design): the first met1 (68/20) box of plumbrow__inv_1,
# in (bottom, left) order, is replaced in its GDS by two abutting halves covering the same area;
# the geometry is unchanged, so (d) must pass.
set here [file dirname [file normalize [info script]]]
set f plumbrow__inv_1/plumbrow__inv_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__inv_1 -rd op=split -rd layer=68/20 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
