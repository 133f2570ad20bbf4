* The cells of bench race, as their schematics
* wb_buf_1 schematic: a small inverter onto AB, then an inverter of wb_inv_1's size
.subckt wb_buf_1 A VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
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
* wb_pufbit_1 schematic: arbiter, a cross-coupled NAND2 latch that tells which rising input came first
* Both inputs low hold NT and NB high. The first input to rise pulls its own NAND output low, which holds the
* other high. R = !NT is 1 when T came first. NB drives an equal inverter whose output RB carries a dummy load
* equal to the pulse latch input that R drives, so both NAND outputs see the same load.
.subckt wb_pufbit_1 B T VGND VNB VPB VPWR R
* NAND of T and NB onto NT
XMN0 NT T XT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 XT NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 NT T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 NT NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND of B and NT onto NB
XMN2 NB B XB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 XB NT VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 NB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 NB NT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter and its equal on NB
XMN4 R NT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 R NT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN5 RB NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 RB NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* dummy load on RB: the input inverter of wb_pulselatch_1, its output left open
XMN6 RL RB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 RL RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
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
