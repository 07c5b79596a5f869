* burail_phasegen_1: PRE and DIS from CLK, a two-bit Johnson counter of static master-slave flip-flops

.subckt burail_phasegen_1 CLK RESET_B VGND VNB VPB VPWR PRE DIS

* clock buffers: CN = !CLK and CP = CLK drive every clocked device
XPC1 CN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC1 CN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 CP CN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC2 CP CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 0 master: M1_0 = !S2_1 (that is, !Q1) through a clocked inverter open while CLK is low
XPI10 A_0 S2_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPI20 M1_0 CP A_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNI20 M1_0 CN B_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNI10 B_0 S2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 0 master NAND: M2_0 = !(M1_0 & RESET_B), high while RESET_B is low
XPM10 M2_0 M1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM20 M2_0 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNM10 C_0 M1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM20 M2_0 RESET_B C_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 0 master feedback: M1_0 = !M2_0 through a clocked inverter on while CLK is high
XPF10 E_0 M2_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPF20 M1_0 CN E_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF20 M1_0 CP F_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF10 F_0 M2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 0 transfer gate: S1_0 = M2_0 while CLK is high
XNT0 S1_0 CP M2_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT0 S1_0 CN M2_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* bit 0 slave: S2_0 = !S1_0, which is Q0
XPS0 S2_0 S1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS0 S2_0 S1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 0 slave feedback: S1_0 = !(S2_0 & RESET_B) through a clocked NAND on while CLK is low
XPK10 G_0 S2_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPK20 G_0 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPK30 S1_0 CP G_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNK30 S1_0 CN H_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK10 K_0 S2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK20 H_0 RESET_B K_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 1 master: M1_1 = !S1_0 (that is, Q0)
XPI11 A_1 S1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPI21 M1_1 CP A_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNI21 M1_1 CN B_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNI11 B_1 S1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 1 master NAND
XPM11 M2_1 M1_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM21 M2_1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNM11 C_1 M1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM21 M2_1 RESET_B C_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 1 master feedback
XPF11 E_1 M2_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPF21 M1_1 CN E_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF21 M1_1 CP F_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF11 F_1 M2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 1 transfer gate
XNT1 S1_1 CP M2_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 S1_1 CN M2_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* bit 1 slave: S2_1 = !S1_1, which is Q1
XPS1 S2_1 S1_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS1 S2_1 S1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit 1 slave feedback
XPK11 G_1 S2_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPK21 G_1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPK31 S1_1 CP G_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNK31 S1_1 CN H_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK11 K_1 S2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK21 H_1 RESET_B K_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PRE = Q0 | Q1 = !(S1_0 & S1_1)
XPP0 PRE S1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPP1 PRE S1_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNP0 NP S1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNP1 PRE S1_1 NP VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* DIS = Q0 & Q1 = !(S1_0 | S1_1)
XPD0 PD S1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD1 DIS S1_1 PD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XND0 DIS S1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND1 DIS S1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
