// wb_tiehi_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module wb_tiehi_1 (
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire HI
);
    assign HI = 1'b1;
endmodule

`default_nettype wire
