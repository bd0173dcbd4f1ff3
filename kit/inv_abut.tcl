# (b) Abutment: every cell next to itself, its mirror and every other cell, in rows that
# share rails (row 0 R0, row 1 mirrored about X sharing VPWR, row 2 R0 sharing VGND),
# with the template's tap cell at the template's spacing; Magic drc(full) over the
# array.  Also: each cell's nwell covers both cell edges over the template nwell band, so the
# nwell is continuous across every join.
#
# The row order is a walk over the nodes {cell, orientation} that puts every pair of cell edges
# against each other exactly once (::inv::b::pair_walk; a join and its mirror image are the same
# geometry).  The walk is cut into shards of short rows (rows 4s..4s+2): the middle row holds the
# shard's part of the walk untapped; the rows above and below hold it cut into runs no wider
# than the tap spacing allows, with a tap between runs, so the middle row's latch-up distances
# come from the taps of its neighbour rows.  The shards are checked by a few Magic runs at once.
#
# A library too large for that walk (more than abut_max_joins ordered pairs, e.g. the
# ~870 nodes of sky130_fd_sc_hd: 770k joins) is covered by edge classes instead (see
# ::inv::b::class_sequence), whose array is cut into shards the same way.
#
# Each DRC error of the array is put on the cell whose own shape breaks the rule, naming the
# neighbour it met (::inv::b::blame, below), not on every cell at the error box.  The tap cell's
# own content (its substrate and well contacts on their rails) is checked in kit/abut_tap.tcl.

source [file join $kit::kitdir magread.tcl]
source [file join $kit::kitdir geom.tcl]
source [file join $kit::kitdir abut_tap.tcl]

namespace eval ::inv::b {}

