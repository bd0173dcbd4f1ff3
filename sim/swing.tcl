#!/usr/bin/env tclsh
# The reduced-swing write of dice_1 and the no-logic transfer of diffdice_1, after "Schemes for
# Eliminating Transient-Width Clock Overhead From SET-Tolerant Memory-Based Systems", section V
# (ngspice, run from the repo root).
#   tclsh sim/swing.tcl ?-corners tt,ss? ?-tests swing,transfer? ?-view cell=file? ?-jobs N? ?-work dir?
#
# swing     dice_1 writes through nMOS pass devices ("Alternatively, nmos devices could be used, at
#           the cost of lower noise margins during writes").  A write of 1 (after a stored 0) and a
#           write of 0 (after a stored 1), the enable on for swing_enable_on; the swing is read when
#           the enable at the cell's GATE pin has fallen to 90 % of VDD: the level of the lowest
#           storage node that must be at 1 minus that of the highest node that must be at 0.  It
#           must be at least swing_min, and the cell must hold the written value afterwards.
# transfer  diffdice_1 to diffdice_1 with no logic between: the source's Q0..Q3 drive the
#           destination's D0..D3, each through two inv_1-size inverters (the buffers of the paper's
#           Fig. 13 bench).  For each row of the paper's Table I the source holds the initial
#           state and its two affected nodes are forced to the opposite rails (50 ohm switches),
#           so the source shows the induced state; two destinations, one holding the opposite of
#           the final state and one the final state, have their four enables on for
#           swing_enable_on during the disturbance and off before it ends.  Each must have
#           received the induced state on its data lines, keep its unaffected nodes on their side
#           of VDD/2 (recovery margin above transfer_margin_min) and end in the table's final
#           state (read transfer_read_after after its enables fall).  Transient form: the
#           destination resolves by its own ring after the enables close, as the paper describes
#           ("resolve to the desired state during its recovery period"); an operating point of a
#           bistable ring after release depends on where the solver starts.
#
# The limits are the specification's (spec/storage.tcl).  Each cell is simulated from its Magic
# R+C extraction (flow/pex.tcl) of build/lib/<cell>/<cell>.mag; -view cell=FILE simulates another
# view of the cell instead, a .mag (extracted the same way) or a .spice netlist: a designer tries a
# changed layout or device size on the bench before it enters the library.  Every input is driven through two inv_1-size
# inverters.  One ngspice session per corner (pipe mode), one thread (flow/spiceinit.tcl); every
# case is its own instance in that corner's one circuit.  The checks are planned before anything
# runs ("plan:" lines); every planned check must come back with one verdict, every corner with
# exactly one session ("ngspice sessions:" line).  A measurement ngspice did not give fails its
# check.  Ends with "swing: <n> cells, corners <c ...>, tests <t ...>: <n> checks planned, <n>
# passed, <n> failed" and "<n> passed, <n> failed".
# Exit 0 every planned check passed, 1 a check failed, had no verdict or a corner ran in other than
# one session, 2 bad input (a netlist, the specification or a figure missing, ngspice gone).

set repo [pwd]
proc die {msg} { puts stderr "swing: error: $msg"; exit 2 }
if {![file exists [file join $repo sim swing.tcl]]} { die "run from the repo root" }
if {![info exists ::env(PDK_ROOT)]} { die "environment variable PDK_ROOT is not set" }
source [file join $repo flow pex.tcl]
source [file join $repo flow spiceinit.tcl]

# ---------------------------------------------------------------- specification
set specfile [file join $repo spec storage.tcl]
namespace eval ::specfig { variable fig [dict create]; proc figure {name value unit} { variable fig; dict set fig $name [list $value $unit] } }
if {![file readable $specfile]} { die "$specfile: specification not found" }
if {[catch {namespace eval ::specfig [list source $specfile]} err]} { die "$specfile: $err" }
proc fig {name} {
    if {![dict exists $::specfig::fig $name]} { die "$::specfile: no figure $name" }
    set v [lindex [dict get $::specfig::fig $name] 0]
    if {![string is double -strict $v]} { die "$::specfile: figure $name is not a number: $v" }
    return $v
}
set vdd [fig vdd]
set band [expr {[fig rail_band]*$vdd}]
set on [fig swing_enable_on]
set swing_min [fig swing_min]
set margin_min [fig transfer_margin_min]
set read_after [fig transfer_read_after]

