// wb_buf_4 functional model
`timescale 1ns / 1ps
`default_nettype none

module wb_buf_4 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire X
);
    assign X = A;
endmodule

`default_nettype wire
