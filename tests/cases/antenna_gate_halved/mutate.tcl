# Deliberate test bug: this script makes the faulty copy for the planted case antenna_gate_halved (tests/cases/antenna_gate_halved/case says what must catch it).
# In the staged nand2_1 LEF, PIN A's ANTENNAGATEAREA is halved: 0.261000 -> 0.130500.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__nand2_1 A {^\s*ANTENNAGATEAREA\s+0\.261000\s} map {0.261000 0.130500}
