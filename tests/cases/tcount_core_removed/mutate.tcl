# Deliberate test bug: this script makes the faulty copy for the planted case tcount_core_removed (tests/cases/tcount_core_removed/case says what must catch it).
# In the staged diffdice_1 schematic, the nMOS M25 of the transmission gate that writes X0 from DN0 is deleted with its four labels.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
mut::replace plumbrow__diffdice_1 sch {C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M25 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=X0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=GATE0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=DN0}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VNB}
} {}
