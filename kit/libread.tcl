# The project's Liberty reader: the kit's invariant (p) (kit/inv_ports.tcl), char/check.tcl (through
# char/libread.tcl, which sources this file), meas/vs_hs.tcl, spec/unmet.tcl and
# tests/cases/vs_hs_sta/sta_cross.tcl.  It lives in kit/ because the kit is self-contained under kit/.
#   lib_validate FILE TEXT   reads the whole text statement by statement with line numbers and stops
#                            (libread::die, exit 2) at the first thing it cannot read, naming
#                            "<file>:<line>: cell <c>, <group path>: <what>"; returns the templates.
#                            Every values/index_N of every table (delay, transition, power,
#                            constraint, templates) must be numbers of its indices' shape, and the
#                            number attributes (libread::numattrs: area, capacitance, ...) one number
#   lib_pins FILE TEXT       lib_validate, and the pins of every cell as the same pass reads them
#                            (the kit's (p)): see libread::record below
#   group_body, groups       the text of a group by brace matching, the groups of a kind in a text
#   nums                     the numbers of a table string; anything not a number ends the run
#   bilinear                 table interpolation as STA does
# A caller runs lib_validate on a file's text before it extracts anything with groups: the
# extraction matches braces and names by regexp, which is only sound on text that has been read
# whole (braces balanced, every statement ended, no brace inside a string or comment).
# Bad input ends in libread::die: the caller's char::die where there is one (char/, meas/, spec/),
# else the kit's kit::die (the kit), else one line "libread: error: ..." and exit 2.  ::libfile
# (named by nums and group_body) comes from the caller.

# ---- the tokenizer and the statement reader
namespace eval libread {
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable numre "^${num}\$"
    # a table string, and the whole argument text of values / index_N: quoted strings of numbers
    variable rowre "^\\s*${num}(?:\\s*,\\s*${num})*\\s*\$"
    variable row "\"\\s*${num}(?:\\s*,\\s*${num})*\\s*\""
    variable tabre "^\\s*${row}(?:\\s*,\\s*${row})*\\s*\$"
    # one line's tokens, longest alternative first wins: a closed or unclosed string, a closed or
    # unclosed comment, punctuation, a backslash, a word; \S takes any other character, so no
    # character but white space is ever passed over
    # simple attributes whose value is one number (value: in a leakage_power group)
    variable numattrs {area capacitance rise_capacitance fall_capacitance max_capacitance min_capacitance
        max_transition cell_leakage_power nom_process nom_temperature nom_voltage default_max_transition
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_derate_from_library}
    # lib_pins: collect the pins of every cell while lib_validate reads the file (libread::record)
    variable collect 0
    variable found {}
    variable pend {}
    variable tokre {"(?:[^"\\]|\\.)*"|"[^"]*$|/\*(?:[^*]|\*+[^*/])*\*+/|/\*(?:[^*]|\*+[^*/])*\**$|[{}();:,]|\\|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
}

# "cell <c>, <kind(args)> / ..." of the open groups (frames below the library), for messages
proc libread::where {stack cur} {
    set cell ""; set path {}
    foreach f [lrange [concat $stack [list $cur]] 1 end] {
        set k [dict get $f kind]
        if {$k eq "library"} continue
        if {$k eq "cell" && $cell eq ""} { set cell [dict get $f name]; continue }
        set a [dict get $f name]
        if {$a eq "" && [dict exists $f related_pin]} { set a "related_pin [dict get $f related_pin]" }
        lappend path "$k\($a\)"
    }
    set s [expr {$cell ne "" ? "cell $cell" : "library"}]
    if {[llength $path]} { append s ", [join $path { / }]" }
    return $s
}
proc libread::fail {file line stack cur what} {
    die "$file:$line: [where $stack $cur]: $what"
}
proc libread::die {msg} {
    if {[llength [info commands ::char::die]]} { ::char::die $msg }
    if {[llength [info commands ::kit::die]]} { ::kit::die $msg }
    puts stderr "libread: error: $msg"
    exit 2
}

