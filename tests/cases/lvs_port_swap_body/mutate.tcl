# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_swap_body (tests/cases/lvs_port_swap_body/case says what must catch it).
# Swap ports VNB and VPB on the .subckt line of the schematic netlist of dice_1.
set cell plumbrow__dice_1; set a VNB; set b VPB
set f $cell/$cell.spice
set fh [open $f]; set t [read $fh]; close $fh
set re "(?n)^(\\.subckt [list $cell] .*)$"
if {![regexp $re $t -> line]} { puts stderr "$f: no .subckt $cell"; exit 1 }
set toks [split $line " "]
set i [lsearch -exact $toks $a]; set j [lsearch -exact $toks $b]
if {$i < 2 || $j < 2} { puts stderr "$f: .subckt $cell has no port $a or $b"; exit 1 }
lset toks $i $b; lset toks $j $a
set t [string map [list $line [join $toks " "]] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
