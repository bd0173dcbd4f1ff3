v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plumbrow_storage=unhardened} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=GN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=M}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=GATE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=D}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=M}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=MB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=M}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=M}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=MB}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=MB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=fbp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=fbp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=GATE}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=M}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=M}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=GN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=fbn}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 lab=fbn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=MB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M11 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=MB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M12 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=MB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=Q}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=VPB}
