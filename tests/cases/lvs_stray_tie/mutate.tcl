# Deliberate test bug: this script makes the faulty copy for the planted case lvs_stray_tie (tests/cases/lvs_stray_tie/case says what must catch it).
# Add a 0-ohm VNB-VGND tie to the inverter's schematic netlist.
set f plumbrow__inv_1/plumbrow__inv_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {![regsub -line {^\.ends} $t "R9 VNB VGND 0\n.ends" t]} { puts stderr "$f: no .ends"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