# A node walk placing every edge pair once.  Nodes 0..n-1, node 2i = (cell i, N), 2i+1 = (cell i,
# FN); edge 2i is cell i's left edge, 2i+1 its right edge, so node v has left edge v and right edge
# v^1, and the join u|v puts edge u^1 against edge v.  A join and its mirror image are one pair
# (::inv::b::pairs), so of the ordered node pairs u|v and (v^1)|(u^1) one is enough: the walk
# needs every unordered pair of edges {e, f} (e = f included: a cell beside its own mirror) once,
# n(n+1)/2 joins, about half of all ordered node pairs.  Hierholzer's algorithm on these pairs:
# from node v take the unused pair {v^1, f} with the smallest f and go to node f; when v's right
# edge has none left, v is done.  A walk from v can only get stuck back at v (a cell passed
# through uses one pair end at each of its two edges, and both edges of a cell are in the same
# number of pair ends, n+1), so the finished walks splice into one closed walk that places every
# pair exactly once: no pair repeated, no random draw, the same walk on every run.  Returns the node sequence (first node = last node).
proc ::inv::b::pair_walk {n} {
    for {set e 0} {$e < $n} {incr e} { set nxt($e) 0 }
    set stack [list 0]; set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set x [expr {$v ^ 1}]
        while {$nxt($x) < $n && [info exists used([expr {min($x, $nxt($x))}],[expr {max($x, $nxt($x))}])]} { incr nxt($x) }
        if {$nxt($x) < $n} {
            set f $nxt($x)
            set used([expr {min($x, $f)}],[expr {max($x, $f)}]) 1
            lappend stack $f
        } else {
            lappend walk $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

# Edge profile of one vertical cell edge: per Magic type, the shapes within the type's reach
# h(t) of the edge (template abut_reach: glob reach-um pairs, first match), and every shape
# that touches or crosses the edge within abut_reach_touching; in inward coordinates
# u = distance into the cell (sign +1: left edge at x0, -1: right edge at x0), cut to
# maximal x-slabs so equal geometry gives an equal key whatever its rect decomposition.
proc ::inv::b::edge_key {types x0 sign} {
    variable reach; variable touch
    set key {}
    foreach t [lsort [dict keys $types]] {
        if {![info exists reach($t)]} {
            set reach($t) 0
            foreach {g r} [kit::tpl abut_reach] { if {[string match $g $t]} { set reach($t) [geom::parse_um $r]; break } }
        }
        set cl {}
        foreach r [dict get $types $t] {
            lassign $r a b c d
            set u1 [expr {$sign*($a-$x0)}]; set u2 [expr {$sign*($c-$x0)}]
            if {$u1 > $u2} { lassign [list $u2 $u1] u1 u2 }
            set rr [expr {$u1 <= 0 && $u2 >= 0 ? $touch : $reach($t)}]
            set u1 [expr {max($u1, -$rr)}]; set u2 [expr {min($u2, $rr)}]
            if {$u2 <= $u1} continue
            lappend cl [list $u1 $b $u2 $d]
        }
        if {![llength $cl]} continue
        # maximal slabs: merge neighbouring slabs with the same y intervals
        set slabs {}
        foreach r [lsort -integer -index 0 [geom::minus $cl {}]] { dict lappend slabs [lrange $r 0 0] [list [lindex $r 1] [lindex $r 3] [lindex $r 2]] }
        set canon {}
        dict for {x ivs} $slabs { lappend canon [list $x [lsort -integer -index 0 $ivs]] }
        lappend key $t $canon
    }
    return $key
}

# Node sequence covering every join by edge class.  Argument: a DRC interaction across a join
# A|B is between a shape of A and a shape of B (types t1 t2) closer than the rule distance d;
# with u = distance into each cell that needs u1+u2 < d.  The template reaches satisfy
# h(t1)+h(t2) >= d for every rule between separate shapes, so if u2 >= h(t2) then
# u1 < d-h(t2) <= h(t1): the part of A's shape the rule sees lies within A's edge profile, and
# likewise with A and B swapped.  Shapes touching the edge (rails, wells) are kept up to
# abut_reach_touching.  So A|B shows nothing within the rule distances that K|B does not, for
# any K whose right edge has the class of A's.  Required: every (class k, cell edge e) facing
# each other; a join X|Y covers (class of X right, edge Y left) and, its mirror image being
# DRC-equal, (class of Y left, edge X right).  Plus every cell with itself and its mirror
# (N N, N FN, FN FN, FN N).  nodes: {cell orient}, node 2i = (cell i, N), 2i+1 = (cell i, FN);
# an edge is named by the node whose left edge it is.  Returns {sequence selfsequence nclasses}.
proc ::inv::b::class_sequence {nodes lkeyv rkeyv wv maxw} {
    upvar 1 $lkeyv lkey $rkeyv rkey $wv W
    set n [llength $nodes]
    # classes and a representative node whose RIGHT edge is of the class; and the class's
    # narrowest node, placed instead where the representative and the cell beside it are wider
    # together than a tapped run allows (the join would be dropped at a cut: ::inv::b::chunk)
    set classes {}; set narrow {}
    for {set i 0} {$i < $n} {incr i} {
        if {![dict exists $classes $rkey($i)]} { dict set classes $rkey($i) $i }
        set w $W([lindex $nodes $i 0])
        if {![dict exists $narrow $rkey($i)] || $w < $W([lindex $nodes [dict get $narrow $rkey($i)] 0])} { dict set narrow $rkey($i) $i }
    }
    # an edge = node index whose LEFT edge it is (each physical edge is the left edge of one node)
    set done [dict create]
    set seq {}
    set cover {{x y} {
        upvar 1 done done lkey lkey rkey rkey
        # X right edge is the left edge of X's mirror; identify edges by the node whose left edge it is
        dict set done [list $rkey($x) $y] 1
        dict set done [list $lkey($y) [expr {$x ^ 1}]] 1
    }}
    foreach y [lsort -integer [array names lkey]] {
        dict for {k rep} $classes {
            if {[dict exists $done [list $k $y]]} continue
            if {$W([lindex $nodes $rep 0]) + $W([lindex $nodes $y 0]) > $maxw} { set rep [dict get $narrow $k] }
            if {[llength $seq]} { apply $cover [lindex $seq end] $rep }
            lappend seq $rep $y
            apply $cover $rep $y
        }
    }
    set selfseq {}
    for {set i 0} {$i < $n} {incr i 2} { lappend selfseq $i $i [expr {$i+1}] [expr {$i+1}] $i }
    return [list $seq $selfseq [dict size $classes]]
}

proc ::inv::b::um {v} { return [expr {double($v) / $::geom::unit}] }

proc ::inv::b::run {cells} {
    set tap [kit::tpl tap_cell]
    if {[kit::view $tap mag] eq ""} {
        foreach c $cells { kit::fail $c b "template tap cell $tap has no layout in the library (b.tap)" }
        return
    }
    set H [kit::tpl row_height]
    lassign [kit::tpl nwell_y] nw0 nw1
    variable nwless [dict create]
    variable pairs_said ""
    set all [lsort -unique [concat $cells [list $tap]]]
    set placeable {}; set dbl {}
    foreach c $all {
        set f [kit::view $c mag]
        if {$f eq ""} { if {$c in $cells} { kit::skip $c b "$c.mag missing: not placed in the abutment array" }; continue }
        set d [mag::read $f]
        set bb [dict get $d fixed_bbox]
        if {$bb eq ""} { kit::fail $c b "$f: no FIXED_BBOX property, cell width unknown (b.bbox)"; continue }
        lassign $bb x1 y1 x2 y2
        # a double-height cell (template max_rows 2) goes into the band of ::inv::b::band; other
        # heights (sky130_fd_sc_hd__lpflow_lsbuf_* when the template allows one row) cannot be placed
        set nr [expr {($y2 - $y1) / double([geom::parse_um $H])}]
        set maxr [expr {[kit::tpl_has max_rows] ? [kit::tpl max_rows] : 1}]
        if {$nr == 2 && $maxr >= 2 && $c ne $tap} {
            lappend dbl $c
        } elseif {$nr != 1} {
            # neither a row nor a double-height cell the template allows: it cannot sit in a row
            # of this template at all, so it fails (never a skip)
            if {$c in $cells} { kit::fail $c b "$f: height [um [expr {$y2-$y1}]] um is neither one row ($H um) nor a double-height cell of the template (max_rows $maxr[expr {$c eq $tap ? ", and the tap cell is one row" : ""}]): not placed in the abutment array (b.height)" }
            continue
        } else {
            lappend placeable $c
        }
        set nrows($c) [expr {int($nr)}]
        set W($c) [expr {($x2 - $x1) / double($::geom::unit)}]
        set bbox($c) $bb
        set magd($c) $d
        # nwell continuity: the nwell must cover each cell edge over [nwell bottom, row top]
        set nw [expr {[dict exists $d layers nwell] ? [dict get $d layers nwell] : {}}]
        if {![llength $nw] && $c ne $tap} {
            # a cell without nwell: see ::inv::b::no_nwell
            if {[no_nwell $c $f $d $nrows($c)]} { set nwbad($c) 1 }
        } else {
            # (a double-height cell: the band about its middle VPWR rail, both rows' halves)
            set ya [geom::parse_um $nw0]
            set yb [geom::parse_um [expr {$nrows($c) == 2 ? 2*$H - $nw0 : $H}]]
            set eps [geom::parse_um [kit::tpl grid]]
            foreach {edge ex} [list left $x1 right [expr {$x2 - $eps}]] {
                set strip [list $ex $ya [expr {$ex + $eps}] $yb]
                set gap [geom::minus [list $strip] $nw]
                if {[llength $gap]} {
                    lassign [geom::bbox $gap] gx1 gy1 gx2 gy2
                    kit::fail $c b [format "nwell notch at the %s cell edge: no nwell at x %.3f y %.3f-%.3f um, nwell not continuous across the join (b.nwell)" \
                        $edge [um $ex] [um $gy1] [um $gy2]]
                    set nwbad($c) 1
                }
            }
        }
    }
    # x intervals (um, from the cell's left edge) of each physical layer, for blaming DRC errors
    foreach c [concat $placeable $dbl] {
        lassign $bbox($c) bx by
        set layers_of($c) [dict keys [dict get $magd($c) layers]]
        dict for {l rs} [dict get $magd($c) layers] {
            set lx($c,$l) [lmap r $rs { lassign $r a b c2 d; list [um [expr {$a-$bx}]] [um [expr {$b-$by}]] [um [expr {$c2-$bx}]] [um [expr {$d-$by}]] }]
        }
        # and per Magic type, for deciding which cell breaks a rule (::inv::b::blame)
        dict for {t rs} [dict get $magd($c) types] {
            set ::inv::b::tx($c,$t) [lmap r $rs { lassign $r a b c2 d; list [um [expr {$a-$bx}]] [um [expr {$b-$by}]] [um [expr {$c2-$bx}]] [um [expr {$d-$by}]] }]
        }
        set ::inv::b::wid($c) $W($c)
        set ::inv::b::nr($c) $nrows($c)
    }
    # the template's tap cell must hold its substrate and well contacts on their rails
    if {[info exists magd($tap)]} {
        set tapfails [tap_content $tap]
        if {[llength $tapfails]} {
            # the tap cell fails; the kit exits 1 whatever cells were asked for: a tap cell that is
            # not among them is named on every checked cell, whose array rows rely on it
            set on [expr {$tap in $cells ? [list $tap] : $cells}]
            foreach c $on {
                foreach m $tapfails { kit::fail $c b $m }
                set tapbad($c) 1
            }
        }
    }
    # no checked cell but the template's tap cell holds a tap (template tapless)
    dict for {c m} [tapless $cells $tap] { kit::fail $c b $m; set owntap($c) 1 }
    set tapless_said [expr {[kit::tpl tapless] ? ", holds no tap diffusion or tap contact (tapless)" : ""}]
    if {[lsearch $placeable $tap] < 0} {
        # no array without the tap cell: that fails every checked cell, never a silent pass
        foreach c $cells { if {$c ne $tap} { kit::fail $c b "template tap cell $tap cannot be placed in the abutment array (no layout, no FIXED_BBOX or not one row high), so no abutment was checked (b.tap)" } }
        return
    }
    # the drc rules of the tech, read before Magic runs: a tech file the kit cannot read stops the run
    tech_rules [dict get $magd($tap) tech]
    # nodes: {cell orient}; orient N or FN (mirrored about the y axis)
    set nodes {}
    foreach c $placeable { lappend nodes [list $c N] [list $c FN] }
    set nn [llength $nodes]
    set maxjoins [expr {[kit::tpl_has abut_max_joins] ? [kit::tpl abut_max_joins] : 20000}]
    set mode walk
    if {$nn * $nn > $maxjoins} {
        if {![kit::tpl_has abut_reach] || ![kit::tpl_has abut_reach_touching]} {
            kit::die "[set ::tpl::_file]: $nn abutment nodes need [expr {$nn*$nn}] joins (> abut_max_joins $maxjoins): set abut_reach and abut_reach_touching for edge classes"
        }
        set mode classes
        variable reach; variable touch
        array unset reach
        set touch [geom::parse_um [kit::tpl abut_reach_touching]]
        set i 0
        foreach c $placeable {
            lassign $bbox($c) x1 y1 x2 y2
            set types [dict get $magd($c) types]
            set kl [edge_key $types $x1 1]; set kr [edge_key $types $x2 -1]
            set lkey($i) $kl; set rkey($i) $kr; incr i
            set lkey($i) $kr; set rkey($i) $kl; incr i
        }
        set maxw [expr {[kit::tpl tap_max_spacing] - $W($tap)}]
        lassign [class_sequence $nodes lkey rkey W $maxw] seq selfseq nclass
    } else {
        set seq [pair_walk $nn]
    }
    # chunks: widest run of cells between two taps; consecutive chunks share their end node
    set maxw [expr {[kit::tpl tap_max_spacing] - $W($tap)}]
    foreach i [concat $seq [expr {$mode eq "classes" ? $selfseq : {}}]] {
        set c [lindex $nodes $i 0]
        if {$W($c) > $maxw} { kit::fail $c b "cell wider than the tap spacing allows (b.tap)"; return }
    }
    set chunks [chunk $seq $nodes W $maxw]
    # Magic processes at a time (and, in class mode, the number of shards)
    set jobs [expr {[info exists ::env(PLUMBROW_JOBS)] && [string is integer -strict $::env(PLUMBROW_JOBS)] && $::env(PLUMBROW_JOBS) > 0 ? $::env(PLUMBROW_JOBS) : 2}]
    # shards: independent arrays, shard s in rows 4s..4s+2, each a list of the chunks of its three
    # rows.  Rows: 0 as is, 1 mirrored about X, 2 reversed.
    set shards {}
    if {$mode eq "walk"} {
        # The walk is cut into segments of at most rowlen um of cells, consecutive segments
        # sharing their end node (::inv::b::chunk), so no join is lost at a cut; a cut repeats
        # one node.  Each segment is a shard: row 1 (mirrored, between the two others) holds the
        # segment with no tap inside, so every pair abuts there, wide pairs included.  Rows 0 and
        # 2 hold the same cells cut into tapped runs, so every point of row 1 is within half the
        # tap spacing (horizontally) and one diffusion-to-rail distance (vertically) of a tap in
        # the row above and below: the latch-up distance a checkerboard tap placement gives.
        # rowlen, 400 um: the KLayout deck of (k) checks li1 spacing (li.3) on the merged li1
        # rails, a polygon as long as the row, in a time that grows with its length: rows of
        # 19-22 mm took 536 s of li.3 (one core).  On the 29-cell library, two cores, the deck on
        # the shards alone took 30-31 s at rows of 200, 400 and 700 um and 33-35 s at 1500 um,
        # li.3 4-5 s of it at 200 and 400 um, 7-9 s at 700 and 13 s at 1500.  Shorter rows gain
        # nothing more and add placements (a cut repeats a node and starts new tapped runs: 9929
        # placements at 400 um, 10095 at 200 um).
        set rowlen 400
        foreach seg [chunk $seq $nodes W $rowlen] {
            set ch [chunk $seg $nodes W $maxw]
            lappend shards [list $ch [list $seg] [lreverse $ch]]
        }
    } else {
        # Edge classes: row 0 holds every join, rows 1 (the chunks rotated) and 2 the self/mirror
        # runs (every cell under and over others); the runs are dealt to `jobs` shards.
        set schunks [chunk $selfseq $nodes W $maxw]
        set rowchunks [list $chunks [concat [lrange $schunks 1 end] [lrange $schunks 0 0]] [lreverse $schunks]]
        set ns [expr {min($jobs, [llength $schunks])}]
        for {set s 0} {$s < $ns} {incr s} {
            lappend shards [lmap chs $rowchunks {
                set k [llength $chs]
                lrange $chs [expr {$s*$k/$ns}] [expr {($s+1)*$k/$ns - 1}]
            }]
        }
    }
    set nshard [llength $shards]
    foreach c $dbl {
        if {$W($c) > $maxw} { kit::fail $c b "cell wider than the tap spacing allows (b.tap)"; set dbl [lsearch -all -inline -not -exact $dbl $c] }
    }
    set grid [kit::tpl grid]
    set place {}   ;# {row cell orient x0 x1} in um; row = 4*shard + 0/1/2
    set s 0
    foreach rowchunks $shards {
        set r 0
        foreach chs $rowchunks {
            set x 0.0
            set row [expr {4*$s + $r}]
            foreach ch $chs {
                lappend place [list $row $tap N $x [expr {$x + $W($tap)}]]; set x [expr {$x + $W($tap)}]
                if {$r == 2} { set ch [lreverse $ch] }
                foreach i $ch {
                    lassign [lindex $nodes $i] c o
                    lappend place [list $row $c $o $x [expr {$x + $W($c)}]]; set x [expr {$x + $W($c)}]
                }
            }
            lappend place [list $row $tap N $x [expr {$x + $W($tap)}]]
            incr r
        }
        incr s
    }
    set nband 0
    if {[llength $dbl]} {
        set b [band $dbl $placeable $tap W $chunks $nodes [expr {4*$nshard}] $maxw]
        lappend place {*}$b
        set nband [llength $b]
    }
    variable nrows_of [array get nrows]
    # every edge pair the array must hold, against the pairs it holds (::inv::b::pairs)
    set classof {}
    if {$mode eq "classes"} {
        set i 0
        foreach c $placeable { dict set classof "$c L 0" $lkey($i); dict set classof "$c R 0" $rkey($i); incr i 2 }
    }
    lassign [pairs $place $placeable $dbl $mode $classof W $maxw] npairs nplaced missing nwide
    variable pairs_said [format "%d of %d edge pairs placed" $nplaced $npairs]
    puts "plumbrow: (b) edge pairs (a join and its mirror image are one pair; each cell edge, and each row of a double-height cell's edges, against each, taps included): $npairs to place, $nplaced placed[expr {[llength $missing] ? ", [llength $missing] missing" : ""}][expr {$nwide ? "; $nwide not to place: the two cells together are wider than the tap spacing allows" : ""}]"
    if {[llength $missing]} {
        set miss [dict create]
        foreach m $missing { foreach c [lsort -unique [lindex $m 0]] { dict lappend miss $c [lindex $m 1] } }
        dict for {c ms} $miss {
            set pairs_bad($c) 1
            kit::fail $c b "[llength $ms] edge pair[expr {[llength $ms] > 1 ? "s" : ""}] not placed in the abutment array: [join [lrange $ms 0 5] {; }][expr {[llength $ms] > 6 ? "; and [expr {[llength $ms]-6}] more" : ""}] ($nplaced of $npairs placed) (b.pairs)"
        }
    }
    # Magic scripts: the shards and the double-height band (unit nshard, rows 4n+1..4n+4 after
    # the n shards) are dealt to at most `jobs` scripts, largest unit first to the script with the
    # fewest placements, so that the scripts run at once and end together and Magic starts no
    # more often than that.  Units in one script are rows apart in its top cell (the KLayout array
    # of (k) holds them all the same way).
    set wd [file join $kit::build abut]
    file mkdir $wd
    set fp [open [file join $wd placement.txt] w]
    foreach p $place { puts $fp $p }
    close $fp
    set unitn [dict create]
    foreach p $place { set r [lindex $p 0]; dict incr unitn [expr {$r < 4*$nshard ? $r / 4 : $nshard}] }
    set nscript [expr {min($jobs, [dict size $unitn])}]
    set load [lrepeat $nscript 0]
    set scriptof [dict create]
    foreach {u n} [lsort -stride 2 -index 1 -integer -decreasing [lsort -stride 2 -index 0 -integer $unitn]] {
        set k [lsearch -exact $load [tcl::mathfunc::min {*}$load]]
        dict set scriptof $u $k
        lset load $k [expr {[lindex $load $k] + $n}]
    }
    set iH [expr {round($H/$grid)}]
    set scripts {}
    set ninst [dict create]   ;# log file -> placements its script makes
    for {set s 0} {$s < $nscript} {incr s} {
        set tag [expr {$nscript == 1 ? "abut" : "abut_$s"}]
        set top [expr {$nscript == 1 ? "abut_top" : "abut_top_$s"}]
        set fh [open [file join $wd $tag.tcl] w]
        puts $fh "units internal"
        foreach c [concat $placeable $dbl] { puts $fh "addpath [list [file join $kit::lib $c]]" }
        puts $fh "load $top -silent"
        foreach p $place {
            lassign $p r c o x0 x1
            # rows 4s..4s+2: shard s; the band's rows 4n+1..4n+4 after the n shards: unit n
            if {[dict get $scriptof [expr {$r < 4*$nshard ? $r / 4 : $nshard}]] != $s} continue
            set ix0 [expr {round($x0/$grid)}]; set ix1 [expr {round($x1/$grid)}]
            set rr [expr {$r % 4}]
            set y0 [expr {$r*$iH}]; set y1 [expr {($r+1)*$iH}]
            switch -- $rr$o {
                0N  { set spec [list child 0 0 parent $ix0 $y0] ; set ori "" }
                0FN { set spec [list child 0 0 parent $ix1 $y0] ; set ori h }
                1N - 3N { set spec [list child 0 0 parent $ix0 $y1] ; set ori v }
                1FN - 3FN { set spec [list child 0 0 parent $ix1 $y1] ; set ori 180 }
                2N  { set spec [list child 0 0 parent $ix0 $y0] ; set ori "" }
                2FN { set spec [list child 0 0 parent $ix1 $y0] ; set ori h }
            }
            if {$ori eq ""} { puts $fh "getcell $c $spec" } else { puts $fh "getcell $c $ori $spec" }
            dict incr ninst [file join $wd $tag.log]
        }
        # the instances Magic holds (a cell it could not read is missing from the array), the
        # error count, every error box, and how many boxes it printed: the kit reads each line
        puts $fh "puts \"ABUT_INST \[llength \[cellname list childinst $top\]\]\""
        puts $fh {select top cell
drc style drc(full)
drc check
drc catchup
select top cell
puts "ABUT_COUNT [drc list count total]"
set abut_n 0
foreach {msg boxes} [drc listall why] { foreach b $boxes { puts "ABUT_ERR [list $msg] $b"; incr abut_n } }
puts "ABUT_DONE $abut_n"
quit -noprompt}
        close $fh
        lappend scripts $tag
    }
    set runs "$nscript Magic run[expr {$nscript > 1 ? "s at once" : ""}]"
    if {$mode eq "walk"} {
        puts "plumbrow: (b) [llength $place] placements: a walk of [llength $seq] nodes placing every edge pair once, cut into $nshard shard[expr {$nshard > 1 ? "s" : ""}] of 3 rows (row 1 untapped, at most $rowlen um of cells)[expr {[llength $dbl] ? " and the double-height band" : ""}]; $runs"
    } else {
        puts "plumbrow: (b) [llength $place] placements, $nclass edge classes, [llength $seq] nodes covering every (class, edge) join, $nshard shard[expr {$nshard > 1 ? "s" : ""}][expr {[llength $dbl] ? " and the double-height band" : ""}]; $runs"
    }
    flush stdout
    set pwd [pwd]; cd $wd
    set logs {}
    if {$nscript == 1} {
        lappend logs [file join $wd abut.log] [kit::run_tool abut.log ABUT_DONE magic -dnull -noconsole -rcfile [kit::tpl magicrc] abut.tcl < /dev/null]
    } else {
        set texts [magic_pool $scripts $jobs]
        foreach tag $scripts text $texts {
            set fh [open $tag.log w]; puts -nonewline $fh $text; close $fh
            if {[string first ABUT_DONE $text] < 0} { cd $pwd; kit::die "magic did not run to its end (no 'ABUT_DONE' in [file join $wd $tag.log])" }
            lappend logs [file join $wd $tag.log] $text
        }
    }
    cd $pwd
    set errs [read_logs $logs $ninst]
    set cnt [llength $errs]
    set nblamed 0
    # map each error box to the instances it touches
    set maxrow [expr {[llength $dbl] ? 4*$nshard + 4 : 4*($nshard-1) + 2}]
    set bad {}
    set agg [dict create]
    set pending [dict create]
    variable plc $place
    variable rowH $H
    # placements by row, sorted by x, for finding the ones near an error box
    variable byrow [dict create]
    variable maxw_cell 0.0
    set pi -1
    foreach p $place {
        incr pi
        lassign $p r c o x0 x1
        dict lappend byrow $r [list $x0 $pi]
        set maxw_cell [expr {max($maxw_cell, $x1 - $x0)}]
    }
    dict for {r l} $byrow { dict set byrow $r [lsort -real -index 0 $l] }
    variable byrow_x [dict map {r l} $byrow { lmap q $l {lindex $q 0} }]
    tech_rules [dict get $magd($tap) tech]
    foreach er $errs {
        lassign $er lpath lnum msg bx1 by1 bx2 by2
        set ex1 [expr {$bx1*$grid}]; set ex2 [expr {$bx2*$grid}]
        set ey [expr {($by1+$by2)*$grid/2.0}]
        set row [expr {int(floor($ey / $H))}]
        if {$row < 0} { set row 0 } elseif {$row > $maxrow} { set row $maxrow }
        set who {}
        set near {}; set outside {}
        set rh [expr {[kit::tpl rail_met1_width]/2.0 + 0.001}]
        set rl [rule_layers $msg]
        set ey1 [expr {$by1*$grid}]; set ey2 [expr {$by2*$grid}]
        foreach p $place {
            lassign $p r c o x0 x1
            if {$row >= $r && $row < $r + $nrows($c) && $x1 >= $ex1 - 0.01 && $x0 <= $ex2 + 0.01} { lappend who "$c\($o\)" }
            # the cells, in any row of the array, with a shape of the rule's layers at the box
            # (geometry may reach past a cell's boundary into its neighbours, as the met5 of
            # sky130_fd_sc_hd__probec_p_8 does)
            if {abs($r - $row) > 2 || $x1 < $ex1 - 20.0 || $x0 > $ex2 + 20.0} continue
            foreach l [expr {[llength $rl] ? $rl : $layers_of($c)}] {
                if {![info exists lx($c,$l)]} continue
                foreach q $lx($c,$l) {
                    lassign $q a qy0 b qy1
                    if {$o eq "FN"} { lassign [list [expr {$W($c)-$b}] [expr {$W($c)-$a}]] a b }
                    # odd rows are mirrored about their top edge
                    if {$r % 2 == 1} {
                        lassign [list [expr {($r+1)*$H - $qy1}] [expr {($r+1)*$H - $qy0}]] qy0 qy1
                    } else {
                        set qy0 [expr {$r*$H + $qy0}]; set qy1 [expr {$r*$H + $qy1}]
                    }
                    if {$x0+$b >= $ex1 - 0.01 && $x0+$a <= $ex2 + 0.01 && $qy1 >= $ey1 - 0.01 && $qy0 <= $ey2 + 0.01} {
                        lappend near "$c\($o\)"
                        # a shape reaching past its own cell's boundary
                        lassign $q qa qb qc qd
                        # (wells, and the li1/met1 rails by half their width, reach past the row edges by design)
                        set ry [expr {$l in {li1 mcon met1} ? $rh : 0.001}]
                        if {$l ni {nwell pwell} && ($qa < -0.001 || $qc > $W($c) + 0.001 || $qb < -$ry || $qd > $nrows($c)*$H + $ry)} { lappend outside "$c\($o\)" }
                        break
                    }
                }
            }
        }
        # blame the cells that hold the rule's layer there; if none (or the rule names no layer),
        # every cell whose span holds the box, so an error is never dropped
        set near [lsort -unique $near]
        # a message without a rule id ("can't abut or partially overlap between subcells"): the
        # cells whose geometry reaches past their boundary there, if any
        if {![llength $rl] && [llength $outside]} { set near [lsort -unique $outside] }
        if {[llength $near]} { set who $near }
        # which of them breaks the rule (::inv::b::blame): those cells only, each with the
        # neighbour it met; "" when the kit cannot tell, and then every one of them as above
        lassign [rule_info $msg] kind ta tb touchok dist shown
        set faults [blame $kind $ta $tb $touchok $dist [list $ex1 $ey1 $ex2 $ey2] $row]
        if {![llength $who] && ![llength $faults]} {
            # no cell of the array to put it on (a shape in the array's top cell, a box outside
            # every placement): never dropped, the run stops
            kit::die [format "%s:%d: DRC error '%s' at (%.3f, %.3f)-(%.3f, %.3f) um meets no placement of the abutment array, so no cell can be blamed for it" $lpath $lnum $shown $ex1 $ey1 $ex2 $ey2]
        }
        set note ""
        if {[llength $faults]} {
            set checked 0
            foreach f $faults { if {[lindex $place [lindex $f 0] 1] in $cells} { set checked 1 } }
            if {$checked} {
                incr nblamed
                set keys {}
                foreach f [lsort -unique $faults] {
                    lassign $f pi side desc partners
                    set wc [lindex $place $pi 1]
                    if {$wc ni $cells} continue
                    lappend bad $wc
                    # one line per cell, rule and edge (or the cell's own layout): the first shape
                    # found is named, every neighbour met is listed
                    set key "$wc|$shown|$side"
                    if {![dict exists $agg $key]} { dict set agg $key [list $wc [format "DRC %s at (%.3f, %.3f) um, row %d: %s's %s" $shown $ex1 $ey $row $wc $desc] {} 0] }
                    set a [dict get $agg $key]
                    foreach q $partners { lset a 2 [lsort -unique [concat [lindex $a 2] [list "[lindex $place $q 1]([lindex $place $q 2])"]]] }
                    if {$key ni $keys} { lset a 3 [expr {[lindex $a 3] + 1}]; lappend keys $key }
                    dict set agg $key $a
                }
                continue
            }
            # the cell at fault is not among the checked cells: the error still fails the cells at the box
            if {![llength $who]} { set who [lsort -unique [lmap f $faults {string cat [lindex $place [lindex $f 0] 1] ( [lindex $place [lindex $f 0] 2] )}]] }
            set note "; the shape at fault is [join [lsort -unique [lmap f $faults {lindex $place [lindex $f 0] 1}]] {, }]'s, a cell not checked in this run"
        }
        dict lappend pending $msg [list $shown $who $ex1 $ey $row $note $lpath $lnum]
    }
    # The errors the geometry could not split: the array puts every cell beside every other, so a
    # cell whose own layout breaks the rule is in the errors of its joins with every neighbour,
    # while a neighbour is in them only beside it.  Per rule, the errors go to the fewest cells that
    # are in all of them (greedy: the cells in most of the errors left, ties all taken); a cell in
    # none of the chosen errors is not blamed.  Every error still fails a cell.
    dict for {msg errs} $pending {
        set left [lsearch -all [lmap x $errs {lindex $x 5}] ""]
        set owner [dict create]
        while {[llength $left]} {
            set n [dict create]
            foreach i $left {
                foreach c [lsort -unique [lmap w [lindex $errs $i 1] {regsub {\(.*$} $w ""}]] { dict incr n $c }
            }
            set top [lsort -integer -decreasing [dict values $n]]
            set top [lindex $top 0]
            set pick [dict keys [dict filter $n value $top]]
            set rest {}
            foreach i $left {
                set mine [lmap w [lindex $errs $i 1] { expr {[regsub {\(.*$} $w ""] in $pick ? [regsub {\(.*$} $w ""] : [continue]} }]
                if {[llength $mine]} { dict set owner $i [lsort -unique $mine] } else { lappend rest $i }
            }
            set left $rest
        }
        set nerr [llength $errs]
        set incount [dict create]
        foreach x $errs { foreach c [lsort -unique [lmap w [lindex $x 1] {regsub {\(.*$} $w ""}]] { dict incr incount $c } }
        set i -1
        foreach x $errs {
            incr i
            lassign $x shown who ex1 ey row note lpath lnum
            set to [lsort -unique [lmap w $who {regsub {\(.*$} $w ""}]]
            set why ""
            if {[dict exists $owner $i]} {
                set o [dict get $owner $i]
                # the chosen cells fail; if none of them is checked here, the checked cells at the box do
                if {[llength [lmap c $o {expr {$c in $cells ? $c : [continue]}}]]} {
                    if {[llength $o] < [llength $to]} {
                        set k [tcl::mathfunc::max {*}[lmap c $o {dict get $incount $c}]]
                        set why "; [join $o {, }] [expr {[llength $o] > 1 ? "are" : "is"}] in $k of the $nerr errors of this rule in the array, the other cells only beside it"
                    }
                    set to $o
                } else {
                    set why "; the errors of this rule point at [join $o {, }], a cell not checked in this run"
                }
            }
            # the checked cells among them fail; where none is checked (the tap cell, placed though
            # not asked for), that cell fails, which still counts as a violation of the run
            set tofail [lmap c $to {expr {$c in $cells ? $c : [continue]}}]
            if {![llength $tofail]} { set tofail $to }
            if {![llength $tofail]} { kit::die [format "%s:%d: DRC error '%s' at (%.3f, %.3f) um: no cell of the array to blame it on" $lpath $lnum $shown $ex1 $ey] }
            incr nblamed
            set key "$msg|$to|[lsort -unique $who]"
            if {[info exists seen($key)]} continue
            set seen($key) 1
            foreach wc $tofail {
                lappend bad $wc
                kit::fail $wc b [format "DRC %s at (%.3f, %.3f) um, row %d, between %s%s%s (b.drc)" $shown $ex1 $ey $row [join $who { | }] $why $note]
            }
        }
    }
    # one line per cell, rule and shape at fault, naming every neighbour it met
    dict for {key a} $agg {
        lassign $a wc text partners n
        set met [expr {[llength $partners] ? ", met [join [lrange $partners 0 7] {, }][expr {[llength $partners] > 8 ? " and [expr {[llength $partners]-8}] more" : ""}]" : ""}]
        kit::fail $wc b "$text$met ([expr {$n > 1 ? "$n error boxes" : "1 error box"}] in the array) (b.drc)"
    }
    # every error box Magic listed is on some cell's FAIL line, or the run stops
    if {$nblamed != $cnt} { kit::die "[join [dict keys $logs] {, }]: $cnt DRC error boxes listed, $nblamed blamed on a cell" }
    variable blame_said "$cnt DRC error boxes, $nblamed blamed on a cell"
    puts "plumbrow: (b) $blame_said"
    # the tap cell's own line says what its content check found
    set tapok "; as the template's tap cell it holds [join [lmap {t n} [kit::tpl tap_contacts] {string cat "$t on $n"}] { and }], each in its rail's half row"
    set said "$pairs_said, $cnt DRC error boxes in the array, each on a FAIL line"
    foreach c $cells {
        if {$c ni $placeable || $c in $bad || [info exists nwbad($c)] || [info exists tapbad($c)] || [info exists pairs_bad($c)] || [info exists owntap($c)]} continue
        set nwtxt [expr {[dict exists $nwless $c] ? "no nwell and nothing that needs it (the template allows a gap in the row nwell)" : "nwell covers both edges"}]
        if {$mode eq "walk"} {
            kit::pass $c b "abuts itself, its mirrors and [expr {[llength $placeable]-1}] other cells DRC clean (array of [llength $place] instances; $said), $nwtxt[expr {$c eq $tap ? $tapok : $tapless_said}]"
        } else {
            kit::pass $c b "abuts itself, its mirrors and all $nclass edge classes on both edges DRC clean (array of [llength $place] instances; $said), $nwtxt[expr {$c eq $tap ? $tapok : $tapless_said}]"
        }
    }
    foreach c $dbl {
        if {$c ni $cells || $c in $bad || [info exists nwbad($c)] || [info exists tapbad($c)] || [info exists pairs_bad($c)] || [info exists owntap($c)]} continue
        kit::pass $c b "double height: abuts the tap and [expr {[llength $placeable]-1}] other cells on both edges, in both orientations, in its lower and its upper row, DRC clean (band of $nband placements; $said), nwell covers both edges$tapless_said[expr {[dict exists $::inv::b::dbl_apart $c] ? "; not beside [join [dict get $::inv::b::dbl_apart $c] {, }]: together wider than the tap spacing allows" : ""}]"
    }
    set ::inv::b::placed [concat $placeable $dbl]
}

# Run the Magic scripts <tag>.tcl of the current folder, at most `jobs` at a time; returns the
# output of each (stdout and stderr), in the order of tags.
proc ::inv::b::magic_pool {tags jobs} {
    variable pool
    array unset pool
    set pool(done) 0; set pool(running) 0
    set queue $tags
    while {$pool(done) < [llength $tags]} {
        while {$pool(running) < $jobs && [llength $queue]} {
            set tag [lindex $queue 0]; set queue [lrange $queue 1 end]
            set ch [open |[list magic -dnull -noconsole -rcfile [kit::tpl magicrc] $tag.tcl < /dev/null 2>@1] r]
            fconfigure $ch -blocking 0
            set pool(text,$tag) ""
            fileevent $ch readable [list ::inv::b::pool_read $ch $tag]
            incr pool(running)
        }
        vwait ::inv::b::pool(done)
    }
    return [lmap tag $tags {set pool(text,$tag)}]
}
proc ::inv::b::pool_read {ch tag} {
    variable pool
    append pool(text,$tag) [read $ch]
    if {![eof $ch]} return
    fileevent $ch readable {}
    fconfigure $ch -blocking 1
    # (Magic's exit status is not its verdict: the log's ABUT_DONE line is)
    catch {close $ch}
    incr pool(running) -1
    incr pool(done)
}

# The lines of the Magic runs the kit reads (logs: log file -> text; ninst: log file -> number
# of placements its script made).  Magic's own messages are not read; every line of the
# scripts' protocol must parse, or the run stops with the file and line: ABUT_INST (the
# instances Magic holds: a cell it could not read leaves one out), ABUT_COUNT (Magic's count),
# ABUT_ERR {message} x1 y1 x2 y2 (a box in internal units), ABUT_DONE n (the boxes printed).
# Returns the boxes: list of {log line message x1 y1 x2 y2}.
proc ::inv::b::read_logs {logs ninst} {
    set errs {}
    dict for {path text} $logs {
        set ln 0; set inst ""; set count ""; set done ""; set mine 0; set lastln 0
        foreach line [split $text \n] {
            incr ln
            if {![string match ABUT_* $line]} continue
            set lastln $ln
            if {$done ne ""} { kit::die "$path:$ln: line after ABUT_DONE: [string range $line 0 99]" }
            if {[regexp {^ABUT_ERR (.+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> m x1 y1 x2 y2] && ![catch {llength $m} k] && $k == 1} {
                lappend errs [list $path $ln [lindex $m 0] $x1 $y1 $x2 $y2]
                incr mine
            } elseif {[regexp {^ABUT_COUNT (\d+)$} $line -> count]} {
            } elseif {[regexp {^ABUT_INST (\d+)$} $line -> inst]} {
                if {$inst != [dict get $ninst $path]} { kit::die "$path:$ln: Magic holds $inst of the [dict get $ninst $path] placements of the abutment array (a cell it could not read is left out; see its messages above the line)" }
            } elseif {[regexp {^ABUT_DONE (\d+)$} $line -> done]} {
            } else {
                kit::die "$path:$ln: a line from Magic the kit cannot read: [string range $line 0 99]"
            }
        }
        if {$done eq ""} { kit::die "$path: no ABUT_DONE line: Magic did not run to its end (file cut short?)" }
        if {$inst eq ""} { kit::die "$path: no ABUT_INST line: the placements Magic holds are not known" }
        if {$count eq ""} { kit::die "$path: no ABUT_COUNT line: Magic's error count is missing" }
        if {$done != $mine} { kit::die "$path:$lastln: Magic printed $done error boxes, the kit read $mine" }
        if {($count > 0) != ($mine > 0)} { kit::die "$path:$lastln: Magic counts $count DRC errors but lists $mine error boxes" }
    }
    return $errs
}

# Edge pairs.  An edge is {cell L|R row}: the cell's left or right edge in its own frame, in its
# lower (0) or upper (1) row.  A join puts the right-facing edge of one placement against the
# left-facing edge of the next in the same row (N: R faces right; FN: L does); a join and its
# mirror image about the y axis are the same geometry, so a pair is unordered.  Required:
#   walk: every pair of one-row cell edges (tap included), an edge with itself included;
#   classes: every (edge class, cell edge) and each cell's own three pairs (RL, RR, LL);
#   band: each double-height edge, in each of its rows, with each one-row cell edge, and with
#     each double-height edge in the same row where the two fit between taps.
# Pairs of two cells wider together than the tap spacing allows are left out in the tapped rows
# of class mode and the band (counted, not required).  The placed pairs are read back from the
# placement list itself, so a join the array builders forget is found, whatever built it.
# Returns {required placed missing not-required}; missing: list of {cells text}.
proc ::inv::b::pairs {place singles dbl mode classof wv maxw} {
    upvar 1 $wv W
    variable nr
    set e 0.001
    # the placed pairs
    set rows [dict create]
    foreach p $place {
        lassign $p r c o x0 x1
        for {set k 0} {$k < $nr($c)} {incr k} { dict lappend rows [expr {$r + $k}] [list $x0 $x1 $c $o $k] }
    }
    set placed [dict create]
    dict for {r l} $rows {
        set l [lsort -real -index 0 $l]
        foreach a [lrange $l 0 end-1] b [lrange $l 1 end] {
            lassign $a ax0 ax1 ac ao ak; lassign $b bx0 bx1 bc bo bk
            if {abs($ax1 - $bx0) > $e} continue
            set ea [list $ac [expr {$ao eq "N" ? "R" : "L"}] $ak]
            set eb [list $bc [expr {$bo eq "N" ? "L" : "R"}] $bk]
            dict set placed [lsort [list $ea $eb]] 1
        }
    }
    set req {}; set wide {}
    set sedges {}
    foreach c $singles { lappend sedges [list $c L 0] [list $c R 0] }
    if {$mode eq "walk"} {
        set n [llength $sedges]
        for {set i 0} {$i < $n} {incr i} {
            for {set j $i} {$j < $n} {incr j} { lappend req [lsort [list [lindex $sedges $i] [lindex $sedges $j]]] }
        }
    } else {
        # classes: (class k, edge y) is covered by a placed pair {a, y} with a of class k
        set cover [dict create]
        dict for {pr -} $placed {
            lassign $pr a b
            if {[dict exists $classof $a] && [dict exists $classof $b]} {
                dict set cover [list [dict get $classof $a] $b] 1
                dict set cover [list [dict get $classof $b] $a] 1
            }
        }
        # each class with its narrowest cell, for leaving out pairs too wide for a tapped row
        set cw [dict create]
        dict for {ed k} $classof {
            set w $W([lindex $ed 0])
            if {![dict exists $cw $k] || $w < [dict get $cw $k]} { dict set cw $k $w }
        }
        set creq 0; set cok 0; set cmiss {}
        dict for {k w} $cw {
            foreach y $sedges {
                if {$w + $W([lindex $y 0]) > $maxw} { lappend wide [list $k $y]; continue }
                incr creq
                if {[dict exists $cover [list $k $y]]} { incr cok; continue }
                # a class is named by a cell edge of it
                set rep [lindex [dict keys [dict filter $classof value $k]] 0]
                lappend cmiss [list [list [lindex $y 0]] "the edge class of [edge_text $rep] against [edge_text $y]"]
            }
        }
        foreach c $singles {
            foreach pr [list [list "$c L 0" "$c L 0"] [list "$c L 0" "$c R 0"] [list "$c R 0" "$c R 0"]] {
                if {2*$W($c) > $maxw} { lappend wide [lsort $pr]; continue }
                lappend req [lsort $pr]
            }
        }
    }
    foreach d $dbl {
        foreach k {0 1} {
            foreach sd {L R} {
                foreach y $sedges { lappend req [lsort [list [list $d $sd $k] $y]] }
                foreach d2 $dbl {
                    foreach s2 {L R} {
                        set pr [lsort [list [list $d $sd $k] [list $d2 $s2 $k]]]
                        if {$W($d) + $W($d2) > $maxw} { lappend wide $pr } else { lappend req $pr }
                    }
                }
            }
        }
    }
    set req [lsort -unique $req]
    set nwide [llength [lsort -unique $wide]]
    set missing {}; set nok 0
    foreach pr $req {
        if {[dict exists $placed $pr]} { incr nok; continue }
        lassign $pr a b
        lappend missing [list [list [lindex $a 0] [lindex $b 0]] "[edge_text $a] against [edge_text $b]"]
    }
    if {$mode ne "walk"} {
        incr nok $cok
        lappend missing {*}$cmiss
        return [list [expr {[llength $req] + $creq}] $nok $missing $nwide]
    }
    return [list [llength $req] $nok $missing $nwide]
}
proc ::inv::b::edge_text {ed} {
    variable nr
    lassign $ed c s k
    return "$c [expr {$s eq "L" ? "left" : "right"}] edge[expr {$nr($c) > 1 ? [expr {$k ? " (upper row)" : " (lower row)"}] : ""}]"
}

# The band for double-height cells, rows base+1..base+4: row base+1 (mirrored) and row base+4
# (upright) hold the tapped runs of the one-row array (latch-up taps for the band's n
# diffusions, and every cell under and over the band).  Rows base+2/base+3 (upright/mirrored)
# hold, per double-height cell D and single cell c: D, a column, D mirrored, a column, with the
# column c in the lower row and taps filling the upper row, then c in the upper row and taps
# below.  Every D has a column of taps beside each edge in the row that lacks c: the band's
# shared nwell gets its N-tap within the latch-up distance.  Returns placements.
proc ::inv::b::band {dbl singles tap wv chunks nodes base maxw} {
    upvar 1 $wv W
    variable dbl_apart {}
    set out {}
    set x 0.0
    set tw $W($tap)
    # a column: c in one row, taps under/over it (c's width is whole sites: whole taps)
    set col [list apply {{c o row x tw wc tap base} {
        set n [expr {int(round($wc / $tw))}]
        set out [list [list [expr {$base + 2 + $row}] $c $o $x [expr {$x + $wc}]]]
        for {set k 0} {$k < $n} {incr k} {
            set tx [expr {$x + $k*$tw}]
            lappend out [list [expr {$base + 3 - $row}] $tap N $tx [expr {$tx + $tw}]]
        }
        return $out
    }}]
    # start with a tap column
    lappend out {*}[{*}$col $tap N 0 $x $tw $tw $tap $base]; set x [expr {$x + $tw}]
    foreach d $dbl {
        foreach c $singles {
            if {abs($W($c)/$tw - round($W($c)/$tw)) > 1e-6} { kit::fail $c b "width not a whole number of tap widths: no tap column beside double-height cells (b.band)"; continue }
            foreach row {0 1} {
                foreach o {N FN} {
                    lappend out [list [expr {$base + 2}] $d $o $x [expr {$x + $W($d)}]]; set x [expr {$x + $W($d)}]
                    lappend out {*}[{*}$col $c $o $row $x $tw $W($c) $tap $base]; set x [expr {$x + $W($c)}]
                }
            }
        }
        # d once more after the last column, then a tap column: the last column holds the last
        # cell mirrored in the upper row, whose left edge meets d's left edge only here (after
        # any other cell's columns the next cell's run starts with d; after the last, nothing did)
        lappend out [list [expr {$base + 2}] $d N $x [expr {$x + $W($d)}]]; set x [expr {$x + $W($d)}]
        lappend out {*}[{*}$col $tap N 0 $x $tw $tw $tap $base]; set x [expr {$x + $tw}]
        # double-height pairs that fit between two taps: d beside e in all four orientations,
        # a tap column after each pair
        foreach e $dbl {
            if {$W($d) + $W($e) > $maxw} { dict lappend dbl_apart $d $e; continue }
            foreach {o1 o2} {N N N FN FN N FN FN} {
                lappend out [list [expr {$base + 2}] $d $o1 $x [expr {$x + $W($d)}]]; set x [expr {$x + $W($d)}]
                lappend out [list [expr {$base + 2}] $e $o2 $x [expr {$x + $W($e)}]]; set x [expr {$x + $W($e)}]
                lappend out {*}[{*}$col $tap N 0 $x $tw $tw $tap $base]; set x [expr {$x + $tw}]
            }
        }
    }
    set bandw $x
    # the tapped runs, repeated until they cover the band
    foreach row [list [expr {$base + 1}] [expr {$base + 4}]] {
        set x 0.0
        while {$x < $bandw} {
            foreach ch $chunks {
                lappend out [list $row $tap N $x [expr {$x + $tw}]]; set x [expr {$x + $tw}]
                foreach i $ch {
                    lassign [lindex $nodes $i] c o
                    lappend out [list $row $c $o $x [expr {$x + $W($c)}]]; set x [expr {$x + $W($c)}]
                }
                if {$x >= $bandw} break
            }
        }
        lappend out [list $row $tap N $x [expr {$x + $tw}]]
    }
    return [lmap p $out { lassign $p r c o a b; list $r $c $o [format %.3f $a] [format %.3f $b] }]
}

# Physical layers a Magic DRC message names by its rule id, e.g. "(met5.2)" -> met5; {} when
# it names none (then the error is blamed on every cell under it).
proc ::inv::b::rule_layers {msg} {
    if {![regexp {\((met[1-5]|via[2-4]?|li|mcon|licon|poly|diff/tap|nwell|capm|hvtp|npc)\.[^)]*\)} $msg -> id]} { return {} }
    switch -- $id {
        li { return li1 }
        diff/tap { return {diff tap} }
        default { return $id }
    }
}

# Cut a node sequence into runs no wider than maxw; a run after a cut starts with the node
# that ended the one before, so no join is lost at a cut.
proc ::inv::b::chunk {seq nodes wv maxw} {
    upvar 1 $wv W
    set chunks {}; set cur {}; set curw 0.0
    foreach i $seq {
        set c [lindex $nodes $i 0]
        if {$curw + $W($c) > $maxw && [llength $cur]} {
            lappend chunks $cur
            set last [lindex $cur end]
            set cur [list $last]; set curw $W([lindex $nodes $last 0])
            # two cells wider together than the tap spacing never abut in a tapped row:
            # their join is not placed (the pair would break the latch-up tap rule)
            if {$curw + $W($c) > $maxw} { set cur {}; set curw 0.0 }
        }
        lappend cur $i; set curw [expr {$curw + $W($c)}]
    }
    if {[llength $cur] > 1 || ![llength $chunks]} { lappend chunks $cur }
    return $chunks
}

# ---- Blame: which cell at an error box breaks the rule -------------------------------------
# A DRC error at a join lies between shapes of two cells, but Magic writes it on the array, not
# on a cell.  The kit reads the rule behind each message from the drc section of Magic's tech
# file (drc(full) variants): its kind and the Magic types on each side, and the distance from
# the message itself.  The library's convention at an edge is that a cell keeps its share of
# every rule inside its own boundary, so that it may abut any cell.  By kind:
#   spacing (spacing, widespacing: shapes of types A and B closer than d): for two shapes of
#     abutting cells, d > gap >= uP + uQ with u = each shape's distance from the shared edge, so
#     at least one shape is within d/2 of its own edge; that one breaks the rule.  A shape that
#     keeps d/2 is not at fault.  Two shapes of the same cell closer than d: that cell.
#   merged shape (width, area: a shape merged across the join is too narrow or too small): only
#     a shape that reaches its own edge (u <= 0) can merge with a neighbour's; a shape that keeps
#     off its edge is whole inside its cell and not at fault.  A merged shape that does not cross
#     a join is its cell's own.
#   enclosure (surround, overhang: inner type I needs outer material within d): an inner shape
#     within d of its own edge needs material beyond it, from the neighbour; that cell breaks the
#     rule.  An inner shape farther than d from every edge has its enclosure inside its own cell.
# Template features drawn to the edge in every cell (the li1/met1 rails inside their rail band,
# the nwell inside its band) merge with the neighbour's by design and are never at fault.
# Any other rule (edge rules, CIF rules such as LU.2/LU.3/nwell.4, hvi.5 and met1.3a, angles,
# messages without a rule) or a case the kit cannot split (no distance in the message, cells that
# do not abut, no pair of shapes found, both shapes template features): "" and the caller takes
# the cells holding the rule's layer at the box, as before; of those, the errors of one rule go
# to the fewest cells that are in all of them (see ::inv::b::run), so no error is ever dropped.

# Parse the drc section of the tech file once: ::inv::b::rules = list of {regexp template kind
# typesA typesB touching_ok} per rule of drc(full).
proc ::inv::b::tech_rules {tech} {
    variable rules
    variable rules_tech
    variable needs_well
    if {[info exists rules_tech] && $rules_tech eq $tech} return
    set T [mag::load_tech $tech]
    set canon [dict get $T canon]
    variable phys [dict get $T phys]
    set tf [dict get $T file]
    set fh [open $tf]; set text [read $fh]; close $fh
    # Every line of the drc section is read or the run stops (exit 2, naming the tech file and
    # line): a rule the kit skipped would be an error it could not blame, and a file cut short
    # would silently lose rules.  Continuation lines (ending in \) are joined, keeping the line
    # number where the rule starts.
    set section ""; set sline 0; set aliases [dict create]; set contacts [dict create]; set raw {}
    set active 1
    set ln 0; set cont ""; set cont_ln 0
    foreach phys_line [split $text \n] {
        incr ln
        if {[regexp {^(.*)\\[ \t]*$} $phys_line -> head]} {
            if {$cont eq ""} { set cont_ln $ln }
            append cont $head " "
            continue
        }
        if {$cont ne ""} { set line "$cont$phys_line"; set at $cont_ln; set cont "" } else { set line $phys_line; set at $ln }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#" || ![regexp {^(\S+)} $line -> w0]} continue
        if {$section eq ""} { set section $w0; set sline $at; continue }
        if {$line eq "end"} { set section ""; continue }
        if {$section ni {aliases contact drc}} continue
        # words as Magic's tech reader splits them: a quoted message runs to its closing quote or
        # to the end of the line (sky130A.tech's capm.7 message has no closing quote)
        set shown [string range $line 0 79]
        lassign [tech_words $line] words quoted
        set line $words
        switch -- $section {
            aliases { dict set aliases [lindex $line 0] [lindex $line 1] }
            contact {
                if {$w0 in {stackable contact}} continue
                set res {}
                foreach r [lrange $line 1 end] { if {[dict exists $canon $r]} { lappend res [dict get $canon $r] } }
                if {[dict exists $canon $w0]} { dict set contacts [dict get $canon $w0] $res }
            }
            drc {
                if {$w0 eq "variants"} { set v [split [lindex $line 1] ,]; set active [expr {"*" in $v || "(full)" in $v}]; continue }
                # the rule keywords of Magic's drc section; any other word is a line the kit does not understand
                if {$w0 ni {width spacing widespacing surround overhang rect_only edge edge4way exact_overlap no_overlap stepsize area maxwidth angles extend rectangle option off_grid cifstyle cifwidth cifspacing cifmaxwidth scalefactor style}} {
                    kit::die "$tf:$at: drc rule '$w0' the kit does not know: $shown"
                }
                # the fields the kit reads (rule distance, types, message) must be there and numeric
                if {[dict exists {width 2 spacing 3 widespacing 4 surround 3 overhang 3 area 2} $w0]} {
                    set num [dict get {width 2 spacing 3 widespacing 4 surround 3 overhang 3 area 2} $w0]
                    if {![string is integer -strict [lindex $line $num]] || !$quoted} {
                        kit::die "$tf:$at: drc rule '$w0' the kit cannot read (no distance in field [expr {$num+1}] or no quoted message at the end): $shown"
                    }
                }
                if {$active} { lappend raw [list $at $line $quoted] }
            }
        }
    }
    if {$cont ne ""} { kit::die "$tf:$cont_ln: the file ends inside a continued line (truncated?)" }
    if {$section ne ""} { kit::die "$tf:$sline: section '$section' has no 'end' before the file ends at line $ln (truncated?)" }
    if {![llength $raw]} { kit::die "$tf: no drc(full) rule in the drc section" }
    set rules {}
    set needs_well [dict create]
    set wells [lmap t [dict keys $phys] { expr {"nwell" in [dict get $phys $t] ? $t : [continue]} }]
    foreach r $raw {
        lassign $r at line quoted
        set kw [lindex $line 0]
        # the message is the rule's quoted last word (exact_overlap has none)
        if {!$quoted} continue
        set msg [lindex $line end]
        set la {}; set lb {}; set kind other
        switch -- $kw {
            spacing     { set kind spacing; set la [lindex $line 1]; set lb [lindex $line 2] }
            widespacing { set kind spacing; set la [lindex $line 1]; set lb [lindex $line 3] }
            width - area { set kind merged; set la [lindex $line 1]; set lb $la }
            surround    { set kind enclosure; set la [lindex $line 1]; set lb [lindex $line 2] }
            overhang    { set kind enclosure; set la [lindex $line 2]; set lb [lindex $line 1] }
        }
        if {[string match *~* "$la $lb"]} { set kind other }
        set ta [expand_types $la $aliases $canon $contacts]
        set tb [expand_types $lb $aliases $canon $contacts]
        # the types the tech requires inside nwell (surround ... nwell ... absence_illegal):
        # what a cell without nwell must not hold (::inv::b::no_nwell)
        if {$kw eq "surround" && "absence_illegal" in $line && [llength $tb] && [llength [lmap t $tb {expr {$t in $wells ? $t : [continue]}}]] == [llength $tb]} {
            regexp {\(([^()]*)\)\s*$} $msg -> rid
            foreach t $ta { if {![dict exists $needs_well $t]} { dict set needs_well $t [expr {[info exists rid] ? $rid : $msg}] } }
            unset -nocomplain rid
        }
        if {$kind ne "other" && (![llength $ta] || ![llength $tb])} { set kind other }
        set re [regsub -all {[][{}()*+?.\\^$|]} $msg {\\&}]
        set re "^[string map {%d (-?[0-9.]+) %a (-?[0-9.]+)} $re]\$"
        lappend rules [list $re $msg $kind $ta $tb [expr {"touching_ok" in $line}]]
    }
    set rules_tech $tech
}

# A tech file line -> {words last-word-quoted}, split as Magic's tech reader does.
proc ::inv::b::tech_words {line} {
    set out {}; set q 0
    set line [string trim $line]
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set e [string first "\"" $line 1]
            if {$e < 0} { set e [string length $line] }
            lappend out [string range $line 1 [expr {$e-1}]]
            set line [string range $line [expr {$e+1}] end]
            set q 1
        } else {
            regexp {^(\S+)(.*)$} $line -> w line
            lappend out $w
            set q 0
        }
        set line [string trimleft $line]
    }
    return [list $out $q]
}

# A cell without nwell (the template's tap cell always needs it: kit::b run).  It must hold
# nothing the tech requires inside nwell (the inner types of the drc(full) rules `surround ...
# nwell ... absence_illegal`: p diffusion, pfets, n taps), and it cuts the row's nwell band over
# its whole width.  Whether a row may have such a gap is the template's to say (nwell_gap_ok 1):
# the row's tap spacing (tap_max_spacing) is drawn for one nwell along the row, so without that
# entry a cell without nwell fails.  Where gaps are allowed, the neighbours' nwell ends beside it
# are judged by the array's DRC (nwell width and spacing, the nwell tap rule nwell.4, LU.3).
# Returns 1 when the cell failed.
proc ::inv::b::no_nwell {c f d nrows} {
    variable needs_well
    variable nwless
    tech_rules [dict get $d tech]
    set bad 0
    set held {}
    foreach t [lsort [dict keys [dict get $d types]]] {
        set rs [dict get $d types $t]
        if {![dict exists $needs_well $t] || ![llength $rs]} continue
        lassign [lindex $rs 0] x1 y1 x2 y2
        lappend held [format "%s (%s %s %s %s um, %s)" $t [geom::um $x1] [geom::um $y1] [geom::um $x2] [geom::um $y2] [dict get $needs_well $t]]
    }
    if {[llength $held]} {
        kit::fail $c b "$f: no nwell, yet it holds [join [lrange $held 0 3] {, }][expr {[llength $held] > 4 ? " and [expr {[llength $held]-4}] more types" : ""}], which the tech requires inside nwell (b.nwell)"
        set bad 1
    }
    lassign [kit::tpl nwell_y] n0 n1
    if {$nrows == 2} { set n1 [expr {2*[kit::tpl row_height] - $n0}] }
    if {!([kit::tpl_has nwell_gap_ok] && [kit::tpl nwell_gap_ok])} {
        kit::fail $c b "$f: no nwell: the row's nwell (y $n0-$n1 um) is cut over the whole cell width, and template [kit::tpl name] allows no gap in the row nwell (no nwell_gap_ok): its taps, one per tap_max_spacing [kit::tpl tap_max_spacing] um, tie one nwell along the row (b.nwell)"
        set bad 1
    }
    if {!$bad} { dict set nwless $c 1 }
    return $bad
}

# Magic type list of a drc rule ("allm1,*obsm1,m1fill", "(*psd)/a") -> canonical types:
# aliases expanded, "*t" = t and every contact type with t as a residue, "/plane" dropped.
proc ::inv::b::expand_types {list aliases canon contacts {depth 0}} {
    set out {}
    foreach it [split $list ,] {
        regsub {/[^/]*$} [string trim $it] "" it
        set it [string trim $it "()"]
        set star [expr {[string index $it 0] eq "*"}]
        set it [string trimleft $it *]
        if {[dict exists $aliases $it] && $depth < 10} {
            lappend out {*}[expand_types [dict get $aliases $it] $aliases $canon $contacts [expr {$depth+1}]]
        } elseif {[dict exists $canon $it]} {
            set c [dict get $canon $it]
            lappend out $c
            if {$star} { dict for {ct res} $contacts { if {$c in $res} { lappend out $ct } } }
        }
    }
    return [lsort -unique $out]
}

# A Magic message of the array -> {kind typesA typesB touching_ok distance-um shown-message}.
# The scripts list the errors in internal units (the template grid), so "%d" came out as a
# count of grid steps; the shown message gives it in um.  Rules sharing one message text are
# merged (union of their types; one kind, else "other").
proc ::inv::b::rule_info {msg} {
    variable rules
    variable info_cache
    if {[info exists info_cache($msg)]} { return $info_cache($msg) }
    set grid [kit::tpl grid]
    set kinds {}; set ta {}; set tb {}; set tok 1; set num ""; set shown $msg
    foreach r $rules {
        lassign $r re tpl kind a b t
        if {![regexp $re $msg -> n]} continue
        lappend kinds $kind
        lappend ta {*}$a; lappend tb {*}$b
        if {!$t} { set tok 0 }
        if {$n ne "" && [string is double -strict $n]} {
            if {[string first %a $tpl] >= 0} {
                set shown [string map [list %a "[format %.4g [expr {$n*$grid*$grid}]]um^2"] $tpl]
            } else {
                set num [expr {$n*$grid}]
                set shown [string map [list %d "[format %.4g $num]um"] $tpl]
            }
        }
    }
    set kinds [lsort -unique $kinds]
    set kind [expr {[llength $kinds] == 1 ? [lindex $kinds 0] : "other"}]
    if {$kind in {spacing enclosure} && $num eq ""} { set kind other }
    set info_cache($msg) [list $kind [lsort -unique $ta] [lsort -unique $tb] $tok $num $shown]
    return $info_cache($msg)
}

# Cell-relative rect (um) -> array rect of placement p {row cell orient x0 x1}.
proc ::inv::b::xf {q p} {
    variable rowH; variable wid
    lassign $p r c o x0
    lassign $q a y0 b y1
    if {$o eq "FN"} { lassign [list [expr {$wid($c)-$b}] [expr {$wid($c)-$a}]] a b }
    # odd rows are mirrored about their top edge
    if {$r % 2 == 1} {
        lassign [list [expr {($r+1)*$rowH - $y1}] [expr {($r+1)*$rowH - $y0}]] y0 y1
    } else {
        set y0 [expr {$r*$rowH + $y0}]; set y1 [expr {$r*$rowH + $y1}]
    }
    return [list [expr {$x0+$a}] $y0 [expr {$x0+$b}] $y1]
}

# Distance of two rects as Magic's spacing rules measure it (largest of the x and y gaps; 0 when
# they touch or overlap).
proc ::inv::b::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {max(0.0, $bx1-$ax2, $ax1-$bx2, $by1-$ay2, $ay1-$by2)}]
}
proc ::inv::b::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2,$bx2) - max($ax1,$bx1) > 0.001 && min($ay2,$by2) - max($ay1,$by1) > 0.001}]
}

