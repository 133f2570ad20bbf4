* wb_tiehi_1 schematic: constant 1 on HI
* The diode-connected XMN holds G near VGND, so XMP stays on and no gate input sees VPWR directly.
.subckt wb_tiehi_1 VGND VNB VPB VPWR HI
XMN G G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
