* wb_tielo_1 schematic: constant 0 on LO
* The diode-connected XMP holds G near VPWR, so XMN stays on and no gate input sees VGND directly.
.subckt wb_tielo_1 VGND VNB VPB VPWR LO
XMN LO G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP G G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
