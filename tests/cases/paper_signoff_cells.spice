* The cells of bench paper, the drivers with their devices and the flip-flops by ports
.subckt wb_inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ends wb_inv_2
.subckt wb_detff_1 CLK D VGND VNB VPB VPWR Q
.ends wb_detff_1
.subckt wb_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends wb_inv_1
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfxtp_1
