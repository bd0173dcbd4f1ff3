# Invariant (f): storage cells say what they store, and mutually vulnerable storage nodes are
# far enough apart.
#
# 1. Declarations.  A hardened storage cell declares in its schematic the pairs of storage nodes
#    whose simultaneous upset flips it (one text line of the schematic, see docs/storage.md):
#      T {plumbrow_vulnerable_pairs=X0 X2, X1 X3} x y 0 0 0.3 0.3 {}
#    A storage cell that is not hardened (a single-node upset flips it) says so instead:
#      T {plumbrow_storage=unhardened} x y 0 0 0.3 0.3 {}
#    Which cells must declare is not left to the cell: every cell the template lists in
#    hardened_cells must declare pairs, and every cell whose schematic netlist (<cell>.spice)
#    holds a storage loop must declare pairs or unhardened.  Otherwise a storage cell that
#    declared nothing would pass unmeasured.
#
#    Storage loop: the nets of the netlist, rails and body pins (template rails, body_pins)
#    excluded, are joined into channel-connected components through transistor source/drain
#    (and through any other element, which is the cautious side: joining never removes a loop).
#    A component gates another when one of its nets is the gate of a transistor whose channel
#    is in the other.  A cycle of that graph is a storage loop, including a component gating
#    itself, except through a diode-connected transistor (gate on its own drain or source).
#    A component that only one rail can drive and that holds no pin of the cell cannot hold two
#    values, so it carries no loop: the tie cells' cross-coupled pair (HI pulled only up, lo only
#    down) is no storage.  The loop is named by its feedback nets, the nets that gate a
#    transistor inside the loop.
#
# 2. Distance.  For every declared pair the check finds the drain diffusions of both nodes in the
#    layout and measures the shortest edge-to-edge (Euclidean) distance between any diffusion of
#    one node and any diffusion of the other.  A pair closer than the template's
#    harden_min_distance can be upset by the charge of one particle: FAIL.
#    Diffusions of a node: every ndiff/pdiff/ndiffc/pdiffc tile whose extracted node name (Magic
#    `getnode`) is the node.  One Magic run for all cells: each layout is flattened, every
#    diffusion tile is selected on its own and named by getnode, so the connectivity (contacts,
#    li1, metals) is Magic's, not re-implemented here.  The storage nodes must therefore carry
#    their schematic names as labels in the layout.
#
# 3. Labels (rule f.label).  The distance is only as good as those labels: a node label moved to
#    another net measures the wrong pair, and LVS (e) does not see it, since internal net names
#    play no part in a match.  So each declared node's label must sit on the layout net that LVS
#    matches to the schematic net of that name.  The same Magic run extracts each layout (as
#    kit/inv_lvs.tcl does); netgen then compares the layout and schematic netlists twice: as they
#    are, and in copies where the declared nodes are added to the .subckt port list on both
#    sides.  netgen matches ports by name, so a label on a net other than the one it matches to
#    the schematic's node is a pin mismatch.  On a symmetric circuit netgen resolves the
#    symmetry by pin name; a set of labels that no match accepts then makes the copies not match
#    at all, which is reported for the declared nodes together.  Labels that an automorphism of
#    the schematic maps onto each other pass: such a layout is a correct match under those names.
namespace eval ::inv::f {
    variable diff_types {ndiff pdiff ndiffc pdiffc}
}
# the schematic netlist reader of (e): both invariants read the same netlists the same way
if {![llength [info commands ::inv::e::read_spice]]} {
    source [file join [file dirname [file normalize [info script]]] inv_lvs.tcl]
}
# (meas/measure.tcl sources this file outside the kit to read the declarations: the kit folder is
# this file's own)
foreach f {geom.tcl magread.tcl} { source [file join [file dirname [file normalize [info script]]] $f] }

# A netlist through (e)'s reader: its dict; a file it cannot read, or without the .subckt, is
# bad input naming the file (the reader's own message names the line where it has one).
proc ::inv::f::read_netlist {path cell} {
    if {[catch {::inv::e::read_spice $path $cell} net]} {
        if {[string first $path $net] == 0} { kit::die $net }
        kit::die "$path: $net"
    }
    if {$net eq ""} { kit::die "$path: no '.subckt $cell'" }
    return $net
}

