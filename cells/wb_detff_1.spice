* wb_detff_1 schematic: dual-edge D flip-flop, a pulse generator and a pulse latch in one cell
.subckt wb_detff_1 CLK D VGND VNB VPB VPWR Q
XPG CLK VGND VNB VPB VPWR P PB wb_pulsegen_1
XL D P PB VGND VNB VPB VPWR Q wb_pulselatch_1
.ends
