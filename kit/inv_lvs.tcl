# Invariant (e): netgen LVS of the layout against the schematic netlist.
#   layout:    <cell>.mag extracted by Magic (all cells in one magic run)
#   schematic: <cell>.spice written by xschem from <cell>.sch (never a layout-derived netlist)
# All comparisons run in one netgen process, each to its own .out; the verdict of a cell
# comes only from its .out (netgen exits 0 whatever happens).  Every line of a .out must be one
# the kit knows (report_lines), with exactly one known final result; a missing report, one
# without its final result or with a line the kit does not know stops the run (exit 2).
# A comparison that fails is run again with W and L left out, so that the FAIL can name the
# schematic device, the layout device netgen matches it to, and the W or L that differ
# (rematch).  A view that is missing is a check not run ("<cell>.mag missing: LVS not run").
#
# Shorted ports.  The tap cell ties VNB to VGND and VPB to VPWR.  Magic writes a port that is
# shorted to another one as a zero-ohm resistor (ext2spice short resistor; the default would
# drop one name of each pair), and the tap schematic draws the same ties as 0-ohm resistors.
# Only such ties between a body pin and its rail (template body_pins) are accepted as
# schematic elements besides the template's devices.
# Device-less cells with no ties (fill): netgen does not compare empty cells ("Not checked"),
# so for them the port sets of layout and schematic are compared here, and nothing else
# is claimed.
#
# Port order (e.order).  netgen and the kit's port checks match ports by name, so a .subckt line
# with two ports swapped passes them; whatever calls the cell by position (a characterization
# deck, a block's SPICE netlist, a CDL) is then wired wrong.  So the order is compared here: the
# extracted layout's .subckt lists the schematic netlist's ports in the same order, and the
# schematic's order is the template's port_order (every input in the schematic's order, the
# named supply and body pins the cell has, every output).  A port's kind comes from the
# schematic (.sch pin symbols), else the Verilog model, else the LEF DIRECTION (a foreign library
# that ships neither); a port the template's order has no place for fails.

namespace eval ::inv::e {}

# A SPICE number with an optional scale suffix (t g meg k m mil u n p f, any case): its value, or
# "" when the text is no number.  hd netlists write W=650000u, Magic w=0.65: both are 0.65.
proc ::inv::e::number {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|t|g|k|m|u|n|p|f)?$} $s -> v suf]} { return "" }
    set mul [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suf]]
    return [expr {double($v) * $mul}]
}

