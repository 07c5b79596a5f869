* DNOR netlist of the special nfet and hvt pfet that Magic extracts from the kit's cells
.subckt burail_dnor_1 A_T A_F PRE DIS VGND VNB VPB VPWR Y_T Y_F
X0 Y_T PRE VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.42 l=0.15
X1 Y_T PRE n1_t VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X2 n1_t A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X3 VGND DIS Y_T VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X4 Y_F PRE VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.42 l=0.15
X5 Y_F PRE n1_f VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X6 n1_f A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X7 VGND DIS Y_F VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