# the argument list of a complex attribute {{token line} ...}: items separated by commas
proc libread::items {file sl stack cur name alist} {
    set out {}
    set want item
    foreach a $alist {
        lassign $a t l
        if {$t eq ","} {
            if {$want ne "comma"} { fail $file $l $stack $cur "$name: an empty item (two commas or a leading comma)" }
            set want item
        } else {
            if {$want ne "item"} { fail $file $l $stack $cur "$name: items not separated by a comma" }
            lappend out [list $t $l]
            set want comma
        }
    }
    if {[llength $alist] && $want eq "item"} { fail $file $sl $stack $cur "$name: a trailing comma" }
    return $out
}

# values / index_N: every string holds numbers only; returns the entry count of each string
proc libread::table_attr {file sl stack cur name alist} {
    variable numre
    variable rowre
    set lens {}; set lines {}
    set r 0
    foreach it [items $file $sl $stack $cur $name $alist] {
        lassign $it t l
        incr r
        if {[string index $t 0] ne "\""} { fail $file $l $stack $cur "$name item $r '$t' is not a quoted string" }
        set t [string range $t 1 end-1]
        if {![regexp $rowre $t]} {
            set e 0
            foreach x [split $t ,] {
                incr e
                set x [string trim $x]
                if {![regexp $numre $x]} {
                    set what [expr {$x eq "" ? "an empty entry" : "'$x' is not a number"}]
                    fail $file $l $stack $cur "$name row $r, entry $e: $what"
                }
            }
        }
        lappend lens [llength [split $t ,]]
        lappend lines $l
    }
    if {!$r} { fail $file $sl $stack $cur "$name: no values" }
    return [list $lens $lines]
}

# a group closes: a template is kept, a table is checked against its indices
proc libread::close_group {file line stack cur tplvar} {
    upvar 1 $tplvar tpl
    set kind [dict get $cur kind]
    if {[string match *_template $kind] && [llength $stack] == 2} {
        set nv 0
        foreach k {1 2 3} { if {[dict exists $cur variable_$k]} { set nv $k } }
        set d [dict create nvars $nv line [dict get $cur line]]
        foreach k {1 2 3} { if {[dict exists $cur index_$k]} { dict set d index_$k [dict get $cur index_$k] } }
        dict set tpl [dict get $cur name] $d
    }
    if {![dict exists $cur values]} return
    lassign [dict get $cur values] vl lens rl
    set tname [dict get $cur name]
    if {$tname eq "scalar"} {
        if {[llength $lens] != 1 || [lindex $lens 0] != 1} {
            fail $file $vl $stack $cur "a scalar table holds [llength $lens] string(s) of [join $lens ,] number(s), not one number"
        }
        return
    }
    if {![dict exists $tpl $tname]} {
        fail $file [dict get $cur line] $stack $cur "table template '$tname' is not defined before this table"
    }
    set t [dict get $tpl $tname]
    set nv [dict get $t nvars]
    if {!$nv} { fail $file [dict get $cur line] $stack $cur "table template '$tname' (line [dict get $t line]) has no variable_1" }
    set n {}
    foreach k {1 2 3} {
        set own [dict exists $cur index_$k]
        if {$k > $nv} {
            if {$own} { fail $file [dict get $cur line] $stack $cur "index_$k given, but template '$tname' has $nv variable(s)" }
            continue
        }
        if {$own} { lappend n [lindex [dict get $cur index_$k] 0] "index_$k of the table"
        } elseif {[dict exists $t index_$k]} { lappend n [lindex [dict get $t index_$k] 0] "index_$k of template '$tname'"
        } else { fail $file [dict get $cur line] $stack $cur "no index_$k, neither in the table nor in template '$tname'" }
    }
    # the strings of values: one for a 1-D table, len1 (x len2 for 3-D) for 2-D and 3-D
    switch $nv {
        1 { set rows 1; set cols [lindex $n 0]; set rwhy "a 1-D table"; set cwhy [lindex $n 1] }
        2 { set rows [lindex $n 0]; set cols [lindex $n 2]; set rwhy "[lindex $n 1] has $rows"; set cwhy [lindex $n 3] }
        3 { set rows [expr {[lindex $n 0] * [lindex $n 2]}]; set cols [lindex $n 4]
            set rwhy "[lindex $n 1] x [lindex $n 3] is $rows"; set cwhy [lindex $n 5] }
    }
    if {[llength $lens] != $rows} { fail $file $vl $stack $cur "values has [llength $lens] row(s), expected $rows ($rwhy)" }
    set r 0
    foreach c $lens {
        incr r
        if {$c != $cols} { fail $file [lindex $rl [expr {$r - 1}]] $stack $cur "values row $r has $c number(s), expected $cols ($cwhy has $cols)" }
    }
}