# ---------------------------------------------------------------- settings of the bench
set t_write 1.5e-9              ;# swing: the measured write (after an initial write and a hold)
set t_hold 2.5e-9               ;# swing: the cell is read this long after the enable falls
set t_src 0.8e-9                ;# transfer: the source written its initial state at 0.8 ns (enables on 0.5 ns) ...
set t_force 1.8e-9              ;# ... its affected nodes forced from here ...
set t_den 2.0e-9                ;# ... the destination's enables on from here for $on ...
set force_after 0.5e-9          ;# ... and the force released this long after they fall
set tstep 10p                   ;# print step; also the largest internal step

set dice plumbrow__dice_1
set diff plumbrow__diffdice_1
# storage nodes; dice_1: X0 X2 hold D, X1 X3 its complement (written through the nMOS pass
# devices from DP and DN); diffdice_1: Xi = !Di, Qi = !Xi (docs/storage.md section 1)
set nodes {X0 X1 X2 X3}
# The paper's Table I, nodes in its order Va /Va Vb /Vb = X0 X1 X2 X3 (the DICE ring order):
# initial state, affected nodes forced (node value), induced state, final state.
set table1 {
    {1010 {X0 0 X1 1} 0110 1010 "Va low, /Va high"}
    {1010 {X2 0 X3 1} 1001 1010 "Vb low, /Vb high"}
    {0101 {X0 1 X3 0} 1100 0101 "Va high, /Vb low"}
    {0101 {X2 1 X1 0} 0011 0101 "Vb high, /Va low"}
}

# ---------------------------------------------------------------- arguments
set corners {tt ss}; set tests {swing transfer}; set jobs 2
set views [dict create]; set work [file join $repo build sim swing]
if {[llength $argv] % 2} { die "option [lindex $argv end] lacks a value" }
foreach {opt val} $argv {
    switch -- $opt {
        -corners { set corners [split $val ,] }
        -tests { set tests [split $val ,] }
        -view { if {![regexp {^([^=]+)=(.+)$} $val -> c f]} { die "-view wants cell=file" }; dict set views $c $f }
        -jobs { set jobs $val }
        -work { set work $val }
        default { die "unknown option $opt" }
    }
}
foreach t $tests { if {$t ni {swing transfer}} { die "unknown test $t (swing, transfer)" } }
foreach c $corners { if {$c ni {tt ss ff sf fs}} { die "unknown corner $c" } }
dict for {c f} $views { if {$c ni [list $dice $diff]} { die "-view $c: not a cell of this bench ($dice, $diff)" } }
if {![string is integer -strict $jobs] || $jobs < 1} { die "-jobs wants a count" }
set work [file normalize $work]
file mkdir $work
set t_start [clock milliseconds]
proc elapsed {} { format "%.0f s" [expr {([clock milliseconds]-$::t_start)/1000.0}] }
proc say {msg} { puts $msg; flush stdout }
proc ps {t} { format %.1fp [expr {$t*1e12}] }
proc mv {v} { if {$v eq ""} { return "?" }; format %.3f $v }
proc bit {s i} { string index $s $i }
proc inv {s} { string map {0 1 1 0} $s }

# ---------------------------------------------------------------- plan
# Every check is named before a netlist is read or ngspice started; each must come back with
# exactly one verdict.  A run that plans nothing fails.
set plan [dict create]
set plan_bad {}
if {![llength $corners]} { lappend plan_bad "no corner" }
if {![llength $tests]} { lappend plan_bad "no test" }
proc swing_label {v} { return "write $v" }
proc xfer_label {row before} { lassign $row init aff ind fin what; return "$init induced $ind ($what), destination held $before" }
if {"swing" in $tests} {
    foreach corner $corners { foreach v {1 0} { dict set plan "$::dice swing $corner: [swing_label $v]" swing } }
    say "plan: swing: 2 writes (1, 0) of $dice x corners [join $corners] = [expr {2*[llength $corners]}] checks"
}
if {"transfer" in $tests} {
    if {[llength $table1] != 4} { lappend plan_bad "Table I holds 4 rows, the bench [llength $table1]" }
    foreach row $table1 {
        lassign $row init aff ind fin
        # the induced state is the initial state with the affected nodes at the forced values, and
        # the final state is the initial one: a table typed wrong is a plan fault
        set want $init
        foreach {nd x} $aff { set want [string replace $want [lsearch $nodes $nd] [lsearch $nodes $nd] $x] }
        if {$want ne $ind || $fin ne $init} { lappend plan_bad "Table I row $init $ind is not consistent" }
        # the destination holds the opposite of the final state (its write must bring the final
        # state) or the final state (the affected nodes are written against its ring)
        foreach before [list [inv $fin] $fin] {
            foreach corner $corners { dict set plan "$::diff transfer $corner: [xfer_label $row $before]" transfer }
        }
    }
    say "plan: transfer: [llength $table1] Table I rows x 2 destination states (the final state and its opposite), $diff to $diff, x corners [join $corners] = [expr {2*[llength $table1]*[llength $corners]}] checks"
}
foreach t $tests { if {![llength [dict keys [dict filter $plan value $t]]]} { lappend plan_bad "test $t plans no check" } }
set run_desc "[llength [lsort -unique [lmap t $tests {expr {$t eq "swing" ? $dice : $diff}}]]] cells, corners [expr {[llength $corners] ? [join $corners] : "none"}], tests [expr {[llength $tests] ? [join $tests] : "none"}]"
say "plan: $run_desc: [dict size $plan] checks planned, one ngspice session per corner"
foreach b $plan_bad { say "FAIL plan: $b" }
set run_corners [expr {[llength $plan_bad] ? {} : $corners}]

