# Independent cross-check of reports/vs_hs.txt's delay figures: OpenSTA reads both Liberty files,
# times one instance of every cell the report names (input transition 0.05 ns, 5 fF on the output,
# worst path to the output over every input and edge) and must give each cell's worst-arc delay
# within 0.02 ps (OpenSTA keeps tables in single precision; the report prints 0.01 ps).
#   tclsh tests/cases/vs_hs_sta/sta_cross.tcl WORKDIR ?REPORT?   (default reports/vs_hs.txt)
set repo [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: tclsh tests/cases/vs_hs_sta/sta_cross.tcl WORKDIR ?REPORT?"; exit 2 }
set work [file normalize [lindex $argv 0]]
set report [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $repo reports vs_hs.txt]}]
file mkdir $work
namespace eval char {}
proc char::die {msg} { puts stderr "sta_cross: $msg"; exit 2 }
source [file join $repo char libread.tcl]
# a file that is not there is bad input: one line naming it, exit 2 (never a Tcl trace)
proc slurp {f} {
    if {![file readable $f]} { char::die "$f: file not found" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { char::die "FLOW_HOME is not set (the sky130_fd_sc_hs Liberty is read from it)" }
set libs [list [file join $repo lib plumbrow__tt_025C_1v80.lib] \
               [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]]
# the report's delay figures: cell -> value
set want {}
foreach l [split [slurp $report] \n] {
    if {[regexp {^delay (\S+) (\S+) \S+ (\S+) (\S+) } $l -> oc od hc hd]} { dict set want $oc $od; dict set want $hc $hd }
}
if {[dict size $want] < 2} { char::die "$report: no delay lines" }
# pins of each cell from its Liberty, one instance each, every pin on a port of its own
set ports {}; set insts {}; set outs {}
foreach f $libs {
    set ::libfile $f
    set text [slurp $f]
    # read whole first: a non-number or a table not of its indices' shape ends the run naming
    # file, line, cell and table (OpenSTA would read it and time from what it made of it)
    lib_validate $f $text
    foreach g [groups $text cell] {
        lassign $g c body
        if {![dict exists $want $c]} continue
        set conn {}
        foreach pg [groups $body pin] {
            lassign $pg p pb
            if {![regexp {direction\s*:\s*"?(input|output)} $pb -> dir]} continue
            set port "[string map {__ _} $c]_$p"
            lappend ports [list $dir $port]; lappend conn ".$p\($port\)"
            if {$dir eq "output"} { dict set outs $port $c }
        }
        lappend insts "  $c u_[llength $insts] ([join $conn {, }]);"
    }
}
if {[llength $insts] != [dict size $want]} { char::die "found [llength $insts] of [dict size $want] cells in the Liberty files" }
set v "module cross ([join [lmap p $ports {lindex $p 1}] {, }]);\n"
foreach p $ports { append v "  [lindex $p 0] [lindex $p 1];\n" }
append v [join $insts \n] "\nendmodule\n"
set fh [open $work/cross.v w]; puts -nonewline $fh $v; close $fh
set s ""
foreach f $libs { append s "read_liberty $f\n" }
append s "read_verilog $work/cross.v\nlink_design cross\nset_load 0.005 \[all_outputs\]\nset_input_transition 0.05 \[all_inputs\]\n"
dict for {o c} $outs { append s "puts \"PORT $o\"\nreport_checks -unconstrained -to \[get_ports $o\] -path_delay max -digits 5\n" }
set fh [open $work/cross.tcl w]; puts -nonewline $fh $s; close $fh
if {[catch {exec sta -no_init -exit $work/cross.tcl 2>@1} log]} { char::die "sta failed: [lindex [split $log \n] end]" }
set nfail 0; set port ""
set got {}
foreach l [split $log \n] {
    if {[regexp {^PORT (\S+)} $l -> port]} continue
    if {$port ne "" && [regexp {^\s*([0-9.]+)\s+data arrival time} $l -> t]} { dict set got [dict get $outs $port] $t; set port "" }
}
dict for {c d} $want {
    if {![dict exists $got $c]} { puts "FAIL $c: no path in OpenSTA"; incr nfail; continue }
    set g [dict get $got $c]
    set ok [expr {abs($g - $d) <= 0.00002}]
    if {!$ok} { incr nfail }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $c: report $d ns, OpenSTA $g ns"
}
puts "sta_cross: [dict size $want] cells, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
