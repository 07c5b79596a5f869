* Ports of sky130_fd_sc_hd__mux2i_1 for the kit_mux tests
.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
.ends
