# Deliberate test bug (planted fault): the last li1 strip of fill_1's VPWR rail
# (x 0.325..0.48, .mag units of 0.005 um) ends one unit before the right cell edge x 0.48.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__fill_1/plumbrow__fill_1.mag locali "rect 65 649 96 683" [list "rect 65 649 95 683"]
