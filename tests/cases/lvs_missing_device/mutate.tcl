# Deliberate test bug: this script makes the faulty copy for the planted case lvs_missing_device (tests/cases/lvs_missing_device/case says what must catch it).
# Delete the nfet XM1 from the schematic netlist (the .spice xschem wrote from the .sch).
set f plumbrow__inv_1/plumbrow__inv_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub -line {^XM1 .*nfet_01v8.*\n} $t {} t]} { puts stderr "$f: no nfet XM1 to delete"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
