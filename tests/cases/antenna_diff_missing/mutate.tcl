# Deliberate test bug: this script makes the faulty copy for the planted case antenna_diff_missing (tests/cases/antenna_diff_missing/case says what must catch it).
# In the staged inv_1 LEF, the ANTENNADIFFAREA line of PIN Y (output) is deleted.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__inv_1 Y {^\s*ANTENNADIFFAREA\s} delete
