* wb_inv_1 and wb_detff_1 cut down to a few devices each, in the layout of an extracted netlist
.subckt wb_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends wb_inv_1
.subckt wb_detff_1 CLK D VGND VNB VPB VPWR Q
X0 xpg_x CLK xpg_n1 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
X1 Q xl_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VGND xpg_c xpg_n2 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
X4 pb p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 xpg_x xpg_ckb xpg_n3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 xpg_n1 xpg_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
X18 xl_s p xl_db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X22 xl_db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw22 Q xl_s 1.0973e-16
.ends wb_detff_1
