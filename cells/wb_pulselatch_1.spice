* wb_pulselatch_1 schematic: input inverter, transmission gate, output inverter
* Q follows D while P is high and PB low; S holds its charge while the gate is off.
.subckt wb_pulselatch_1 D P PB VGND VNB VPB VPWR Q
XMN1 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN2 DB P S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 DB PB S VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN3 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
