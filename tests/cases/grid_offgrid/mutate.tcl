# Deliberate test bug: this script makes the faulty copy for the planted case grid_offgrid (tests/cases/grid_offgrid/case says what must catch it).
set f plumbrow__inv_1/plumbrow__inv_1.mag
if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set out {}; set section ""; set moved 0
foreach line $lines {
    set w [regexp -all -inline {\S+} $line]
    if {[regexp {^<< (\S+) >>} $line -> section]} { lappend out $line; continue }
    switch -- [lindex $w 0] {
        magscale { set line "magscale 1 4" }
        rect {
            set c [lmap v [lrange $w 1 4] {expr {2*$v}}]
            if {$section eq "metal1" && !$moved} { lset c 0 [expr {[lindex $c 0]+1}]; set moved 1 }
            set line "rect [join $c]"
        }
        rlabel - flabel {
            set i [expr {[lindex $w 2] eq "s" ? 3 : 2}]
            set c [lmap v [lrange $w $i [expr {$i+3}]] {expr {2*$v}}]
            set line [join [concat [lrange $w 0 [expr {$i-1}]] $c [lrange $w [expr {$i+4}] end]]]
        }
        string {
            if {[lindex $w 1] eq "FIXED_BBOX"} { set line "string FIXED_BBOX [join [lmap v [lrange $w 2 5] {expr {2*$v}}]]" }
        }
        use - transform { puts stderr "mutate: subcells not handled"; exit 1 }
    }
    lappend out $line
}
if {!$moved} { puts stderr "mutate: no metal1 rect"; exit 1 }
set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
