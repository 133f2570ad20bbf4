// wb_tielo_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module wb_tielo_1 (
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire LO
);
    assign LO = 1'b0;
endmodule

`default_nettype wire
