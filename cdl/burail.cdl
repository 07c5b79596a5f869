* burail cells in CDL, written by char/cdl.tcl from their schematics in the pin order of their LEF

.SUBCKT burail_dnor_1 A_T A_F PRE DIS VGND VNB VPB VPWR Y_T Y_F
*.PININFO A_T:I A_F:I PRE:I DIS:I VGND:I VNB:I VPB:I VPWR:I Y_T:O Y_F:O
MM1T Y_T PRE VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM2T Y_T PRE N1_T VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM3T N1_T A_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM4T Y_T DIS VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM1F Y_F PRE VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM2F Y_F PRE N1_F VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM3F N1_F A_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM4F Y_F DIS VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS burail_dnor_1

.SUBCKT burail_drtspc_dff_1 D_T D_F CLK VGND VNB VPB VPWR Q_T Q_F
*.PININFO D_T:I D_F:I CLK:I VGND:I VNB:I VPB:I VPWR:I Q_T:O Q_F:O
MP1T C_T D_T VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MP2T X_T CLK C_T VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MN1T X_T D_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MP3T Y_T CLK VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MN2T Y_T X_T A_T VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MN3T A_T CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MP4T QB_T Y_T VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.3 mult=1
MN5T QB_T Y_T B_T VNB nfet_01v8 m=1 w=0.42 l=0.3 mult=1
MN4T B_T CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.5 mult=1
MP6T Q_T QB_T VPWR VPB pfet_01v8_hvt m=1 w=0.6 l=0.5 mult=1
MN6T Q_T QB_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.5 mult=1
MP1F C_F D_F VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MP2F X_F CLK C_F VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MN1F X_F D_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MP3F Y_F CLK VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MN2F Y_F X_F A_F VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MN3F A_F CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MP4F QB_F Y_F VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.3 mult=1
MN5F QB_F Y_F B_F VNB nfet_01v8 m=1 w=0.42 l=0.3 mult=1
MN4F B_F CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.5 mult=1
MP6F Q_F QB_F VPWR VPB pfet_01v8_hvt m=1 w=0.6 l=0.5 mult=1
MN6F Q_F QB_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.5 mult=1
.ENDS burail_drtspc_dff_1

.SUBCKT burail_nsddl_mux2_1 A_T A_F B_T B_F S_T S_F PRE DIS VGND VNB VPB VPWR Y_T Y_F
*.PININFO A_T:I A_F:I B_T:I B_F:I S_T:I S_F:I PRE:I DIS:I VGND:I VNB:I VPB:I VPWR:I Y_T:O Y_F:O
MM1LT NL_T PRE VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM2LT NL_T PRE SL_T VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM3LT SL_T A_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM4LT NL_T DIS VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM1RT NR_T PRE VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM2RT NR_T PRE SR_T VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM3RT SR_T B_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM4RT NR_T DIS VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN1T Z_T NL_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN2T Y_T S_F Z_T VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN3T Y_T S_T X_T VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN4T X_T NR_T VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMP1T M_T NL_T VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMP2T M_T S_F VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMP3T Y_T S_T M_T VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMP4T Y_T NR_T M_T VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM1LF NL_F PRE VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM2LF NL_F PRE SL_F VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM3LF SL_F B_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM4LF NL_F DIS VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM1RF NR_F PRE VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MM2RF NR_F PRE SR_F VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM3RF SR_F A_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MM4RF NR_F DIS VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN1F Z_F NL_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN2F Y_F S_T Z_F VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN3F Y_F S_F X_F VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMN4F X_F NR_F VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMP1F M_F NL_F VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMP2F M_F S_T VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMP3F Y_F S_F M_F VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MMP4F Y_F NR_F M_F VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
.ENDS burail_nsddl_mux2_1

.SUBCKT burail_phasegen_1 CLK RESET_B VGND VNB VPB VPWR PRE DIS
*.PININFO CLK:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I PRE:O DIS:O
MPC1 CN CLK VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNC1 CN CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPC2 CP CN VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNC2 CP CN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPI10 A_0 S2_1 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPI20 M1_0 CP A_0 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNI20 M1_0 CN B_0 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNI10 B_0 S2_1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPM10 M2_0 M1_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPM20 M2_0 RESET_B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNM10 C_0 M1_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNM20 M2_0 RESET_B C_0 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPF10 E_0 M2_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPF20 M1_0 CN E_0 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNF20 M1_0 CP F_0 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNF10 F_0 M2_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNT0 S1_0 CP M2_0 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPT0 S1_0 CN M2_0 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPS0 S2_0 S1_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNS0 S2_0 S1_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPK10 G_0 S2_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPK20 G_0 RESET_B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPK30 S1_0 CP G_0 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNK30 S1_0 CN H_0 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNK10 K_0 S2_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNK20 H_0 RESET_B K_0 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPI11 A_1 S1_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPI21 M1_1 CP A_1 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNI21 M1_1 CN B_1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNI11 B_1 S1_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPM11 M2_1 M1_1 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPM21 M2_1 RESET_B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNM11 C_1 M1_1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNM21 M2_1 RESET_B C_1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPF11 E_1 M2_1 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPF21 M1_1 CN E_1 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNF21 M1_1 CP F_1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNF11 F_1 M2_1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNT1 S1_1 CP M2_1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPT1 S1_1 CN M2_1 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPS1 S2_1 S1_1 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNS1 S2_1 S1_1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPK11 G_1 S2_1 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPK21 G_1 RESET_B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPK31 S1_1 CP G_1 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNK31 S1_1 CN H_1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNK11 K_1 S2_1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNK21 H_1 RESET_B K_1 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPP0 PRE S1_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPP1 PRE S1_1 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MNP0 NP S1_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MNP1 PRE S1_1 NP VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPD0 PD S1_0 VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MPD1 DIS S1_1 PD VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
MND0 DIS S1_0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MND1 DIS S1_1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS burail_phasegen_1
