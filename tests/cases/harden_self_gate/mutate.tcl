# Deliberate test bug (planted fault): an nfet (drain int, gate Y, source VGND) is added to the
# staged nand2_1 schematic netlist (.spice only, which is what the storage-loop search reads).
set f plumbrow__nand2_1/plumbrow__nand2_1.spice
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp -line {^XM\d+ int } $t]} { puts stderr "$f: no stack node int"; exit 1 }
set add "XM5 int Y VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1\n.ends"
if {[regsub -line {^\.ends$} $t $add t] != 1} { puts stderr "$f: no .ends line"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
