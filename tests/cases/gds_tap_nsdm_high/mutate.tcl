# Deliberate test bug (planted fault): the tap cell's lowest nsdm box (93/44: the n+ implant band below its p+ substrate tap, whose psdm starts tap_implant_margin 0.13 um below the tap diffusion, at 0.19) has its top edge one grid step (0.005 um) higher, at 0.195, over the tap's psdm.
set here [file dirname [file normalize [info script]]]
set f plumbrow__tap_1/plumbrow__tap_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__tap_1 -rd op=edge -rd layer=93/44 -rd side=top -rd d=0.005 -rd nth=0 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
