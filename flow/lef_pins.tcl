# The LEF pins on the template's pin layers: Magic's `lef write` puts every shape of a port's net
# into its PIN (a met1 strap joining two li1 pads, a met2/met3 crossing), so a signal pin would
# offer the router layers the template does not list (pin_layers).  ::lefpins::restrict rewrites a
# LEF that Magic wrote: in each signal pin (a pin that is none of the template's supply and body
# pins), the shapes on a layer outside pin_layers leave the PORT and join the macro's OBS, where
# they stay in the LEF as obstructions, as Magic's `lef write -toplayer` does with the layers
# below a pin's top.  A pin that has no shape on a pin layer is left as Magic wrote it, so that
# the kit's (c) names it (c.layer) instead of the LEF losing the pin.
#   ::lefpins::restrict path pin_layers supply_pins   -> number of shapes moved
# Sourced by flow/layout.tcl inside Magic (plain Tcl, no Magic command); reads the format Magic
# writes (one statement per line: PIN/PORT/LAYER/RECT/POLYGON/END, an OBS block after the pins)
# and stops with an error naming file and line on anything else inside a PORT or OBS.
namespace eval ::lefpins {}

proc ::lefpins::restrict {path pin_layers supply_pins} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    set out {}
    set moved [dict create]     ;# layer -> geometry lines taken out of signal pins
    set nmoved 0
    set obs_at ""                ;# index in out of the OBS block's END line
    set obs [dict create]        ;# layer -> geometry lines of Magic's OBS (in order)
    set obs_start ""
    set n [llength $lines]
    set nmacro 0
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        set t [string trim $line]
        if {[regexp {^MACRO\s} $t] && [incr nmacro] > 1} { error "$path:[expr {$i+1}]: a second MACRO (a cell's LEF holds one)" }
        if {[regexp {^PIN\s+(\S+)$} $t -> pin]} {
            # the whole pin up to its END
            set j $i
            while {$j < $n && [string trim [lindex $lines $j]] ne "END $pin"} { incr j }
            if {$j >= $n} { error "$path:[expr {$i+1}]: PIN $pin has no END $pin" }
            set block [lrange $lines $i $j]
            if {$pin ni $supply_pins} {
                lassign [split_pin $path $i $block $pin_layers] kept taken
                if {[llength $taken]} {
                    set block $kept
                    foreach {l g} $taken { dict lappend moved $l {*}$g; incr nmoved [llength $g] }
                }
            }
            lappend out {*}$block
            set i $j
            continue
        }
        if {$t eq "OBS"} {
            set j [expr {$i + 1}]
            set layer ""
            while {$j < $n && [string trim [lindex $lines $j]] ne "END"} {
                set u [string trim [lindex $lines $j]]
                if {[regexp {^LAYER\s+(\S+)\s*;$} $u -> layer]} {
                    if {![dict exists $obs $layer]} { dict set obs $layer {} }
                } elseif {[regexp {^(RECT|POLYGON)\s} $u] && $layer ne "" && [string index $u end] eq ";"} {
                    dict lappend obs $layer [lindex $lines $j]
                } else {
                    error "$path:[expr {$j+1}]: OBS statement not understood: '$u'"
                }
                incr j
            }
            if {$j >= $n} { error "$path:[expr {$i+1}]: OBS has no END" }
            set obs_start [llength $out]
            set i $j
            continue
        }
        if {[regexp {^END\s+(\S+)$} $t -> name] && $name ne "LIBRARY" && $obs_start eq "" && [dict size $moved]} {
            # the macro's END without an OBS block: the moved shapes become one
            set obs_start [llength $out]
        }
        lappend out $line
    }
    if {!$nmoved} { return 0 }
    # the OBS block: Magic's layers in order, each with the shapes moved onto it after its own
    set body {}
    dict for {l g} $moved { if {![dict exists $obs $l]} { dict set obs $l {} } }
    dict for {l g} $obs {
        set all $g
        if {[dict exists $moved $l]} { lappend all {*}[dict get $moved $l] }
        lappend body "      LAYER $l ;" {*}$all
    }
    set out [linsert $out $obs_start "  OBS" {*}$body "  END"]
    set fh [open $path w]; puts $fh [join $out \n]; close $fh
    return $nmoved
}

# One PIN block (its lines): {kept taken}, kept the block without the shapes on layers outside
# pin_layers, taken a dict layer -> those shapes' lines ({} {} when the pin has no shape left on a
# pin layer, or none to take).
proc ::lefpins::split_pin {path at block pin_layers} {
    set kept {}; set taken [dict create]
    set inport 0; set layer ""; set keep_layer 1; set nkept 0
    set k $at
    foreach line $block {
        incr k
        set t [string trim $line]
        if {$t eq "PORT"} { set inport 1; set layer ""; lappend kept $line; continue }
        if {$inport && $t eq "END"} { set inport 0; lappend kept $line; continue }
        if {!$inport} { lappend kept $line; continue }
        if {[regexp {^LAYER\s+(\S+)\s*;$} $t -> layer]} {
            set keep_layer [expr {$layer in $pin_layers}]
            if {$keep_layer} { lappend kept $line }
            continue
        }
        if {[regexp {^(RECT|POLYGON)\s} $t] && $layer ne "" && [string index $t end] eq ";"} {
            if {$keep_layer} { lappend kept $line; incr nkept } else { dict lappend taken $layer $line }
            continue
        }
        error "$path:$k: PORT statement not understood: '$t'"
    }
    if {!$nkept} { return [list {} {}] }
    return [list $kept $taken]
}
