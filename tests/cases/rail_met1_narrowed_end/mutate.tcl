# Deliberate test bug (planted fault): the bottom strip of nand2_2's met1 VGND rail
# (y -0.24..-0.085, .mag units of 0.005 um) starts one unit higher over x 0..0.48,
# so the rail is 0.475 um wide at its left end and 0.48 um elsewhere.
set f plumbrow__nand2_2/plumbrow__nand2_2.mag
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp {magscale 1 2\n} $t]} { puts stderr "mutate: $f is not at magscale 1 2"; exit 1 }
set old "<< metal1 >>\n"
set i [string first $old $t]
set j [string first "\nrect 0 -48 480 -17\n" $t $i]
set k [string first "\n<< " $t [expr {$i + 1}]]
if {$i < 0 || $j < 0 || $j > $k} { puts stderr "mutate: met1 rail strip 'rect 0 -48 480 -17' not found in $f"; exit 1 }
set t [string replace $t $j [expr {$j + [string length "\nrect 0 -48 480 -17\n"] - 1}] "\nrect 0 -47 96 -17\nrect 96 -48 480 -17\n"]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
