# Deliberate test bug: this script makes the faulty copy for the planted case lvs_port_swap_nand2 (tests/cases/lvs_port_swap_nand2/case says what must catch it).
# Swap ports A and B on the .subckt line of the schematic netlist of nand2_1.
set cell plumbrow__nand2_1; set a A; set b B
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