# Read a SPICE netlist: returns dict with ports (list) and elems (list of {name model nodes params
# line}, line: where the element starts in file).  Continuation lines are joined; only the .subckt
# named cell is returned ("" when the file has none).  A hierarchical cell (an instance of another
# .subckt of the same file, e.g. sky130_fd_sc_hd__macro_sparecell) is flattened, so the device
# checks and counts see its leaf devices on both sides.
# The reader fails closed: a line it cannot read as SPICE (a byte that is no SPICE text, a
# parameter that is not name=number, a node after the parameters, too few nodes, a control line it
# does not know, a leaf instance with another node count than the model's other instances) and a
# file that ends inside a .subckt (cut short) stop the kit run with one line naming the file and
# the line (exit 2), since a netlist read in part would be compared in part.
proc ::inv::e::read_spice {file cell} {
    if {[catch {open $file} fh]} { kit::die "$file: cannot read: $fh" }
    # bytes as they are, so that a byte outside printable ASCII is seen and named
    fconfigure $fh -translation auto -encoding iso8859-1
    set text [read $fh]; close $fh
    # logical lines {line text}: a '+' line continues the last element or control line (comments
    # between them are skipped, as SPICE does)
    set logical {}; set n 0; set last 0
    foreach raw [split $text \n] {
        incr n
        if {[regexp {[^\t\x20-\x7e]} $raw c]} {
            kit::die "$file:$n: garbled line: byte [format 0x%02x [scan $c %c]] is not SPICE text"
        }
        set t [string trim $raw]
        if {$t eq ""} continue
        set last $n
        if {[string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {![llength $logical]} { kit::die "$file:$n: garbled line: a continuation '+' with no line before it to continue" }
            lset logical end 1 "[lindex $logical end 1] [string range $t 1 end]"
            continue
        }
        lappend logical [list $n $t]
    }
    set subs [dict create]; set cur ""; set opened 0
    foreach l $logical {
        lassign $l n line
        set toks [regexp -all -inline {\S+} $line]
        set t0 [string tolower [lindex $toks 0]]
        if {[string index $t0 0] eq "."} {
            switch -- $t0 {
                .subckt {
                    if {$cur ne ""} { kit::die "$file:$n: '.subckt' inside '.subckt $cur' of line $opened, which has no '.ends'" }
                    set cur [lindex $toks 1]
                    if {$cur eq "" || [string first = $cur] >= 0} { kit::die "$file:$n: garbled line: '.subckt' without a name" }
                    if {[dict exists $subs $cur]} { kit::die "$file:$n: a second '.subckt $cur'" }
                    set ports {}
                    foreach t [lrange $toks 2 end] {
                        if {[string first = $t] < 0} { lappend ports $t; continue }
                        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[^=]+$} $t]} { kit::die "$file:$n: garbled line: '$t' is no parameter name=value" }
                    }
                    set opened $n
                    dict set subs $cur [dict create ports $ports elems {}]
                }
                .ends {
                    if {$cur eq ""} { kit::die "$file:$n: '.ends' outside any '.subckt'" }
                    if {[llength $toks] > 1 && [lindex $toks 1] ne $cur} { kit::die "$file:$n: '.ends [lindex $toks 1]' closes '.subckt $cur' of line $opened" }
                    set cur ""
                }
                .end {
                    if {$cur ne ""} { kit::die "$file:$n: '.end' inside '.subckt $cur' of line $opened, which has no '.ends'" }
                    break
                }
                .param - .option - .options - .global - .include - .lib - .model {}
                default { kit::die "$file:$n: garbled line: unknown control line '[lindex $toks 0]'" }
            }
            continue
        }
        set name [lindex $toks 0]
        if {![regexp {^[A-Za-z][^=]*$} $name]} { kit::die "$file:$n: garbled line: '$name' is no element name" }
        set plain {}; set params {}
        foreach t [lrange $toks 1 end] {
            if {[string first = $t] < 0} {
                if {[llength $params]} { kit::die "$file:$n: garbled line: '$t' after the parameters of $name (nodes and model come before name=value)" }
                lappend plain $t
                continue
            }
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $t -> pn pv]} { kit::die "$file:$n: garbled line: '$t' of $name is no parameter name=value" }
            if {[number $pv] eq ""} { kit::die "$file:$n: garbled line: parameter $pn of $name is '$pv', not a number" }
            lappend params $t
        }
        set k [string index $t0 0]
        # nodes and model or value each element needs at the least
        set need [dict get {x 2 m 5 d 3 r 3 c 3 l 3} [expr {$k in {x m d r c l} ? $k : "x"}]]
        if {$k in {r c l} && [llength $plain] == 2 && [llength $params]} { set need 2 }
        if {[llength $plain] < $need} { kit::die "$file:$n: garbled line: $name has [llength $plain] nodes and model, needs at least $need" }
        switch -- $k {
            x { set el [list $name [lindex $plain end] [lrange $plain 0 end-1] $params $n] }
            r { set el [list $name R [lrange $plain 0 1] [concat [lrange $plain 2 end] $params] $n] }
            default { set el [list $name [string toupper $k] $plain $params $n] }
        }
        # elements outside a .subckt belong to no cell; they are read (and so checked) only
        if {$cur ne ""} { dict with subs $cur { lappend elems $el } }
    }
    if {$cur ne ""} {
        kit::die "$file:$last: the file ends inside '.subckt $cur' of line $opened, with no '.ends' (cut short)"
    }
    # every leaf instance of one model has the same node count (a line cut short or run together
    # with the next one does not)
    set arity [dict create]
    dict for {s d} $subs {
        foreach el [dict get $d elems] {
            lassign $el name model nodes params n
            if {![string match -nocase x* $name] || [dict exists $subs $model]} continue
            if {![dict exists $arity $model]} { dict set arity $model [list [llength $nodes] $name $n]; continue }
            lassign [dict get $arity $model] k0 name0 n0
            if {[llength $nodes] != $k0} {
                kit::die "$file:$n: garbled line: $name of $model has [llength $nodes] nodes, $name0 (line $n0) has $k0"
            }
        }
    }
    if {![dict exists $subs $cell]} { return "" }
    return [dict create ports [dict get $subs $cell ports] elems [flatten $file $subs $cell "" {} 0]]
}

# Leaf elements of subckt cell of subs; prefix names the instance path, map its ports' nets.
proc ::inv::e::flatten {file subs cell prefix map depth} {
    if {$depth > 20} { kit::die "$file: subcircuit $cell nests more than 20 levels" }
    set r {}
    foreach el [dict get $subs $cell elems] {
        lassign $el name model nodes params n
        set nodes [lmap x $nodes { expr {[dict exists $map $x] ? [dict get $map $x] : ($prefix eq "" ? $x : "$prefix/$x")} }]
        if {[string match -nocase x* $name] && [dict exists $subs $model] && $model ne $cell} {
            set ports [dict get $subs $model ports]
            if {[llength $ports] != [llength $nodes]} { kit::die "$file:$n: instance $name of $model has [llength $nodes] nodes, $model has [llength $ports] ports" }
            set m [dict create]
            foreach p $ports x $nodes { dict set m $p $x }
            lappend r {*}[flatten $file $subs $model [expr {$prefix eq "" ? $name : "$prefix/$name"}] $m [expr {$depth+1}]]
            continue
        }
        lappend r [list [expr {$prefix eq "" ? $name : "$prefix/$name"}] $model $nodes $params $n]
    }
    return $r
}

# Schematic elements outside the template's device lists; returns a reason or "".
proc ::inv::e::bad_devices {sch} {
    set allowed [concat [kit::tpl devices_allowed] [expr {[kit::tpl_has devices_optional] ? [kit::tpl devices_optional] : {}}]]
    set ties {}
    foreach {body rail} [kit::tpl body_pins] { lappend ties [lsort [list $body $rail]] }
    foreach el [dict get $sch elems] {
        lassign $el name model nodes params
        if {$model eq "R"} {
            # a 0-ohm resistor is accepted only as a body-to-rail tie
            set val [lindex $params 0]
            if {[string is double -strict $val] && $val == 0 && [lsort $nodes] in $ties} continue
            return "schematic element $name ($model [join $nodes]) is not a template device nor a body-to-rail tie"
        }
        if {$model ni $allowed} {
            return "schematic device $name uses $model, not in the template's devices_allowed/devices_optional"
        }
    }
    return ""
}

