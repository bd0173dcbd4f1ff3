# Deliberate test change, the passing counterpart of bypass_diffdice_logic: a copy of sim/swing.tcl
# whose link has two more inverters in data path 2, fed by path 2's own output Q2: gates in the
# path that leave every line carrying its own node's value (more buffering, no logic).
#   tclsh tests/cases/bypass_diffdice_buffered/plant.tcl sim/swing.tcl OUT.tcl    (from the repo root)
source tests/script_patch.tcl
patch_open [lindex $argv 0] [lindex $argv 1]
patch {        append t "Xa$i q$i m$i vgnd vpwr drvinv\n"} \
{        # deliberate test change: path 2 through two more inverters from its own Q2
        append t [expr {$i == 2 ? "Xe2 q2 e2 vgnd vpwr drvinv\nXf2 e2 f2 vgnd vpwr drvinv\nXa2 f2 m2 vgnd vpwr drvinv\n" : "Xa$i q$i m$i vgnd vpwr drvinv\n"}]}
patch_save
