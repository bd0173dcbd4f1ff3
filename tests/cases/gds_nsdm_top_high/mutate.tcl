# Deliberate test bug (planted fault): nand2_1's nsdm band (93/44) has its top edge, at mid-row, one grid step (0.005 um) above the template's nsdm_y, at 1.665 for 1.66 (over the psdm band).
set here [file dirname [file normalize [info script]]]
set f plumbrow__nand2_1/plumbrow__nand2_1.gds
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set out [exec klayout -b -r $here/../gds_licon_deleted/gds_edit.py -rd gds=$f -rd cell=plumbrow__nand2_1 -rd op=edge -rd layer=93/44 -rd side=top -rd d=0.005 -rd nth=0 2>@1]
if {![string match "*EDIT_DONE*" $out]} { puts stderr "mutate: $out"; exit 1 }
