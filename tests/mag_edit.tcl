# Test helper for mutate.tcl scripts (sourced, never run alone): edits a staged copy of a .mag.
# replace_in_section f sec old new: replace the one whole line `old` inside the .mag section
# `sec` (<< sec >>) by the lines `new`; exit 1 with a message when the file or line is absent,
# so a mutate.tcl whose target moved fails loudly instead of planting nothing.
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