proc ::inv::e::names {l} { expr {[llength $l] ? [join $l ", "] : "none"} }

# Kinds (input/output/inout) of a cell's ports and the view they come from: {kinds source}, or
# {"" ""} when no view states them.
proc ::inv::e::port_kinds {cell} {
    if {![llength [info procs ::kit::pindir::cell_ports]]} { source [file join $::kit::kitdir portread.tcl] }
    lassign [::kit::pindir::cell_ports $cell] ports src
    set kinds [dict create]
    if {$src ne ""} {
        dict for {p kl} $ports {
            dict set kinds $p [dict get {ipin input opin output iopin inout input input output output inout inout} [lindex $kl 0]]
        }
        return [list $kinds $src]
    }
    if {[kit::view $cell lef] ne ""} {
        if {![llength [info procs ::lef::cell_macro]]} {
            foreach f {geom.tcl lefread.tcl} { source [file join $::kit::kitdir $f] }
        }
        set m [::lef::cell_macro $cell]
        if {$m ne ""} {
            dict for {p pd} [dict get $m pins] {
                set d [string tolower [dict get $pd direction]]
                if {$d in {input output inout}} { dict set kinds $p $d }
            }
            return [list $kinds "[file tail [kit::view $cell lef]] DIRECTION"]
        }
    }
    return {{} {}}
}

# The port order of the template for a cell whose schematic netlist lists ports (in that order)
# of the given kinds: {order ""} or {"" reason}.
proc ::inv::e::stated_order {ports kinds src} {
    set rule [kit::tpl port_order]
    set named [lmap it $rule { expr {$it in {input output inout} ? [continue] : $it} }]
    set want {}; set placed {}
    foreach it $rule {
        if {$it in {input output inout}} {
            foreach p $ports {
                if {$p in $named || ![dict exists $kinds $p] || [dict get $kinds $p] ne $it} continue
                lappend want $p; lappend placed $p
            }
        } elseif {$it in $ports} {
            lappend want $it; lappend placed $it
        }
    }
    set rest {}
    foreach p $ports {
        if {$p in $placed} continue
        if {![dict exists $kinds $p]} {
            lappend rest "$p (no kind in $src)"
        } else {
            lappend rest "$p ([dict get $kinds $p] in $src)"
        }
    }
    if {[llength $rest]} { return [list "" "the template's port_order ($rule) has no place for [join $rest {, }]"] }
    return [list $want ""]
}

# e.order for one cell: a list of failure texts (empty when the orders agree).
proc ::inv::e::order_check {cell sch lay} {
    set sp [dict get $sch ports]; set lp [dict get $lay ports]
    set why {}
    if {$lp ne $sp} {
        for {set i 0} {$i < [llength $sp]} {incr i} { if {[lindex $lp $i] ne [lindex $sp $i]} break }
        lappend why "port order: the extracted layout's .subckt lists [join $lp { }], the schematic netlist's [join $sp { }] (position [expr {$i+1}]: [lindex $lp $i] in layout, [lindex $sp $i] in schematic)"
    }
    if {[kit::tpl_has port_order]} {
        lassign [port_kinds $cell] kinds src
        if {$src eq ""} {
            # a check that cannot run: counted as a violation, reported as not checked
            kit::skip $cell e "$cell.sch, $cell.v and $cell.lef missing: no view states the port kinds, so the schematic netlist's port order is not compared with the template's port_order (e.order)"
        } else {
            lassign [stated_order $sp $kinds $src] want bad
            if {$bad ne ""} {
                lappend why "port order: $bad"
            } elseif {$want ne $sp} {
                for {set i 0} {$i < [llength $sp]} {incr i} { if {[lindex $want $i] ne [lindex $sp $i]} break }
                lappend why "port order: the schematic netlist's .subckt lists [join $sp { }], the template's port_order ([kit::tpl port_order], kinds from $src) gives [join $want { }] (position [expr {$i+1}]: [lindex $sp $i], want [lindex $want $i])"
            }
        }
    }
    return $why
}

# 0-ohm ties of a netlist as a sorted list of "a-b" (node names sorted in each pair).
proc ::inv::e::ties {net} {
    set r {}
    foreach el [dict get $net elems] {
        lassign $el name model nodes params
        set val [lindex $params 0]
        if {$model eq "R" && [string is double -strict $val] && $val == 0} { lappend r [join [lsort $nodes] -] }
    }
    return [lsort $r]
}

