# Deliberate test bug (planted fault): the tap cell's nwell top edge 0.010 um lower (y 3.51 instead of the template's 3.52) in the staged copy of its layout.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__tap_1/plumbrow__tap_1.mag nwell {rect -38 332 134 704} {{rect -38 332 134 702}}
