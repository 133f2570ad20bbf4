* wb_fill_2 schematic: no devices
.subckt wb_fill_2 VGND VNB VPB VPWR
.ends