# The lines a netgen comparison report (.out) is made of, each a regexp and a kind.  Every line of
# a report must be one of them: a line the kit does not know is not passed over (it may be the one
# that says what went wrong), it stops the run (exit 2) naming the report and the line.
# Two-column rows (a '|' in the line) are the tables: pins, device classes, the fragments of a
# mismatch.  Within a "Circuit N instance X network:" block, indented "name = value" lines list
# the properties of a parallel/series network.
set ::inv::e::report_lines {
    {^$}                                                                  blank
    {^\.$}                                                                end
    {^-+(\|-+)?$}                                                         rule
    {\|}                                                                  row
    {^Final result: (.*)$}                                                final
    {^Subcircuit (pins|summary):$}                                        head
    {^Circuit 1 cell \S+ and Circuit 2 cell \S+ are black boxes\.$}       info
    {^Warning: Equate pins:  cell \S+ is a placeholder, treated as a black box\.$} info
    {^Cell pin lists are equivalent\.$}                                   info
    {^Cell pin lists for \S+ and \S+ altered to match\.$}                 info
    {^Device classes \S+ and \S+ are equivalent\.$}                       info
    {^Cell \S+ \(\d+\) disconnected node: \S+$}                           info
    {^Class \S+ \(\d+\):  Merged \d+ (parallel|series) devices?\.$}       info
    {^Resolving symmetries by (property value|pin name|net name)\.$}      info
    {^Netlists match with \d+ symmetr(y|ies)\.$}                          info
    {^Port matching may fail to disambiguate symmetries\.$}               info
    {^Netlists match uniquely\.$}                                         info
    {^Netlists match uniquely with (port and property|port|property) errors\.$} matchnote
    {^Netlists do not match\.$}                                           nomatch
    {^Property errors were found\.$}                                      properr
    {^The following cells had property errors:$}                         info
    {^ \S+$}                                                              info
    {^(\S+) vs\. (\S+):$}                                                 propdev
    {^ (\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([0-9.]+)%, cutoff=([0-9.]+)%\)$} propval
    {^Circuit [12] parallel/series network does not match Circuit [12]$}  info
    {^Circuit [12] instance \S+ network:$}                                network
    {^  \S+ = \S+$}                                                       netprop
    {^(NET|DEVICE) mismatches: Class fragments follow \(with (node )?fanout counts\):$} info
    {^ +Parallelized instances disagree on pin connections\.$}            info
    {^ +Circuit[12] instance \S+ pin \S+ connections are (tied together|no connects) \(\d+\)$} info
    {^ +Networks match locally but not globally\.$}                     info
    {^ +Probably connections are swapped\.$}                            info
    {^ +Check the end of logfile .* for implicated nodes\.$}            info
}
# the final results the kit knows; any other stops the run
set ::inv::e::finals {{Circuits match uniquely.} {Netlists do not match.} {Top level cell failed pin matching.}}

# Read a netgen .out: a dict of what it says (final, props, ...).  A missing report, a report
# without its final result, one with two, a final result or a line the kit does not know: exit 2
# with one line naming the report (and the line).
proc ::inv::e::report {out} {
    if {![file exists $out]} { kit::die "$out: netgen wrote no report (the comparison did not run)" }
    if {[catch {open $out} fh]} { kit::die "$out: cannot read netgen's report: $fh" }
    set text [read $fh]; close $fh
    set r [dict create final "" finalline 0 text $text props {} nomatch 0 properr 0 mismatch 0 devrows {} pinrows {} noinst "" nopin 0 unmatched {}]
    set n 0; set innet 0; set prop ""
    foreach line [split $text \n] {
        incr n
        set kind ""
        foreach {re k} $::inv::e::report_lines {
            if {$k eq "netprop" && !$innet} continue
            if {[regexp $re $line]} { set kind $k; break }
        }
        if {$kind eq ""} {
            kit::die "$out:$n: a line of netgen's report the kit does not understand: '[string range $line 0 79]'"
        }
        set innet [expr {$kind in {network netprop}}]
        switch -- $kind {
            final {
                if {[dict get $r finalline]} { kit::die "$out:$n: a second 'Final result' (the first at line [dict get $r finalline]): two comparisons in one report" }
                regexp {^Final result: (.*)$} $line -> v
                set v [string trim $v]
                if {$v ni $::inv::e::finals} { kit::die "$out:$n: netgen's final result '$v' is not one the kit knows" }
                dict set r final $v; dict set r finalline $n
            }
            nomatch { dict set r nomatch 1 }
            properr - matchnote {
                if {[string match *property* $line]} { dict set r properr 1 }
            }
            propdev { regexp {^(\S+) vs\. (\S+):$} $line -> a b; set prop [list $a $b] }
            propval {
                if {$prop eq ""} { kit::die "$out:$n: a property value with no 'device vs. device' line before it" }
                regexp {^ (\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([0-9.]+)%, cutoff=([0-9.]+)%\)$} $line -> p v1 v2 d c
                dict lappend r props [list {*}$prop $p $v1 $v2 $d $c]
                dict set r properr 1
            }
            row {
                if {[string first "**Mismatch**" $line] >= 0} { dict set r mismatch 1 }
                if {[regexp {^Number of devices:\s*(\d+)( \*\*Mismatch\*\*)?\s*\|Number of devices:\s*(\d+)} $line -> a m b]} {
                    dict lappend r devrows [list $a $b [expr {$m ne ""}]]
                }
                if {[regexp {^(\S+)\s*\|(\S+) \*\*Mismatch\*\*} $line -> a b]} { dict lappend r pinrows "$a/$b" }
                if {[dict get $r noinst] eq "" && [regexp {^Instance: (\S+).*\|\(no matching instance\)} $line -> frag]} { dict set r noinst $frag }
                # every device without a partner, circuit 1 (layout) and circuit 2 (schematic)
                if {[regexp {^Instance: (\S+)\s*\|\(no matching instance\)} $line -> frag]} { dict lappend r unmatched [list layout $frag] }
                if {[regexp {^\(no matching instance\)\s*\|Instance: (\S+)} $line -> frag]} { dict lappend r unmatched [list schematic $frag] }
                if {[string first "(no matching pin)" $line] >= 0} { dict set r nopin 1 }
            }
        }
    }
    if {![dict get $r finalline]} { kit::die "$out: netgen's report has no 'Final result' line: the comparison did not finish" }
    return $r
}

