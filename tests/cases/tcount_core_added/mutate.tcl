# Deliberate test bug: this script makes the faulty copy for the planted case tcount_core_added (tests/cases/tcount_core_added/case says what must catch it).
# In the staged tpdice_1 schematic, a second ring pull-down of n0 (M99: drain n0, gate n1, source VGND, as M2) is added with its four labels, 2000 units to the right of M2.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] mutate_lib.tcl]
set m2 {C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
}
mut::replace plumbrow__tpdice_1 sch $m2 "$m2[join {
{C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}
{C {devices/lab_pin.sym} 2220 -30 0 1 {name=l991 lab=n0}}
{C {devices/lab_pin.sym} 2180 0 0 0 {name=l992 lab=n1}}
{C {devices/lab_pin.sym} 2220 30 0 1 {name=l993 lab=VGND}}
{C {devices/lab_pin.sym} 2220 0 0 1 {name=l994 lab=VNB}}
} \n]\n"
