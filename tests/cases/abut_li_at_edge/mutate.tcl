# Deliberate test bug (planted fault): nand2_1's input pin A (li1, x 1.125-1.285 um) gets an li1
# strip x 1.285-1.44, y 1.22-1.39 um, out to the cell's right edge (1.44 um).
# (.mag units: magscale 1 2, 0.005 um.)
set f plumbrow__nand2_1/plumbrow__nand2_1.mag
set fh [open $f]; set t [read $fh]; close $fh
set pin "<< locali >>\n"
if {[string first "rect 225 244 257 278\n" $t] < 0 || [string first $pin $t] < 0} { puts stderr "mutate: pin A li1 (rect 225 244 257 278) not found in $f"; exit 1 }
set t [string map [list $pin "${pin}rect 257 244 288 278\n"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
