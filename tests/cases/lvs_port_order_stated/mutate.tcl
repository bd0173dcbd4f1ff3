# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_order_stated (tests/cases/lvs_port_order_stated/case says what must catch it).
# Put inv_1's output Y first and its input A last, in the schematic netlist and in the layout alike.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::subckt_swap plumbrow__inv_1 A Y
mut::mag_port_index plumbrow__inv_1 {Y 1 A 6}
