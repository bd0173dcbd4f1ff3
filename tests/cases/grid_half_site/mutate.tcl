# Deliberate test bug: this script makes the faulty copy for the planted case grid_half_site (tests/cases/grid_half_site/case says what must catch it).
# Widen plumbrow__inv_1 by half a site: FIXED_BBOX x2 + 48 units (magscale 1 2: 0.005 um), LEF SIZE w + 0.24.
set cell plumbrow__inv_1
proc edit {f script} {
    if {![file exists $f]} { puts stderr "mutate: $f not found"; exit 1 }
    set fh [open $f]; set t [read $fh]; close $fh
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t} { puts stderr "mutate: $f unchanged"; exit 1 }
    set fh [open $f w]; puts -nonewline $fh $t2; close $fh
}
edit $cell/$cell.mag {
    if {![regexp {magscale 1 2} $t] || ![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t all x1 y1 x2 y2]} { error "no magscale 1 2 / FIXED_BBOX" }
    return [string map [list $all "string FIXED_BBOX $x1 $y1 [expr {$x2+48}] $y2"] $t]
}
edit $cell/$cell.lef {
    if {![regexp {SIZE ([0-9.]+) BY} $t all w]} { error "no SIZE" }
    return [string map [list $all "SIZE [format %.3f [expr {$w+0.24}]] BY"] $t]
}