# The edge placements pi and qi share: {v|h coordinate side-of-pi}, side lo = pi lies below/left
# of the edge; "" when they do not abut.
proc ::inv::b::shared {pi qi} {
    variable plc; variable rowH; variable nr
    lassign [lindex $plc $pi] rp cp op xp0 xp1
    lassign [lindex $plc $qi] rq cq oq xq0 xq1
    set yp0 [expr {$rp*$rowH}]; set yp1 [expr {($rp+$nr($cp))*$rowH}]
    set yq0 [expr {$rq*$rowH}]; set yq1 [expr {($rq+$nr($cq))*$rowH}]
    set e 0.001
    set yov [expr {min($yp1,$yq1) - max($yp0,$yq0) > $e}]
    set xov [expr {min($xp1,$xq1) - max($xp0,$xq0) > $e}]
    if {$yov && abs($xp1-$xq0) < $e} { return [list v $xp1 lo] }
    if {$yov && abs($xq1-$xp0) < $e} { return [list v $xp0 hi] }
    if {$xov && abs($yp1-$yq0) < $e} { return [list h $yp1 lo] }
    if {$xov && abs($yq1-$yp0) < $e} { return [list h $yp0 hi] }
    return ""
}
proc ::inv::b::other_side {line} { lassign $line d e s; return [list $d $e [expr {$s eq "lo" ? "hi" : "lo"}]] }

