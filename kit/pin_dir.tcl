# LEF pin DIRECTION and USE against the cell's ports (part of invariant (c), rules c.dir, c.use).
#   ::kit::pin_dir cells -> {res exclude}
#     res:     dict cell -> list of {pin status detail}, status PASS/FAIL/SKIP
#     exclude: list of {cell pin}: the supply and body pins the LEF calls USE SIGNAL or CLOCK (or
#              gives no USE, which OpenROAD reads as SIGNAL), to be left out of the OpenROAD
#              pin-access run.  Such a pin on nwell/pwell has no access point on any routing
#              layer, and OpenROAD's pin_access stops the whole run on it (DRT-0073); c.use names
#              the pin instead.  A signal pin written as POWER/GROUND/ANALOG is out of that run
#              anyway (it connects SIGNAL and CLOCK pins only); c.use says its access is unchecked.
# c.dir: the schematic (xschem .sch, the source of truth) draws every port with ipin.sym,
#   opin.sym or iopin.sym (lab=NAME); the LEF DIRECTION must be INPUT, OUTPUT or INOUT
#   respectively (never OUTPUT TRISTATE: a schematic port cannot say tristate).  Every LEF pin
#   must be a port and every port a LEF pin.  A cell without a schematic takes its port kinds from
#   its Verilog model (<cell>.v: input/output/inout), e.g. a foreign library staged with one;
#   with neither, c.dir is SKIP and said why.
# c.use: the template's pin_use gives the USE of the supply and body pins; every other pin is
#   USE SIGNAL, or USE CLOCK when its name matches one of the template's clock_pins globs.  This
#   needs only the pin names, so it runs with or without a schematic.
# A missing DIRECTION or USE fails (the router would have to guess).  Messages name the file and
# line, the pin and both values; files by name only (the reports are read on other machines).
if {[info commands ::kit::pin_dir] ne ""} return
namespace eval ::kit::pindir {
    variable dir_of {ipin INPUT opin OUTPUT iopin INOUT input INPUT output OUTPUT inout INOUT}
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
proc ::kit::pindir::sch_ports {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set f [file tail $path]
    set lines [split $text \n]
    if {![regexp {^v \{xschem version=} [lindex $lines 0]]} {
        ::kit::die "$path: not an xschem schematic (the first line is not 'v {xschem version=...}')"
    }
    set ports [dict create]
    set buf ""; set start 0; set n 0
    foreach line $lines {
        incr n
        if {$buf eq ""} { set start $n; set buf $line } else { append buf \n $line }
        if {![info complete $buf]} continue
        set rec $buf; set buf ""
        if {[string index $rec 0] ne "C"} continue
        if {[catch {lindex $rec 1} sym] || [catch {lindex $rec 6} attrs]} {
            ::kit::die "$path:$start: malformed component record"
        }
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

# Ports of the Verilog model of a cell: dict name -> {kind line}, kind input/output/inout.
# ANSI headers (input A, output reg Q) and port lists declared in the body are both read;
# preprocessor lines are dropped, so both branches of `ifdef USE_POWER_PINS count (a port
# declared twice must say the same direction both times).
proc ::kit::pindir::v_ports {path cell} {
    set fh [open $path]; set text [read $fh]; close $fh
    # comments out, keeping the line count
    while {[regexp -indices {/\*.*?\*/} $text r]} {
        lassign $r a b
        set c [string range $text $a $b]
        set text [string replace $text $a $b [string repeat \n [regexp -all \n $c]]]
    }
    set toks {}; set tlines {}; set n 0
    foreach line [split $text \n] {
        incr n
        regsub {//.*$} $line "" line
        if {[regexp {^\s*`} $line]} continue
        foreach t [regexp -all -inline {\[[^\]]*\]|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\S} $line] {
            lappend toks $t; lappend tlines $n
        }
    }
    set ports [dict create]; set header {}; set found 0
    set nt [llength $toks]
    for {set i 0} {$i < $nt} {incr i} {
        if {[lindex $toks $i] ne "module" || [lindex $toks $i+1] ne $cell} continue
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
        set inheader [expr {[lindex $toks $j] eq "("}]
        if {$inheader} { incr j }
        set dir ""; set range ""
        for {} {$j < $nt} {incr j} {
            set t [lindex $toks $j]
            if {$t eq "endmodule"} break
            if {$t in {input output inout}} { set dir $t; set range ""; continue }
            if {$t in {wire reg logic signed unsigned tri var}} continue
            if {[string index $t 0] eq "\["} { set range $t; continue }
            if {$t eq ";"} { set dir ""; set inheader 0; continue }
            if {$t eq ")" && $inheader} { set dir ""; set inheader 0; continue }
            if {$t eq "="} {
                # an initial value: skip to the end of this declarator
                while {$j+1 < $nt && [lindex $toks $j+1] ni {, ;}} { incr j }
                continue
            }
            if {$t eq ","} continue
            if {![regexp {^[A-Za-z_\\]} $t]} { if {!$inheader} { set dir "" }; continue }
            set names [list $t]
            if {$range ne "" && [regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> hi lo]} { set names [bits "$t\[$hi:$lo\]"] }
            if {$inheader && $dir eq ""} { foreach b $names { lappend header $b [lindex $tlines $j] }; continue }
            if {$dir eq ""} {
                # a statement of the body that is no port declaration: skip it whole
                while {$j+1 < $nt && [lindex $toks $j+1] ne ";" && [lindex $toks $j+1] ne "endmodule"} { incr j }
                continue
            }
            foreach b $names {
                if {[dict exists $ports $b] && [lindex [dict get $ports $b] 0] ne $dir} {
                    ::kit::die "$path:[lindex $tlines $j]: port $b of module $cell declared $dir, and [lindex [dict get $ports $b] 0] on line [lindex [dict get $ports $b] 1]"
                }
                if {![dict exists $ports $b]} { dict set ports $b [list $dir [lindex $tlines $j]] }
            }
        }
        set i $j
    }
    if {!$found} { ::kit::die "$path: no module $cell" }
    foreach {b ln} $header {
        if {![dict exists $ports $b]} { ::kit::die "$path:$ln: port $b of module $cell has no input/output/inout declaration" }
    }
    if {![dict size $ports]} { ::kit::die "$path: module $cell has no port" }
    return $ports
}

# The USE a pin must have: {uses why}, uses the list of allowed values, why the reason.
proc ::kit::pindir::want_use {pin} {
    set pu [kit::tpl pin_use]
    if {[dict exists $pu $pin]} { return [list [list [dict get $pu $pin]] "the template's pin_use"] }
    foreach g [kit::tpl clock_pins] {
        if {[string match $g $pin]} { return [list {SIGNAL CLOCK} "$pin matches clock_pins glob $g"] }
    }
    return [list SIGNAL "$pin is no supply or body pin (pin_use) and matches no clock_pins glob ([kit::tpl clock_pins])"]
}

proc ::kit::pindir::check_cell {cell} {
    variable dir_of
    set m [::lef::cell_macro $cell]
    if {$m eq ""} { return [list [list [list - SKIP "no LEF $cell.lef: DIRECTION and USE not checked"]] {}] }
    set lefpath [dict get $m file]
    set lf [file tail $lefpath]
    # the ports and what to call them in a message
    set ports ""
    set sch [kit::view $cell sch]
    set v [kit::view $cell v]
    if {$sch ne ""} {
        set ports [sch_ports $sch]; set src [file tail $sch]; set srcname "the schematic's port"
    } elseif {$v ne ""} {
        set ports [v_ports $v $cell]; set src [file tail $v]; set srcname "the Verilog model's port"
    }
    set items {}
    if {$ports eq ""} {
        lappend items [list - SKIP "no schematic ($cell.sch) and no Verilog model ($cell.v): LEF DIRECTION not compared with the port kinds (c.dir); USE checked by pin name (c.use)"]
    }
    set exclude {}
    dict for {pn p} [dict get $m pins] {
        set fails {}
        set pl [dict get $p line]
        set d [dict get $p direction]; set dl [dict get $p direction_line]
        if {$ports ne ""} {
            if {![dict exists $ports $pn]} {
                lappend fails "$lf:$pl: PIN $pn is no port of $src (its ports: [join [lsort [dict keys $ports]] { }]) (c.dir)"
            } else {
                lassign [dict get $ports $pn] kind -
                set want [dict get $dir_of $kind]
                set is "$srcname $pn is $kind ($want)"
                if {$d eq ""} {
                    lappend fails "$lf:$pl: PIN $pn has no DIRECTION, $is (c.dir)"
                } elseif {[dict get $p tristate]} {
                    lappend fails "$lf:$dl: PIN $pn DIRECTION $d TRISTATE, $is: a port of $src cannot be tristate (c.dir)"
                } elseif {$d ne $want} {
                    lappend fails "$lf:$dl: PIN $pn DIRECTION $d, $is (c.dir)"
                }
            }
        }
        lassign [want_use $pn] uses why
        set u [dict get $p use]; set ul [dict get $p use_line]
        set wu [join $uses " or USE "]
        if {$u eq "" || $u ni $uses} {
            # what the OpenROAD run does with the pin: it connects the pins it reads as SIGNAL or
            # CLOCK (a missing USE reads as SIGNAL)
            set routed [expr {$u in {"" SIGNAL CLOCK}}]
            set signal [expr {[lindex $uses 0] in {SIGNAL CLOCK}}]
            if {$routed && !$signal} {
                lappend exclude [list $cell $pn]
                set tail "left out of the OpenROAD pin-access run"
            } elseif {!$routed && $signal} {
                set tail "so pin access (OpenROAD) does not check it"
            } elseif {$routed} {
                set tail "pin access (OpenROAD) checks it as a signal pin"
            } else {
                set tail ""
            }
            if {$tail ne ""} { set tail "; $tail" }
            if {$u eq ""} {
                lappend fails "$lf:$pl: PIN $pn has no USE, want USE $wu ($why)$tail (c.use)"
            } else {
                lappend fails "$lf:$ul: PIN $pn USE $u, want USE $wu ($why)$tail (c.use)"
            }
        }
        if {[llength $fails]} {
            foreach f $fails { lappend items [list $pn FAIL $f] }
        } else {
            lappend items [list $pn PASS "PIN $pn DIRECTION $d USE $u"]
        }
    }
    if {$ports ne ""} {
        dict for {pn kp} $ports {
            if {![dict exists $m pins $pn]} {
                lassign $kp kind ln
                lappend items [list $pn FAIL "$src:$ln: port $pn ($kind) has no PIN in $lf (c.dir)"]
            }
        }
    }
    return [list $items $exclude]
}

proc ::kit::pin_dir {cells} {
    set res [dict create]; set exclude {}
    foreach c $cells {
        lassign [::kit::pindir::check_cell $c] items ex
        dict set res $c $items
        lappend exclude {*}$ex
    }
    return [list $res $exclude]
}
