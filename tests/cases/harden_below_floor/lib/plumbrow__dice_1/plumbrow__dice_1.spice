** netlisted by xschem (flow/netlist.tcl settings: lvs_netlist 1, top_subckt 1) from plumbrow__dice_1.sch beside it
.subckt plumbrow__dice_1 X0 X1 X2 X3
*.PININFO X0:B X1:B X2:B X3:B
XM1 X0 g0 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XM2 X2 g2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XM3 X1 g1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.74 nf=1 m=1
XM4 X3 g3 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.74 nf=1 m=1
.ends
