# Used by the cases spice_models_bad and spice_models_clean (flow/spiceinit.tcl spice_models).
#   tclsh tests/cases/spice_models_bad/models.tcl WORKDIR clean|bad
# clean: the tt and ss files written from the PDK's combined library hold exactly the section's
#   lines, every .include made absolute and pointing at the library's own file.
# bad: a copy of the library (under WORKDIR, PDK_ROOT pointed at it) in which the tt section is
#   renamed away, and one in which an included file is named that is not there: each must be an
#   error naming the library, never a models file.
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] flow spiceinit.tcl]
lassign $argv work mode
file mkdir $work
set real [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set fh [open [file join $real sky130.lib.spice]]; set lib [read $fh]; close $fh
proc section {text s} {
    regexp -line "^\\.lib $s\\s*\$\\n((?:.*\\n)*?)\\.endl $s\\s*\$" $text -> body
    return $body
}
if {$mode eq "clean"} {
    foreach s {tt ss} {
        set f [spice_models $work $s]
        set fh [open $f]; set got [split [string trim [read $fh]] \n]; close $fh
        set want [lmap l [split [string trim [section $lib $s]] \n] {
            expr {[regexp {^\.include\s+(\S+)} $l -> p] ? ".include \"[file join $real $p]\"" : $l}
        }]
        set same [expr {[lrange $got 1 end] eq $want}]
        set missing [lmap l $got {expr {[regexp {^\.include "(.*)"$} $l -> p] && ![file readable $p] ? $p : [continue]}}]
        puts "section $s: [llength $want] lines, [expr {$same ? "the same" : "NOT the same"}], [llength $missing] included files missing"
    }
    exit 0
}
set fake [file join $work pdk]
file delete -force $fake
file mkdir [file join $fake sky130A libs.tech]
# the library's files as they are (a link to the folder), the library file itself edited
file mkdir [file join $fake sky130A libs.tech combined]
foreach e [glob -directory $real *] {
    if {[file tail $e] ne "sky130.lib.spice"} { file link -symbolic [file join $fake sky130A libs.tech combined [file tail $e]] $e }
}
set ::env(PDK_ROOT) $fake
set bad 0
foreach {what text} [list \
    "no tt section" [regsub -all -line {^(\.lib|\.endl) tt$} $lib {\1 tt_renamed}] \
    "an included file missing" [regsub -line {^\.include continuous/models_fet\.spice$} $lib {.include continuous/models_nokit.spice}]] {
    set fh [open [file join $fake sky130A libs.tech combined sky130.lib.spice] w]; puts -nonewline $fh $text; close $fh
    if {[catch {spice_models [file join $work out] tt} e]} { puts "$what: error: $e" } else { puts "$what: wrote $e"; incr bad }
}
exit [expr {$bad ? 0 : 1}]
