v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plumbrow_vulnerable_pairs=n0 n2, n0 n4, n2 n4, n1 n3, n1 n5, n3 n5} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=DA}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=DC}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=GATEA}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=GATEB}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=GATEC}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VNB}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VPWR}
C {devices/opin.sym} -300 -200 0 0 {name=p11 lab=QA}
C {devices/opin.sym} -300 -180 0 0 {name=p12 lab=QB}
C {devices/opin.sym} -300 -160 0 0 {name=p13 lab=QC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n5}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=n0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=n0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=n3}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=n0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=n3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=n3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=n3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=n4}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=VPWR}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=n3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=n4}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 lab=n4}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=n5}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=VPWR}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=n4}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=n5}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 lab=n5}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=n0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M13 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l49 lab=n0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=GATEA}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=DAP}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l53 lab=DAP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=GNA}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=n0}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M15 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l57 lab=n3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=GATEA}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=DAN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M16 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l61 lab=DAN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=GNA}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=n3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M17 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=n2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=GATEB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=DBP}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M18 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l69 lab=DBP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=GNB}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 lab=n2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M19 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l73 lab=n5}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=GATEB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 lab=DBN}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M20 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 lab=DBN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=GNB}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=n5}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M21 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l81 lab=n4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=GATEC}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=DCP}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M22 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l85 lab=DCP}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=GNC}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l87 lab=n4}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M23 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l89 lab=n1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=GATEC}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l91 lab=DCN}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M24 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 lab=DCN}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=GNC}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=n1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M25 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=DAN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=DA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=VGND}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M26 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l101 lab=VPWR}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=DA}
C {devices/lab_pin.sym} 220 630 0 1 {name=l103 lab=DAN}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l105 lab=DAI}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=DA}
C {devices/lab_pin.sym} 420 630 0 1 {name=l107 lab=VGND}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M28 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l109 lab=VPWR}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=DA}
C {devices/lab_pin.sym} 620 630 0 1 {name=l111 lab=DAI}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M29 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l113 lab=DAP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=DAI}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 lab=VGND}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M30 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l117 lab=VPWR}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=DAI}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 lab=DAP}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M31 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l121 lab=DBN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=DB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l123 lab=VGND}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M32 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l125 lab=VPWR}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=DB}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l127 lab=DBN}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=DBI}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=DB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=VGND}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M34 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l133 lab=VPWR}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 lab=DB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l135 lab=DBI}
C {devices/lab_pin.sym} 220 800 0 1 {name=l136 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M35 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l137 lab=DBP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 lab=DBI}
C {devices/lab_pin.sym} 420 830 0 1 {name=l139 lab=VGND}
C {devices/lab_pin.sym} 420 800 0 1 {name=l140 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M36 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l141 lab=VPWR}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 lab=DBI}
C {devices/lab_pin.sym} 620 830 0 1 {name=l143 lab=DBP}
C {devices/lab_pin.sym} 620 800 0 1 {name=l144 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M37 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l145 lab=DCN}
C {devices/lab_pin.sym} 780 800 0 0 {name=l146 lab=DC}
C {devices/lab_pin.sym} 820 830 0 1 {name=l147 lab=VGND}
C {devices/lab_pin.sym} 820 800 0 1 {name=l148 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M38 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l149 lab=VPWR}
C {devices/lab_pin.sym} 980 800 0 0 {name=l150 lab=DC}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l151 lab=DCN}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l152 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l153 lab=DCI}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l154 lab=DC}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l155 lab=VGND}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l156 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M40 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l157 lab=VPWR}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l158 lab=DC}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l159 lab=DCI}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l160 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M41 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l161 lab=DCP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=DCI}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 lab=VGND}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M42 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l165 lab=VPWR}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l166 lab=DCI}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l167 lab=DCP}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l168 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l169 lab=GNA}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l170 lab=GATEA}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l171 lab=VGND}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l172 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l173 lab=VPWR}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l174 lab=GATEA}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l175 lab=GNA}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l176 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l177 lab=GNB}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l178 lab=GATEB}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l179 lab=VGND}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l180 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M46 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l181 lab=VPWR}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l182 lab=GATEB}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l183 lab=GNB}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l184 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l185 lab=GNC}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l186 lab=GATEC}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l187 lab=VGND}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l188 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=M48 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l189 lab=VPWR}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l190 lab=GATEC}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l191 lab=GNC}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l192 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M49 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l193 lab=QA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=n3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l195 lab=VGND}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M50 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l197 lab=VPWR}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l198 lab=n3}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l199 lab=QA}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l200 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M51 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l201 lab=QB}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l202 lab=n5}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l203 lab=VGND}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l204 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M52 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l205 lab=VPWR}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l206 lab=n5}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l207 lab=QB}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l208 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M53 L=0.15 W=0.74 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l209 lab=QC}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l210 lab=n1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l211 lab=VGND}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l212 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M54 L=0.15 W=1.00 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l213 lab=VPWR}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l214 lab=n1}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l215 lab=QC}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l216 lab=VPB}