# ---------------------------------------------------------------- netlists
proc read_file {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# cell -> {file source}: the R+C extraction of the library layout, or the -view replacement
proc pick_netlists {cells} {
    global repo work views
    set r [dict create]; set jobs {}
    foreach c $cells {
        set f [expr {[dict exists $views $c] ? [dict get $views $c] : [file join $repo build lib $c $c.mag]}]
        if {![file readable $f]} { die "$f: netlist not found[expr {[dict exists $views $c] ? "" : " (run make lib)"}]" }
        switch -- [file extension $f] {
            .mag {
                lappend jobs [list $c $f]
                dict set r $c [list [file join $work pex ${c}_pex.spice] "extracted R+C[expr {[dict exists $views $c] ? " of $f" : ""}]"]
            }
            .spice { dict set r $c [list $f "netlist $f"] }
            default { die "$f: -view wants a .mag or .spice" }
        }
    }
    if {[llength $jobs]} {
        if {[catch {pex::run $jobs [file join $work pex]} res]} { die $res }
        dict for {c why} $res { if {$why ne ""} { die "[lindex [lsearch -inline -index 0 $jobs $c] 1]: magic: $why" } }
    }
    dict for {c fs} $r { if {![file readable [lindex $fs 0]]} { die "[lindex $fs 0]: no netlist written" } }
    return $r
}
# The cell's subcircuit renamed <cell>__probe with its storage nodes added as ports.  A node
# missing from the netlist is bad input.
proc probe_subckt {cell file nodes} {
    set text [read_file $file]
    regsub -all {\n\+} $text " " text
    set out {}; set ports {}; set found 0; set body " "
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $toks 0]] eq ".subckt" && [lindex $toks 1] eq $cell} {
            set found 1; set ports [lrange $toks 2 end]
            lappend out ".subckt ${cell}__probe [join $ports] [join $nodes]"
            continue
        }
        if {[string tolower [lindex $toks 0]] eq ".end"} continue
        lappend out $line
        append body "[join $toks] "
    }
    if {!$found} { die "$file: no '.subckt $cell'" }
    foreach n $nodes { if {[string first " $n " $body] < 0} { die "$file: storage node $n not in the netlist" } }
    return [list [join $out \n] $ports]
}

# ---------------------------------------------------------------- deck pieces
set drvinv {.subckt drvinv a y vgnd vpwr
XN y a vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XP y a vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
.ends
}
# PWL from {t v} breakpoints (v in 0/1), 30 ps edges
proc pwl {pts} {
    global vdd
    set s "0 [expr {[lindex $pts 0 1]*$vdd}]"; set prev [lindex $pts 0 1]
    foreach p [lrange $pts 1 end] {
        lassign $p t v
        if {$v == $prev} continue
        append s " [ps $t] [expr {$prev*$vdd}] [ps [expr {$t+30e-12}]] [expr {$v*$vdd}]"
        set prev $v
    }
    return "PWL($s)"
}
# an input driven through two inv_1-size inverters
proc src {net wave} {
    return "V_$net ${net}_s 0 $wave\nXb1_$net ${net}_s ${net}_m VGND VPWR drvinv\nXb2_$net ${net}_m $net VGND VPWR drvinv\n"
}
# instance <name> of cell: pins <name>_<pin> (supplies and bodies on the rails), nodes <name>_<node>
proc inst {name cell ports} {
    set conn {}
    foreach p $ports {
        if {$p in {VPWR VPB}} { lappend conn VPWR } elseif {$p in {VGND VNB}} { lappend conn VGND } else { lappend conn ${name}_$p }
    }
    foreach n $::nodes { lappend conn ${name}_$n }
    return "X$name [join $conn] ${cell}__probe\n"
}