# Verdict from a netgen .out: "" for a match, else a one-line reason.
proc ::inv::e::verdict {out} {
    set r [report $out]
    set final [dict get $r final]
    # counts of the last summary: circuit 1 is the layout, circuit 2 the schematic
    set devs ""; set devmis 0
    if {[llength [dict get $r devrows]]} {
        lassign [lindex [dict get $r devrows] end] a b devmis
        set devs "$a devices in layout, $b in schematic"
    }
    if {[dict get $r nomatch] || $final eq "Netlists do not match." || [dict get $r mismatch]} {
        if {$devmis} { return "netlists do not match: $devs" }
        if {[dict get $r nomatch] || $final eq "Netlists do not match."} {
            set frag [dict get $r noinst]
            return "netlists do not match (same device count: $devs)[expr {$frag ne "" ? ", unmatched layout device $frag" : ""}]"
        }
        return "pins do not match (layout/schematic: [join [lsort -unique [dict get $r pinrows]] {, }])"
    }
    if {[dict get $r properr]} {
        set detail ""
        if {[llength [dict get $r props]]} {
            lassign [lindex [dict get $r props] 0] i1 i2 p v1 v2
            set detail ": $p $v1 in layout ($i1), $v2 in schematic ($i2)"
        }
        return "property errors$detail"
    }
    if {[dict get $r nopin]} { return "pins do not match: a pin exists on one side only" }
    if {$final ne "Circuits match uniquely."} { return "netgen: $final" }
    return ""
}

# The devices of a failed comparison that netgen matched to nothing (its "no matching instance"
# fragments), each with its model, terminals and W/L as its own netlist writes them; "" if none.
proc ::inv::e::unmatched {r lay sch} {
    set texts {}
    foreach u [lsort -unique [dict get $r unmatched]] {
        lassign $u side ng
        set net [expr {$side eq "layout" ? $lay : $sch}]
        set el ""
        foreach e [dict get $net elems] { if {[ngname $e] eq $ng} { set el $e; break } }
        if {$el eq ""} { lappend texts "$side device $ng"; continue }
        lassign $el name model nodes
        lassign [wl $el] w l
        set t "$side device $name ($model, terminals [join $nodes { }]"
        if {$w ne ""} { append t ", W [fmt $w] L [fmt $l]" }
        lappend texts "$t)"
    }
    if {![llength $texts]} { return "" }
    return "no partner for [join $texts {, }]"
}

# W and L of an element: {W L} as numbers ("" for one it does not carry).  W is the element's
# whole width: W times its multiplier m, which the PDK's netgen setup reads as m devices in
# parallel (merged by adding W); nf splits W into fingers and the setup ignores it (W is the
# total width of all fingers), so nf leaves W as it is.
proc ::inv::e::wl {el} {
    set w ""; set l ""; set m 1
    foreach p [lindex $el 3] {
        if {[regexp -nocase {^w=(.*)$} $p -> v]} { set w [number $v] }
        if {[regexp -nocase {^l=(.*)$} $p -> v]} { set l [number $v] }
        if {[regexp -nocase {^m=(.*)$} $p -> v]} { set m [number $v] }
    }
    if {$w ne "" && $m ne ""} { set w [expr {$w * $m}] }
    return [list $w $l]
}
# Devices an element stands for as drawn: its multiplier m times its finger count nf (Magic
# extracts every finger of a layout as a device of its own).
proc ::inv::e::drawn {el} {
    set n 1
    foreach p [lindex $el 3] {
        if {[regexp -nocase {^(m|nf)=(.*)$} $p -> k v]} {
            set v [number $v]
            if {$v ne "" && $v == round($v) && $v >= 1} { set n [expr {$n * int(round($v))}] }
        }
    }
    return $n
}
proc ::inv::e::ndrawn {net} {
    set n 0
    foreach el [dict get $net elems] { incr n [drawn $el] }
    return $n
}

# netgen's name of an element: model:name, less the X of a subcircuit instance
proc ::inv::e::ngname {el} {
    lassign $el name model
    if {[string match -nocase x* $name]} { set name [string range $name 1 end] }
    return "$model:$name"
}

