// wb_fill_8 filler
`timescale 1ns / 1ps
`default_nettype none

module wb_fill_8 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
`endif
);
endmodule

`default_nettype wire