# ---- swing: one dice_1 instance per write
proc swing_part {ports} {
    global t_write on t_hold vdd band nodes
    set deck ""; set checks {}
    foreach v {1 0} {
        set k sw$v
        append deck [inst $k $::dice $ports]
        append deck [src ${k}_D [pwl [list [list 0 [expr {1-$v}]] [list $t_write $v]]]]
        append deck [src ${k}_GATE [pwl [list {0 1} {1.0e-9 0} [list $t_write 1] [list [expr {$t_write+$on}] 0]]]]
        # GATE is high from the operating point (initial write of !v), falls at 1.0 ns (fall 1),
        # rises for the measured write (rise 1) and falls after it (fall 2)
        set hi [expr {$vdd-$band}]
        append deck ".meas tran ${k}_ton when v(${k}_GATE)=[expr {$vdd/2}] rise=1\n"
        append deck ".meas tran ${k}_toff when v(${k}_GATE)=$hi fall=2\n"
        set tend [expr {$t_write+$on+$t_hold}]
        foreach nd $nodes {
            append deck ".meas tran ${k}_pre_$nd find v(${k}_$nd) at=[ps [expr {$t_write-10e-12}]]\n"
            append deck ".meas tran ${k}_sw_$nd find v(${k}_$nd) when v(${k}_GATE)=$hi fall=2\n"
            append deck ".meas tran ${k}_fin_$nd find v(${k}_$nd) at=[ps $tend]\n"
        }
        append deck ".meas tran ${k}_fin_Q find v(${k}_Q) at=[ps $tend]\n"
        lappend checks [dict create test swing k $k v $v label [swing_label $v]]
    }
    return [list $deck $checks]
}

