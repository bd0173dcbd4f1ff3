# Deliberate test bug: this script makes the faulty copy for the planted case tapless_own_tap (tests/cases/tapless_own_tap/case says what must catch it).
# The staged fill_2 gets a p+ substrate tap of its own at its left end, tied to VGND: the lower
# half of plumbrow__tap_1 as that cell draws it (psubdiff ring, psubdiffcont, li1 down to the rail).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::replace plumbrow__fill_2 mag "<< locali >>\n" "<< psubdiff >>
rect 27 122 69 146
rect 27 88 31 122
rect 65 88 69 122
rect 27 64 69 88
<< psubdiffcont >>
rect 31 88 65 122
<< locali >>
rect 31 122 65 138
rect 31 17 65 88
"