# Distance of array rect s inside its cell from the shared edge (negative: past it).
proc ::inv::b::inward {s line} {
    lassign $line d e side
    lassign $s x1 y1 x2 y2
    if {$d eq "v"} { return [expr {$side eq "lo" ? $e - $x2 : $x1 - $e}] }
    return [expr {$side eq "lo" ? $e - $y2 : $y1 - $e}]
}

# The shared edge named in the cell's own frame (FN mirrors x, odd rows mirror y).
proc ::inv::b::edge_name {pi line} {
    variable plc
    lassign [lindex $plc $pi] r c o
    lassign $line d e side
    if {$d eq "v"} {
        set n [expr {$side eq "lo" ? "right" : "left"}]
        if {$o eq "FN"} { set n [expr {$n eq "right" ? "left" : "right"}] }
    } else {
        set n [expr {$side eq "lo" ? "top" : "bottom"}]
        if {$r % 2 == 1} { set n [expr {$n eq "top" ? "bottom" : "top"}] }
    }
    return $n
}

# A template feature drawn to the edge in every cell: the band a cell-relative rect q of Magic
# type t lies in, {lo hi} in um (a rail band for li1/met1 types: the rail width centred on a row
# edge; the nwell band, nwell_y, about the middle rail of a double-height cell), or "".
proc ::inv::b::band_of {c t q} {
    variable phys; variable rowH; variable nr
    set ls [expr {[dict exists $phys $t] ? [dict get $phys $t] : {}}]
    lassign $q a y0 b y1
    set e 0.001
    set hw ""
    if {"met1" in $ls} { set hw [expr {[kit::tpl rail_met1_width]/2.0}] } elseif {"li1" in $ls} { set hw [expr {[kit::tpl rail_li1_width]/2.0}] }
    if {$hw ne ""} {
        for {set k 0} {$k <= $nr($c)} {incr k} {
            set ry [expr {$k*$rowH}]
            if {$y0 >= $ry - $hw - $e && $y1 <= $ry + $hw + $e} { return [list [expr {$ry - $hw}] [expr {$ry + $hw}]] }
        }
    }
    if {"nwell" in $ls && [kit::tpl_has nwell_y]} {
        lassign [kit::tpl nwell_y] n0 n1
        if {$nr($c) == 2} { set n1 [expr {2*$rowH - $n0}] }
        if {$y0 >= $n0 - $e && $y1 <= $n1 + $e} { return [list $n0 $n1] }
    }
    return ""
}

