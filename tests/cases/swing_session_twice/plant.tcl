# Deliberate test bug (planted fault for tests/cases/swing_session_twice): a copy of sim/swing.tcl
# that starts (and quits) one ngspice session more for every corner before the one that simulates it.
#   tclsh tests/cases/swing_session_twice/plant.tcl sim/swing.tcl OUT.tcl    (from the repo root)
source tests/script_patch.tcl
patch_open [lindex $argv 0] [lindex $argv 1]
patch {        set sp($corner) [spice_open $corner]} \
{        # deliberate test bug: a second ngspice session for the corner
        spice_close [spice_open $corner]
        set sp($corner) [spice_open $corner]}
patch_save
