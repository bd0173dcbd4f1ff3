# Deliberate test bug (planted fault): nor2_1's nwell bottom edge one grid step (0.005 um) below the template's nwell_y (1.655 for 1.66) in the staged copy of its layout.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__nor2_1/plumbrow__nor2_1.mag nwell {rect -38 332 326 704} {{rect -38 331 326 704}}
