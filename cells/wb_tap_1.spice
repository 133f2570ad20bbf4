* wb_tap_1 schematic: ties only
.subckt wb_tap_1 VGND VPWR
.ends
