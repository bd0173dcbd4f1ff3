# write_sch: one xschem schematic from a device list, shared by flow/sch_gen.tcl (row
# cells) and flow/sch_storage_gen.tcl (storage cells).  Connections are lab_pin labels
# placed exactly on the device pins (no wires), so the netlist depends only on the labels.
# Needs the global 'power' (power/body ports).  Returns the device count.
# Pin offsets of the sky130_fd_pr fet symbols at rotation 0 (TOOLCHAIN.md section 4).
set pinxy(n) {D {20 -30} G {-20 0} S {20 30} B {20 0}}
set pinxy(p) {S {20 -30} G {-20 0} D {20 30} B {20 0}}

proc write_sch {file cell ins outs devs {pairs ""}} {
    global power pinxy
    set fh [open $file w]
    puts $fh "v {xschem version=3.4.5 file_version=1.2}"
    puts $fh "G {}\nK {}\nV {}\nS {}\nE {}"
    if {$pairs eq "unhardened"} {
        # read by kit/inv_harden.tcl (key f): a storage loop that a single-node upset flips
        puts $fh "T {plumbrow_storage=unhardened} -400 -520 0 0 0.3 0.3 {}"
    } elseif {$pairs ne ""} {
        # read by kit/inv_harden.tcl (key f): pairs of storage nodes whose simultaneous upset flips the cell
        puts $fh "T {plumbrow_vulnerable_pairs=$pairs} -400 -520 0 0 0.3 0.3 {}"
    }
    set y -400; set k 0
    foreach p $ins   { puts $fh "C {devices/ipin.sym} -400 $y 0 0 {name=p[incr k] lab=$p}";  incr y 20 }
    set pw $power
    if {[string match *__tap_* $cell]} { set pw {VGND VPWR} }
    foreach p $pw { puts $fh "C {devices/iopin.sym} -400 $y 0 0 {name=p[incr k] lab=$p}"; incr y 20 }
    foreach p $outs  { puts $fh "C {devices/opin.sym} -300 $y 0 0 {name=p[incr k] lab=$p}";  incr y 20 }
    set i 0; set l 0
    foreach d $devs {
        lassign $d type dn gn sn w len
        set x [expr {($i % 8) * 200}]; set y [expr {($i / 8) * 200}]
        incr i
        if {$type eq "r"} {
            # res.sym pins: P (0,-30), M (0,30)
            puts $fh "C {devices/res.sym} $x $y 0 0 {name=R$i value=0 m=1}"
            puts $fh "C {devices/lab_pin.sym} $x [expr {$y-30}] 0 1 {name=l[incr l] lab=$dn}"
            puts $fh "C {devices/lab_pin.sym} $x [expr {$y+30}] 0 1 {name=l[incr l] lab=$gn}"
            continue
        }
        set model [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
        puts $fh "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=M$i L=$len W=$w nf=1 mult=1 model=$model spiceprefix=X}"
        set net [dict create D $dn G $gn S $sn B [expr {$type eq "n" ? "VNB" : "VPB"}]]
        foreach {pin off} $pinxy($type) {
            lassign $off dx dy
            # gate label faces left (flip 0), the others face right (flip 1)
            set flip [expr {$pin eq "G" ? 0 : 1}]
            puts $fh "C {devices/lab_pin.sym} [expr {$x+$dx}] [expr {$y+$dy}] 0 $flip {name=l[incr l] lab=[dict get $net $pin]}"
        }
    }
    close $fh
    return $i
}

