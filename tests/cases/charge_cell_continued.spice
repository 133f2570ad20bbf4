* wb_detff_1 cut down, with its .subckt line continued
.subckt wb_detff_1 CLK D VGND VNB VPB
+ VPWR Q
X0 xpg_x CLK xpg_n1 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
X1 Q xl_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VGND xpg_c xpg_n2 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
X4 pb p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 xpg_x xpg_ckb xpg_n3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 xpg_n1 xpg_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
X18 xl_s p xl_db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X22 xl_db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
