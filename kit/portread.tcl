# Port readers of the kit: the xschem schematic's pins and the Verilog model's ports.  Shared by
# c.dir (kit/pin_dir.tcl) and (p) (kit/inv_ports.tcl); bad input is one line naming the file and
# line (kit::die, exit 2).
#   ::kit::pindir::sch_ports path          -> dict port -> {ipin|opin|iopin line}, in drawing order
#   ::kit::pindir::v_ports path cell       -> dict port -> {input|output|inout line}
#   ::kit::pindir::v_has_module path cell  -> 1 when the file holds that module
#   ::kit::pindir::bits A[3:0]             -> A[3] A[2] A[1] A[0]
#   ::kit::pindir::cell_ports cell         -> {ports file what}: the ports and kinds of the view that
#                                             states a cell's port kinds (schematic, else Verilog model)
if {[info commands ::kit::pindir::v_ports] ne ""} return
namespace eval ::kit::pindir {
    variable vcache [dict create]   ;# Verilog file -> its tokens (v_tokens)
}

# The view that states a cell's port kinds, the schematic, else the Verilog model: {ports file
# what} with ports as sch_ports or v_ports give them, the view's file name and how a message names
# one of its ports; {"" "" ""} when the cell has neither (c.dir, e.order and d.antenna then say so).
proc ::kit::pindir::cell_ports {cell} {
    if {[set sch [kit::view $cell sch]] ne ""} { return [list [sch_ports $sch] [file tail $sch] "the schematic's port"] }
    if {[set v [kit::view $cell v]] ne ""} { return [list [v_ports $v $cell] [file tail $v] "the Verilog model's port"] }
    return {{} {} {}}
}

# Expand a bus name A[3:0] into A[3] A[2] A[1] A[0] (the LEF names bits one by one).
proc ::kit::pindir::bits {name} {
    if {![regexp {^(.*)\[(\d+):(\d+)\]$} $name -> base hi lo]} { return [list $name] }
    set out {}
    set step [expr {$hi >= $lo ? -1 : 1}]
    for {set i $hi} {1} {incr i $step} {
        lappend out "$base\[$i\]"
        if {$i == $lo} break
    }
    return $out
}

