* wb_fill_8 schematic: no devices
.subckt wb_fill_8 VGND VNB VPB VPWR
.ends