# 1 when the cell's shapes of the rule's types cover the band over the cell's whole width: the
# template feature is intact, and a shape of it merges with the neighbour's by design.  A cut
# band (a notched nwell, a broken rail) is not a template feature: its shapes are judged.
proc ::inv::b::intact {c types band} {
    variable tx; variable wid; variable intact_memo
    set k "$c|$types|$band"
    if {![info exists intact_memo($k)]} {
        set flat {}
        foreach t $types { if {[info exists tx($c,$t)]} { foreach q $tx($c,$t) { lappend flat {*}$q } } }
        lassign $band b0 b1
        set intact_memo($k) [filled [list 0.0 $b0 $wid($c) $b1] $flat]
    }
    return $intact_memo($k)
}

# The rectangle between two disjoint rects (their gap in one axis, their overlap or gap in the other).
proc ::inv::b::between {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1,$bx1)}]; set x2 [expr {min($ax2,$bx2)}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    set y1 [expr {max($ay1,$by1)}]; set y2 [expr {min($ay2,$by2)}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    return [list $x1 $y1 $x2 $y2]
}
# 1 when rect r is wholly covered by the shapes sh (array rects at index 3): two rects with
# nothing but material between them have no facing edges (say two rects of one shape).
proc ::inv::b::filled {r flat} {
    lassign $r x1 y1 x2 y2
    if {$x2 - $x1 <= 0.001 && $y2 - $y1 <= 0.001} { return 0 }
    # two rects that meet only at a corner line: facing edges only if no material flanks the line
    if {$x2 - $x1 <= 0.001} { return [expr {[filled [list [expr {$x1-0.002}] $y1 $x1 $y2] $flat] || [filled [list $x1 $y1 [expr {$x1+0.002}] $y2] $flat]}] }
    if {$y2 - $y1 <= 0.001} { return [expr {[filled [list $x1 [expr {$y1-0.002}] $x2 $y1] $flat] || [filled [list $x1 $y1 $x2 [expr {$y1+0.002}]] $flat]}] }
    set cl {}
    set sum 0.0
    foreach {a b c d} $flat {
        if {$c <= $x1 || $a >= $x2 || $d <= $y1 || $b >= $y2} continue
        if {$a < $x1} { set a $x1 }; if {$c > $x2} { set c $x2 }
        if {$b < $y1} { set b $y1 }; if {$d > $y2} { set d $y2 }
        if {$c - $a > 0.0001 && $d - $b > 0.0001} { lappend cl [list $a $b $c $d]; set sum [expr {$sum + ($c-$a)*($d-$b)}] }
    }
    if {$sum < ($x2-$x1)*($y2-$y1) - 1e-6} { return 0 }
    # union area by coordinate compression
    set xs [lsort -real -unique [concat $x1 $x2 {*}[lmap q $cl {list [lindex $q 0] [lindex $q 2]}]]]
    set area 0.0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set ivs {}
        foreach q $cl { lassign $q a b c d; if {$a <= $xa + 1e-9 && $c >= $xb - 1e-9} { lappend ivs [list $b $d] } }
        set cov 0.0; set top -1e18
        foreach iv [lsort -real -index 0 $ivs] {
            lassign $iv b d
            if {$d <= $top} continue
            set cov [expr {$cov + $d - max($b,$top)}]; set top $d
        }
        set area [expr {$area + ($xb-$xa)*$cov}]
    }
    return [expr {$area >= ($x2-$x1)*($y2-$y1) - 1e-6}]
}

