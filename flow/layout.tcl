# Draw cell layouts in Magic: for each cell name in $env(CELLS), source cells/<c>/<c>.mag.tcl
# and save <c>.mag, write <c>.lef and <c>.gds into build/lib/<c>/.  Run from the repo root:
# LAYOUT_SRC (default cells/%c/%c.mag.tcl, %c = cell) and LAYOUT_OUT (default build/lib, same
# depth: the scripts source ../../../gen/...) let other steps draw variants (meas/floor_cost.tcl).
#   CELLS="..." magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/layout.tcl </dev/null
namespace eval ::tpl { source template/plumbrow_hs.tcl }
source gen/cellgen.tcl
source gen/handgen.tcl
source flow/lef_pins.tcl
snap internal
set src [expr {[info exists env(LAYOUT_SRC)] ? $env(LAYOUT_SRC) : "cells/%c/%c.mag.tcl"}]
set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/lib"}]
foreach c $env(CELLS) {
    # a cell script may set ::lef_write_options (e.g. -toplayer: each pin's topmost layer only,
    # the rest of its net in OBS)
    set ::lef_write_options {}
    set dir $outdir/$c
    file mkdir $dir
    cd $dir
    if {[catch {source ../../../[string map [list %c $c] $src]} err]} {
        puts "LAYOUT_ERROR $c: $err $::errorInfo"
        cd ../../..
        continue
    }
    lef write $c.lef {*}$::lef_write_options
    # signal pins on the template's pin layers only, the rest of their nets as OBS (flow/lef_pins.tcl)
    if {[catch {::lefpins::restrict $c.lef $::tpl::pin_layers [concat [dict keys $::tpl::pin_use] $::tpl::body_pins]} err]} {
        puts "LAYOUT_ERROR $c: $err"
        cd ../../..
        continue
    }
    gds write $c.gds
    puts "LAYOUT_OK $c"
    cd ../../..
}
puts LAYOUT_DONE
quit -noprompt