# the statements, on the reader's state in the caller (stack cur tpl nlib)
proc libread::open_group {file sl name alist} {
    upvar 1 stack stack cur cur nlib nlib
    set a [items $file $sl $stack $cur $name $alist]
    set gname [join [lmap x $a {string trim [lindex $x 0] "\""}] ,]
    if {![llength $stack]} {
        if {$name ne "library"} { fail $file $sl $stack $cur "'$name' group outside the library group" }
        if {[incr nlib] > 1} { fail $file $sl $stack $cur "a second library group" }
    }
    lappend stack $cur
    set cur [dict create kind $name name $gname line $sl]
}
proc libread::end_group {file ln} {
    upvar 1 stack stack cur cur tpl tpl
    if {![llength $stack]} { fail $file $ln $stack $cur "'\}' without an open group" }
    close_group $file $ln $stack $cur tpl
    variable collect
    if {$collect} { record $file $stack $cur }
    set cur [lindex $stack end]
    set stack [lrange $stack 0 end-1]
}
proc libread::simple_attr {file sl name vals} {
    upvar 1 stack stack cur cur
    if {![llength $vals]} { fail $file $sl $stack $cur "'$name :' has no value" }
    if {![llength $stack]} { fail $file $sl $stack $cur "'$name' outside the library group" }
    switch -glob -- $name {
        variable_[123] { dict set cur $name 1 }
        related_pin { dict set cur related_pin [string trim [join $vals] "\""] }
        direction - function - pg_type - timing_type - clock_gate_out_pin - clock_gating_integrated_cell {
            # kept for lib_pins (libread::record), with the line that states it
            dict set cur $name [list [string trim [join $vals] "\""] $sl]
        }
    }
    # the number attributes the project's readers and the tools take a value of (area, pin
    # capacitance, leakage, limits): a value that is not one number ends the run like a table's
    variable numattrs
    variable numre
    if {$name in $numattrs || ($name eq "value" && [dict get $cur kind] eq "leakage_power")} {
        set v [string trim [join $vals] "\""]
        if {[llength $vals] != 1 || ![regexp $numre [string trim $v]]} { fail $file $sl $stack $cur "$name '[join $vals]' is not a number" }
    }
}
proc libread::complex_attr {file sl name alist} {
    upvar 1 stack stack cur cur
    if {![llength $stack]} { fail $file $sl $stack $cur "'$name' outside the library group" }
    switch -glob -- $name {
        values - index_[123] { table_store $file $sl $name {*}[table_attr $file $sl $stack $cur $name $alist] }
    }
}
# values / index_N read: the entry count of each string and the line of each string
proc libread::table_store {file sl name lens lines} {
    upvar 1 stack stack cur cur
    if {$name eq "values"} {
        dict set cur values [list $sl $lens $lines]
    } else {
        if {[llength $lens] != 1} { fail $file $sl $stack $cur "$name holds [llength $lens] strings, not one" }
        dict set cur $name $lens
    }
}

