* wb_buf_1 schematic: a small inverter onto AB, then an inverter of wb_inv_1's size
.subckt wb_buf_1 A VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
