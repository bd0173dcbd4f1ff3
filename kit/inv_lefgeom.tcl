# (d) The LEF and the GDS are the layout.
# d.size/d.geom/d.via: the LEF SIZE equals the .mag FIXED_BBOX size, and on every routing
# layer (and on every other layer the LEF draws: cuts, nwell/pwell ports) the union of
# the LEF PIN PORT and OBS rects equals the union of the layout's shapes, exactly
# (XOR area 0 in integer units).  Magic's `lef write` writes the LEF in layout
# coordinates (ORIGIN only records where the boundary starts), so no shift is applied.
# d.gds: the cell's GDS equals the GDS Magic writes from the .mag (the layout the other
# invariants check), after the implant step of make lib (kit/gds_implants.py) where the
# template sets gds_implant_bands: KLayout XOR of every layer/datatype of either file and
# every label (kit/gds_xor.py).  A .mag that is a view of a vendor GDS (property GDS_FILE,
# e.g. the PDK's sky130_fd_sc_hd) makes Magic copy that GDS verbatim instead of writing its
# paint; for such a cell the GDS is compared with that copy (every layer and label) and,
# separately, with the .mag's paint on the drawn layers (the derived ones are not in it).
# d.implant (with d.gds, where the template sets gds_implant_bands): the library GDS's nwell, nsdm
# and psdm edges at the template's y (nwell_y, nsdm_y, psdm_y, each row's, odd rows mirrored; a
# tap's opposite implant tap_implant_margin around it), across the cell's whole width
# (kit/grid_bands.tcl): compared with the template itself, not with the implant step's output.
# d.antenna (kit/lef_antenna.tcl): the pins' ANTENNAGATEAREA / ANTENNADIFFAREA equal the gate and
# diffusion areas of their nets in Magic's extraction of the .mag, and every input reaching a gate
# and every output reaching diffusion carries its figure.
namespace eval ::inv::d {
    foreach readerfile {geom.tcl lefread.tcl magread.tcl lef_antenna.tcl grid_bands.tcl} { source [file join $::kit::kitdir $readerfile] }
    # compared whenever either side has shapes on them
    variable routing_layers {li1 met1 met2 met3 met4 met5}
}

proc ::inv::d::run {cells} {
    foreach cell $cells { check_cell $cell }
    check_gds $cells
    check_antenna $cells
}

proc ::inv::d::check_cell {cell} {
    variable routing_layers
    set magf [kit::view $cell mag]; set leff [kit::view $cell lef]
    if {$magf eq "" || $leff eq ""} {
        set miss [lmap {e f} [list .mag $magf .lef $leff] {expr {$f eq "" ? "$cell$e" : [continue]}}]
        kit::skip $cell d "[join $miss { and }] missing: the LEF is not compared with the layout (d.size, d.geom, d.antenna)"
        return
    }
    set c [mag::read $magf]
    set m [lef::cell_macro $cell]
    set lt [file tail $leff]; set mt [file tail $magf]
    set nbad 0
    lassign [dict get $m size] w h
    set fb [dict get $c fixed_bbox]
    if {$fb eq ""} {
        kit::fail $cell d "$mt has no FIXED_BBOX: cannot compare with LEF SIZE [geom::um $w] BY [geom::um $h] (d.size)"; incr nbad
    } else {
        lassign $fb x1 y1 x2 y2
        if {$x2-$x1 != $w || $y2-$y1 != $h} {
            kit::fail $cell d "LEF SIZE [geom::um $w] BY [geom::um $h] differs from the .mag FIXED_BBOX size [geom::um [expr {$x2-$x1}]] BY [geom::um [expr {$y2-$y1}]] (d.size)"
            incr nbad
        }
    }
    if {[llength [dict get $m vias]]} {
        lassign [lindex [dict get $m vias] 0] vn vx vy vl
        kit::fail $cell d "$lt:$vl: VIA $vn inside the macro is not expanded by the kit, its geometry cannot be compared (d.via)"; incr nbad
    }
    # LEF rects per layer
    set lefl [dict create]
    foreach s [lef::shapes $m] {
        lassign $s kind pin layer r ln
        dict lappend lefl $layer $r
    }
    # layout rects per layer; obstruction-only types (obsli ...) belong to their LEF layer
    set layl [dict create]
    dict for {l rs} [dict get $c layers] {
        if {[string match obs:* $l]} { set l [string range $l 4 end] }
        dict set layl $l [concat [expr {[dict exists $layl $l] ? [dict get $layl $l] : {}}] $rs]
    }
    set layers [lsort -unique [concat [dict keys $lefl] [lmap l [dict keys $layl] {expr {$l in $routing_layers ? $l : [continue]}}]]]
    set compared {}
    foreach l $layers {
        set A [expr {[dict exists $lefl $l] ? [dict get $lefl $l] : {}}]
        set B [expr {[dict exists $layl $l] ? [dict get $layl $l] : {}}]
        lassign [geom::xor $A $B] aonly abb bonly bbb
        lappend compared $l
        if {$aonly == 0 && $bonly == 0} continue
        set parts {}
        if {$aonly} { lappend parts "LEF has [geom::um2 $aonly] um2 not in the layout, within [geom::fmt_rect $abb]" }
        if {$bonly} { lappend parts "layout has [geom::um2 $bonly] um2 not in the LEF, within [geom::fmt_rect $bbb]" }
        kit::fail $cell d "layer $l: XOR area [geom::um2 [expr {$aonly+$bonly}]] um2: [join $parts {; }] (d.geom)"
        incr nbad
    }
    if {!$nbad} {
        kit::pass $cell d "LEF SIZE [geom::um $w] BY [geom::um $h] equals FIXED_BBOX; LEF equals layout (XOR 0) on [join $compared {, }]"
    }
}