proc ::inv::b::fmt_rect {q} { return [format "%.3f %.3f %.3f %.3f" {*}$q] }

# Indices of the placements in rows row-2..row+2 whose x span meets [xa, xb].
proc ::inv::b::near_placements {row xa xb} {
    variable byrow; variable byrow_x; variable maxw_cell; variable plc
    set out {}
    for {set r [expr {$row - 2}]} {$r <= $row + 2} {incr r} {
        if {![dict exists $byrow $r]} continue
        set l [dict get $byrow $r]
        set i [lsearch -sorted -real -bisect [dict get $byrow_x $r] [expr {$xa - $maxw_cell}]]
        if {$i < 0} { set i 0 }
        for {} {$i < [llength $l]} {incr i} {
            lassign [lindex $l $i] x0 pi
            if {$x0 > $xb} break
            if {[lindex $plc $pi 4] >= $xa} { lappend out $pi }
        }
    }
    return $out
}

# The shapes of types ta/tb within R of rect box, from the placements near row `row`:
# list of {pi type cell-rect array-rect inA inB band}.
proc ::inv::b::gather {ta tb box R row} {
    variable plc; variable tx; variable xcache; variable xbb
    set e 0.001
    lassign $box bx1 by1 bx2 by2
    set sh {}
    set types [lsort -unique [concat $ta $tb]]
    foreach pi [near_placements $row [expr {$bx1 - 20.0}] [expr {$bx2 + 20.0}]] {
        set p [lindex $plc $pi]
        lassign $p r c o x0 x1
        # (shapes may reach past their cell's boundary, as the met5 of sky130_fd_sc_hd__probec_p_8
        # does: the placements up to 20 um and two rows from the box)
        foreach t $types {
            if {![info exists tx($c,$t)]} continue
            # the placement's rects of type t in array coordinates, and their bounding box, once
            if {![info exists xcache($pi,$t)]} {
                set xs {}; set bb {}
                foreach q $tx($c,$t) {
                    set s [xf $q $p]
                    lappend xs [list $q $s [band_of $c $t $q]]
                    if {$bb eq ""} { set bb $s } else {
                        lassign $bb ba bb1 bc bd; lassign $s a2 b2 c3 d2
                        set bb [list [expr {min($ba,$a2)}] [expr {min($bb1,$b2)}] [expr {max($bc,$c3)}] [expr {max($bd,$d2)}]]
                    }
                }
                set xcache($pi,$t) $xs; set xbb($pi,$t) $bb
            }
            if {[gap $xbb($pi,$t) $box] > $R + $e} continue
            set inA [expr {$t in $ta}]; set inB [expr {$t in $tb}]
            foreach x $xcache($pi,$t) {
                lassign $x q s band
                if {[gap $s $box] > $R + $e} continue
                lappend sh [list $pi $t $q $s $inA $inB [expr {$band ne "" && [intact $c $types $band]}]]
            }
        }
    }
    return $sh
}

