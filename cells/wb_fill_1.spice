* wb_fill_1 schematic: no devices
.subckt wb_fill_1 VGND VNB VPB VPWR
.ends
