# Deliberate test bug: nand2_1's schematic loses the ipin symbol of its input B (the wires named B stay), for the planted case ports_sch_missing.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::replace plumbrow__nand2_1 sch "C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=B}\n" ""