# ---- transfer: per Table I row a source and a destination diffdice_1 and the link between them
# The link: each data path is the source's Qi through two inv_1-size inverters (the paper's
# Fig. 13 buffers) to the destination's Di, nothing else.
proc link_subckt {} {
    set t ".subckt xfer_link q0 q1 q2 q3 d0 d1 d2 d3 vgnd vpwr\n"
    foreach i {0 1 2 3} {
        append t "Xa$i q$i m$i vgnd vpwr drvinv\n"
        append t "Xb$i m$i d$i vgnd vpwr drvinv\n"
    }
    append t ".ends\n"
    return $t
}
proc xfer_part {ports} {
    global table1 nodes t_src t_force t_den on force_after read_after vdd band
    set deck ".model swforce sw vt=[expr {$vdd/2}] vh=0.1 ron=50 roff=1e12\n"
    set checks {}
    set ri 0
    set tclose [expr {$t_den+$on}]
    set tread [expr {$tclose+$read_after}]
    set trel [expr {$tclose+$force_after}]
    foreach row $table1 {
        lassign $row init aff ind fin
        # one source, two destinations, each behind its own link: destination a holds the opposite
        # of the final state before its write, destination b the final state (= the initial one)
        set s t${ri}s
        append deck [inst $s $::diff $ports]
        # source: the opposite of its initial state from the operating point (enables on until
        # 0.5 ns), then its initial state written at t_src; Di = !Xi
        foreach i {0 1 2 3} {
            append deck [src ${s}_D$i [pwl [list [list 0 [bit $init $i]] [list $t_src [expr {1-[bit $init $i]}]]]]]
            append deck [src ${s}_GATE$i [pwl [list {0 1} {0.5e-9 0} [list $t_src 1] [list [expr {$t_src+$on}] 0]]]]
        }
        foreach ab {a b} before [list [inv $fin] $fin] {
            set d t${ri}d$ab
            append deck [inst $d $::diff $ports]
            # a copies the source's first state (enables on until 0.5 ns), b its initial state
            # (enables on with the source's write); both on again during the disturbance
            set ew [expr {$ab eq "a" ? {{0 1} {0.5e-9 0}} : [list {0 1} {0.5e-9 0} [list $t_src 1] [list [expr {$t_src+$on}] 0]]}]
            foreach i {0 1 2 3} { append deck [src ${d}_GATE$i [pwl [concat $ew [list [list $t_den 1] [list $tclose 0]]]]] }
            append deck "X${d}link [join [lmap i {0 1 2 3} {list ${s}_Q$i}]] [join [lmap i {0 1 2 3} {list ${d}_D$i}]] VGND VPWR xfer_link\n"
            foreach nd $nodes i {0 1 2 3} {
                append deck ".meas tran ${d}_pre_$nd find v(${d}_$nd) at=[ps [expr {$t_den-10e-12}]]\n"
                append deck ".meas tran ${d}_rcv_$nd find v(${d}_$nd) when v(${d}_GATE0)=[expr {$vdd-$band}] fall=[expr {$ab eq "a" ? 2 : 3}]\n"
                append deck ".meas tran ${d}_din_D$i find v(${d}_D$i) when v(${d}_GATE0)=[expr {$vdd-$band}] fall=[expr {$ab eq "a" ? 2 : 3}]\n"
                append deck ".meas tran ${d}_fin_$nd find v(${d}_$nd) at=[ps $tread]\n"
                if {![dict exists $aff $nd]} {
                    set x [bit $fin $i]
                    append deck ".meas tran ${d}_mg_$nd [expr {$x ? "min" : "max"}] v(${d}_$nd) from=[ps $tclose] to=[ps $tread]\n"
                }
            }
            foreach i {0 1 2 3} { append deck ".meas tran ${d}_fin_Q$i find v(${d}_Q$i) at=[ps $tread]\n" }
            lappend checks [dict create test transfer s $s d $d row $row before $before label [xfer_label $row $before]]
        }
        # the disturbance: each affected node of the source taken to the opposite rail through
        # 50 ohm: the switch closes while its source still sits at the node's rail, the source
        # then ramps to the opposite rail in 30 ps; the switch opens at the release
        append deck "V${ri}fc ${ri}fc 0 [pwl [list {0 0} [list [expr {$t_force-50e-12}] 1] [list $trel 0]]]\n"
        foreach {nd x} $aff {
            append deck "V${ri}f_$nd ${ri}f_$nd 0 [pwl [list [list 0 [expr {1-$x}]] [list $t_force $x]]]\n"
            append deck "S${ri}_$nd ${s}_$nd ${ri}f_$nd ${ri}fc 0 swforce\n"
        }
        foreach nd $nodes {
            append deck ".meas tran ${s}_pre_$nd find v(${s}_$nd) at=[ps [expr {$t_force-60e-12}]]\n"
            append deck ".meas tran ${s}_fin_$nd find v(${s}_$nd) at=[ps $tread]\n"
        }
        incr ri
    }
    return [list $deck $checks]
}

# ---------------------------------------------------------------- ngspice sessions (pipe)
# One session per corner; every session the bench starts is counted against its corner.
array set sessions {}
proc spice_open {corner} {
    global work
    spiceinit_write $work
    set here [pwd]; cd $work
    set f [open "|ngspice -p 2>@1" r+]
    cd $here
    incr ::sessions($corner)
    # read as it comes (a pipe not read stops ngspice when it fills)
    fconfigure $f -buffering line -blocking 0
    set ::spice_log($f) [open [file join $work ngspice_$corner.log] w]
    set ::spice_name($f) $corner
    set ::spice_buf($f) ""
    set ::spice_end($f) 0
    fileevent $f readable [list spice_read $f]
    return $f
}
proc spice_send {f cmds} {
    foreach c [split $cmds \n] { if {[string trim $c] ne ""} { puts $f $c } }
    puts $f "echo @@END@@"; flush $f
}
proc spice_read {f} {
    while {[gets $f line] >= 0} {
        puts $::spice_log($f) $line
        if {[string trim $line] eq "@@END@@"} { set ::spice_end($f) 1; continue }
        append ::spice_buf($f) $line\n
    }
    if {[eof $f]} { fileevent $f readable {}; set ::spice_end($f) -1 }
}
proc spice_recv {f} {
    while {!$::spice_end($f)} { vwait ::spice_end($f) }
    if {$::spice_end($f) < 0} { die "ngspice ended unexpectedly (see [file join $::work ngspice_$::spice_name($f).log])" }
    set out $::spice_buf($f)
    set ::spice_buf($f) ""; set ::spice_end($f) 0
    return $out
}
proc spice_close {f} { fileevent $f readable {}; fconfigure $f -blocking 1; puts $f quit; flush $f; catch {close $f}; close $::spice_log($f) }
proc parse_meas {text} {
    set r [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*((?:sw|t)\d\S*)\s*=\s*([-+0-9.eE]+)} $line -> n v]} { dict set r [string tolower $n] $v }
    }
    return $r
}
proc m {r name} { set n [string tolower $name]; expr {[dict exists $r $n] ? [dict get $r $n] : ""} }
proc volts {v} { expr {$v eq "" ? "no value from ngspice" : "[format %.3f $v] V"} }

