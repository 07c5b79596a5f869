* burail_nsddl_mux2_1: NSDDL 2:1 multiplexer, true block in the upper row and false block in the lower

.subckt burail_nsddl_mux2_1 A_T A_F B_T B_F S_T S_F PRE DIS VGND VNB VPB VPWR Y_T Y_F

* true block, left DNOR on A_T
XM1LT NL_T PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2LT NL_T PRE SL_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3LT SL_T A_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4LT NL_T DIS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* true block, right DNOR on B_T
XM1RT NR_T PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2RT NR_T PRE SR_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3RT SR_T B_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4RT NR_T DIS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* true block, Y_T = !(NL_T & S_F | S_T & NR_T)
XMN1T Z_T NL_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2T Y_T S_F Z_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3T Y_T S_T X_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4T X_T NR_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1T M_T NL_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2T M_T S_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3T Y_T S_T M_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4T Y_T NR_T M_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* false block, left DNOR on B_F
XM1LF NL_F PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2LF NL_F PRE SL_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3LF SL_F B_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4LF NL_F DIS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* false block, right DNOR on A_F
XM1RF NR_F PRE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2RF NR_F PRE SR_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3RF SR_F A_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4RF NR_F DIS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* false block, Y_F = !(NL_F & S_T | S_F & NR_F)
XMN1F Z_F NL_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2F Y_F S_T Z_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3F Y_F S_F X_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4F X_F NR_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1F M_F NL_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2F M_F S_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3F Y_F S_F M_F VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4F Y_F NR_F M_F VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends
