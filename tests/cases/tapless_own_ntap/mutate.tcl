# Deliberate test bug: this script makes the faulty copy for the planted case tapless_own_ntap (tests/cases/tapless_own_ntap/case says what must catch it).
# The staged fill_2 gets an n+ well tap of its own at its left end, tied to VPWR: the upper half
# of plumbrow__tap_1 as that cell draws it (nsubdiff ring, nsubdiffcont, li1 up to the rail).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::replace plumbrow__fill_2 mag "<< locali >>\n" "<< nsubdiff >>
rect 27 578 69 602
rect 27 544 31 578
rect 65 544 69 578
rect 27 520 69 544
<< nsubdiffcont >>
rect 31 544 65 578
<< locali >>
rect 31 578 65 649
rect 31 528 65 544
"