# Name the devices whose W or L differ, from netgen's matching of a comparison with W and L left
# out (match: dict schematic netgen name -> layout netgen name).  Parallel devices (same model,
# gate, source/drain pair and bulk in the schematic) are interchangeable to netgen, so within
# such a group equal sizes are paired first and only the rest is named.  cutoff: dict W|L ->
# netgen's tolerance in % (from its report), differences within it are left out.  Returns the
# list of {delta text}, largest first; empty when the matching leaves no device unnamed.
proc ::inv::e::name_props {sch lay match cutoff} {
    set byng [dict create]
    foreach el [dict get $lay elems] { dict set byng [ngname $el] $el }
    set groups [dict create]
    foreach el [dict get $sch elems] {
        lassign $el name model nodes
        set ng [ngname $el]
        if {![dict exists $match $ng] || ![dict exists $byng [dict get $match $ng]]} continue
        lassign $nodes d g s b
        dict lappend groups [list $model $g [lsort [list $d $s]] $b [lrange $nodes 4 end]] [list $el [dict get $byng [dict get $match $ng]]]
    }
    set found {}
    dict for {key pairs} $groups {
        set lays [lmap p $pairs {lindex $p 1}]
        set rest {}
        foreach p $pairs {
            set s [lindex $p 0]
            # a layout device of the group with the same W and L: paired, whichever netgen chose
            set j -1
            for {set k 0} {$k < [llength $lays]} {incr k} {
                if {[same [wl $s] [wl [lindex $lays $k]]]} { set j $k; break }
            }
            if {$j >= 0} { set lays [lreplace $lays $j $j]; continue }
            lappend rest $s
        }
        foreach s $rest {
            # netgen's own partner when it is still free, else any free device of the group
            set l [dict get $byng [dict get $match [ngname $s]]]
            set i [lsearch -exact $lays $l]
            if {$i < 0} { set i 0 }
            set l [lindex $lays $i]; set lays [lreplace $lays $i $i]
            lassign [wl $s] sw sl; lassign [wl $l] lw ll
            foreach p {W L} sv [list $sw $sl] lv [list $lw $ll] {
                if {$sv eq "" || $lv eq "" || $sv == $lv} continue
                set delta [expr {200.0 * abs($sv - $lv) / (abs($sv) + abs($lv))}]
                if {[dict exists $cutoff $p] && $delta <= [dict get $cutoff $p]} continue
                set rel [expr {100.0 * ($sv - $lv) / abs($lv)}]
                set how [dict get {W {narrower wider} L {shorter longer}} $p]
                lappend found [list $delta "[lindex $s 0] (layout [lindex $l 0]): $p [fmt $lv] in layout, [fmt $sv] in schematic ([format %.2f [expr {abs($rel)}]] % [lindex $how [expr {$rel > 0}]])"]
            }
        }
    }
    return [lsort -real -decreasing -index 0 $found]
}
proc ::inv::e::same {a b} {
    foreach x $a y $b {
        if {$x eq "" || $y eq ""} { if {$x ne $y} { return 0 }; continue }
        if {abs($x - $y) > 1e-9 * (abs($x) + abs($y))} { return 0 }
    }
    return 1
}
proc ::inv::e::fmt {v} { return [format %.6g $v] }

# A comparison netgen stopped with a Tcl error is no verdict: one line naming the log, exit 2.
proc ::inv::e::lvs_errors {text log} {
    if {[regexp -line {^LVS_ERR (\S+) (.*)$} $text -> c msg]} { kit::die "$log: netgen stopped comparing $c: $msg" }
}

