# A small Liberty reader (char/check.tcl, meas/vs_hs.tcl): group texts by brace matching,
# numbers of a list, bilinear table interpolation as STA does.  char::die and ::libfile
# (named on unbalanced braces) come from the caller.
# the text of a group by brace matching
proc group_body {text start} {
    set i [string first "\{" $text $start]
    set depth 0
    set n [string length $text]
    for {set j $i} {$j < $n} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} { return [string range $text [expr {$i + 1}] [expr {$j - 1}]] } }
    }
    char::die "$::libfile: unbalanced braces"
}
# list of {name body} of the groups 'kind (...)' directly in text
proc groups {text kind} {
    set out {}
    set pos 0
    while {[regexp -indices -start $pos "\\m$kind\\s*\\((\[^)\]*)\\)\\s*\\x7b" $text m name]} {
        set nm [string trim [string range $text {*}$name] "\" "]
        set body [group_body $text [lindex $m 0]]
        lappend out [list $nm $body]
        set pos [expr {[lindex $m 0] + [string length $body] + 2}]
    }
    return $out
}
proc nums {s} { return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s] }
# table value at (x, y): bilinear in the cell of the grid holding it, extrapolated linearly outside
proc bilinear {x y xs ys rows} {
    set i 0
    while {$i < [llength $xs] - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    set j 0
    while {$j < [llength $ys] - 2 && $y > [lindex $ys [expr {$j + 1}]]} { incr j }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
    set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j+1}]]
    set v00 [lindex $rows $i $j]; set v01 [lindex $rows $i [expr {$j+1}]]
    set v10 [lindex $rows [expr {$i+1}] $j]; set v11 [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    set u [expr {($x - $x0) / ($x1 - $x0)}]; set w [expr {($y - $y0) / ($y1 - $y0)}]
    return [expr {(1-$u)*(1-$w)*$v00 + (1-$u)*$w*$v01 + $u*(1-$w)*$v10 + $u*$w*$v11}]
}
