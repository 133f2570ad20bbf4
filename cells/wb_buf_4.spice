* wb_buf_4 schematic: an inverter onto AB, then four fingers onto X
* The output NMOS are narrow and the input PMOS wide, so that X rises and falls after about the same delay.
.subckt wb_buf_4 A VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
XMN1 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN2 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN3 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN4 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP1 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
XMP2 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
XMP3 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
XMP4 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
.ends
