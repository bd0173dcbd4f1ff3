# (c) Pins: every LEF pin rect lies inside a labelled layout shape of the same net and layer
# (kit/pin_shape.tcl, pure Tcl), every signal pin's PORT shapes lie on the template's pin_layers
# (kit/pin_layer.tcl, pure Tcl, rule c.layer), and OpenROAD finds an access point for every signal pin on a
# routing track (kit/pin_access.tcl, one OpenROAD run for all cells), and a via of the tech LEF
# fits at one of its on-track access points (kit/pin_via.tcl, pure Tcl, rule c.via).  First, each
# LEF pin's DIRECTION and USE are checked against the schematic's port kinds and the template
# (kit/pin_dir.tcl, pure Tcl, rules c.dir and c.use); a supply or body pin that the LEF calls a
# signal is left out of the OpenROAD run, so c.use names it instead of OpenROAD stopping on it.
source [file join $kit::kitdir pin_dir.tcl]
source [file join $kit::kitdir pin_shape.tcl]
source [file join $kit::kitdir pin_layer.tcl]
source [file join $kit::kitdir pin_via.tcl]
if {[file exists [file join $kit::kitdir pin_access.tcl]]} { source [file join $kit::kitdir pin_access.tcl] }
namespace eval ::inv::c {}

proc ::inv::c::record {res tag} {
    dict for {cell items} $res {
        set bad 0; set n 0
        foreach it $items {
            lassign $it pin status detail
            if {$status eq "SKIP"} { kit::skip $cell c "$detail"; continue }
            incr n
            if {$status ne "PASS"} { incr bad; kit::fail $cell c "$detail" }
        }
        if {!$bad && $n} { kit::pass $cell c "$tag: $n pins" }
    }
}

proc ::inv::c::run {cells} {
    lassign [::kit::pin_dir $cells] res exclude
    record $res "LEF DIRECTION and USE match the ports and the template"
    record [::kit::pin_shape $cells] "LEF pins inside labelled shapes"
    record [::kit::pin_layer $cells] "signal pins on the template's pin_layers ([join [kit::tpl pin_layers] { }])"
    if {[llength [info commands ::kit::pin_access]]} {
        record [::kit::pin_access $cells $exclude] "OpenROAD access point on a track"
    } else {
        foreach c $cells { kit::fail $c c "pin access check not available (kit/pin_access.tcl missing)" }
    }
    record [::kit::pin_via $cells] "a tech-LEF via fits at an on-track access point"
}
