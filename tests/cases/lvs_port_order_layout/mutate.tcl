# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_order_layout (tests/cases/lvs_port_order_layout/case says what must catch it).
# Renumber the ports A and B of the nand2_1 layout: B first.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::mag_port_index plumbrow__nand2_1 {B 1 A 2}
