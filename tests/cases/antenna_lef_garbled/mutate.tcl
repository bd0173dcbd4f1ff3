# Deliberate test bug: this script makes the faulty copy for the planted case antenna_lef_garbled (tests/cases/antenna_lef_garbled/case says what must catch it).
# In the staged inv_1 LEF, PIN A's ANTENNAGATEAREA is written with a decimal comma: 0.261000 -> 0,261000.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__inv_1 A {^\s*ANTENNAGATEAREA\s+0\.261000\s} map {0.261000 0,261000}
