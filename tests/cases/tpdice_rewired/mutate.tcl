# Deliberate test bug: this script makes the faulty copy for the planted case tpdice_rewired (tests/cases/tpdice_rewired/case says what must catch it).
# Netlist the rewired schematic copy (staged over the real one) into the staged .spice, which
# is what the kit compares the layout with.  Runs in the staged library folder.
set cell plumbrow__tpdice_1
set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file delete $cell/$cell.spice
catch {exec xschem -n -s -q -x --rcfile $rc --tcl "set lvs_netlist 1; set top_subckt 1" \
    -o [file normalize $cell] -N $cell.spice [file normalize $cell/$cell.sch] 2>@1}
if {![file readable $cell/$cell.spice]} { puts stderr "mutate: xschem wrote no netlist"; exit 1 }
set fh [open $cell/$cell.spice]; set t [read $fh]; close $fh
# the rewired gate must be in the netlist, else this case would test nothing
if {![regexp -line {^XM2 n0 n3 VGND VNB } $t] || [string match "*IS MISSING*" $t]} { puts stderr "mutate: rewired M2 not in the netlist"; exit 1 }
