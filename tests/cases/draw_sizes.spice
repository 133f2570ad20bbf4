* draw_sizes schematic
.subckt draw_sizes A VGND VNB VPB VPWR Y
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18
.ends

* a second cell in the file, to be left alone
.subckt draw_sizes_other A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
