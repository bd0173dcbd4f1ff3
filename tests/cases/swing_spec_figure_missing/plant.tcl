# Deliberate test bug (planted fault for tests/cases/swing_spec_figure_missing): a copy of
# sim/swing.tcl that reads its specification from a copy of spec/storage.tcl in
# build/tests/swing_spec_figure_missing, which the case writes without the figure swing_min.
#   tclsh tests/cases/swing_spec_figure_missing/plant.tcl sim/swing.tcl OUT.tcl    (from the repo root)
source tests/script_patch.tcl
patch_open [lindex $argv 0] [lindex $argv 1]
patch {set specfile [file join $repo spec storage.tcl]} \
{# deliberate test bug: the specification is read from a copy that lacks swing_min
set specfile [file join $repo build tests swing_spec_figure_missing storage.tcl]}
patch_save
