* wb_launch_1 schematic: launch splitter, two equal buffers from A onto the arms XT and XB
* Both first stages take A on one poly at the centre line, so both arms see one input edge.
.subckt wb_launch_1 A VGND VNB VPB VPWR XB XT
* first stages, one for each arm
XMN0 AT A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AT A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* arm drivers
XMN2 XT AT VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 XT AT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN3 XB AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 XB AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
