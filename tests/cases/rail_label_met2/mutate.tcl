# Deliberate test bug (planted change, a legal one): tap_1's met1 VPWR label is replaced by a
# met2 pad (x 0.135..0.345, y 3.225..3.435) with a via1 (x 0.165..0.315, y 3.255..3.405) down to
# the met1 VPWR rail, and the VPWR label on that met2 pad (.mag units of 0.005 um).
set f plumbrow__tap_1/plumbrow__tap_1.mag
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
set old "<< labels >>\nrlabel metal1 0 -48 96 48 0 VGND\nport 1 nsew ground bidirectional\nrlabel metal1 0 618 96 714 0 VPWR\n"
if {![regexp {magscale 1 2\n} $t] || [string first $old $t] < 0} { puts stderr "mutate: magscale 1 2 or the VGND/VPWR rail labels not found in $f"; exit 1 }
if {[regexp {<< (via1|metal2) >>} $t]} { puts stderr "mutate: $f already has via1/metal2"; exit 1 }
set new "<< via1 >>\nrect 33 651 63 681\n<< metal2 >>\nrect 27 645 69 687\n<< labels >>\nrlabel metal1 0 -48 96 48 0 VGND\nport 1 nsew ground bidirectional\nrlabel metal2 27 645 69 687 0 VPWR\n"
set fh [open $f w]; puts -nonewline $fh [string map [list $old $new] $t]; close $fh