# ---------------------------------------------------------------- verdicts
set results {}   ;# dicts: key ok
set figures {}   ;# swing: {corner v swing}; transfer: {corner label margin}
proc record {corner chk ok text} {
    set cell [expr {[dict get $chk test] eq "swing" ? $::dice : $::diff}]
    set key "$cell [dict get $chk test] $corner: [dict get $chk label]"
    say "[expr {$ok ? "PASS" : "FAIL"}] $key: $text"
    lappend ::results [dict create key $key ok $ok]
}
# level of node nd for value x: its distance into the rail band, or a reason
proc at_rail {val x} { expr {$val ne "" && abs($val-$x*$::vdd) <= $::band} }
proc pattern {res prefix} {
    set s ""
    foreach nd $::nodes {
        set v [m $res ${prefix}_$nd]
        append s [expr {$v eq "" ? "?" : ($v > $::vdd/2 ? 1 : 0)}]
    }
    return $s
}
proc swing_verdict {res corner chk} {
    global nodes vdd swing_min
    set k [dict get $chk k]; set v [dict get $chk v]
    set ok 1; set why {}
    if {$v} { set want 1010 } else { set want 0101 }   ;# X0 X2 hold D
    foreach nd $nodes i {0 1 2 3} {
        set pre [m $res ${k}_pre_$nd]
        if {![at_rail $pre [expr {1-[bit $want $i]}]]} { set ok 0; lappend why "$nd [volts $pre] before the write (the opposite value not held)" }
    }
    # the swing only from all four nodes: with one missing there is no swing
    set lo ""; set hi ""; set lv {}; set gap 0
    foreach nd $nodes i {0 1 2 3} {
        set x [m $res ${k}_sw_$nd]
        lappend lv "$nd [mv $x]"
        if {$x eq ""} { set ok 0; set gap 1; lappend why "$nd at the enable fall: no value from ngspice"; continue }
        if {[bit $want $i]} { if {$hi eq "" || $x < $hi} { set hi $x } } else { if {$lo eq "" || $x > $lo} { set lo $x } }
    }
    set sw [expr {$gap ? "" : $hi-$lo}]
    if {$sw ne "" && $sw < $swing_min} { set ok 0; lappend why "swing [mv $sw] V at the enable fall, below the minimum $swing_min V" }
    foreach nd $nodes i {0 1 2 3} {
        set fin [m $res ${k}_fin_$nd]
        if {![at_rail $fin [bit $want $i]]} { set ok 0; lappend why "$nd [volts $fin] after the hold, wanted [bit $want $i]" }
    }
    set q [m $res ${k}_fin_Q]
    if {![at_rail $q $v]} { set ok 0; lappend why "Q [volts $q] after the hold, wanted $v" }
    set ton [m $res ${k}_ton]; set toff [m $res ${k}_toff]
    if {$ton eq "" || $toff eq ""} { set ok 0; lappend why "enable edges at GATE: no value from ngspice" }
    set info "swing [mv $sw] V (min $swing_min V) at the enable fall[expr {$ton ne "" && $toff ne "" ? [format " (GATE on for %.0f ps, 50 %% up to 90 %% down)" [expr {($toff-$ton)*1e12}]] : ""}]: [join $lv {, }]"
    if {$sw ne ""} { lappend ::figures [list swing $corner $v $sw] }
    record $corner $chk $ok [expr {$ok ? $info : "[join $why {; }] ($info)"}]
}
proc xfer_verdict {res corner chk} {
    global nodes vdd margin_min
    set s [dict get $chk s]; set d [dict get $chk d]
    lassign [dict get $chk row] init aff ind fin
    set before [dict get $chk before]
    set ok 1; set why {}
    # the source held the initial state and the destination its state before the write
    foreach nd $nodes i {0 1 2 3} {
        set v [m $res ${s}_pre_$nd]
        if {![at_rail $v [bit $init $i]]} { set ok 0; lappend why "source $nd [volts $v] before the disturbance, wanted [bit $init $i]" }
        set v [m $res ${d}_pre_$nd]
        if {![at_rail $v [bit $before $i]]} { set ok 0; lappend why "destination $nd [volts $v] before its write, wanted [bit $before $i]" }
    }
    # what the destination received: the induced state on its data lines (Di = !Xi) when its
    # enables fall; its nodes then (the affected ones in conflict with its ring) are reported
    set din ""
    foreach i {0 1 2 3} {
        set v [m $res ${d}_din_D$i]
        append din [expr {$v eq "" ? "?" : ($v > $vdd/2 ? 0 : 1)}]
        if {![at_rail $v [expr {1-[bit $ind $i]}]]} { set ok 0; lappend why "D$i [volts $v] when the enables fall: the lines do not carry the induced state $ind" }
    }
    set rcv [join [lmap nd $nodes { set v [m $res ${d}_rcv_$nd]; expr {$v eq "" ? "$nd ?" : "$nd [format %.2f $v]"} }] {, }]
    # recovery margin of the nodes the induced state leaves correct
    set margin ""; set worst ""; set gap 0
    foreach nd $nodes i {0 1 2 3} {
        if {[dict exists $aff $nd]} continue
        set v [m $res ${d}_mg_$nd]
        if {$v eq ""} { set ok 0; set gap 1; lappend why "$nd recovery margin: no value from ngspice"; continue }
        set x [bit $fin $i]
        set dm [expr {$x ? $v-$vdd/2 : $vdd/2-$v}]
        if {$margin eq "" || $dm < $margin} { set margin $dm; set worst "$nd reached [format %.3f $v] V (final $x)" }
    }
    # the margin only from both unaffected nodes
    if {$gap} { set margin "" }
    if {$margin ne "" && !($margin > $margin_min)} { set ok 0; lappend why "recovery margin [mv $margin] V, limit above $margin_min V: unaffected node $worst after the enables fell" }
    set end [pattern $res ${d}_fin]
    foreach nd $nodes i {0 1 2 3} {
        set v [m $res ${d}_fin_$nd]
        if {![at_rail $v [bit $fin $i]]} { set ok 0; lappend why "destination $nd [volts $v] at the read, final state $fin wanted"; }
        set q [m $res ${d}_fin_Q$i]
        if {![at_rail $q [expr {1-[bit $fin $i]}]]} { set ok 0; lappend why "destination Q$i [volts $q] at the read, wanted [expr {1-[bit $fin $i]}]" }
    }
    set info "lines carried $din (induced $ind), destination nodes when its enables fall: $rcv; recovery margin [mv $margin] V (limit above $margin_min V), destination ended $end (final $fin); source after release [pattern $res ${s}_fin]"
    if {$margin ne ""} { lappend ::figures [list transfer $corner [dict get $chk label] $margin] }
    record $corner $chk $ok [expr {$ok ? $info : "[join $why {; }] ($info)"}]
}