proc ::inv::f::readtext {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The records of an xschem schematic: list of {line record}, each record a Tcl list.  Every
# record is read and checked against the xschem file format, so that a file cut short (a record
# whose braces never close) or a garbled line is bad input naming the file and line, never a
# schematic with its declaration or its nets silently missing.  A record spans lines while its
# braces are open (texts and attributes may hold newlines).
#   v G K V S E F {text}                  L B layer x1 y1 x2 y2 {attrs}
#   T {text} x y rot flip xscale yscale {attrs}   N x1 y1 x2 y2 {attrs}
#   C {symbol} x y rot flip {attrs}       A layer x y r a b {attrs}
#   P layer n x1 y1 .. xn yn {attrs}      [ ... ] (a symbol embedded after its C record)
proc ::inv::f::sch_records {sch} {
    variable schcache
    if {[info exists schcache($sch)]} { return $schcache($sch) }
    set lines [split [readtext $sch] \n]
    if {![regexp {^v \{xschem version=} [lindex $lines 0]]} {
        kit::die "$sch:1: not an xschem schematic (the first line is not 'v {xschem version=...}')"
    }
    set recs {}; set buf ""; set start 0; set n 0
    foreach line $lines {
        incr n
        if {$buf eq ""} {
            if {[string trim $line] eq ""} continue
            set start $n; set buf $line
        } else {
            append buf \n $line
        }
        if {![info complete $buf]} continue
        set rec $buf; set buf ""
        if {[string index $rec 0] eq "\["} continue     ;# an embedded symbol: the C record before it is what counts
        if {[catch {llength $rec} len]} { kit::die "$sch:$start: malformed record ($len)" }
        set k [lindex $rec 0]
        switch -- $k {
            v - G - K - V - S - E - F { set want 2; set num {} }
            L - B { set want 7; set num {1 2 3 4 5} }
            A { set want 8; set num {1 2 3 4 5 6} }
            T { set want 9; set num {2 3 4 5 6 7} }
            N { set want 6; set num {1 2 3 4} }
            C { set want 7; set num {2 3 4 5} }
            P {
                set np [lindex $rec 2]
                if {![string is integer -strict $np] || $np < 0} { kit::die "$sch:$start: P record: bad point count '$np'" }
                set want [expr {4 + 2*$np}]
                set num {}; for {set i 1} {$i < $want-1} {incr i} { lappend num $i }
            }
            default { kit::die "$sch:$start: not an xschem record (begins with '[string range $k 0 20]')" }
        }
        if {$len != $want} { kit::die "$sch:$start: $k record has [expr {$len-1}] fields, xschem writes [expr {$want-1}]" }
        foreach i $num {
            set v [lindex $rec $i]
            if {![string is double -strict $v]} { kit::die "$sch:$start: $k record: bad number '$v'" }
        }
        lappend recs [list $start $rec]
    }
    if {$buf ne ""} {
        kit::die "$sch:[expr {$n - ([lindex $lines end] eq "" ? 1 : 0)}]: the file ends inside the record begun on line $start (its braces never close; cut short?)"
    }
    set schcache($sch) $recs
    return $recs
}

# Texts (T records) of a schematic that begin with key=: list of {line value}.
proc ::inv::f::sch_texts {sch key} {
    set out {}
    foreach r [sch_records $sch] {
        lassign $r ln rec
        if {[lindex $rec 0] eq "T" && [string match "$key=*" [lindex $rec 1]]} {
            lappend out [list $ln [string range [lindex $rec 1] [string length $key=] end]]
        }
    }
    return $out
}

# Declared pairs of a schematic: list of {a b}; "" when the cell declares none.
proc ::inv::f::declared_pairs {sch} {
    set decl [sch_texts $sch plumbrow_vulnerable_pairs]
    if {![llength $decl]} { return "" }
    if {[llength $decl] > 1} { kit::die "$sch:[lindex $decl 1 0]: plumbrow_vulnerable_pairs declared more than once (first on line [lindex $decl 0 0])" }
    # the nets of the schematic: every lab= of a component (pin, label) or wire
    set nets {}
    foreach r [sch_records $sch] {
        set rec [lindex $r 1]
        if {[lindex $rec 0] ni {C N}} continue
        foreach {- n} [regexp -all -inline {lab=([^\s\}]+)} [lindex $rec end]] { lappend nets $n }
    }
    set pairs {}
    foreach p [split [lindex $decl 0 1] ,] {
        set p [string trim $p]
        if {[llength $p] != 2 || [lindex $p 0] eq [lindex $p 1]} {
            kit::die "$sch:[lindex $decl 0 0]: malformed plumbrow_vulnerable_pairs entry '$p' (want two node names per comma-separated pair)"
        }
        foreach n $p {
            if {$n ni $nets} { kit::die "$sch:[lindex $decl 0 0]: plumbrow_vulnerable_pairs names '$n', which is no net of the schematic" }
        }
        lappend pairs $p
    }
    if {![llength $pairs]} { kit::die "$sch:[lindex $decl 0 0]: plumbrow_vulnerable_pairs is empty" }
    return $pairs
}

# Declared storage kind of a schematic: "unhardened" or "" (none declared).
proc ::inv::f::declared_storage {sch} {
    set decl [sch_texts $sch plumbrow_storage]
    if {![llength $decl]} { return "" }
    if {[llength $decl] > 1} { kit::die "$sch:[lindex $decl 1 0]: plumbrow_storage declared more than once (first on line [lindex $decl 0 0])" }
    set v [string trim [lindex $decl 0 1]]
    if {$v ne "unhardened"} { kit::die "$sch:[lindex $decl 0 0]: plumbrow_storage='$v' (the one value is 'unhardened'; a hardened cell declares plumbrow_vulnerable_pairs)" }
    return $v
}

# Storage loops of a netlist (dict from ::inv::e::read_spice).  rails: dict net -> rail it
# belongs to (rails map to themselves, body pins to their rail).  Returns a list of loops, each
# the sorted list of its feedback nets.
proc ::inv::f::storage_loops {net rails} {
    # union-find over the non-rail nets (parent: net -> parent net)
    set parent [dict create]
    set ports [dict get $net ports]
    set fets {}           ;# {d g s} of every transistor
    set touch {}          ;# {non-rail net, rail} contacts through a channel or another element
    foreach el [dict get $net elems] {
        lassign $el name model nodes params
        set isfet [expr {([string match -nocase m* $name] || [string match -nocase *fet* $model]) && [llength $nodes] >= 3}]
        if {$isfet} {
            lassign $nodes d g s
            lappend fets [list $d $g $s]
            set ends [list $d $s]
        } else {
            set ends $nodes
        }
        set sig {}; set rl {}
        foreach n $ends {
            if {[dict exists $rails $n]} { lappend rl [dict get $rails $n] } else { lappend sig $n; uf_join parent $n $n }
        }
        for {set i 1} {$i < [llength $sig]} {incr i} { uf_join parent [lindex $sig 0] [lindex $sig $i] }
        foreach n $sig { foreach r $rl { lappend touch [list $n $r] } }
        if {$isfet && ![dict exists $rails $g]} { uf_join parent $g $g }
    }
    set comp [dict create]
    dict for {n -} $parent { dict set comp $n [uf_find $parent $n] }
    # components that can hold two values: reached by two rails, or holding a pin of the cell
    set rails_of [dict create]
    foreach t $touch {
        lassign $t n r
        set c [dict get $comp $n]
        if {![dict exists $rails_of $c] || $r ni [dict get $rails_of $c]} { dict lappend rails_of $c $r }
    }
    set two [dict create]
    dict for {n c} $comp {
        if {($n in $ports) || ([dict exists $rails_of $c] && [llength [dict get $rails_of $c]] >= 2)} { dict set two $c 1 }
    }
    # gate edges between two-valued components, each with the gate net it goes through
    set edges [dict create]   ;# from -> list of {to gatenet}
    foreach f $fets {
        lassign $f d g s
        if {[dict exists $rails $g]} continue
        set ch [expr {![dict exists $rails $d] ? $d : (![dict exists $rails $s] ? $s : "")}]
        if {$ch eq ""} continue
        if {$g eq $d || $g eq $s} continue     ;# diode-connected: no feedback through it
        set a [dict get $comp $g]; set b [dict get $comp $ch]
        if {![dict exists $two $a] || ![dict exists $two $b]} continue
        dict lappend edges $a [list $b $g]
    }
    # strongly connected components (Tarjan); a cyclic one is a storage loop
    set sccs [scc [lsort -unique [dict values $comp]] $edges]
    set loops {}
    foreach s $sccs {
        set nets {}
        foreach a $s {
            if {![dict exists $edges $a]} continue
            foreach e [dict get $edges $a] {
                lassign $e b g
                if {$b in $s} { lappend nets $g }
            }
        }
        if {[llength $nets]} { lappend loops [lsort -dictionary -unique $nets] }
    }
    return [lsort $loops]
}

# union-find on a dict net -> parent net
proc ::inv::f::uf_find {parent n} {
    while {[dict get $parent $n] ne $n} { set n [dict get $parent $n] }
    return $n
}
proc ::inv::f::uf_join {pvar n m} {
    upvar $pvar parent
    foreach x [list $n $m] { if {![dict exists $parent $x]} { dict set parent $x $x } }
    set a [uf_find $parent $n]; set b [uf_find $parent $m]
    if {$a ne $b} { dict set parent $a $b }
}

# Tarjan's strongly connected components of a graph: nodes, edges dict from -> {{to label} ...}.
proc ::inv::f::scc {nodes edges} {
    variable T
    array unset T
    set T(i) 0; set T(stack) {}; set T(out) {}
    foreach v $nodes { if {![info exists T(idx,$v)]} { scc_visit $v $edges } }
    return $T(out)
}
proc ::inv::f::scc_visit {v edges} {
    variable T
    set T(idx,$v) $T(i); set T(low,$v) $T(i); incr T(i)
    lappend T(stack) $v; set T(on,$v) 1
    if {[dict exists $edges $v]} {
        foreach e [dict get $edges $v] {
            set w [lindex $e 0]
            if {![info exists T(idx,$w)]} {
                scc_visit $w $edges
                set T(low,$v) [expr {min($T(low,$v), $T(low,$w))}]
            } elseif {[info exists T(on,$w)]} {
                set T(low,$v) [expr {min($T(low,$v), $T(idx,$w))}]
            }
        }
    }
    if {$T(low,$v) == $T(idx,$v)} {
        set s {}
        while 1 {
            set w [lindex $T(stack) end]; set T(stack) [lrange $T(stack) 0 end-1]
            unset T(on,$w); lappend s $w
            if {$w eq $v} break
        }
        lappend T(out) $s
    }
}

# "storage loop through M MB" / "storage loops through M MB and S SB"
proc ::inv::f::loop_text {loops} {
    set l [lmap x $loops { join $x " " }]
    return "storage loop[expr {[llength $loops] > 1 ? "s" : ""}] through [join $l { and }]"
}

# Shortest Euclidean distance between two axis-aligned rectangles {x1 y1 x2 y2}.
proc ::inv::f::rect_dist {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# The Magic script: for each cell load, extract to <cell>.layout.spice, flatten, save the flat
# copy, then name every diffusion tile of the flat copy.  Output lines:
#   HZ_EXT <cell> | HZ_EXTERR <cell> <message>
#   HZ_CELL <cell> <scale um per file unit>
#   HZ_RECT <cell> <type> x1 y1 x2 y2 <node>
#   HZ_CELLEND <cell> <number of HZ_RECT lines written for it>
#   HZ_BADLOAD <cell>
proc ::inv::f::magic_script {work cells} {
    variable diff_types
    set s "# generated by kit/inv_harden.tcl\n"
    append s "set diff_types {$diff_types}\n"
    append s {
proc hz_rects {file} {
    # rects of the diffusion types in a .mag file: list {type x1 y1 x2 y2}; scale
    global diff_types
    set fh [open $file]; set text [read $fh]; close $fh
    set scale 0.01
    if {[regexp {(?n)^magscale\s+(\d+)\s+(\d+)} $text -> m d]} { set scale [expr {0.01 * $m / double($d)}] }
    set type ""; set out {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> type]} continue
        if {$type in $diff_types && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend out [list $type $x1 $y1 $x2 $y2]
        }
    }
    return [list $scale $out]
}
proc hz_cell {cell path flat} {
    load $path
    if {[cellname list exists $cell] eq "0" || [cellname list self] ne $cell} { puts "HZ_BADLOAD $cell"; return }
    select top cell
    if {[catch {
        extract all
        ext2spice -p [pwd]/ext -o [pwd]/ext/$cell.layout.spice
    } err]} { puts "HZ_EXTERR $cell [lindex [split $err \n] 0]" } else { puts "HZ_EXT $cell" }
    select top cell
    flatten $flat
    load $flat
    save $flat
    lassign [hz_rects $flat.mag] scale rects
    puts "HZ_CELL $cell $scale"
    if {$scale == 0.005} { units internal } else { units lambda }
    foreach r $rects {
        lassign $r type x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        select clear
        select area $type
        set node [getnode]
        puts "HZ_RECT $cell $type $x1 $y1 $x2 $y2 [list $node]"
    }
    puts "HZ_CELLEND $cell [llength $rects]"
    select clear
}
}
    # The kit only reads the library.  With locking on, a layout that another Magic holds (a
    # parallel kit run's abutment array) is opened read-only, and `cellname list self` is then
    # empty, so the load test above would call a good layout unloadable.
    append s "locking disable\n"
    append s "cd [list $work]\n"
    append s "file mkdir ext\nextract path ext\next2spice lvs\next2spice short resistor\n"
    set i 0
    foreach {cell path} $cells {
        append s "hz_cell [list $cell] [list [file rootname $path]] hzflat_[incr i]\n"
    }
    append s "puts HZ_DONE\nquit -noprompt\n"
    return $s
}

