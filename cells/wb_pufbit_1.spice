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
