# Procedures the cases' mutate.tcl scripts share (each sources this file after its first line,
# which says what the copy is for).  They edit a staged copy of a cell's view in the current
# folder (the case's staged library) and stop with exit 1, naming the file, when what they are
# to change is not there: a mutation that changed nothing would let a case pass on the clean cell.
namespace eval mut {}
proc mut::die {msg} { puts stderr "mutate: $msg"; exit 1 }
proc mut::text {f} {
    if {![file exists $f]} { mut::die "$f not found" }
    set fh [open $f]; set t [::read $fh]; close $fh
    return $t
}
proc mut::write {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Replace the exact text old (it must be there) by new in the view <cell>.<ext>.
proc mut::replace {cell ext old new} {
    set f $cell/$cell.$ext
    set t [mut::text $f]
    if {[string first $old $t] < 0} { mut::die "$f: no '[string trim [lindex [split $old \n] 0]]'" }
    mut::write $f [string map [list $old $new] $t]
}

# The line of LEF statement re inside PIN pin of cell's LEF, found by name (the LEF's pin order
# follows the layout's port numbering); cmd is one of map {old new ...} (string map on the line),
# delete, after <text> (a new line after it).
proc mut::lef_pin {cell pin re cmd {text ""}} {
    set f $cell/$cell.lef
    set L [split [mut::text $f] \n]
    set p [lsearch -regexp $L "^\\s*PIN [list $pin]\\s*\$"]
    if {$p < 0} { mut::die "$f: no PIN $pin" }
    set e [lsearch -start [expr {$p + 1}] -regexp $L "^\\s*END [list $pin]\\s*\$"]
    if {$e < 0} { mut::die "$f: PIN $pin has no END" }
    set i [lsearch -start $p -regexp [lrange $L 0 $e] $re]
    if {$i < 0} { mut::die "$f: PIN $pin has no line /$re/" }
    switch -- $cmd {
        map    { lset L $i [string map $text [lindex $L $i]] }
        delete { set L [lreplace $L $i $i] }
        after  { set L [linsert $L [expr {$i + 1}] $text] }
        default { mut::die "mut::lef_pin: unknown command $cmd" }
    }
    mut::write $f [join $L \n]
}
# Swap ports a and b on the .subckt line of cell's schematic netlist.
proc mut::subckt_swap {cell a b} {
    set f $cell/$cell.spice
    set t [mut::text $f]
    if {![regexp "(?n)^(\\.subckt [list $cell] .*)$" $t -> line]} { mut::die "$f: no .subckt $cell" }
    set toks [split $line " "]
    set i [lsearch -exact $toks $a]; set j [lsearch -exact $toks $b]
    if {$i < 2 || $j < 2} { mut::die "$f: .subckt $cell has no port $a or $b" }
    lset toks $i $b; lset toks $j $a
    mut::write $f [string map [list $line [join $toks " "]] $t]
}

# Set the port index of each named label of cell's layout (index: dict net -> N; a "port N ..."
# line follows its rlabel).
proc mut::mag_port_index {cell index} {
    set f $cell/$cell.mag
    set lines [split [mut::text $f] \n]
    set done {}
    for {set k 0} {$k < [llength $lines] - 1} {incr k} {
        set l [lindex $lines $k]
        if {![regexp {^rlabel \S+ (?:-?\d+ ){4}\d+ (\S+)$} $l -> net] || ![dict exists $index $net]} continue
        set n [lindex $lines $k+1]
        if {![regsub {^port \d+ } $n "port [dict get $index $net] " n]} { mut::die "$f: label $net has no port line" }
        lset lines $k+1 $n; lappend done $net
    }
    if {[llength [lsort -unique $done]] != [dict size $index]} { mut::die "$f: labels [dict keys $index] not all found (found $done)" }
    mut::write $f [join $lines \n]
}
