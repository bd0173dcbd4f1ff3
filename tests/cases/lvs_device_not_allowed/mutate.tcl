# Deliberate test bug: this script makes the faulty copy for the planted case lvs_device_not_allowed (tests/cases/lvs_device_not_allowed/case says what must catch it).
# Turn the pfet XM2 of the schematic netlist into an hvt pfet.
set f plumbrow__inv_1/plumbrow__inv_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub -line {^(XM2 .*sky130_fd_pr__pfet_01v8) } $t {\1_hvt } t]} { puts stderr "$f: no pfet XM2"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
