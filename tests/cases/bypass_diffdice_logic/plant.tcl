# Deliberate test bug (planted fault of the no-logic transfer of sim/swing.tcl): a copy of the bench
# whose link between the source and the destination diffdice_1 holds logic in one data path: path
# 2's line is computed from path 1's output by an inverter (D2 = !Q1) instead of carrying Q2, its
# own node's value, which is what logic does to the transmitted pattern.  Undisturbed, !Q1 equals
# Q2 (X2 = !X1 in both stored states); in an induced state where X1 and X2 are equal it does not.
#   tclsh tests/cases/bypass_diffdice_logic/plant.tcl sim/swing.tcl OUT.tcl    (from the repo root)
source tests/script_patch.tcl
patch_open [lindex $argv 0] [lindex $argv 1]
patch {        append t "Xa$i q$i m$i vgnd vpwr drvinv\n"} \
{        # deliberate test bug: path 2's line is !Q1 (an inverter fed by path 1), not Q2
        append t [expr {$i == 2 ? "Xl2 q1 l2 vgnd vpwr drvinv\nXa2 l2 m2 vgnd vpwr drvinv\n" : "Xa$i q$i m$i vgnd vpwr drvinv\n"}]}
patch_save