# lib_pins: a group closes.  The cell's own pin and pg_pin groups (not those of a test_cell, a bus
# or a bundle) and the timing groups of its pins are kept; at the cell's end they become
#   found: dict cell -> {line L pins P arcs A unread U ?icg {value line}?}
#     P: dict pin -> {group pin|pg_pin line L direction {value line} function {value line}
#                     pg_type {value line} clock_gate_out_pin {value line}}   (an attribute the
#                     group does not state is absent)
#     icg: the cell's clock_gating_integrated_cell (an integrated clock gate)
#     A: list of {pin related_pin timing_type line}  (timing_type "" where the group states none)
#     U: list of {what line}: groups that hold ports the reader does not read (bus, bundle)
# A cell or a pin defined twice is bad input: which of the two is meant cannot be told.
proc libread::record {file stack cur} {
    variable found
    variable pend
    set kind [dict get $cur kind]
    set depth [llength $stack]
    if {$kind eq "cell" && $depth == 2} {
        set c [dict get $cur name]
        if {[dict exists $found $c]} {
            fail $file [dict get $cur line] $stack $cur "cell $c defined twice (first on line [dict get $found $c line])"
        }
        set d [dict create line [dict get $cur line] pins {} arcs {} unread {}]
        if {[dict exists $cur clock_gating_integrated_cell]} { dict set d icg [dict get $cur clock_gating_integrated_cell] }
        foreach k {pins arcs unread} { if {[dict exists $pend $k]} { dict set d $k [dict get $pend $k] } }
        dict set found $c $d
        set pend {}
        return
    }
    if {$depth < 3 || [dict get [lindex $stack 2] kind] ne "cell"} return
    set parent [dict get [lindex $stack end] kind]
    if {$depth == 3 && $kind in {pin pg_pin}} {
        set p [dict create group $kind line [dict get $cur line]]
        foreach a {direction function pg_type clock_gate_out_pin} { if {[dict exists $cur $a]} { dict set p $a [dict get $cur $a] } }
        # pin (A, B) { ... }: one group for several pins
        foreach n [split [dict get $cur name] ,] {
            set n [string trim $n]
            if {[dict exists $pend pins $n]} {
                fail $file [dict get $cur line] $stack $cur "$kind $n defined twice in the cell (first on line [dict get $pend pins $n line])"
            }
            dict set pend pins $n $p
        }
    } elseif {$depth == 3 && $kind in {bus bundle}} {
        dict lappend pend unread [list "$kind ([dict get $cur name])" [dict get $cur line]]
    } elseif {$depth == 4 && $kind eq "timing" && $parent eq "pin"} {
        set tt [expr {[dict exists $cur timing_type] ? [dict get $cur timing_type] : {"" ""}}]
        set rp [expr {[dict exists $cur related_pin] ? [dict get $cur related_pin] : ""}]
        dict lappend pend arcs [list [dict get [lindex $stack end] name] $rp [lindex $tt 0] [dict get $cur line]]
    }
}
proc lib_pins {file text} {
    set libread::collect 1
    set libread::found [dict create]
    set libread::pend {}
    lib_validate $file $text
    set libread::collect 0
    set r $libread::found
    set libread::found {}
    return $r
}

