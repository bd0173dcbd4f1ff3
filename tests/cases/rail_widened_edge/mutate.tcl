# Deliberate test bug (planted fault): a met1 rect x 1.34..1.44 (the right cell edge),
# y 0.24..0.245 on top of nor2_1's met1 VGND rail (.mag units of 0.005 um).
# replace one whole line `old` inside the .mag section `sec` by the lines `new`; exit 1 if absent
proc replace_in_section {f sec old new} {
    if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    if {[lsearch -exact $lines "magscale 1 2"] < 0} { puts stderr "mutate: $f is not at magscale 1 2"; exit 1 }
    set out {}; set cur ""; set done 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> cur]} { lappend out $line; continue }
        if {!$done && $cur eq $sec && $line eq $old} { lappend out {*}$new; set done 1; continue }
        lappend out $line
    }
    if {!$done} { puts stderr "mutate: '$old' not found in << $sec >> of $f"; exit 1 }
    set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
}
replace_in_section plumbrow__nor2_1/plumbrow__nor2_1.mag metal1 "rect 0 17 288 48" [list "rect 0 17 288 48" "rect 268 48 288 49"]
