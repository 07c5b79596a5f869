* burail_dnor_1: DNOR pair, true rail in the upper row and false rail in the lower

.subckt burail_dnor_1 A_T A_F PRE DIS VGND VNB VPB VPWR Y_T Y_F

* true rail
XM1T Y_T PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2T Y_T PRE N1_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3T N1_T A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4T Y_T DIS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* false rail
XM1F Y_F PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2F Y_F PRE N1_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3F N1_F A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4F Y_F DIS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
