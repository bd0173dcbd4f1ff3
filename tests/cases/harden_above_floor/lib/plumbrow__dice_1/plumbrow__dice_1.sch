v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plumbrow_vulnerable_pairs=X0 X2, X1 X3} -400 -520 0 0 0.3 0.3 {}
T {test structure of the harden_* cases: four fets whose drains are the DICE storage nodes; gates open, the storage nodes are its pins} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=X0}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=X1}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=X2}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=X3}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=X0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=X2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=g2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.74 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=g1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=X1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=0.74 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=g3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=X3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VPB}
