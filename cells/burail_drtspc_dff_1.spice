* burail_drtspc_dff_1: dual-rail TSPC register, true rail in the upper row and false rail in the lower, on one CLK

.subckt burail_drtspc_dff_1 D_T D_F CLK VGND VNB VPB VPWR Q_T Q_F

* true rail, stage 1: X_T = !D_T while CLK is low
XP1T C_T D_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2T X_T CLK C_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1T X_T D_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* true rail, stage 2: Y_T precharged while CLK is low, !X_T once it rises
XP3T Y_T CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2T Y_T X_T A_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3T A_T CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* true rail, stage 3: QB_T = !Y_T while CLK is high, held while it is low; N4 at the ground side
XP4T QB_T Y_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XN5T QB_T Y_T B_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XN4T B_T CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* true rail, output inverter. N4 and the inverter are long, so that the least CLK-to-Q stays
* above 0.25 ns at tt_025C_1v80, and P6 is wider, so that a loaded rise is not much slower
XP6T Q_T QB_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.5
XN6T Q_T QB_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* false rail, stage 1
XP1F C_F D_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2F X_F CLK C_F VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1F X_F D_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* false rail, stage 2
XP3F Y_F CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2F Y_F X_F A_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3F A_F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* false rail, stage 3
XP4F QB_F Y_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XN5F QB_F Y_F B_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XN4F B_F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* false rail, output inverter
XP6F Q_F QB_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.5
XN6F Q_F QB_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends
