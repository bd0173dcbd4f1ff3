#!/usr/bin/env tclsh
# The library's figures against sky130_fd_sc_hs, the SKY130 library on our row (3.33 um, site
# unit 0.48 um), tt 25 C 1.80 V.  Writes a short report (committed as reports/vs_hs.txt).
#   tclsh meas/vs_hs.tcl ?-lib F? ?-cells DIR? ?-ref-lib F? ?-ref-lef F? ?-out F?
#     -lib      our Liberty        (default lib/plumbrow__tt_025C_1v80.lib)
#     -cells    our cell folders, <DIR>/<cell>/<cell>.lef   (default cells)
#     -ref-lib  hs Liberty         (default $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib)
#     -ref-lef  hs LEF             (default $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef)
#     -out      the report         (default reports/vs_hs.txt)
# Default paths are from the repo root; given ones from the current folder.
# Figures (the goal in brackets; spec/brief.tcl keeps the goal, it is repeated here for the reader):
#   area   LEF SIZE w x h of each row cell whose function hs has, at each of our drives, against
#          the hs cell of the same name (dff_1: dfxtp_1, dlatch_1: dlxtp_1)        [<= hs]
#          (the Liberty `area` of both cells is checked against it; a disagreement is noted)
#   delay  inv, buf, nand2, nor2 at each drive: the worst arc, the maximum over every timing arc
#          and over cell_rise / cell_fall, bilinear in the table at input slew 0.05 ns and load
#          0.005 pF as STA interpolates (exact at grid points)               [<= 1.10 x hs]
#   dcap   `capacitance` of pin D of dff_1 / dlatch_1 against hs dfxtp_1 / dlxtp_1   [<= 2 x hs]
# Bad input (a missing Liberty or LEF, a cell or pin missing): one line naming the file, exit 2.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
proc die {msg} { puts stderr "vs_hs: error: $msg"; exit 2 }

# ---- the Liberty reader shared with char/check.tcl
namespace eval char {}
proc char::die {msg} { ::die $msg }
source [file join $repo kit libread.tcl]
# ---- LEF: the kit's reader (exact SIZE in geom units)
namespace eval kit {}
proc kit::die {msg} { ::die $msg }
source [file join $repo kit geom.tcl]
source [file join $repo kit lefread.tcl]