# Ports of an xschem schematic: dict name -> {kind line}, kind ipin/opin/iopin.
# Records may span lines (attributes and texts in braces): a record is complete when its braces
# balance, so a text holding "C {" on a line of its own is not taken for a component.
# Every record is read, not only the ports: a line the reader does not understand could hide a
# port, so it is bad input (exit 2 naming the file and line), never skipped.  The records are
# those xschem writes (file_version 1.2), with their element counts:
#   v G K V S E F {text}                      2
#   L B  layer x1 y1 x2 y2 {attrs}            7      N  x1 y1 x2 y2 {attrs}            6
#   A    layer x y r a b {attrs}              8      P  layer n x1 y1 .. xn yn {attrs}  2n+4
#   T    {text} x y rot flip xs ys {attrs}    9      C  {symbol} x y rot flip {attrs}   7
#   [ ]  an embedded symbol's bounds (its records are of the same kinds)
# A file that does not end with a newline was cut short (xschem ends every file with one).
proc ::kit::pindir::sch_ports {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set lines [split $text \n]
    if {![regexp {^v \{xschem version=} [lindex $lines 0]]} {
        ::kit::die "$path: not an xschem schematic (the first line is not 'v {xschem version=...}')"
    }
    if {[string index $text end] ne "\n"} {
        ::kit::die "$path:[llength $lines]: the file ends inside this line (cut short?)"
    }
    set ports [dict create]
    set buf ""; set start 0; set n 0
    foreach line $lines {
        incr n
        if {$buf eq ""} { set start $n; set buf $line } else { append buf \n $line }
        if {![info complete $buf]} continue
        set rec $buf; set buf ""
        if {[string trim $rec] eq ""} continue
        set what [sch_record $path $start $rec]
        if {$what ne "C"} continue
        set sym [lindex $rec 1]; set attrs [lindex $rec 6]
        set kind [file rootname [file tail $sym]]
        if {$kind ni {ipin opin iopin}} continue
        if {![regexp {(?:^|\s)lab=(?:"((?:[^"\\]|\\.)*)"|(\S+))} $attrs -> q u]} {
            ::kit::die "$path:$start: port symbol $sym without lab="
        }
        set lab [expr {$q ne "" ? $q : $u}]
        foreach b [bits $lab] {
            if {[dict exists $ports $b] && [lindex [dict get $ports $b] 0] ne $kind} {
                ::kit::die "$path:$start: port $b drawn as $kind, and as [lindex [dict get $ports $b] 0] on line [lindex [dict get $ports $b] 1]"
            }
            if {![dict exists $ports $b]} { dict set ports $b [list $kind $start] }
        }
    }
    if {$buf ne ""} { ::kit::die "$path:$start: unbalanced braces (record not closed)" }
    if {![dict size $ports]} { ::kit::die "$path: no port (no ipin.sym, opin.sym or iopin.sym with lab=)" }
    return $ports
}

# Check one xschem record (starting on line ln) against the grammar above; returns its kind.
proc ::kit::pindir::sch_record {path ln rec} {
    set short [string range [string map {\n " "} $rec] 0 59]
    if {[catch {llength $rec} n]} { ::kit::die "$path:$ln: record not understood ('$short'): $n" }
    set k [lindex $rec 0]
    # the element positions that hold numbers
    switch -- $k {
        v - G - K - V - S - E - F { set want 2; set nums {} }
        [ - ] { set want 1; set nums {} }
        L - B { set want 7; set nums {1 2 3 4 5} }
        N { set want 6; set nums {1 2 3 4} }
        A { set want 8; set nums {1 2 3 4 5 6} }
        T { set want 9; set nums {2 3 4 5 6 7} }
        C { set want 7; set nums {2 3 4 5} }
        P {
            set np [lindex $rec 2]
            if {![string is integer -strict $np] || $np < 0} { ::kit::die "$path:$ln: polygon record without a point count ('$short')" }
            set want [expr {2 * $np + 4}]
            set nums {}
            for {set i 1} {$i < $want - 1} {incr i} { lappend nums $i }
        }
        default { ::kit::die "$path:$ln: record not understood ('$short'): no xschem record starts with '$k'" }
    }
    if {$n != $want} { ::kit::die "$path:$ln: $k record with $n elements, xschem writes $want ('$short')" }
    foreach i $nums {
        if {![string is double -strict [lindex $rec $i]]} { ::kit::die "$path:$ln: $k record: '[lindex $rec $i]' is not a number ('$short')" }
    }
    return $k
}

# Ports of the Verilog model of a cell: dict name -> {kind line}, kind input/output/inout.
# ANSI headers (input A, output reg Q) and port lists declared in the body are both read;
# preprocessor lines are dropped, so both branches of `ifdef USE_POWER_PINS count (a port
# declared twice must say the same direction both times).  The header and every port
# declaration are read in full: a token there that is no name, type, bus range [m:n], comma or
# initial value is bad input (exit 2 naming the file and line), as are a comment or a module
# the file ends inside.  Other statements of the body are skipped to their ';' (blocks:
# begin/end, specify, function and task bodies, whose inputs are no ports of the module).
# The tokens of a Verilog file, read once per file (a library's one Verilog file is read for each of
# its cells): {toks tlines mods}, tlines the line of each token, mods a dict module name -> the
# token indices of its `module` keywords.  Comments are taken out keeping the line count;
# preprocessor lines are dropped.
proc ::kit::pindir::v_tokens {path} {
    variable vcache
    set key [file normalize $path]
    if {[dict exists $vcache $key]} { return [dict get $vcache $key] }
    set fh [open $path]; set text [read $fh]; close $fh
    # comments out, keeping the line count (built piece by piece: a library file holds thousands)
    set out ""; set pos 0
    while {[set a [string first "/*" $text $pos]] >= 0} {
        set b [string first "*/" $text [expr {$a + 2}]]
        if {$b < 0} {
            set ln [expr {[regexp -all \n [string range $text 0 $a]] + 1}]
            ::kit::die "$path:$ln: comment '/*' not closed (the file ends inside it)"
        }
        incr b
        append out [string range $text $pos [expr {$a - 1}]] [string repeat \n [regexp -all \n [string range $text $a $b]]]
        set pos [expr {$b + 1}]
    }
    append out [string range $text $pos end]
    set toks {}; set tlines {}; set n 0
    foreach line [split $out \n] {
        incr n
        regsub {//.*$} $line "" line
        if {[regexp {^\s*`} $line]} continue
        foreach t [regexp -all -inline {\[[^\]]*\]|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9][0-9_]*(?:'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?|'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\S} $line] {
            lappend toks $t; lappend tlines $n
        }
    }
    set mods [dict create]
    foreach i [lsearch -all -exact $toks module] { dict lappend mods [lindex $toks $i+1] $i }
    set r [list $toks $tlines $mods]
    dict set vcache $key $r
    return $r
}

# Whether a Verilog file holds a module of that name (read as v_ports reads it).
proc ::kit::pindir::v_has_module {path cell} {
    return [dict exists [lindex [v_tokens $path] 2] $cell]
}

proc ::kit::pindir::v_ports {path cell} {
    lassign [v_tokens $path] toks tlines mods
    set ports [dict create]; set header {}; set found 0
    set nt [llength $toks]
    set starts [expr {[dict exists $mods $cell] ? [dict get $mods $cell] : {}}]
    set after -1
    set types {wire reg logic signed unsigned tri var}
    set isname {apply {{t} { expr {[regexp {^(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)$} $t] && $t ni {input output inout module endmodule}} }}}
    foreach i $starts {
        # a `module` keyword inside a module read before (a garbled file) is part of that module
        if {$i <= $after} continue
        set found 1
        set mline [lindex $tlines $i]
        set j [expr {$i + 2}]
        if {[lindex $toks $j] eq "#"} {
            # parameter list: skip the balanced parentheses
            incr j; set depth 0
            while {$j < $nt} {
                set t [lindex $toks $j]; incr j
                if {$t eq "("} { incr depth } elseif {$t eq ")"} { incr depth -1; if {!$depth} break }
            }
        }
        set at [expr {$j < $nt ? [lindex $tlines $j] : [lindex $tlines end]}]
        switch -- [lindex $toks $j] {
            ( { set inheader 1; incr j }
            ; { set inheader 0; incr j }
            default { ::kit::die "$path:$at: module $cell: '[lindex $toks $j]' where its port list '(' or ';' belongs" }
        }
        # where: 0 outside a declaration, 1 after a name (a ',' or the end must follow), 2 after
        # a direction, type, range or ',' (a name must follow)
        set dir ""; set range ""; set where [expr {$inheader ? 2 : 0}]
        set ended 0
        for {} {$j < $nt} {incr j} {
            set t [lindex $toks $j]; set ln [lindex $tlines $j]
            if {$t eq "endmodule"} {
                if {$inheader || $dir ne ""} { ::kit::die "$path:$ln: module $cell: endmodule inside a port declaration" }
                set ended 1; break
            }
            if {$inheader || $dir ne ""} {
                # inside the header or a port declaration: every token must be understood
                set where_ok 1
                if {$t in {input output inout}} {
                    if {$where == 1 || (!$inheader && $where == 2)} { set where_ok 0 } else { set dir $t; set range ""; set where 2; continue }
                } elseif {$t in $types} {
                    if {$dir eq "" || $where == 1} { set where_ok 0 } else { continue }
                } elseif {[string index $t 0] eq "\["} {
                    if {$dir eq "" || $where == 1} { set where_ok 0 } elseif {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $t]} {
                        ::kit::die "$path:$ln: module $cell: bus range '$t' not understood (the kit reads \[m:n\] with numbers)"
                    } else { set range $t; continue }
                } elseif {$t eq ","} {
                    if {$where != 1} { set where_ok 0 } else { set where 2; continue }
                } elseif {$t eq "=" && $where == 1 && !$inheader} {
                    # an initial value: skip to the end of this declarator
                    while {$j+1 < $nt && [lindex $toks $j+1] ni {, ; endmodule}} { incr j }
                    continue
                } elseif {$t eq ")" && $inheader} {
                    if {$where == 2 && [lindex $toks $j-1] ne "("} { set where_ok 0 } else {
                        set inheader 0; set dir ""; set where 0
                        if {[lindex $toks $j+1] ne ";"} { ::kit::die "$path:$ln: module $cell: no ';' after its port list" }
                        incr j
                        continue
                    }
                } elseif {$t eq ";" && !$inheader} {
                    if {$where != 1} { set where_ok 0 } else { set dir ""; set where 0; continue }
                } elseif {[{*}$isname $t]} {
                    if {$where != 2} { set where_ok 0 } else {
                        set where 1
                        set names [list $t]
                        if {$range ne "" && [regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> hi lo]} { set names [bits "$t\[$hi:$lo\]"] }
                        if {$dir eq ""} { foreach b $names { lappend header $b $ln }; continue }
                        foreach b $names {
                            if {[dict exists $ports $b] && [lindex [dict get $ports $b] 0] ne $dir} {
                                ::kit::die "$path:$ln: port $b of module $cell declared $dir, and [lindex [dict get $ports $b] 0] on line [lindex [dict get $ports $b] 1]"
                            }
                            if {![dict exists $ports $b]} { dict set ports $b [list $dir $ln] }
                        }
                        continue
                    }
                } else {
                    set where_ok 0
                }
                set in [expr {$inheader ? "the port list" : "the $dir declaration"}]
                ::kit::die "$path:$ln: module $cell: '$t' not understood in $in"
            }
            # the body outside port declarations
            if {$t in {input output inout}} { set dir $t; set range ""; set where 2; continue }
            if {$t in {begin end endcase endgenerate else fork join generate}} continue
            set close [dict create specify endspecify function endfunction task endtask]
            if {[dict exists $close $t]} {
                # a block whose inputs are not the module's: skipped whole
                set e [dict get $close $t]
                while {$j+1 < $nt && [lindex $toks $j+1] ni [list $e endmodule]} { incr j }
                if {[lindex $toks $j+1] ne $e} { ::kit::die "$path:$ln: module $cell: $t without $e" }
                incr j
                continue
            }
            # any other statement: skipped to its ';'
            while {$j+1 < $nt && [lindex $toks $j+1] ni {; endmodule}} { incr j }
            if {[lindex $toks $j+1] eq ";"} { incr j }
        }
        if {!$ended} { ::kit::die "$path:$mline: module $cell has no endmodule (the file ends inside it)" }
        set after $j
    }
    if {!$found} { ::kit::die "$path: no module $cell" }
    foreach {b ln} $header {
        if {![dict exists $ports $b]} { ::kit::die "$path:$ln: port $b of module $cell has no input/output/inout declaration" }
    }
    if {![dict size $ports]} { ::kit::die "$path: module $cell has no port" }
    return $ports
}
