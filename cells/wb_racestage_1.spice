* wb_racestage_1 schematic: race stage, arms straight when C = 0 and crossed when C = 1, each arm inverted
* YT = !(C ? B : T) and YB = !(C ? T : B). Each half makes its own complement of C, so that C reaches
* both halves alike from the centre line.
.subckt wb_racestage_1 B C T VGND VNB VPB VPWR YB YT
* complements of C for the T half (NCT) and the B half (NCB)
XMN0 NCT C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 NCT C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 NCB C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 NCB C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* T half: T straight and B crossed onto MT, then YT = !MT
XMN2 MT NCT T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 MT C T VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN3 MT C B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 MT NCT B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN4 YT MT VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 YT MT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* B half, the mirror image: B straight and T crossed onto MB, then YB = !MB
XMN5 MB NCB B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 MB C B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN6 MB C T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 MB NCB T VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN7 YB MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 YB MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
