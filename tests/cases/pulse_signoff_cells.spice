* The cells of bench pulse, ports only
.subckt wb_pulsegen_1 CLK VGND VNB VPB VPWR P PB
.ends wb_pulsegen_1
.subckt wb_pulselatch_1 D P PB VGND VNB VPB VPWR Q
.ends wb_pulselatch_1
.subckt wb_inv_1 A VGND VNB VPB VPWR Y
.ends wb_inv_1
