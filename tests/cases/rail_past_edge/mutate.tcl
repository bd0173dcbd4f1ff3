# Deliberate test bug (planted fault): the first li1 strip of inv_2's VGND rail starts at
# x -0.005 instead of the left cell edge x 0 (.mag units of 0.005 um).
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
replace_in_section plumbrow__inv_2/plumbrow__inv_2.mag locali "rect 0 -17 31 17" [list "rect -1 -17 31 17"]
