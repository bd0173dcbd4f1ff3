# Deliberate test bug (planted fault for tests/cases/swing_corner_skipped): a copy of sim/swing.tcl
# that never runs the last planned corner (its session is never started, its checks never judged).
#   tclsh tests/cases/swing_corner_skipped/plant.tcl sim/swing.tcl OUT.tcl    (from the repo root)
source tests/script_patch.tcl
patch_open [lindex $argv 0] [lindex $argv 1]
patch {set todo [expr {[llength $checks] ? $run_corners : {}}]} \
{# deliberate test bug: the last corner is dropped from the runs
set todo [lrange [expr {[llength $checks] ? $run_corners : {}}] 0 end-1]}
patch_save
