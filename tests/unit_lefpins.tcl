# Unit tests of flow/lef_pins.tcl (the LEF pins on the template's pin layers):
#   tclsh tests/unit_lefpins.tcl
# On made-up LEFs in the format Magic's lef write uses: a signal pin's shapes on other layers move
# to OBS (into an OBS block there is, or a new one), supply pins and a pin with no shape on a pin
# layer stay as written, the shapes of every layer are the same before and after (the kit's (d)
# compares their union with the layout), a second run changes nothing, and a statement the
# rewriter does not know, or a second MACRO, stops it naming file and line.
# Prints 'N passed, N failed'; exit 1 on any failure.
# checks: 17
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
namespace eval ::kit { variable kitdir }
set ::kit::kitdir [file join $repo kit]
source [file join $here harness.tcl]
source [file join $repo flow lef_pins.tcl]
foreach f {geom.tcl lefread.tcl} { source [file join $::kit::kitdir $f] }

set tmp [file join $repo build tests unit_lefpins]
file delete -force $tmp; file mkdir $tmp
proc lef_file {name body} {
    set f [file join $::tmp $name.lef]
    set fh [open $f w]; puts -nonewline $fh $body; close $fh
    return $f
}
proc text {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# shapes per layer of a macro (PIN and OBS together), sorted: what (d) compares
# (the reader caches each file it read: the cache is emptied before each read here)
proc macro {f cell} { set ::lef::cache [dict create]; return [lef::macro $f $cell] }
proc layer_shapes {f cell} {
    set m [macro $f $cell]
    set d [dict create]
    foreach s [lef::shapes $m] { lassign $s - - layer r; dict lappend d $layer $r }
    set out {}
    foreach l [lsort [dict keys $d]] { lappend out $l [lsort [dict get $d $l]] }
    return $out
}
set head "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\nMACRO c1\n  CLASS CORE ;\n  FOREIGN c1 ;\n  ORIGIN 0.000 0.000 ;\n  SIZE 2.400 BY 3.330 ;\n  SYMMETRY X Y ;\n  SITE unit ;\n"
set pinB "  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.155 1.140 0.445 1.750 ;\n      LAYER met1 ;\n        RECT 0.155 1.180 2.185 1.410 ;\n    END\n  END B\n"
set pinG "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER li1 ;\n        RECT 0.000 -0.085 2.400 0.085 ;\n      LAYER met1 ;\n        RECT 0.000 -0.240 2.400 0.240 ;\n    END\n  END VGND\n"
set pinQ "  PIN Q\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met3 ;\n        RECT 1.000 1.000 1.330 1.330 ;\n    END\n  END Q\n"
set obs "  OBS\n      LAYER li1 ;\n        RECT 1.000 2.000 1.170 2.500 ;\n      LAYER met1 ;\n        RECT 1.500 2.000 1.800 2.230 ;\n  END\n"
set tail "END c1\nEND LIBRARY\n"
set supply {VGND VNB VPWR VPB}

# 1. a met1 strap of signal pin B moves into an OBS block the macro has, after Magic's met1 there
set f [lef_file obs "$head$pinB$pinG$obs$tail"]
set before [layer_shapes $f c1]
check moved_count [::lefpins::restrict $f li1 $supply] 1
set m [macro $f c1]
check pin_li1_only [lsort -unique [lmap g [lindex [dict get $m pins B ports] 0] {lindex $g 0}]] li1
check supply_kept [lsort -unique [lmap g [lindex [dict get $m pins VGND ports] 0] {lindex $g 0}]] {li1 met1}
check obs_order [string first "        RECT 1.500 2.000 1.800 2.230 ;\n        RECT 0.155 1.180 2.185 1.410 ;" [text $f]] [expr {[string first "        RECT 1.500 2.000 1.800 2.230 ;" [text $f]]}]
check union_same [layer_shapes $f c1] $before
set once [text $f]
check rerun_count [::lefpins::restrict $f li1 $supply] 0
check rerun_same [text $f] $once

# 2. no OBS block: one is written before the macro's END
set f [lef_file noobs "$head$pinB$pinG$tail"]
set before [layer_shapes $f c1]
check moved_noobs [::lefpins::restrict $f li1 $supply] 1
check obs_new [regexp {\n  OBS\n      LAYER met1 ;\n        RECT 0.155 1.180 2.185 1.410 ;\n  END\nEND c1\n} [text $f]] 1
check union_noobs [layer_shapes $f c1] $before

# 3. a pin with no shape on a pin layer stays whole (the kit's c.layer names it)
set f [lef_file toponly "$head$pinQ$pinG$obs$tail"]
set was [text $f]
check toponly_count [::lefpins::restrict $f li1 $supply] 0
check toponly_same [text $f] $was

# 4. the layers come from the caller (the template): with met1 listed, the strap stays in the pin
set f [lef_file listed "$head$pinB$pinG$obs$tail"]
set was [text $f]
check listed_count [::lefpins::restrict $f {li1 met1} $supply] 0
check listed_same [text $f] $was

# 5. a statement the rewriter does not know: an error naming file and line, the file untouched
set bad [string map [list "      LAYER met1 ;\n        RECT 0.155" "      LAYER met1 ;\n        VIA 0.3 1.3 L1M1_PR ;\n        RECT 0.155"] $pinB]
set f [lef_file bad "$head$bad$pinG$tail"]
set was [text $f]
set rc [catch {::lefpins::restrict $f li1 $supply} err]
check bad_error [expr {$rc && [string match "*bad.lef:19: PORT statement not understood: 'VIA 0.3 1.3 L1M1_PR ;'*" $err]}] 1
check bad_untouched [text $f] $was

# 6. two macros in one file: the rewriter handles a cell's LEF only
set f [lef_file two "$head$pinB$pinG[string map {"END c1" "END c1\nMACRO c2\n  SIZE 1 BY 1 ;\nEND c2"} $tail]"]
check two_macros [expr {[catch {::lefpins::restrict $f li1 $supply} err] && [string match "*two.lef:*: a second MACRO*" $err]}] 1

file delete -force $tmp
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