# ---------------------------------------------------------------- main
set cells {}
if {"swing" in $tests} { lappend cells $dice }
if {"transfer" in $tests} { lappend cells $diff }
if {![llength $run_corners]} { set cells {} }
set picked [pick_netlists $cells]
set subckts ""
set ports [dict create]
dict for {c fs} $picked {
    lassign $fs file src
    lassign [probe_subckt $c $file $nodes] text p
    dict set ports $c $p
    append subckts $text\n
    say "netlist $c: $src ([file tail $file])"
}
set body "$drvinv$subckts\nVPWR VPWR 0 $vdd\nVGND VGND 0 0\n"
set checks {}
set tstop 0
if {"swing" in $tests && [dict exists $ports $dice]} {
    lassign [swing_part [dict get $ports $dice]] d ch
    append body $d; lappend checks {*}$ch
    set tstop [expr {max($tstop, $t_write+$on+$t_hold)}]
}
if {"transfer" in $tests && [dict exists $ports $diff]} {
    lassign [xfer_part [dict get $ports $diff]] d ch
    append body [link_subckt] $d; lappend checks {*}$ch
    set tstop [expr {max($tstop, $t_den+$on+$read_after)}]
}
set tstop [expr {$tstop+0.1e-9}]

proc write_deck {corner body} {
    global work tstep tstop
    set f [file join $work swing_$corner.spice]
    set vecs [lsort -unique [regexp -all -inline {\m[vi]\([^()]+\)} [join [regexp -all -inline -line {^\.meas .*$} $body] \n]]]
    if {![llength $vecs]} { die "$f: a deck that measures nothing" }
    if {[catch {spice_models $work $corner} models]} { die $models }
    set fh [open $f w]
    puts $fh "* plumbrow reduced-swing write and no-logic transfer, corner $corner (sim/swing.tcl)\n.include \"$models\"\n.option method=gear klu\n$body\n.save [join $vecs]\n.tran $tstep [ps $tstop]\n.end"
    close $fh
    return $f
}