# A copy of a SPICE netlist whose .subckt <cell> line lists the extra ports too (a
# continuation line after the .subckt line and its own continuations).
proc ::inv::f::add_ports {text cell extra} {
    if {![llength $extra]} { return $text }
    set lines [split $text \n]
    set i [lsearch -regexp $lines "(?i)^\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)"]
    if {$i < 0} { return "" }
    incr i
    while {$i < [llength $lines] && [string index [lindex $lines $i] 0] eq "+"} { incr i }
    return [join [linsert $lines $i "+ [join $extra]"] \n]
}

# The top cell's pin table of a netgen report (its last "Subcircuit pins:" table): list of
# {layout-net schematic-net}, one per row.  A side reads "(no pin, node is N)" where the net
# matched to the other side's pin is no pin on its side: N is that net; "(no matching pin)"
# gives "".
proc ::inv::f::pin_rows {out} {
    set text [readtext $out]
    set i [string last "Subcircuit pins:" $text]
    if {$i < 0} { return {} }
    # line number of the table's first line, for messages
    set ln [llength [split [string range $text 0 $i] \n]]
    set r {}; set closed 0
    foreach line [lrange [split [string range $text $i end] \n] 1 end] {
        incr ln
        if {[string match "Circuit 1:*" $line] || [string match -* $line]} {
            if {[string match -* $line] && [llength $r]} { set closed 1; break }
            continue
        }
        if {![regexp {^(.*?)\|(.*)$} $line -> a b]} { kit::die "$out:$ln: line of netgen's pin table not understood: '$line'" }
        set row {}
        foreach side [list $a $b] {
            set side [string trim [string map {**Mismatch** ""} $side]]
            if {[regexp {^\(no pin, node is (\S+)\)$} $side -> n]} { set side $n } elseif {[string match (*) $side]} { set side "" }
            lappend row $side
        }
        lappend r $row
    }
    if {!$closed} { kit::die "$out: netgen's pin table does not end (the report is cut short)" }
    return $r
}

