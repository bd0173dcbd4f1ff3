# Deliberate test bug (planted fault): the VPWR port label of tap_1 and its port line removed.
source [file join [file dirname [file normalize [info script]]] .. .. mag_edit.tcl]
replace_in_section plumbrow__tap_1/plumbrow__tap_1.mag labels "rlabel metal1 0 618 96 714 0 VPWR" {}
replace_in_section plumbrow__tap_1/plumbrow__tap_1.mag labels "port 2 nsew power bidirectional" {}
