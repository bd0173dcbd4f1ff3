# Invariant (e): netgen LVS of the layout against the schematic netlist.
#   layout:    <cell>.mag extracted by Magic (all cells in one magic run)
#   schematic: <cell>.spice written by xschem from <cell>.sch (never a layout-derived netlist)
# All comparisons run in one netgen process, each to its own .out; the verdict of a cell
# comes only from its .out (netgen exits 0 whatever happens).
#
# Shorted ports.  The tap cell ties VNB to VGND and VPB to VPWR.  Magic writes a port that is
# shorted to another one as a zero-ohm resistor (ext2spice short resistor; the default would
# drop one name of each pair), and the tap schematic draws the same ties as 0-ohm resistors.
# Only such ties between a body pin and its rail (template body_pins) are accepted as
# schematic elements besides the template's devices.
# Device-less cells with no ties (fill): netgen does not compare empty cells ("Not checked"),
# so for them the port sets of layout and schematic are compared here, and nothing else
# is claimed.

namespace eval ::inv::e {}

# Read a SPICE netlist: returns dict with ports (list) and elems (list of {name model nodes params}).
# Continuation lines are joined; only the .subckt named cell is returned.  A hierarchical cell
# (an instance of another .subckt of the same file, e.g. sky130_fd_sc_hd__macro_sparecell) is
# flattened, so the device checks and counts see its leaf devices on both sides.
proc ::inv::e::read_spice {file cell} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    set subs [dict create]; set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $line]
        set t0 [string tolower [lindex $toks 0]]
        if {$t0 eq ".subckt"} {
            set cur [lindex $toks 1]
            dict set subs $cur [dict create ports [lrange $toks 2 end] elems {}]
            continue
        }
        if {$t0 eq ".ends"} { set cur ""; continue }
        if {$cur eq "" || [string index $t0 0] eq "."} continue
        set plain {}; set params {}
        foreach t [lrange $toks 1 end] {
            if {[string first = $t] >= 0} { lappend params $t } else { lappend plain $t }
        }
        switch -- [string index $t0 0] {
            x { set el [list [lindex $toks 0] [lindex $plain end] [lrange $plain 0 end-1] $params] }
            r { set el [list [lindex $toks 0] R [lrange $plain 0 1] [concat [lrange $plain 2 end] $params]] }
            default { set el [list [lindex $toks 0] [string toupper [string index $t0 0]] $plain $params] }
        }
        dict with subs $cur { lappend elems $el }
    }
    if {![dict exists $subs $cell]} { return "" }
    return [dict create ports [dict get $subs $cell ports] elems [flatten $subs $cell "" {} 0]]
}

# Leaf elements of subckt cell of subs; prefix names the instance path, map its ports' nets.
proc ::inv::e::flatten {subs cell prefix map depth} {
    if {$depth > 20} { error "subcircuit $cell nests more than 20 levels" }
    set r {}
    foreach el [dict get $subs $cell elems] {
        lassign $el name model nodes params
        set nodes [lmap n $nodes { expr {[dict exists $map $n] ? [dict get $map $n] : ($prefix eq "" ? $n : "$prefix/$n")} }]
        if {[string match -nocase x* $name] && [dict exists $subs $model] && $model ne $cell} {
            set ports [dict get $subs $model ports]
            if {[llength $ports] != [llength $nodes]} { error "instance $name of $model has [llength $nodes] nodes, $model has [llength $ports] ports" }
            set m [dict create]
            foreach p $ports n $nodes { dict set m $p $n }
            lappend r {*}[flatten $subs $model [expr {$prefix eq "" ? $name : "$prefix/$name"}] $m [expr {$depth+1}]]
            continue
        }
        lappend r [list [expr {$prefix eq "" ? $name : "$prefix/$name"}] $model $nodes $params]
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

# Verdict from a netgen .out: "" for a match, else a one-line reason.
proc ::inv::e::verdict {out} {
    if {![file readable $out]} { return "netgen wrote no report $out" }
    set fh [open $out]; set text [read $fh]; close $fh
    set finals [regexp -all -inline -line {^Final result:.*$} $text]
    if {![llength $finals]} { return "netgen report $out has no 'Final result' (netgen did not finish)" }
    set final [string trim [string range [lindex $finals end] 13 end]]
    # counts of the last summary: circuit 1 is the layout, circuit 2 the schematic
    set nd [regexp -all -inline -line {^Number of devices:\s*(\d+).*\|Number of devices:\s*(\d+)} $text]
    set devs ""
    if {[llength $nd]} { set devs "[lindex $nd end-1] devices in layout, [lindex $nd end] in schematic" }
    if {[string match "*do not match*" $text] || [string match "*Mismatch*" $text]} {
        if {[regexp {Number of devices:\s*\d+ \*\*Mismatch} $text]} {
            return "netlists do not match: $devs"
        }
        if {[string match "*Netlists do not match*" $text]} {
            set frag ""
            regexp -line {^Instance: (\S+).*\|\(no matching instance\)} $text -> frag
            return "netlists do not match (same device count: $devs)[expr {$frag ne "" ? ", unmatched layout device $frag" : ""}]"
        }
        set pins {}
        foreach {- a b} [regexp -all -inline -line {^(\S+)\s*\|(\S+) \*\*Mismatch\*\*} $text] { lappend pins "$a/$b" }
        return "pins do not match (layout/schematic: [join [lsort -unique $pins] {, }])"
    }
    if {[string match "*Property errors were found*" $text] || [string match "*with property errors*" $text]} {
        set detail ""
        if {[regexp -line {^(\S+) vs\. (\S+):\s*\n\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $text -> i1 i2 p v1 v2]} {
            set detail ": $p $v1 in layout ($i1), $v2 in schematic ($i2)"
        }
        return "property errors$detail"
    }
    if {[string match "*no matching pin*" $text]} { return "pins do not match: a pin exists on one side only" }
    if {$final ne "Circuits match uniquely."} { return "netgen: $final" }
    return ""
}

proc ::inv::e::run {cells} {
    set build [file join $kit::build lvs]
    file delete -force $build
    file mkdir $build
    set todo {}
    foreach cell $cells {
        set mag [kit::view $cell mag]; set spi [kit::view $cell spice]
        if {$mag eq ""} { kit::skip $cell e "no layout $cell.mag"; continue }
        if {$spi eq ""} { kit::skip $cell e "no schematic netlist $cell.spice"; continue }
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
    kit::run_tool [file join $build lvs.log] LVS_DONE netgen -batch source [file join $build lvs.tcl]
    foreach cell $cmp {
        set out [file join $build $cell.out]
        set why [verdict $out]
        # netgen merges parallel devices before counting; the count as drawn is clearer
        set nl [llength [dict get $layout($cell) elems]]; set nsch [llength [dict get $schem($cell) elems]]
        if {$nl != $nsch && ![string match "netlists do not match: $nl devices in layout, $nsch in*" $why]} {
            if {$why eq ""} { set why "netgen found no difference" }
            set why "netlists do not match: $nl devices in layout, $nsch in schematic; $why"
        }
        if {$why eq ""} {
            kit::pass $cell e "circuits match uniquely ([llength [dict get $schem($cell) elems]] elements)"
        } else {
            kit::fail $cell e "$why (see $out)"
        }
    }
}