# A netgen report that netgen wrote to its end (its closing "Final result" line), else bad
# tool output naming the file: a comparison that did not finish is no verdict.
proc ::inv::f::check_report {out} {
    if {![file readable $out]} { kit::die "$out: netgen wrote no report" }
    if {![regexp -line {^Final result: \S} [readtext $out]]} { kit::die "$out: netgen's report has no 'Final result' line (netgen did not finish, or the report is cut short)" }
}

# A SPICE netlist a tool wrote: the .subckt of cell closed by its .ends, every line inside it
# an element, a comment, a continuation or a dot command.  Else bad tool output naming the
# file and line: a file cut short would otherwise be compared as a smaller circuit.
proc ::inv::f::check_netlist {path cell what} {
    if {![file readable $path]} { kit::die "$path: $what is missing" }
    set in 0; set seen 0; set ln 0
    foreach line [split [readtext $path] \n] {
        incr ln
        set t [string trim $line]
        if {$t eq ""} continue
        set last $ln
        if {[string index $t 0] eq "*"} continue
        set k [string tolower [lindex [regexp -inline {\S+} $t] 0]]
        if {$k eq ".subckt"} {
            if {$in} { kit::die "$path:$ln: .subckt inside .subckt (a .ends is missing)" }
            set in 1
            if {[lindex [regexp -all -inline {\S+} $t] 1] eq $cell} { set seen 1; set sl $ln }
            continue
        }
        if {$k eq ".ends"} {
            if {!$in} { kit::die "$path:$ln: .ends without .subckt" }
            set in 0; continue
        }
        if {[string index $k 0] in {. +}} continue
        if {!$in} { kit::die "$path:$ln: element outside any .subckt: '$t'" }
        if {![regexp {^[a-z][^\s=]*$} $k] || [llength [regexp -all -inline {\S+} $t]] < 3} {
            kit::die "$path:$ln: line not understood in $what: '$t'"
        }
    }
    if {!$seen} { kit::die "$path: $what has no '.subckt $cell'" }
    if {$in} { kit::die "$path:$last: $what ends inside '.subckt' (no .ends; cut short?)" }
}