proc lib_validate {file text} {
    set tokre $libread::tokre
    set tabre $libread::tabre
    set tpl {}
    # frames: dicts kind name line (+ variable_N, index_N {len}, values {line lens}, related_pin)
    set stack {}
    set cur [dict create kind "" name "" line 0]
    set nlib 0
    set st 0           ;# 0 statement start, 1 name read, 2 simple value, 3 arguments, 4 after ')'
    set incom 0; set cl 0
    set cont 0
    set ln 0
    set buf {}         ;# {line text ...}: the physical lines of one statement continued by '\'
    set badin "*\[(){}\n\]*"
    foreach line [split [append text \n] \n] {
        incr ln
        # fast path: one whole statement, possibly continued by backslashes, without a comment, a
        # backslash or a brace in a string or a string across lines (a closing brace, a simple
        # attribute, a group header or a complex attribute of quoted strings); else tokenized
        if {!$st && !$incom} {
            set tr [string trimright $line]
            if {[string index $tr end] eq "\\"} { lappend buf $ln $line; continue }
            lappend buf $ln $line
            set l0 [lindex $buf 0]
            set tl [string trim [join [lmap {l x} $buf {
                set x [string trimright $x]
                expr {[string index $x end] eq "\\" ? [string range $x 0 end-1] : $x}
            }] \n]]
            if {[string first / $tl] < 0 && [string first \\ $tl] < 0} {
                if {$tl eq ""} { set buf {}; continue }
                if {$tl eq "\}"} { libread::end_group $file $l0; set buf {}; continue }
                set e [string index $tl end]
                set pc [string first ( $tl]; set cc [string first : $tl]
                if {$e eq ";" && $cc > 0 && ($pc < 0 || $cc < $pc)} {
                    set name [string trimright [string range $tl 0 [expr {$cc - 1}]]]
                    set v [string trim [string range $tl [expr {$cc + 1}] end-1]]
                    if {[string is wordchar -strict $name] && [string first \n $tl] < 0
                        && [regexp {^(?:"[^"{}]*"|[^\s{}();:,"]+)$} $v]} {
                        libread::simple_attr $file $l0 $name [list $v]
                        set buf {}; continue
                    }
                } elseif {($e eq ";" || $e eq "\{") && $pc > 0 && ($cc < 0 || $pc < $cc)} {
                    set name [string trimright [string range $tl 0 [expr {$pc - 1}]]]
                    set rc [string last ) $tl]
                    # a table attribute whose whole text is quoted strings of numbers (one regexp)
                    if {$e eq ";" && ($name eq "values" || [string match {index_[123]} $name]) && $rc > $pc && [llength $stack]
                        && [string trim [string range $tl [expr {$rc + 1}] end-1]] eq ""
                        && [regexp $tabre [set at [string range $tl [expr {$pc + 1}] [expr {$rc - 1}]]]]} {
                        set lens {}; set rl {}; set lq $l0
                        foreach {o x} [split $at \"] {
                            if {$x eq ""} break
                            if {$o ne ""} { incr lq [expr {[llength [split $o \n]] - 1}] }
                            lappend lens [llength [split $x ,]]; lappend rl $lq
                        }
                        libread::table_store $file $l0 $name $lens $rl
                        set buf {}; continue
                    }
                    set q [split [string range $tl [expr {$pc + 1}] [expr {$rc - 1}]] \"]
                    set ok [expr {$rc > $pc && [string trim [string range $tl [expr {$rc + 1}] end-1]] eq ""
                                  && [string is wordchar -strict $name] && [llength $q] % 2 == 1}]
                    set alist {}
                    if {$ok && [llength $q] > 1} {
                        # outside the quotes: nothing at the ends, one comma between two strings;
                        # a string's line counted from the newlines before it
                        set k 0; set lq $l0
                        if {[string trim [lindex $q end]] ne ""} { set ok 0 }
                        foreach {o x} [lrange $q 0 end-1] {
                            if {!$ok} break
                            if {$o ne ""} { incr lq [expr {[llength [split $o \n]] - 1}] }
                            if {$k == 0 ? [string trim $o] ne "" : [string trim $o] ne ","} { set ok 0; break }
                            if {[string match $badin $x]} { set ok 0; break }
                            if {[incr k] > 1} { lappend alist [list , $lq] }
                            lappend alist [list "\"$x\"" $lq]
                        }
                    } elseif {$ok && [string trim [lindex $q 0]] ne ""} { set ok 0 }
                    if {$ok} {
                        if {$e eq ";"} { libread::complex_attr $file $l0 $name $alist } else { libread::open_group $file $l0 $name $alist }
                        set buf {}; continue
                    }
                }
            }
        } else { lappend buf $ln $line }
        foreach {ln line} $buf {
            if {$incom} {
                set e [string first "*/" $line]
                if {$e < 0} { if {[string match {*[{}]*} $line]} { libread::fail $file $ln $stack $cur "a brace inside a comment" }; continue }
                if {[string match {*[{}]*} [string range $line 0 $e]]} { libread::fail $file $ln $stack $cur "a brace inside a comment" }
                set incom 0
                set line [string range $line [expr {$e + 2}] end]
            }
            # a simple attribute ends on its own line (a backslash continues it)
            if {$st == 2 && !$cont} { libread::fail $file $sl $stack $cur "'$name :' is not ended by ';'" }
            set cont 0
            set toks [regexp -all -inline $tokre $line]
            set nt [llength $toks]
            set i 0
            foreach t $toks {
                incr i
                set c [string index $t 0]
                if {$c eq "/" && [string index $t 1] eq "*"} {
                    if {[string match {*[{}]*} $t]} { libread::fail $file $ln $stack $cur "a brace inside a comment" }
                    if {[string length $t] < 4 || [string range $t end-1 end] ne "*/"} { set incom 1; set cl $ln }
                    continue
                }
                if {$c eq "\\"} {
                    if {$i != $nt} { libread::fail $file $ln $stack $cur "a backslash that does not end the line" }
                    set cont 1
                    continue
                }
                if {$c eq "\""} {
                    if {[string length $t] < 2 || [string index $t end] ne "\""} { libread::fail $file $ln $stack $cur "unbalanced quote" }
                    if {[string match {*[{}]*} $t]} { libread::fail $file $ln $stack $cur "a brace inside a quoted string" }
                    set c S
                } elseif {[string first $c "{}();:,"] < 0} { set c W }
                switch $st {
                    0 {
                        switch -- $c {
                            W { set name $t; set sl $ln; set st 1 }
                            "\}" { libread::end_group $file $ln }
                            default { libread::fail $file $ln $stack $cur "'$t' where a statement should begin" }
                        }
                    }
                    1 {
                        switch -- $c {
                            : { set st 2; set vals {} }
                            ( { set st 3; set args {} }
                            default { libread::fail $file $sl $stack $cur "'$name' is followed by '$t', not ':' or '('" }
                        }
                    }
                    2 {
                        switch -- $c {
                            S - W { lappend vals $t }
                            ";" { libread::simple_attr $file $sl $name $vals; set st 0 }
                            default { libread::fail $file $sl $stack $cur "'$name :' is not ended by ';'" }
                        }
                    }
                    3 {
                        switch -- $c {
                            S - W - , { lappend args [list $t $ln] }
                            ")" { set st 4 }
                            default { libread::fail $file $sl $stack $cur "'$name (' is not closed by ')'" }
                        }
                    }
                    4 {
                        switch -- $c {
                            "\{" { libread::open_group $file $sl $name $args; set st 0 }
                            ";" { libread::complex_attr $file $sl $name $args; set st 0 }
                            default { libread::fail $file $sl $stack $cur "'$name (...)' is not ended by ';'" }
                        }
                    }
                }
            }
        }
        set buf {}
    }
    if {$incom} { libread::fail $file $cl $stack $cur "the comment begun here is not closed at the end of the file" }
    if {[llength $stack]} {
        set what "the file ends inside this group, begun here ([llength $stack] group(s) open"
        if {$st} { append what "; the statement '$name' of line $sl is unfinished" }
        libread::fail $file [dict get $cur line] $stack $cur "$what)"
    }
    if {$st} { libread::fail $file $sl $stack $cur "the statement '$name' is unfinished at the end of the file" }
    if {!$nlib} { libread::die "$file: no library group (not a Liberty file?)" }
    return $tpl
}

