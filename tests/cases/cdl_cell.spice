* nokit_cell: a NAND2 with its ports in another order than its LEF's, and one device continued

.subckt nokit_cell VGND VNB VPB VPWR Y A B
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.55 l=0.15 m=2
XN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