# Rule f.label for the cells of todo that were extracted: see the header.
proc ::inv::f::labels {work todo extracted} {
    set setup [kit::tpl netgen_setup]
    set cmp {}
    dict for {c v} $todo {
        lassign $v pairs mag
        if {$c ni $extracted} continue
        set spi [kit::view $c spice]
        if {$spi eq ""} { kit::fail $c f "f.label: storage-node labels not checked: no schematic netlist [file join $kit::lib $c $c.spice] to match the layout against"; continue }
        set lay [file join $work ext $c.layout.spice]
        set ln [read_netlist $lay $c]
        set sn [read_netlist $spi $c]
        set lnets [dict get $ln ports]
        foreach el [dict get $ln elems] { lappend lnets {*}[lindex $el 2] }
        set nodes [lsort -unique [concat {*}$pairs]]
        set present {}
        foreach n $nodes {
            if {$n in $lnets} { lappend present $n; continue }
            kit::fail $c f "f.label: storage node $n: no net of the extracted layout is named $n (its label is missing, or it shares a net with another label, by which Magic named the net)"
        }
        # the copies: declared nodes that are no port yet become ports on both sides
        set lx {}; set sx {}
        foreach n $present {
            if {$n ni [dict get $ln ports]} { lappend lx $n }
            if {$n ni [dict get $sn ports]} { lappend sx $n }
        }
        set lt [add_ports [readtext $lay] $c $lx]
        set st [add_ports [readtext $spi] $c $sx]
        if {$lt eq "" || $st eq ""} { kit::die "$spi: no '.subckt $c' line" }
        foreach {f t} [list $c.lay_ports.spice $lt $c.sch_ports.spice $st] {
            set fh [open [file join $work ext $f] w]; puts -nonewline $fh $t; close $fh
        }
        dict set cmp $c [list $present $lay $spi]
    }
    if {![dict size $cmp]} return
    set ns [open [file join $work labels.tcl] w]
    dict for {c v} $cmp {
        lassign $v present lay spi
        foreach {tag l s} [list plain $lay $spi ports [file join $work ext $c.lay_ports.spice] [file join $work ext $c.sch_ports.spice]] {
            set out [file join $work ext $c.$tag.out]
            file delete $out
            set cmd [list lvs [list $l $c] [list $s $c] $setup $out]
            puts $ns "if {\[catch [list $cmd] err\]} { puts \"HZ_LVS_ERR $c $tag \[lindex \[split \$err \\n\] 0\]\" }"
        }
    }
    puts $ns "puts HZ_LVS_DONE"
    close $ns
    set nlog [file join $work labels.log]
    set ntext [kit::run_tool $nlog HZ_LVS_DONE netgen -batch source [file join $work labels.tcl]]
    # a comparison netgen could not run is no verdict on the labels
    foreach {- c tag msg} [regexp -all -inline -line {^HZ_LVS_ERR (\S+) (\S+) (.*)$} $ntext] {
        kit::die "$nlog: netgen stopped comparing $c ($tag): $msg"
    }
    dict for {c v} $cmp {
        lassign $v present
        set plain [file join $work ext $c.plain.out]; set ports [file join $work ext $c.ports.out]
        foreach rep [list $plain $ports] { check_report $rep }
        # property errors leave the nets matched, and (e) reports them
        set why [::inv::e::verdict $plain]
        if {$why ne "" && ![string match "property errors*" $why]} {
            kit::fail $c f "f.label: storage-node labels not checked: the layout does not match the schematic netlist ($why; see $plain)"
            continue
        }
        if {![llength $present]} continue
        set why [::inv::e::verdict $ports]
        if {$why eq "" || [string match "property errors*" $why]} {
            kit::pass $c f "f.label: storage-node labels [join $present {, }] sit on the nets LVS matches to the schematic's"
            continue
        }
        set named 0
        foreach m [pin_rows $ports] {
            lassign $m a b
            if {$a ni $present || $a eq $b} continue
            incr named
            kit::fail $c f "f.label: storage node $a: its label is not on the schematic's net $a: LVS matches the labelled layout net to [expr {$b eq "" ? "no schematic net" : "schematic net $b"}] (see $ports)"
        }
        if {!$named} {
            kit::fail $c f "f.label: storage nodes [join $present {, }]: their labels are not on the schematic's nets: no LVS matching puts each on its schematic net (the netlists match without these labels as pins, not with them: $why; see $ports)"
        }
    }
}

