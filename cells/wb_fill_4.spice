* wb_fill_4 schematic: no devices
.subckt wb_fill_4 VGND VNB VPB VPWR
.ends
