# Deliberate test bug (planted fault): the first li1 strip of inv_2's VGND rail starts at
# x -0.005 instead of the left cell edge x 0 (.mag units of 0.005 um).
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__inv_2/plumbrow__inv_2.mag locali "rect 0 -17 31 17" [list "rect -1 -17 31 17"]