# ---- extraction from a text that lib_validate has read
# the text of a group by brace matching
proc group_body {text start} {
    set i [string first "\{" $text $start]
    set depth 0
    set n [string length $text]
    for {set j $i} {$j < $n} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} { return [string range $text [expr {$i + 1}] [expr {$j - 1}]] } }
    }
    libread::die "$::libfile: unbalanced braces"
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
# the numbers of a table string ("0.1, 0.2", quotes and continuations allowed); an entry that is
# not a number ends the run (lib_validate names its line first on any file it has read)
proc nums {s} {
    set out {}
    foreach x [split [string map {\" " " \\ " "} $s] ,] {
        set x [string trim $x]
        if {![regexp $libread::numre $x]} { libread::die "$::libfile: table entry '$x' is not a number" }
        lappend out $x
    }
    return $out
}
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

# ---- run as a program: tclsh kit/libread.tcl FILE ... (or char/libread.tcl, which sources this
# file) reads each file whole (lib_validate) and prints "libread: <file>: <n> cells read"; exit 2
# with one line on the first fault.  For readers that hand the file to a tool (OpenROAD, ORFS) and
# read no values themselves.
proc libread::main {argv} {
    if {![llength $argv]} { puts stderr "usage: tclsh [info script] FILE.lib ..."; exit 2 }
    foreach f $argv {
        set ::libfile $f
        if {![file readable $f]} { die "$f: file not found" }
        set fh [open $f]; set t [read $fh]; close $fh
        lib_validate $f $t
        puts "libread: $f: [llength [regexp -all -line -inline {^\s*cell\s*\(} $t]] cells read"
    }
    exit 0
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} { libread::main $::argv }
