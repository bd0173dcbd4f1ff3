# (c), layer half (rule c.layer): every LEF PORT shape of a signal pin lies on one of the
# template's pin layers (`pin_layers`).  A signal pin is any pin that is none of the template's
# supply and body pins (the names of `pin_use` and `body_pins`); those are left to c.use and the
# rails of (a).  A signal pin with a PORT shape on another layer fails, one line per pin and
# layer, naming the LEF file and the line of its first such shape, the pin, the layer, how many
# shapes lie there, and the template entry.  Nothing here names a layer: the template says
# which layers carry pins (plumbrow_hs and sky130_fd_sc_hd: li1).
#   ::kit::pin_layer cells -> dict cell -> list of {pin status detail}, status PASS FAIL SKIP
# The LEF is read by kit/lefread.tcl (::lef::cell_macro): a LEF it cannot read stops the run
# (exit 2, naming file and line), never a pass.
if {[info commands ::kit::pin_layer] ne ""} return
if {[info commands ::lef::cell_macro] eq ""} { source [file join $::kit::kitdir lefread.tcl] }

proc ::kit::pin_layer {cells} {
    set layers [kit::tpl pin_layers]
    if {![llength $layers]} {
        kit::die "template [set ::tpl::_file]: pin_layers is empty: no layer may carry a signal pin (c.layer)"
    }
    set supply [lsort -unique [concat [dict keys [kit::tpl pin_use]] [kit::tpl body_pins]]]
    set entry "template [file tail [set ::tpl::_file]]: pin_layers [join $layers { }]"
    set out [dict create]
    foreach cell $cells {
        set m [::lef::cell_macro $cell]
        if {$m eq ""} {
            dict set out $cell [list [list - SKIP "$cell.lef missing: the layers of its pins not checked (c.layer)"]]
            continue
        }
        set lf [file tail [::kit::view $cell lef]]
        set items {}
        dict for {pn p} [dict get $m pins] {
            if {$pn in $supply} continue
            set off [dict create]      ;# layer -> {count first_line}
            set on {}
            foreach port [dict get $p ports] {
                foreach g $port {
                    lassign $g layer r ln
                    if {$layer in $layers} { lappend on $layer; continue }
                    if {[dict exists $off $layer]} {
                        lassign [dict get $off $layer] n l0
                        dict set off $layer [list [incr n] $l0]
                    } else {
                        dict set off $layer [list 1 $ln]
                    }
                }
            }
            if {![dict size $off]} {
                if {[llength $on]} { lappend items [list $pn PASS "PIN $pn on [join [lsort -unique $on] /]"] }
                continue
            }
            dict for {layer nl} $off {
                lassign $nl n l0
                set what [expr {$n == 1 ? "a PORT shape" : "$n PORT shapes"}]
                lappend items [list $pn FAIL "$lf:$l0: signal pin $pn has $what on $layer, which is not a pin layer ($entry) (c.layer)"]
            }
        }
        dict set out $cell $items
    }
    return $out
}
