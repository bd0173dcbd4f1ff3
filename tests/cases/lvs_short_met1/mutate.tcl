# Deliberate test bug: this script makes the faulty copy for the planted case lvs_short_met1 (tests/cases/lvs_short_met1/case says what must catch it).
# Bridge inv_1's input A and output Y on met1: an mcon on each pin's li1 (at y 1.24-1.41) and a
# met1 bar across both, as a misplaced route would.  Only the .mag changes.
set f plumbrow__inv_1/plumbrow__inv_1.mag
set fh [open $f]; set t [read $fh]; close $fh
# Magic units of 0.005 um: A's li1 pad spans x 31-89, y 228-294; Y's li1 column x 123-157
set add "<< viali >>\nrect 43 248 77 282\nrect 123 248 157 282\n<< metal1 >>\nrect 37 242 163 288\n<< labels >>"
if {[string first "\n<< labels >>" $t] < 0} { puts stderr "$f: no labels section"; exit 1 }
set t [string map [list "\n<< labels >>" "\n$add"] $t]
set fh [open $f w]; puts -nonewline $fh $t; close $fh
