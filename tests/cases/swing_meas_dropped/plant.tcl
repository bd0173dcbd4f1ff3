# Deliberate test bug (planted fault for tests/cases/swing_meas_dropped): a copy of sim/swing.tcl
# whose deck never measures storage node X3 when the enable falls, so ngspice gives no such value.
#   tclsh tests/cases/swing_meas_dropped/plant.tcl sim/swing.tcl OUT.tcl    (from the repo root)
source tests/script_patch.tcl
patch_open [lindex $argv 0] [lindex $argv 1]
patch {            append deck ".meas tran ${k}_sw_$nd find v(${k}_$nd) when v(${k}_GATE)=$hi fall=2\n"} \
{            # deliberate test bug: X3 is not measured at the enable fall
            if {$nd ne "X3"} { append deck ".meas tran ${k}_sw_$nd find v(${k}_$nd) when v(${k}_GATE)=$hi fall=2\n" }}
patch_save