# ---- d.gds --------------------------------------------------------------------------------------

# Is the .mag a view of a vendor GDS?  Magic copies a cell with GDS_FILE and GDS_START verbatim
# from that file when it writes GDS (calmaProcessDef), whatever the .mag's paint holds.
proc ::inv::d::vendor_gds {text} {
    if {[regexp -line {^string GDS_FILE (.*)$} $text -> f] && [regexp -line {^string GDS_START } $text]} { return [string trim $f] }
    return ""
}

# Copy of a vendor .mag (and of the subcells it uses, found beside it) without the properties that
# make Magic copy the vendor GDS, so that Magic writes the .mag's own paint.
proc ::inv::d::paint_copy {magf dir {seen {}}} {
    set fh [open $magf]; set text [read $fh]; close $fh
    regsub -all -line {^string GDS_(FILE|START|END|BEGIN) .*\n} $text {} text
    set fh [open [file join $dir [file tail $magf]] w]; puts -nonewline $fh $text; close $fh
    foreach {- sub} [regexp -all -inline -line {^use\s+(\S+)} $text] {
        if {$sub in $seen} continue
        lappend seen $sub
        set sf [file join [file dirname $magf] $sub.mag]
        if {![file readable $sf]} { kit::die "$magf: subcell $sub.mag is not beside it" }
        set seen [paint_copy $sf $dir $seen]
    }
    return $seen
}

# One Magic run writes a GDS from each .mag (sentinel GW_DONE; GW_OK/GW_ERR per cell).
proc ::inv::d::magic_gds {wd tag pairs} {
    set ms [open [file join $wd $tag.tcl] w]
    foreach {cell magf out} $pairs {
        puts $ms [string map [list @CELL@ [list $cell] @MAG@ [list $magf] @OUT@ [list $out]] {
if {[catch {
    load @MAG@
    if {[cellname list window] ne {@CELL@}} { error "top cell is '[cellname list window]'" }
    gds write @OUT@
} err]} { puts "GW_ERR @CELL@ [lindex [split $err \n] 0]" } else { puts "GW_OK @CELL@" }
}]
    }
    puts $ms "puts GW_DONE"
    puts $ms "quit -noprompt"
    close $ms
    set log [kit::run_tool [file join $wd $tag.log] GW_DONE \
        magic -dnull -noconsole -rcfile [kit::tpl magicrc] [file join $wd $tag.tcl] < /dev/null]
    foreach {cell magf out} $pairs {
        if {[regexp -line "^GW_ERR [re $cell] (.*)$" $log -> msg]} { kit::die "$magf: magic: $msg" }
        if {![regexp -line "^GW_OK [re $cell]\$" $log] || ![file exists $out]} {
            kit::die "$magf: magic wrote no GDS $out (see [file join $wd $tag.log])"
        }
    }
    # "Calma output error": Magic could not read or write a vendor GDS it found and wrote the
    # cell's paint instead, so the comparison would not be the one its message names
    if {[regexp -line {^.*Calma output error.*$} $log line]} { kit::die "magic: [string trim $line] (see [file join $wd $tag.log])" }
    return $log
}