proc ::inv::f::run {cells} {
    set hardened [kit::tpl hardened_cells]
    # rails and body pins, each mapped to the rail it belongs to
    set rails [dict create]
    foreach {r -} [kit::tpl rails] { dict set rails $r $r }
    foreach {b r} [kit::tpl body_pins] { dict set rails $b $r; dict set rails $r $r }

    set todo {}          ;# cell -> {pairs mag}: measured and label-checked
    foreach c $cells {
        set sch [kit::view $c sch]
        set spi [kit::view $c spice]
        set pairs ""; set kind ""
        if {$sch ne ""} {
            set pairs [declared_pairs $sch]
            set kind [declared_storage $sch]
            if {$pairs ne "" && $kind ne ""} { kit::die "$sch: declares both plumbrow_vulnerable_pairs and plumbrow_storage=$kind" }
        }
        set schpath [expr {$sch ne "" ? $sch : [file join $kit::lib $c $c.sch]}]
        set loops unknown
        if {$spi ne ""} {
            set net [read_netlist $spi $c]
            set loops [storage_loops $net $rails]
        }
        set looptext [expr {$loops eq "unknown" || ![llength $loops] ? "" : [loop_text $loops]}]
        if {$pairs eq ""} {
            if {$c in $hardened} {
                if {$sch eq ""} {
                    kit::fail $c f "listed in hardened_cells (template) but has no schematic $schpath to declare its vulnerable pairs in"
                } elseif {$kind eq "unhardened"} {
                    kit::fail $c f "listed in hardened_cells (template) but declares plumbrow_storage=unhardened in $sch"
                } else {
                    kit::fail $c f "listed in hardened_cells (template) but declares no vulnerable pairs (T {plumbrow_vulnerable_pairs=...} in $sch)[expr {$looptext ne "" ? "; $looptext" : ""}]"
                }
            } elseif {$loops eq "unknown"} {
                kit::skip $c f "$c.spice missing: storage loops not searched (f)"
            } elseif {[llength $loops]} {
                if {$kind eq "unhardened"} {
                    kit::pass $c f "$looptext; declared unhardened (a single-node upset flips it; no pair floor applies)"
                } else {
                    kit::fail $c f "$looptext and no declaration in $schpath: declare its vulnerable pairs (T {plumbrow_vulnerable_pairs=...}) or T {plumbrow_storage=unhardened}"
                }
            } elseif {$kind eq "unhardened"} {
                kit::fail $c f "declares plumbrow_storage=unhardened in $sch, but its schematic netlist holds no storage loop"
            } else {
                kit::pass $c f "no storage loop in the schematic netlist"
            }
            continue
        }
        set mag [kit::view $c mag]
        if {$mag eq ""} { kit::skip $c f "$c.mag missing: [llength $pairs] declared pairs not measured"; continue }
        # the kit's .mag reader checks every line first: Magic loads a file cut short, or with a
        # line it cannot read, with a warning only, and the pairs would be measured on what is left
        mag::read $mag
        dict set todo $c [list $pairs $mag]
    }
    if {![dict size $todo]} return

    set floor [kit::tpl harden_min_distance]
    if {$floor eq "" || ![string is double -strict $floor] || $floor <= 0} {
        kit::die "template [set ::tpl::_file]: harden_min_distance must be a positive number in um (got '$floor')"
    }

    set work [file join $kit::build harden]
    file delete -force $work
    file mkdir $work
    set args {}
    dict for {c v} $todo { lappend args $c [lindex $v 1] }
    set script [file join $work harden.tcl]
    set fh [open $script w]; puts $fh [magic_script $work $args]; close $fh
    set log [file join $work harden.log]
    set text [kit::run_tool $log HZ_DONE magic -dnull -noconsole -rcfile [kit::tpl magicrc] $script < /dev/null]

    if {[regexp -line {^File (\S+) contained format error} $text -> bad]} {
        set f [expr {[dict exists $todo $bad] ? [lindex [dict get $todo $bad] 1] : "layout of $bad"}]
        kit::die "$f: Magic reports a format error (see $log)"
    }
    # rects per cell and node.  Every line of the script's own (HZ_) is understood or stops the
    # run: a result line that does not parse would otherwise drop a diffusion from the measure.
    set scale [dict create]; set rects [dict create]; set extracted {}; set nrect [dict create]; set ended [dict create]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        if {![string match HZ_* $line] || $line eq "HZ_DONE"} continue
        if {[regexp {^HZ_(?:BADLOAD|EXTERR|EXT|CELL|RECT|CELLEND) (\S+)} $line -> c] && ![dict exists $todo $c]} {
            kit::die "$log:$ln: result for a cell the run did not ask for: '$line'"
        }
        if {[regexp {^HZ_BADLOAD (\S+)$} $line -> c]} {
            kit::die "[lindex [dict get $todo $c] 1]: Magic could not load the layout (see $log)"
        }
        if {[regexp {^HZ_EXTERR (\S+) (.*)$} $line -> c msg]} {
            kit::die "[lindex [dict get $todo $c] 1]: Magic could not extract the layout: $msg (see $log)"
        }
        if {[regexp {^HZ_EXT (\S+)$} $line -> c]} { lappend extracted $c; continue }
        if {[regexp {^HZ_CELL (\S+) ([0-9.]+)$} $line -> c s] && [string is double -strict $s] && $s > 0} { dict set scale $c $s; continue }
        if {[regexp {^HZ_RECT (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.+)$} $line -> c t x1 y1 x2 y2 node]
            && ![catch {llength $node} nn] && $nn == 1 && [lindex $node 0] ne ""} {
            set node [lindex $node 0]
            dict lappend rects $c/$node [list $x1 $y1 $x2 $y2]
            dict incr nrect $c
            continue
        }
        if {[regexp {^HZ_CELLEND (\S+) (\d+)$} $line -> c n]} { dict set ended $c $n; continue }
        kit::die "$log:$ln: Magic result line not understood: '$line'"
    }

    dict for {c v} $todo {
        lassign $v pairs mag
        if {![dict exists $scale $c] || $c ni $extracted} { kit::die "$mag: Magic gave no result for $c (see $log)" }
        set got [expr {[dict exists $nrect $c] ? [dict get $nrect $c] : 0}]
        if {![dict exists $ended $c] || [dict get $ended $c] != $got} {
            kit::die "$log: Magic's diffusion list for $c is incomplete ([expr {[dict exists $ended $c] ? "[dict get $ended $c] rects named, $got read" : "no HZ_CELLEND line"}])"
        }
        check_netlist [file join $work ext $c.layout.spice] $c "Magic's extracted netlist"
        set s [dict get $scale $c]
        set report {}; set bad {}; set missing {}
        foreach p $pairs {
            lassign $p a b
            foreach n $p {
                if {![dict exists $rects $c/$n] && $n ni $missing} { lappend missing $n }
            }
            if {![dict exists $rects $c/$a] || ![dict exists $rects $c/$b]} continue
            set d Inf
            foreach ra [dict get $rects $c/$a] {
                foreach rb [dict get $rects $c/$b] { set d [expr {min($d, [rect_dist $ra $rb])}] }
            }
            set d [expr {$d * $s}]
            set item [format "%s-%s %.3f um" $a $b $d]
            lappend report $item
            # compare on the manufacturing grid: 1e-6 um absorbs binary rounding only
            if {$d < $floor - 1e-6} { lappend bad $item }
        }
        if {[llength $missing]} {
            kit::fail $c f "storage node(s) [join $missing {, }] on no drain diffusion of $mag (label the node with its schematic name); measured: [expr {[llength $report] ? [join $report {, }] : "none"}]"
        } elseif {[llength $bad]} {
            kit::fail $c f "vulnerable pairs below the floor $floor um: [join $bad {, }] (all pairs: [join $report {, }])"
        } else {
            kit::pass $c f "vulnerable pairs at least $floor um apart: [join $report {, }]"
        }
    }
    labels $work $todo $extracted
}
