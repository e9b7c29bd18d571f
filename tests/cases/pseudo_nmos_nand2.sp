* nand2 with a grounded-gate pfet load in place of a complementary pull-up
.subckt sky130_fd_sc_hd__pseudo_nand2 A B VGND VNB VPB VPWR Y
X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
