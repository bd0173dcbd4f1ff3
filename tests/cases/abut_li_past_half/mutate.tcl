# Deliberate test bug (planted fault): nand2_1's pin A (li1) stretched to x 1.36 um, 0.080 um from
# its right edge (1.44 um), just under half of li.3 (0.17 um); inv_1's pin A (li1, x 0.155 um)
# stretched to x 0.085 um, half of li.3 from its left edge (allowed).  Both strips y 1.22-1.39 um.
# (.mag units: magscale 1 2, 0.005 um.)
proc stretch {f anchor add} {
    set fh [open $f]; set t [read $fh]; close $fh
    set sec "<< locali >>\n"
    if {[string first $anchor $t] < 0 || [string first $sec $t] < 0} { puts stderr "mutate: li1 '[string trim $anchor]' not found in $f"; exit 1 }
    set t [string map [list $sec "$sec$add\n"] $t]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
}
stretch plumbrow__nand2_1/plumbrow__nand2_1.mag "rect 225 244 257 278\n" "rect 257 244 272 278"
stretch plumbrow__inv_1/plumbrow__inv_1.mag "rect 31 244 55 278\n" "rect 17 244 31 278"
