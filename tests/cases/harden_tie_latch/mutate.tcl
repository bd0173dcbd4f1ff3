# Deliberate test bug (planted fault): two fets are added to the staged tiehi_1 schematic
# netlist (.spice only, which is what the storage-loop search reads), completing two
# cross-coupled inverters between HI and lo.
set f plumbrow__tiehi_1/plumbrow__tiehi_1.spice
set fh [open $f]; set t [read $fh]; close $fh
set add "XM3 lo HI VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1\nXM4 HI lo VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1\n.ends"
if {[regsub -line {^\.ends$} $t $add t] != 1} { puts stderr "$f: no .ends line"; exit 1 }
set fh [open $f w]; puts -nonewline $fh $t; close $fh
