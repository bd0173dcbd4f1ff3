# Deliberate test bug: this script makes the faulty copy for the planted case antenna_gate_past (tests/cases/antenna_gate_past/case says what must catch it).
# nand2_1's PIN A ANTENNAGATEAREA becomes 0.2610004 and PIN B's 0.2609996: 4e-7 um2 off, just past antenna_tolerance.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::lef_pin plumbrow__nand2_1 A {^\s*ANTENNAGATEAREA\s+0\.261000\s} map {0.261000 0.2610004}
mut::lef_pin plumbrow__nand2_1 B {^\s*ANTENNAGATEAREA\s+0\.261000\s} map {0.261000 0.2609996}
