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
#   with neither, c.dir cannot run: a SKIP naming both missing views, which the kit counts as a
#   violation (a foreign library that ships no schematic gets it on every cell).
# c.use: the template's pin_use gives the USE of the supply and body pins; every other pin is
#   USE SIGNAL, or USE CLOCK when its name matches one of the template's clock_pins globs.  This
#   needs only the pin names, so it runs with or without a schematic.
# A missing DIRECTION or USE fails (the router would have to guess).  Messages name the file and
# line, the pin and both values; files by name only (the reports are read on other machines).
if {[info commands ::kit::pin_dir] ne ""} return
namespace eval ::kit::pindir {
    variable dir_of {ipin INPUT opin OUTPUT iopin INOUT input INPUT output OUTPUT inout INOUT}
}

# The port readers (schematic, Verilog model) are shared with (p): kit/portread.tcl.
source [file join [file dirname [file normalize [info script]]] portread.tcl]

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
    if {$m eq ""} { return [list [list [list - SKIP "$cell.lef missing: LEF DIRECTION and USE not checked (c.dir, c.use)"]] {}] }
    set lefpath [dict get $m file]
    set lf [file tail $lefpath]
    # the ports and what to call them in a message
    lassign [cell_ports $cell] ports src srcname
    set items {}
    if {$ports eq ""} {
        lappend items [list - SKIP "$cell.sch and $cell.v missing: LEF DIRECTION not compared with the port kinds (c.dir)"]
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