proc ::inv::e::run {cells} {
    set build [file join $kit::build lvs]
    file delete -force $build
    file mkdir $build
    set todo {}
    foreach cell $cells {
        set mag [kit::view $cell mag]; set spi [kit::view $cell spice]
        if {$mag eq ""} { kit::skip $cell e "$cell.mag missing: LVS not run"; continue }
        if {$spi eq ""} { kit::skip $cell e "$cell.spice missing: LVS not run"; continue }
        # magic "loads" any file (a new empty cell), so check the header here
        set fh [open $mag]; gets $fh first; close $fh
        if {$first ne "magic"} { kit::die "$mag: not a Magic layout (first line is not 'magic')" }
        if {[catch {read_spice $spi $cell} sch]} { kit::die "$spi: $sch" }
        if {$sch eq ""} { kit::die "$spi: no '.subckt $cell'" }
        set bad [bad_devices $sch]
        if {$bad ne ""} { kit::fail $cell e $bad; continue }
        set schem($cell) $sch
        lappend todo $cell
    }
    if {![llength $todo]} return

    # One magic run extracts every cell; each cell reports EXT_OK or EXT_ERR so a bad .mag
    # is named, and EXT_DONE proves the script ran to its end.
    set ms [open [file join $build extract.tcl] w]
    puts $ms "extract path [list $build]"
    puts $ms "ext2spice lvs"
    puts $ms "ext2spice short resistor"
    foreach cell $todo {
        set mag [kit::view $cell mag]
        puts $ms [string map [list @CELL@ [list $cell] @MAG@ [list $mag] @OUT@ [list [file join $build $cell.layout.spice]] @DIR@ [list $build]] {
if {[catch {
    load @MAG@
    select clear
    if {[cellname list window] ne {@CELL@}} { error "top cell is '[cellname list window]'" }
    select top cell
    extract all
    ext2spice -p @DIR@ -o @OUT@
} err]} { puts "EXT_ERR @CELL@ [lindex [split $err \n] 0]" } else { puts "EXT_OK @CELL@" }
}]
    }
    puts $ms "puts EXT_DONE"
    puts $ms "quit -noprompt"
    close $ms
    set log [kit::run_tool [file join $build extract.log] EXT_DONE \
        magic -dnull -noconsole -rcfile [kit::tpl magicrc] [file join $build extract.tcl] < /dev/null]
    set ok {}
    foreach cell $todo {
        set lay [file join $build $cell.layout.spice]
        if {[regexp -line "^EXT_ERR [list $cell] (.*)$" $log -> msg]} { kit::die "[kit::view $cell mag]: magic: $msg" }
        if {![regexp -line "^EXT_OK [list $cell]\$" $log] || ![file readable $lay]} {
            kit::die "[kit::view $cell mag]: magic wrote no extracted netlist (see [file join $build extract.log])"
        }
        if {[catch {read_spice $lay $cell} layout($cell)]} { kit::die "$lay: $layout($cell)" }
        if {$layout($cell) eq ""} { kit::die "$lay: magic netlist has no '.subckt $cell'" }
        lappend ok $cell
    }

    # Port sets must agree for every cell (netgen checks pins too, but not for empty cells).
    set cmp {}
    foreach cell $ok {
        set lp [lsort [dict get $layout($cell) ports]]; set sp [lsort [dict get $schem($cell) ports]]
        if {$lp ne $sp} {
            set only_l {}; set only_s {}
            foreach p $lp { if {$p ni $sp} { lappend only_l $p } }
            foreach p $sp { if {$p ni $lp} { lappend only_s $p } }
            kit::fail $cell e "ports differ: layout only [names $only_l], schematic only [names $only_s] (a port needs a label in the layout)"
            continue
        }
        # the same ports: their order (e.order), reported beside the comparison's own verdict
        foreach why [order_check $cell $schem($cell) $layout($cell)] { kit::fail $cell e $why }
        # netgen drops 0-ohm elements when that "makes a better match", so ties are compared here
        set lt [ties $layout($cell)]; set st [ties $schem($cell)]
        if {$lt ne $st} {
            kit::fail $cell e "port ties differ: layout shorts [names $lt], schematic ties [names $st]"
            continue
        }
        if {![llength [dict get $layout($cell) elems]] && ![llength [dict get $schem($cell) elems]]} {
            kit::pass $cell e "no devices on either side; ports equal ([join $sp])"
            continue
        }
        lappend cmp $cell
    }
    if {![llength $cmp]} return

    set setup [kit::tpl netgen_setup]
    if {![file readable $setup]} { kit::die "$setup: netgen setup not found" }
    set ns [open [file join $build lvs.tcl] w]
    foreach cell $cmp {
        set out [file join $build $cell.out]
        file delete $out
        # a Tcl error in one comparison must not stop the others; its .out then lacks a verdict
        set cmd [list lvs [list [file join $build $cell.layout.spice] $cell] [list [kit::view $cell spice] $cell] $setup $out]
        puts $ns "if {\[catch [list $cmd] err\]} { puts \"LVS_ERR $cell \$err\" }"
    }
    puts $ns "puts LVS_DONE"
    close $ns
    set nlog [kit::run_tool [file join $build lvs.log] LVS_DONE netgen -batch source [file join $build lvs.tcl]]
    lvs_errors $nlog [file join $build lvs.log]
    set whys [dict create]; set again [dict create]
    foreach cell $cmp {
        set why [verdict [file join $build $cell.out]]
        dict set whys $cell $why
        if {$why ne ""} { dict set again $cell [list $layout($cell) $schem($cell)] }
    }
    set named [rematch $build $again $setup]
    foreach cell $cmp {
        set out [file join $build $cell.out]
        set why [dict get $whys $cell]
        if {[dict exists $named $cell]} {
            set found [dict get $named $cell]
            set why "property errors: [join [lrange $found 0 4] {; }][expr {[llength $found] > 5 ? "; and [expr {[llength $found] - 5}] more" : ""}]"
        }
        # the devices netgen found no partner for, named as the netlists name them
        if {$why ne "" && ![dict exists $named $cell]} {
            set un [unmatched [report [file join $build $cell.out]] $layout($cell) $schem($cell)]
            if {$un ne ""} { append why "; $un" }
        }
        # netgen merges parallel devices before counting; the count as drawn is clearer
        set nl [ndrawn $layout($cell)]; set nsch [ndrawn $schem($cell)]
        if {$nl != $nsch && ![string match "netlists do not match: $nl devices in layout, $nsch in*" $why]} {
            if {$why eq ""} { set why "netgen found no difference" }
            set why "netlists do not match: $nl devices in layout, $nsch in schematic; $why"
        }
        if {$why eq ""} {
            kit::pass $cell e "circuits match uniquely ([llength [dict get $schem($cell) elems]] elements)"
        } else {
            set also [expr {[dict exists $named $cell] ? ", [file join $build $cell.topology.out]" : ""}]
            kit::fail $cell e "$why (see $out$also)"
        }
    }
}

# The schematic with every element of m x nf > 1 written as that many parallel devices of W/nf
# each, named <name>__<k> (name_props names them "<name> (m=.., nf=.., device k of n)"); "" when
# no element has m or nf above 1, or when the netlist is hierarchical (flattened names are no
# SPICE names).
proc ::inv::e::expand {sch} {
    set any 0
    foreach el [dict get $sch elems] {
        if {[drawn $el] > 1} { set any 1 }
        if {[string first / [lindex $el 0]] >= 0} { return "" }
    }
    if {!$any} { return "" }
    set elems {}
    foreach el [dict get $sch elems] {
        set n [drawn $el]
        if {$n == 1} { lappend elems $el; continue }
        lassign $el name model nodes params line
        set nf 1
        foreach p $params { if {[regexp -nocase {^nf=(.*)$} $p -> v]} { set nf [expr {int(round([number $v]))}] } }
        set ps {}
        foreach p $params {
            if {[regexp -nocase {^(m|nf)=} $p]} continue
            if {[regexp -nocase {^(w)=(.*)$} $p -> k v]} { set p "$k=[fmt [expr {[number $v] / $nf}]]" }
            lappend ps $p
        }
        for {set k 1} {$k <= $n} {incr k} { lappend elems [list ${name}__$k $model $nodes $ps $line] }
    }
    return [dict create ports [dict get $sch ports] elems $elems]
}
proc ::inv::e::write_spice {file cell net} {
    set fh [open $file w]
    puts $fh ".subckt $cell [join [dict get $net ports]]"
    foreach el [dict get $net elems] {
        lassign $el name model nodes params
        if {$model in {R C L D M}} {
            puts $fh "$name [join $nodes] [join $params]"
        } else {
            puts $fh "$name [join $nodes] $model [join $params]"
        }
    }
    puts $fh ".ends"
    close $fh
}
# "XM1__2" of an expanded element, as a message names it
proc ::inv::e::partname {name orig} {
    if {![regexp {^(.*)__(\d+)$} $name -> base k]} { return $name }
    foreach el [dict get $orig elems] {
        if {[lindex $el 0] ne $base} continue
        set mn {}
        foreach p [lindex $el 3] { if {[regexp -nocase {^(m|nf)=(.*)$} $p -> pk v] && [number $v] != 1} { lappend mn "[string tolower $pk]=$v" } }
        return "$base ([join $mn {, }], device $k of [drawn $el])"
    }
    return $name
}

