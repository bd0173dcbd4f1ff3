# Deliberate test bug: this script makes the faulty copy for the planted case antenna_diff_invented (tests/cases/antenna_diff_invented/case says what must catch it).
# In the staged inv_1 LEF, PIN A (input) gets the line ANTENNADIFFAREA 0.200000 after its ANTENNAGATEAREA.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__inv_1 A {^\s*ANTENNAGATEAREA\s} after "    ANTENNADIFFAREA 0.200000 ;"