# A literal string inside a regular expression.
proc ::inv::d::re {s} { return [regsub -all {[][\\^$.|?*+(){}]} $s {\\&}] }

# Micrometre text of a coordinate in database units (at least 3 decimals: the 0.005 um grid).
proc ::inv::d::gum {v dbu} {
    set d [expr {max(3, int(ceil(-log10($dbu) - 1e-9)))}]
    return [format %.${d}f [expr {$v * $dbu}]]
}
proc ::inv::d::garea {a dbu} {
    set um2 [expr {$a * $dbu * $dbu}]
    # (format, not expr: expr would turn 1.6710 back into 1.671)
    if {$um2 >= 0.0001} { return [format %.4f $um2] }
    return [format %.6f $um2]
}

# d.implant: the library GDS's band layers (GX_BAND lines of kit/gds_xor.py, in its database unit
# dbu) against the template (::bands::implants), over the .mag's FIXED_BBOX.  Returns the number
# of FAIL lines, or -1 when the boundary gives no row count (a check not run, said as such).
proc ::inv::d::check_implants {cell dbu lines} {
    set f [expr {round($dbu * $::geom::unit)}]
    set R [dict create]
    foreach rest $lines {
        if {![regexp {^(\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $rest -> l x1 y1 x2 y2]} {
            kit::die "kit/gds_xor.py: unreadable GX_BAND line for $cell: '$rest' (see [file join $kit::build gds xor.log])"
        }
        dict lappend R $l [list [expr {$x1*$f}] [expr {$y1*$f}] [expr {$x2*$f}] [expr {$y2*$f}]]
    }
    set c [mag::read [kit::view $cell mag]]
    set fb [dict get $c fixed_bbox]
    set row [geom::parse_um [kit::tpl row_height]]
    if {$fb eq "" || [set h [expr {[lindex $fb 3] - [lindex $fb 1]}]] <= 0 || $h % $row || [lindex $fb 1] != 0} {
        kit::skip $cell d "the .mag's boundary is not whole rows from y 0 ((a) says why): nwell and implant edges of the GDS not compared with the template (d.implant)"
        return -1
    }
    set bad [bands::implants $R [lindex $fb 0] [lindex $fb 2] [expr {$h / $row}]]
    foreach m $bad { kit::fail $cell d "GDS $m (d.implant)" }
    return [llength $bad]
}

proc ::inv::d::check_gds {cells} {
    set wd [file join $kit::build gds]
    file delete -force $wd
    file mkdir [file join $wd mag] [file join $wd paint]
    set bands [expr {[kit::tpl_has gds_implant_bands] && [kit::tpl gds_implant_bands]}]
    set plain {}; set hier {}; set pplain {}; set phier {}; set jobs {}
    foreach cell $cells {
        set magf [kit::view $cell mag]; set gdsf [kit::view $cell gds]
        if {$magf eq ""} { kit::skip $cell d "$cell.mag missing: the GDS is not compared with the layout (d.gds)"; continue }
        if {$gdsf eq ""} { kit::skip $cell d "$cell.gds missing: the GDS is not compared with the layout (d.gds)"; continue }
        set fh [open $magf]; set text [read $fh]; close $fh
        set out [file join $wd mag $cell.gds]
        # a cell that uses subcells is loaded after every flat one: Magic keeps one cell of a name,
        # so a flat cell loaded after a cell that brought it in as a subcell from its own folder
        # would not be loaded (and one loaded before is renamed, harmlessly: it is written by then)
        set h [regexp -line {^use\s} $text]
        if {$h} { lappend hier $cell $magf $out } else { lappend plain $cell $magf $out }
        set vf [vendor_gds $text]
        set vendor($cell) $vf
        if {$vf ne ""} {
            lappend jobs [list $cell full $out $gdsf]
            set pd [file join $wd paint $cell]
            file mkdir $pd
            paint_copy $magf $pd
            lappend [expr {$h ? "phier" : "pplain"}] $cell [file join $pd $cell.mag] [file join $pd $cell.gds]
            lappend jobs [list $cell paint [file join $pd $cell.gds] $gdsf]
        } else {
            lappend jobs [list $cell [expr {$bands ? "bands" : "full"}] $out $gdsf]
        }
    }
    if {![llength $jobs]} return
    set wlog [magic_gds $wd write [concat $plain $hier]]
    foreach cell [array names vendor] {
        if {$vendor($cell) ne "" && ![regexp -line "^\\s*Copying output for cell [re $cell] from " $wlog]} {
            kit::die "[kit::view $cell mag]: Magic did not copy the vendor GDS $vendor($cell) for it (see [file join $wd write.log])"
        }
    }
    if {[llength $pplain] || [llength $phier]} {
        set plog [magic_gds $wd paint [concat $pplain $phier]]
        if {[regexp -line {^\s*Copying output for cell (\S+)} $plog -> c]} {
            kit::die "magic copied a vendor GDS for $c while writing the .mag paint (see [file join $wd paint.log])"
        }
    }

    set fh [open [file join $wd jobs.txt] w]
    foreach j $jobs { puts $fh [join $j \t] }
    close $fh
    set args [list -rd jobs=[file join $wd jobs.txt]]
    if {$bands} {
        lappend args -rd nsdm=[join [kit::tpl nsdm_y] ,] -rd psdm=[join [kit::tpl psdm_y] ,] \
            -rd margin=[kit::tpl tap_implant_margin] -rd row=[kit::tpl row_height]
    }
    set log [kit::run_tool [file join $wd xor.log] GX_DONE klayout -b -r [file join $kit::kitdir gds_xor.py] {*}$args]
    # the log, once: gx(cell,mode,kind) lists the rest of each line (a 437-cell library's log is
    # half a megabyte; scanning it per cell would cost more than the comparison)
    array set gx {}
    foreach line [split $log \n] {
        if {[string match "GX_ERR *" $line]} {
            set msg [string range $line 7 end]
            # a GDS the kit had Magic write: name the .mag it came from (a vendor cell whose GDS_FILE
            # Magic cannot open comes out with no cell at all)
            if {[regexp "^[re $wd]/(?:mag|paint/\[^/\]+)/(\[^/\]+)\\.gds: (.*)$" $msg -> c why] && [kit::view $c mag] ne ""} {
                set vf [expr {[info exists vendor($c)] ? $vendor($c) : ""}]
                kit::die "[kit::view $c mag]: the GDS Magic wrote from it is unusable: $why[expr {$vf ne "" ? " (the .mag has Magic copy the vendor GDS $vf)" : ""}]"
            }
            kit::die $msg
        }
        if {[regexp {^GX_(CELL|DIFF|LABEL|PLABEL|BAND) (\S+) (\S+) (.*)$} $line -> kind cell mode rest]} {
            lappend gx($cell,$mode,$kind) $rest
        }
    }
    set done [dict create]
    foreach j $jobs {
        lassign $j cell mode
        if {![info exists gx($cell,$mode,CELL)]
            || ![regexp {^(\S+) (\d+) (\d+) (\S+)$} [lindex $gx($cell,$mode,CELL) 0] -> dbu n nlab names]} {
            kit::die "[kit::view $cell gds]: kit/gds_xor.py did not compare it (see [file join $wd xor.log])"
        }
        dict set done $cell $mode [list $dbu $n $nlab [split $names ,]]
    }
    foreach cell [dict keys $done] {
        set nbad 0
        array unset said
        set vf $vendor($cell)
        dict for {mode info} [dict get $done $cell] {
            lassign $info dbu n nlab names
            # what the GDS was compared with, and its short name
            if {$mode eq "paint"} {
                set what "the .mag's paint"; set other "the paint"
            } elseif {$vf ne ""} {
                set what "the library GDS its .mag names (GDS_FILE $vf, which Magic copies for this cell)"; set other "Magic's copy"
            } else {
                set what "the layout"; set other "the layout"
            }
            foreach rest [expr {[info exists gx($cell,$mode,DIFF)] ? $gx($cell,$mode,DIFF) : {}}] {
                regexp {^(\S+) (\d+) (\d+) (\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $rest -> name l d a x1 y1 x2 y2
                set lname [expr {$name eq "$l/$d" ? $name : "$name ($l/$d)"}]
                kit::fail $cell d "GDS differs from $what on $lname: [garea $a $dbu] um2 within ([gum $x1 $dbu], [gum $y1 $dbu])-([gum $x2 $dbu], [gum $y2 $dbu]) (d.gds)"
                incr nbad
            }
            set only {gds {} layout {}}
            foreach rest [expr {[info exists gx($cell,$mode,LABEL)] ? $gx($cell,$mode,LABEL) : {}}] {
                regexp {^(gds|layout) (\S+) (\d+) (\d+) (-?\d+) (-?\d+) (.*)$} $rest -> side name l d x y s
                set lname [expr {$name eq "$l/$d" ? $name : "$name ($l/$d)"}]
                dict lappend only $side "'$s' on $lname at ([gum $x $dbu], [gum $y $dbu])"
            }
            set parts {}
            if {[llength [dict get $only gds]]} { lappend parts "in the GDS only: [join [dict get $only gds] {, }]" }
            if {[llength [dict get $only layout]]} { lappend parts "in $other only: [join [dict get $only layout] {, }]" }
            if {[llength $parts]} {
                kit::fail $cell d "GDS labels differ from $what: [join $parts {; }] (d.gds)"
                incr nbad
            }
            if {$mode eq "paint"} {
                # each pin label of the GDS must lie in a label rectangle of the .mag with the same
                # text on the same layer (its own labels and those of the subcells it uses)
                set c [mag::read [kit::view $cell mag]]
                set mlabels [concat [dict get $c labels] [dict get $c sublabels]]
                set f [expr {round($dbu * $geom::unit)}]
                set miss {}
                foreach rest [expr {[info exists gx($cell,paint,PLABEL)] ? $gx($cell,paint,PLABEL) : {}}] {
                    regexp {^(\S+) (\d+) (\d+) (-?\d+) (-?\d+) (.*)$} $rest -> name l d x y s
                    set phys [regsub {\.label$} $name {}]
                    set px [expr {$x * $f}]; set py [expr {$y * $f}]
                    set hit 0
                    foreach lb $mlabels {
                        if {[dict get $lb text] ne $s || $phys ni [dict get $lb layers]} continue
                        lassign [dict get $lb rect] x1 y1 x2 y2
                        if {$px >= $x1 && $px <= $x2 && $py >= $y1 && $py <= $y2} { set hit 1; break }
                    }
                    if {!$hit} { lappend miss "'$s' on $name ($l/$d) at ([gum $x $dbu], [gum $y $dbu])" }
                }
                if {[llength $miss]} {
                    kit::fail $cell d "GDS labels not on a label of the .mag with the same text and layer: [join $miss {, }] (d.gds)"
                    incr nbad
                }
            }
            set said($mode) [list $n $nlab $names]
        }
        set imptxt ""
        if {$vf eq "" && $bands} {
            lassign [dict get $done $cell bands] dbu
            set k [check_implants $cell $dbu [expr {[info exists gx($cell,bands,BAND)] ? $gx($cell,bands,BAND) : {}}]]
            if {$k < 0} { set imptxt "" } else { incr nbad $k; set imptxt "; nwell, nsdm and psdm at the template's y (d.implant)" }
        }
        if {$nbad} continue
        if {$vf eq ""} {
            lassign $said([expr {$bands ? "bands" : "full"}]) n nlab names
            kit::pass $cell d "GDS equals the layout: Magic's GDS of the .mag[expr {$bands ? " with the template's implant bands" : ""}], XOR 0 on $n layers ([join $names {, }]), $nlab labels equal (d.gds)$imptxt"
        } else {
            lassign $said(full) n nlab names
            lassign $said(paint) pn pnlab pnames
            set rest [lmap x $names {expr {$x in $pnames ? [continue] : $x}}]
            kit::pass $cell d "GDS equals the library GDS its .mag names (GDS_FILE $vf), which Magic copies verbatim for this cell: XOR 0 on $n layers, $nlab labels equal; against the .mag's own paint (what the other invariants check): XOR 0 on [join $pnames {, }], and its $pnlab pin labels lie on the .mag's labels[expr {[llength $rest] ? "; not compared with the paint (Magic derives them, or a .mag has none): [join $rest {, }]" : ""}] (d.gds)"
        }
    }
}