# The comparisons that failed, again, to name the devices whose W or L differ.  netgen's own
# report does not always name them: it uses W and L to tell symmetric devices apart, so one
# narrower device can make it match a symmetric cell rotated and report the pins as swapped
# (tpdice_1), and it merges parallel devices only when their L agree, so one longer device shows
# as a W difference of the merged device (inv_8).  Here netgen compares again with W and L
# deleted and parallel/series merging off, so that devices are matched one to one by their
# connections (and symmetries resolved by pin name); `matching element` then gives the layout
# device of every schematic device, and name_props compares their W and L.  A cell whose
# netlists do not match even so keeps the reason of the first comparison.
# todo: dict cell -> {layout schematic} (read_spice dicts).  Returns dict cell -> list of texts.
proc ::inv::e::rematch {build todo setup} {
    set named [dict create]
    if {![dict size $todo]} { return $named }
    set models {}
    dict for {cell v} $todo {
        foreach net $v { foreach el [dict get $net elems] { lappend models [lindex $el 1] } }
    }
    set fh [open [file join $build topology_setup.tcl] w]
    puts $fh "source [list $setup]"
    puts $fh [string map [list @MODELS@ [list [lsort -unique $models]]] {
foreach c {-circuit1 -circuit2} {
    set have [cells list -all $c]
    foreach dev @MODELS@ {
        if {[lsearch -exact $have $dev] < 0} continue
        property "$c $dev" parallel disable
        property "$c $dev" series disable
        property "$c $dev" delete w l
    }
}}]
    close $fh
    set ns [open [file join $build topology.tcl] w]
    set schfile [dict create]; set orig [dict create]
    dict for {cell v} $todo {
        lassign $v lay sch
        # an element of m devices or nf fingers is compared as the devices Magic extracts from a
        # layout: m x nf parallel devices of W/nf each (with merging off, netgen would take it
        # for one device and fail to match the layout's fingers)
        dict set orig $cell $sch
        set x [expand $sch]
        set sf [kit::view $cell spice]
        if {$x ne ""} {
            set sch $x; dict set todo $cell [list $lay $sch]
            set sf [file join $build $cell.expanded.spice]
            write_spice $sf $cell $sch
        }
        dict set schfile $cell $sf
        set out [file join $build $cell.topology.out]; set mf [file join $build $cell.match]
        file delete $out $mf
        set cmd [list lvs [list [file join $build $cell.layout.spice] $cell] [list $sf $cell] [file join $build topology_setup.tcl] $out]
        set names [lmap el [dict get $sch elems] {ngname $el}]
        puts $ns [string map [list @CMD@ $cmd @MF@ [list $mf] @NAMES@ [list $names] @CELL@ $cell] {
if {[catch {@CMD@} err]} { puts "LVS_ERR @CELL@ $err" } else {
    set fh [open @MF@ w]
    foreach n @NAMES@ { if {![catch {matching element $n} m]} { puts $fh [list $n $m] } }
    close $fh
}}]
    }
    puts $ns "puts LVS_DONE"
    close $ns
    set log [kit::run_tool [file join $build topology.log] LVS_DONE netgen -batch source [file join $build topology.tcl]]
    lvs_errors $log [file join $build topology.log]
    dict for {cell v} $todo {
        lassign $v lay sch
        if {[verdict [file join $build $cell.topology.out]] ne ""} continue
        set mf [file join $build $cell.match]
        if {![file readable $mf]} { kit::die "$mf: netgen's matching of the devices was not written (see [file join $build topology.log])" }
        set fh [open $mf]; set match [dict create]
        foreach line [split [read $fh] \n] {
            if {$line eq ""} continue
            # netgen answers model:name/N
            dict set match [lindex $line 0] [regsub {/[0-9]+$} [lindex $line 1] ""]
        }
        close $fh
        # netgen's tolerance per property, as its first report gives it
        set cutoff [dict create]
        foreach p [dict get [report [file join $build $cell.out]] props] {
            dict set cutoff [string toupper [lindex $p 2]] [lindex $p 6]
        }
        set found {}
        foreach f [name_props $sch $lay $match $cutoff] {
            regexp {^(\S+) (.*)$} [lindex $f 1] -> nm rest
            lappend found "[partname $nm [dict get $orig $cell]] $rest"
        }
        if {[llength $found]} { dict set named $cell $found }
    }
    return $named
}
