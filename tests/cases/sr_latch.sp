* set-reset latch of two cross-coupled nand2 gates
.subckt sky130_fd_sc_hd__sr_latch S_N R_N VGND VNB VPB VPWR Q Q_N
X0 Q S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR Q_N Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Q S_N a_set# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_set# Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Q_N R_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Q_N R_N a_reset# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a_reset# Q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