# corners side by side, at most $jobs sessions at a time, each read as it writes
set corner_bad {}
set todo [expr {[llength $checks] ? $run_corners : {}}]
while {[llength $todo]} {
    set batch [lrange $todo 0 [expr {$jobs-1}]]; set todo [lrange $todo $jobs end]
    set t0 [clock milliseconds]
    foreach corner $batch {
        set f [write_deck $corner $body]
        set sp($corner) [spice_open $corner]
        spice_send $sp($corner) "source [file normalize $f]\nrun"
    }
    foreach corner $batch {
        set out [spice_recv $sp($corner)]
        spice_close $sp($corner)
        # an error that stopped the run is said so (its checks then fail on their missing values)
        foreach l [split $out \n] {
            if {[regexp {circuit not parsed|Simulation interrupted|simulation\(s\) aborted|^Error} [string trim $l]]} {
                lappend corner_bad "corner $corner: ngspice: [string trim $l] (see [file join $work ngspice_$corner.log])"; break
            }
        }
        set res [parse_meas $out]
        say [format "corner %s: %d cases simulated, %.0f s (total %s)" $corner [llength $checks] [expr {([clock milliseconds]-$t0)/1000.0}] [elapsed]]
        foreach chk $checks {
            if {[dict get $chk test] eq "swing"} { swing_verdict $res $corner $chk } else { xfer_verdict $res $corner $chk }
        }
    }
}

# ---------------------------------------------------------------- summary
set nfail 0
foreach r $results { if {![dict get $r ok]} { incr nfail } }
set got [dict create]
foreach r $results { dict incr got [dict get $r key] }
set missing {}
dict for {name t} $plan { if {![dict exists $got $name]} { lappend missing "$name: planned, no result came back" } }
dict for {name n} $got {
    if {![dict exists $plan $name]} { lappend missing "$name: a result that was not planned" } elseif {$n > 1} { lappend missing "$name: $n results for one planned check" }
}
foreach x [concat $corner_bad $missing] { say "FAIL $x" }
# sessions: exactly one per planned corner, none for another
set sbad {}; set stext {}
foreach corner $run_corners {
    set n [expr {[info exists sessions($corner)] ? $sessions($corner) : 0}]
    lappend stext "$corner $n"
    if {$n != 1} { lappend sbad "ngspice sessions: corner $corner ran in $n sessions, wanted one" }
}
foreach corner [array names sessions] { if {$corner ni $run_corners} { lappend sbad "ngspice sessions: $sessions($corner) for corner $corner, which was not planned" } }
say "ngspice sessions: [expr {[llength $stext] ? [join $stext {, }] : "none"}] (one per corner)"
foreach x $sbad { say "FAIL $x" }
foreach corner $run_corners {
    set sw [dict create]
    foreach f $figures { if {[lindex $f 0] eq "swing" && [lindex $f 1] eq $corner} { dict set sw [lindex $f 2] [lindex $f 3] } }
    if {[dict size $sw]} {
        set w [lindex [lsort -real [dict values $sw]] 0]
        say "swing at $corner: smallest [mv $w] V ([join [lmap v [dict keys $sw] {format "write %s %.3f V" $v [dict get $sw $v]}] {, }]), minimum $swing_min V"
    }
    set mgs [lmap f $figures { expr {[lindex $f 0] eq "transfer" && [lindex $f 1] eq $corner ? [lindex $f 3] : [continue]} }]
    if {[llength $mgs]} { say "transfer at $corner: smallest recovery margin [mv [lindex [lsort -real $mgs] 0]] V over [llength $mgs] Table I rows, limit above $margin_min V" }
}
set npass [expr {[llength $results]-$nfail}]
set nbad [expr {$nfail+[llength $corner_bad]+[llength $missing]+[llength $sbad]+[llength $plan_bad]}]
say "runtime: [elapsed]"
say "swing: $run_desc: [dict size $plan] checks planned, $npass passed, $nbad failed"
say "$npass passed, $nbad failed"
exit [expr {$nbad || ![dict size $plan] ? 1 : 0}]