# The cells at fault for one error box (um, array coordinates) in row `row`: list of
# {placement-index edge-or-own description partner-indices}; "" when the kit cannot tell.
proc ::inv::b::blame {kind ta tb touchok d box row} {
    variable plc
    if {$kind ni {spacing merged enclosure}} { return "" }
    set e 0.001
    set faults {}
    switch -- $kind {
        spacing {
            # the shapes of the box (Magic marks the offending material within d of the other
            # shape's edge) and every shape of the other side closer than d to one of them; the
            # verdict on one shape does not depend on the box, so it is kept for the other boxes
            variable shapememo; variable ownmemo
            foreach s [gather $ta $tb $box 0.0 $row] {
                lassign $s sp st sq sa sA sB sband
                if {![overlaps $sa $box]} continue
                set mk "$ta|$tb|$d|$sp|$st|$sq"
                if {![info exists shapememo($mk)]} {
                    set f0 {}
                    set near [gather $ta $tb $sa $d $row]
                    set flat {}; set ownflat {}
                    foreach t $near { lappend flat {*}[lindex $t 3]; if {[lindex $t 0] == $sp} { lappend ownflat {*}[lindex $t 3] } }
                    foreach t $near {
                        lassign $t tp tt tq tarr tA tB tband
                        if {($tp == $sp && $tt eq $st && $tq eq $sq) || !(($sA && $tB) || ($sB && $tA))} continue
                        set g [gap $sa $tarr]
                        if {$g >= $d - $e || ($g <= $e && $touchok)} continue
                        # (material of the rule's types all the way between them: no facing edges,
                        # e.g. two rects of one shape, or a nearer pair elsewhere)
                        if {$sp == $tp} {
                            if {$sband && $tband} continue
                            # two shapes of one cell: the cell's own geometry decides, in any placement
                            set ck "[lindex $plc $sp 1]|$d|$st|$sq|$tt|$tq"
                            if {![info exists ownmemo($ck)]} {
                                set ownmemo($ck) [expr {$g <= $e || ![filled [between $sa $tarr] $ownflat]}]
                            }
                            if {$ownmemo($ck)} { lappend f0 [list $sp own [format "%s (%s) and %s (%s) %.3f um apart inside the cell" $st [fmt_rect $sq] $tt [fmt_rect $tq] $g] {}] }
                            continue
                        }
                        set line [shared $sp $tp]
                        if {$line eq ""} continue
                        set us [inward $sa $line]; set ut [inward $tarr [other_side $line]]
                        set fp {}
                        foreach {p typ q u band l o} [list $sp $st $sq $us $sband $line $tp $tp $tt $tq $ut $tband [other_side $line] $sp] {
                            if {$band || $u >= $d/2.0 - $e} continue
                            lappend fp [list $p [edge_name $p $l] [format "%s (%s) within %.3f um of its %s edge, under half the %.3f um rule distance" $typ [fmt_rect $q] [expr {max($u, 0.0)}] [edge_name $p $l] $d] [list $o]]
                        }
                        if {[llength $fp] && ($g <= $e || ![filled [between $sa $tarr] $flat])} { lappend f0 {*}$fp }
                    }
                    set shapememo($mk) $f0
                }
                lappend faults {*}$shapememo($mk)
            }
        }
        merged {
            # the merged shape: the box's shapes and every shape touching them, transitively
            set sh [gather $ta $tb $box 2.0 $row]
            set comp {}
            set todo {}
            set i -1
            foreach s $sh { incr i; if {[lindex $s 4] && [overlaps [lindex $s 3] $box]} { lappend todo $i } }
            # (a box in a notch or hole of the merged shape: the shapes around it)
            if {![llength $todo]} {
                set i -1
                foreach s $sh { incr i; if {[lindex $s 4] && [gap [lindex $s 3] $box] <= $e} { lappend todo $i } }
            }
            set seed $todo
            while {[llength $todo]} {
                set i [lindex $todo 0]; set todo [lrange $todo 1 end]
                if {$i in $comp} continue
                lappend comp $i
                set j -1
                foreach t $sh {
                    incr j
                    if {$j in $comp || ![lindex $t 4]} continue
                    if {[gap [lindex $sh $i 3] [lindex $t 3]] <= $e} { lappend todo $j }
                }
            }
            foreach i $comp {
                lassign [lindex $sh $i] sp st sq sa - - sband
                foreach j $comp {
                    lassign [lindex $sh $j] tp
                    if {$tp == $sp || [gap $sa [lindex $sh $j 3]] > $e} continue
                    set line [shared $sp $tp]
                    if {$line eq "" || $sband} continue
                    set u [inward $sa $line]
                    if {$u > $e} continue
                    lappend faults [list $sp [edge_name $sp $line] [format "%s (%s) reaches its %s edge and merges with the neighbour's" $st [fmt_rect $sq] [edge_name $sp $line]] [list $tp]]
                }
            }
            if {![llength $faults]} {
                # no cell's shape reaches across a join: the merged shape is one cell's own
                set own {}
                foreach i $seed { lassign [lindex $sh $i] sp - - - - - sband; if {!$sband} { dict set own $sp 1 } }
                foreach sp [dict keys $own] {
                    set ts {}; set bb {}
                    foreach i $comp {
                        lassign [lindex $sh $i] tp tt tq
                        if {$tp != $sp} continue
                        lappend ts $tt
                        if {$bb eq ""} { set bb $tq } else {
                            lassign $bb ba bb1 bc bd; lassign $tq a2 b2 c2 d2
                            set bb [list [expr {min($ba,$a2)}] [expr {min($bb1,$b2)}] [expr {max($bc,$c2)}] [expr {max($bd,$d2)}]]
                        }
                    }
                    lappend faults [list $sp own [format "%s shape (bounding box %s), which merges with no neighbour's" [join [lsort -unique $ts] /] [fmt_rect $bb]] {}]
                }
            }
        }
        enclosure {
            # inner shapes (types A) within d of the box: those within d of their own edge need the
            # neighbour's material there
            variable nr
            foreach s [gather $ta $tb $box $d $row] {
                lassign $s sp st sq sa sA - sband
                if {!$sA || $sband || [gap $sa $box] >= $d - $e} continue
                set nb {}; set edges {}; set umin ""
                lassign $sa ax1 ay1 ax2 ay2
                foreach qi [near_placements [lindex $plc $sp 0] [expr {$ax1 - $d}] [expr {$ax2 + $d}]] {
                    set p [lindex $plc $qi]
                    if {$qi == $sp} continue
                    set line [shared $sp $qi]
                    if {$line eq ""} continue
                    set u [inward $sa $line]
                    if {$u >= $d - $e} continue
                    # the neighbour must lie beside the shape, not just along the same edge line
                    lassign $p r c o x0 x1
                    lassign $sa ax1 ay1 ax2 ay2
                    if {[lindex $line 0] eq "v"} {
                        set y0 [expr {$r*$::inv::b::rowH}]; set y1 [expr {($r+$nr($c))*$::inv::b::rowH}]
                        if {$y1 <= $ay1 - $d || $y0 >= $ay2 + $d} continue
                    } elseif {$x1 <= $ax1 - $d || $x0 >= $ax2 + $d} continue
                    lappend nb $qi
                    lappend edges [edge_name $sp $line]
                    if {$umin eq "" || $u < $umin} { set umin $u }
                }
                if {[llength $nb]} {
                    lappend faults [list $sp [join [lsort -unique $edges] /] [format "%s (%s) within %.3f um of its %s edge, inside the %.3f um it must be enclosed by" $st [fmt_rect $sq] [expr {max($umin, 0.0)}] [join [lsort -unique $edges] /] $d] $nb]
                } else {
                    lappend faults [list $sp own [format "%s (%s), whose enclosure lies inside its own cell" $st [fmt_rect $sq]] {}]
                }
            }
        }
    }
    return $faults
}
