* wb_pulsegen_1 schematic: explicit pulse generator, a pulse on P (low on PB) at every CLK edge
* A and C are CLK and CKB delayed and inverted by inverters whose NMOS are long, so each falls late.
* X = !(CLK & A | CKB & C) is low from each edge until A or C falls; P = !X and PB = !P.
.subckt wb_pulsegen_1 CLK VGND VNB VPB VPWR P PB
* clock inverter
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* delay inverters
XMN1 A CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.95
XMP1 A CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 C CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.95
XMP2 C CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* AOI22 onto X
XMN3 X CLK N1 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN4 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN5 X CKB N2 VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN6 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMP3 N3 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 N3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 X CKB N3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 X C N3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter onto P
XMN7 P X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 P X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* inverter onto PB
XMN8 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