# Everything below runs under one catch: an input this script did not foresee still ends in one
# line and exit 2 (die exits at once, inside the catch too).
if {[catch {
# ---- options
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
set opt [dict create lib [file join $repo lib plumbrow__tt_025C_1v80.lib] cells [file join $repo cells] \
             ref-lib "" ref-lef "" out [file join $repo reports vs_hs.txt]]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [string range [lindex $argv $i] 1 end]
    if {[string index [lindex $argv $i] 0] ne "-" || ![dict exists $opt $k] || $i + 1 >= [llength $argv]} {
        puts stderr "usage: tclsh meas/vs_hs.tcl ?-lib F? ?-cells DIR? ?-ref-lib F? ?-ref-lef F? ?-out F?"; exit 2
    }
    dict set opt $k [lindex $argv [incr i]]
}
foreach {k tail} {ref-lib lib/sky130_fd_sc_hs__tt_025C_1v80.lib ref-lef lef/sky130_fd_sc_hs_merged.lef} {
    if {[dict get $opt $k] ne ""} continue
    if {$flow eq ""} { die "FLOW_HOME is not set (needed for the default -$k)" }
    dict set opt $k [file join $flow platforms sky130hs $tail]
}

# a path as the report names it: under $FLOW_HOME or the repo, never the machine's own path
proc shown {f} {
    set n [file normalize $f]
    foreach {pre name} [list $::flow {$FLOW_HOME} $::repo ""] {
        if {$pre eq ""} continue
        set p [file normalize $pre]
        if {[string first $p/ $n] == 0} {
            set rest [string range $n [string length $p/] end]
            return [expr {$name eq "" ? $rest : "$name/$rest"}]
        }
    }
    return [file tail $n]
}

# ---- the point and the pairs
set slew 0.05
set load 0.005
set ours_pfx plumbrow__
set hs_pfx sky130_fd_sc_hs__
set comb {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 nand2_1 nand2_2 nor2_1 nor2_2}
set area_pairs {}
foreach c $comb { lappend area_pairs $c $c }
lappend area_pairs dff_1 dfxtp_1 dlatch_1 dlxtp_1 maj3_1 maj3_1
set dcap_pairs {dff_1 dfxtp_1 dlatch_1 dlxtp_1}

# ---- Liberty: header (units, templates) and the bodies of the wanted cells
proc read_liberty {file want} {
    if {![file readable $file]} { die "$file: file not found" }
    set ::libfile $file   ;# named by char/libread.tcl's group_body on unbalanced braces
    set fh [open $file]; set text [read $fh]; close $fh
    # read whole first: anything unreadable (a cut file, a garbled line, a non-number in a table,
    # a table not of its indices' shape) ends the run naming file and line
    lib_validate $file $text
    set starts [regexp -all -indices -inline {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $text]
    if {![llength $starts]} { die "$file: no cell groups (not a Liberty file?)" }
    set header [string range $text 0 [lindex $starts 0 0]]
    if {![regexp {time_unit\s*:\s*"?1ns"?\s*;} $header]} { die "$file: time_unit is not 1ns" }
    if {![regexp {capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?pf"?\s*\)} $header]} { die "$file: capacitive_load_unit is not 1 pf" }
    set tpl {}
    foreach g [groups $header lu_table_template] {
        set d [dict create variable_1 "" variable_2 "" index_1 {} index_2 {}]
        foreach k {variable_1 variable_2} { if {[regexp "$k\\s*:\\s*\"?(\\w+)" [lindex $g 1] -> v]} { dict set d $k $v } }
        foreach k {index_1 index_2} { if {[regexp "$k\\s*\\((\[^)\]*)\\)" [lindex $g 1] -> v]} { dict set d $k [nums $v] } }
        dict set tpl [lindex $g 0] $d
    }
    set cells {}
    set n [llength $starts]
    for {set j 0} {$j < $n} {incr j 2} {
        set name [string range $text {*}[lindex $starts [expr {$j + 1}]]]
        if {$name ni $want} continue
        set a [lindex $starts $j 0]
        set b [expr {$j + 2 < $n ? [lindex $starts [expr {$j + 2}] 0] - 1 : [string length $text] - 1}]
        dict set cells $name [group_body [string range $text $a $b] 0]
    }
    foreach c $want { if {![dict exists $cells $c]} { die "$file: no cell $c" } }
    return [list $tpl $cells]
}

# value of one table group {template body} at (slew, load); per-table index_1/index_2 override the template's
proc table_at {file cell tpl g} {
    lassign $g tname body
    if {![dict exists $tpl $tname]} { die "$file: cell $cell: table template '$tname' not defined" }
    set t [dict get $tpl $tname]
    foreach k {index_1 index_2} {
        if {[regexp "$k\\s*\\((\[^)\]*)\\)" $body -> v]} { dict set t $k [nums $v] }
    }
    if {![regexp {values\s*\((.*)\)} $body -> v]} { die "$file: cell $cell: table without values" }
    set rows [lmap r [regexp -all -inline {"[^"]*"} $v] {nums $r}]
    set xs [dict get $t index_1]; set ys [dict get $t index_2]
    if {[llength $xs] < 2 || [llength $ys] < 2 || [llength $rows] != [llength $xs]
        || [llength [lsort -unique [lmap r $rows {llength $r}]]] != 1 || [llength [lindex $rows 0]] != [llength $ys]} {
        die "$file: cell $cell: table '$tname' is not a 2-D table matching its indices"
    }
    set vars [list [dict get $t variable_1] [dict get $t variable_2]]
    switch -- $vars {
        {input_net_transition total_output_net_capacitance} { set x $::slew; set y $::load }
        {total_output_net_capacitance input_net_transition} { set x $::load; set y $::slew }
        default { die "$file: cell $cell: table template '$tname' has variables '$vars'" }
    }
    foreach p [list $x $y] is [list $xs $ys] {
        if {$p < [lindex $is 0] || $p > [lindex $is end]} { lappend ::extrapolated "$cell $tname" }
    }
    return [bilinear $x $y $xs $ys $rows]
}

# worst arc of a cell: {value "rel->pin:rise|fall"} over every timing arc with cell_rise/cell_fall
proc worst_arc {file tpl cell body} {
    set best ""; set arc ""
    foreach pg [groups $body pin] {
        set pin [lindex $pg 0]
        foreach tg [groups [lindex $pg 1] timing] {
            set tb [lindex $tg 1]
            # a timing group without related_pin is not skipped: its tables could hold the worst arc
            if {![regexp {related_pin\s*:\s*"?([^";\s]+)} $tb -> rel]} { die "$file: cell $cell pin $pin: a timing group without related_pin" }
            foreach kind {cell_rise cell_fall} dir {rise fall} {
                foreach g [groups $tb $kind] {
                    set v [table_at $file $cell $tpl $g]
                    if {$best eq "" || $v > $best} { set best $v; set arc "$rel->$pin:$dir" }
                }
            }
        }
    }
    if {$best eq ""} { die "$file: cell $cell has no cell_rise/cell_fall table" }
    return [list $best $arc]
}

proc lib_area {file cell body} {
    if {![regexp {\marea\s*:\s*([-+0-9.eE]+)} $body -> a]} { die "$file: cell $cell has no area" }
    return $a
}
proc pin_cap {file cell body pin} {
    foreach pg [groups $body pin] {
        if {[lindex $pg 0] ne $pin} continue
        if {![regexp {\mcapacitance\s*:\s*([-+0-9.eE]+)} [lindex $pg 1] -> c]} { die "$file: cell $cell pin $pin has no capacitance" }
        return $c
    }
    die "$file: cell $cell has no pin $pin"
}
# LEF SIZE area in um^2 (exact product of the geom units, then to um^2)
proc lef_area {file cell} {
    set m [lef::read $file]
    if {![dict exists $m $cell]} { die "$file: no MACRO $cell" }
    lassign [dict get $m $cell size] w h
    return [expr {double($w * $h) / $::geom::unit / $::geom::unit}]
}

# ---- read
set ours_cells [lsort -unique [lmap {a b} $area_pairs {string cat $ours_pfx $a}]]
set hs_cells [lsort -unique [lmap {a b} $area_pairs {string cat $hs_pfx $b}]]
lassign [read_liberty [dict get $opt lib] $ours_cells] ours_tpl ours_body
lassign [read_liberty [dict get $opt ref-lib] $hs_cells] hs_tpl hs_body
set extrapolated {}

proc ratio {a b} { return [format %.3f [expr {double($a) / $b}]] }
set L {}
set notes {}
# area
foreach {a b} $area_pairs {
    set oc $ours_pfx$a; set hc $hs_pfx$b
    set olef [file join [dict get $opt cells] $oc $oc.lef]
    set oa [lef_area $olef $oc]
    set ha [lef_area [dict get $opt ref-lef] $hc]
    foreach c [list $oc $hc] lefa [list $oa $ha] f [list [dict get $opt lib] [dict get $opt ref-lib]] \
            body [list [dict get $ours_body $oc] [dict get $hs_body $hc]] {
        set la [lib_area $f $c $body]
        if {abs($la - $lefa) > 1e-4} {
            lappend notes [format "# NOTE %s: LEF SIZE area %.4f um2, Liberty area %.4f um2: they disagree" $c $lefa $la]
        }
    }
    lappend L [format "area %s %.4f %s %.4f ratio %s" $oc $oa $hc $ha [ratio $oa $ha]]
}
# delay
foreach c $comb {
    set oc $ours_pfx$c; set hc $hs_pfx$c
    lassign [worst_arc [dict get $opt lib] $ours_tpl $oc [dict get $ours_body $oc]] od oarc
    lassign [worst_arc [dict get $opt ref-lib] $hs_tpl $hc [dict get $hs_body $hc]] hd harc
    lappend L [format "delay %s %.5f %s %s %.5f %s ratio %s" $oc $od $oarc $hc $hd $harc [ratio $od $hd]]
}
# D pin capacitance
foreach {a b} $dcap_pairs {
    set oc $ours_pfx$a; set hc $hs_pfx$b
    set ocap [pin_cap [dict get $opt lib] $oc [dict get $ours_body $oc] D]
    set hcap [pin_cap [dict get $opt ref-lib] $hc [dict get $hs_body $hc] D]
    lappend L [format "dcap %s D %.5f %s D %.5f ratio %s" $oc $ocap $hc $hcap [ratio $ocap $hcap]]
}
foreach e [lsort -unique $extrapolated] { lappend notes "# NOTE $e: the point lies outside the table; extrapolated linearly as STA does" }
if {![llength $notes]} { lappend notes "# LEF SIZE area equals the Liberty area attribute of every cell below (both sides); no table was extrapolated." }

set H {}
lappend H "# plumbrow against sky130_fd_sc_hs (the SKY130 library on the same 3.33 um row), tt 25 C 1.80 V."
lappend H "# Written by meas/vs_hs.tcl (make vs-hs) from [shown [dict get $opt lib]], [shown [dict get $opt cells]]/<cell>/<cell>.lef,"
lappend H "#   [shown [dict get $opt ref-lib]] and [shown [dict get $opt ref-lef]]."
lappend H "# One figure a line: <figure> <ours> <value> ... <hs cell> <value> ... ratio <ours/hs>.  Goals in brackets."
lappend H "# area   um2, LEF SIZE w x h of our cell and of the hs cell of the function at the same drive  \[<= hs\]"
lappend H "# delay  ns, worst timing arc: the maximum over every arc and over cell_rise/cell_fall, bilinear in the"
lappend H "#        table at input slew [format %.3f $slew] ns, load [format %.3f $load] pF (5 fF), as STA interpolates; the arc is"
lappend H "#        <related pin>-><pin>:<rise|fall of the output>  \[<= 1.10 x hs\]"
lappend H "# dcap   pF, the capacitance attribute of pin D  \[<= 2 x hs\]"
file mkdir [file dirname [dict get $opt out]]
set fh [open [dict get $opt out].tmp w]
fconfigure $fh -translation lf
puts $fh [join [concat $H $notes $L] \n]
close $fh
file rename -force [dict get $opt out].tmp [dict get $opt out]
puts "vs_hs: wrote [dict get $opt out] ([llength $L] figures)"
} msg]} { die "unexpected input: [lindex [split $msg \n] 0]" }
