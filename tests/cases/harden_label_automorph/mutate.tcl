# Deliberate test bug (planted change, must pass): the staged dice_1 is made symmetric, then its
# storage-node labels are swapped by that symmetry.
#  - Symmetric: the output inverter (M19/M20, the last device column) is cut off the core: the
#    rightmost poly contact of the layout (its gate contact) is deleted, and in the schematic
#    netlist its gate becomes the open net qg.  What is left (DICE core and write devices) maps
#    onto itself under X0<->X2 with X1<->X3, so netgen must settle that symmetry itself.
#  - Swapped: labels X0<->X2 and X1<->X3, exactly that mapping: the layout is still a correct
#    match under these names, and the pairs X0-X2, X1-X3 map onto themselves.
set swaps {X0 X2 X1 X3}
set f plumbrow__dice_1/plumbrow__dice_1.mag
set fh [open $f]; set t [read $fh]; close $fh
# the rightmost polycont rect
set lines [split $t \n]; set type ""; set best -1; set bx ""
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {[regexp {^<< (\S+) >>} $l -> type]} continue
    if {$type eq "polycont" && [regexp {^rect (-?\d+) } $l -> x] && ($bx eq "" || $x > $bx)} { set bx $x; set best $i }
}
if {$best < 0} { puts stderr "$f: no polycont"; exit 1 }
set lines [lreplace $lines $best $best]
set t [join $lines \n]
foreach {a b} $swaps {
    set na [regsub -line "^(rlabel \\S+ -?\\d+ -?\\d+ -?\\d+ -?\\d+ \\d+) $a\$" $t "\\1 @$b@" t]
    set nb [regsub -line "^(rlabel \\S+ -?\\d+ -?\\d+ -?\\d+ -?\\d+ \\d+) $b\$" $t "\\1 $a" t]
    if {$na != 1 || $nb != 1} { puts stderr "$f: want one label $a and one $b, found $na and $nb"; exit 1 }
    set t [string map [list @$b@ $b] $t]
}
set fh [open $f w]; puts -nonewline $fh $t; close $fh
set f plumbrow__dice_1/plumbrow__dice_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {[regsub -all -line {^(XM19|XM20) Q X1 } $t {\1 Q qg } t] != 2} { puts stderr "$f: want XM19 and XM20 gated by X1 with drain Q"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
